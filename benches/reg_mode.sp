* tahboost mode changes: REG switched at eight points of a cycle, both ways, under load

.param vdd=0.55 iload=2u fclk=250k
.param settle=4 spacing=3
.csparam vdd={vdd}
.csparam fclk={fclk}
.csparam settle={settle}
.csparam spacing={spacing}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* supply: 10 Ohm source, 1 nF at the pin
vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

* clock at VIN level through 10 kOhm, 20 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

* REG through 10 kOhm, 20 ns edges
* Sixteen changes, spacing cycles apart from the end of the settling. Change j
* comes at the fraction (j div 2)/8 of its cycle, so REG rises at 0, 1/8 ... 7/8
* of a cycle and falls at the same eight points, the clock edges among them.
vreg reg_source 0 pwl(0 0
+ {(settle + 0*spacing + 0/8)/fclk} 0 {(settle + 0*spacing + 0/8)/fclk + 20n} {vdd}
+ {(settle + 1*spacing + 0/8)/fclk} {vdd} {(settle + 1*spacing + 0/8)/fclk + 20n} 0
+ {(settle + 2*spacing + 1/8)/fclk} 0 {(settle + 2*spacing + 1/8)/fclk + 20n} {vdd}
+ {(settle + 3*spacing + 1/8)/fclk} {vdd} {(settle + 3*spacing + 1/8)/fclk + 20n} 0
+ {(settle + 4*spacing + 2/8)/fclk} 0 {(settle + 4*spacing + 2/8)/fclk + 20n} {vdd}
+ {(settle + 5*spacing + 2/8)/fclk} {vdd} {(settle + 5*spacing + 2/8)/fclk + 20n} 0
+ {(settle + 6*spacing + 3/8)/fclk} 0 {(settle + 6*spacing + 3/8)/fclk + 20n} {vdd}
+ {(settle + 7*spacing + 3/8)/fclk} {vdd} {(settle + 7*spacing + 3/8)/fclk + 20n} 0
+ {(settle + 8*spacing + 4/8)/fclk} 0 {(settle + 8*spacing + 4/8)/fclk + 20n} {vdd}
+ {(settle + 9*spacing + 4/8)/fclk} {vdd} {(settle + 9*spacing + 4/8)/fclk + 20n} 0
+ {(settle + 10*spacing + 5/8)/fclk} 0 {(settle + 10*spacing + 5/8)/fclk + 20n} {vdd}
+ {(settle + 11*spacing + 5/8)/fclk} {vdd} {(settle + 11*spacing + 5/8)/fclk + 20n} 0
+ {(settle + 12*spacing + 6/8)/fclk} 0 {(settle + 12*spacing + 6/8)/fclk + 20n} {vdd}
+ {(settle + 13*spacing + 6/8)/fclk} {vdd} {(settle + 13*spacing + 6/8)/fclk + 20n} 0
+ {(settle + 14*spacing + 7/8)/fclk} 0 {(settle + 14*spacing + 7/8)/fclk + 20n} {vdd}
+ {(settle + 15*spacing + 7/8)/fclk} {vdd} {(settle + 15*spacing + 7/8)/fclk + 20n} 0)
rreg reg_source reg 10k

xdut vin vout 0 clk reg tahboost

* load: holds iload above 0.2 V, falls to zero at 0 V
vload vout load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.2, 1)

* Vout starts between the regulated and the free-running level, so that it
* skips while REG is high and pumps while it is low. The reference and the
* divider start settled, from the operating point with the .ic nodes held.
.ic v(vout)=1.35 v(xdut.c1t)={vdd} v(xdut.c2t)={vdd} v(vin)={vdd} v(pin)={vdd}

* decision steps
* At ff_hot the comparator's latch is let go within a nanosecond and settles in
* a few, and in a cycle where nothing else switches at the CLK rise a 10 ns
* step can land it on the wrong side. The corners of this source hold the step
* to 2 ns over the first 200 ns of every cycle, where ff_hot decides. At tt and
* ss_cold the latch is let go later and more slowly, over many 10 ns steps.
vsteps steps 0 pwl(0 0
+ 2n 1 4n 0 6n 1 8n 0 10n 1 12n 0 14n 1 16n 0 18n 1 20n 0 22n 1 24n 0 26n 1 28n 0 30n 1 32n 0 34n 1 36n 0 38n 1 40n 0
+ 42n 1 44n 0 46n 1 48n 0 50n 1 52n 0 54n 1 56n 0 58n 1 60n 0 62n 1 64n 0 66n 1 68n 0 70n 1 72n 0 74n 1 76n 0 78n 1 80n 0
+ 82n 1 84n 0 86n 1 88n 0 90n 1 92n 0 94n 1 96n 0 98n 1 100n 0 102n 1 104n 0 106n 1 108n 0 110n 1 112n 0 114n 1 116n 0 118n 1 120n 0
+ 122n 1 124n 0 126n 1 128n 0 130n 1 132n 0 134n 1 136n 0 138n 1 140n 0 142n 1 144n 0 146n 1 148n 0 150n 1 152n 0 154n 1 156n 0 158n 1 160n 0
+ 162n 1 164n 0 166n 1 168n 0 170n 1 172n 0 174n 1 176n 0 178n 1 180n 0 182n 1 184n 0 186n 1 188n 0 190n 1 192n 0 194n 1 196n 0 198n 1 200n 0
+ {1/fclk} 0) r=0
rsteps steps 0 1meg

.option method=gear
.tran {0.0025/fclk} {(settle + 16*spacing + 2)/fclk}

.control
set num_threads=1
save v(vout) v(xdut.clkg)
run

let period = 1/fclk
let start = settle*period
let stop = (settle + 16*spacing + 2)*period
let half = vdd/2

* low pulses of the phase generator's clock
* Each fall after the settling is paired with the rise that follows it. The
* loop ends at the first fall that is not found, and a fall with no rise after
* it counts as a pulse that lasts to the end of the run.
let pulses = 0
let shortest = stop
let k = 1
while k le 1000
  let pulse_fall = -1
  meas tran pulse_fall when v(xdut.clkg)=$&half fall=$&k from=$&start
  if pulse_fall lt 0
    break
  end
  let pulse_rise = stop
  meas tran pulse_rise when v(xdut.clkg)=$&half rise=1 from=$&pulse_fall
  let width = pulse_rise - pulse_fall
  if width lt shortest
    let shortest = width
  end
  let pulses = pulses + 1
  let k = k + 1
end

* A run with no low pulse after the settling shows nothing of the gate, and
* its shortest pulse is set to zero to fail the row.
let clkg_low_min_pct = (pulses gt 0)*100*shortest/(period/2)
meas tran vout_lowest min v(vout) from=$&start to=$&stop
print clkg_low_min_pct pulses vout_lowest
.endc

.end
