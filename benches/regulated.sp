* tahboost regulated mode: average Vout, ripple, efficiency, input power and highest node

.param vdd=0.55 iload=2u fclk=250k reg=1
.param settle=15 window=25 light=55
.csparam vdd={vdd}
.csparam iload={iload}
.csparam fclk={fclk}
.csparam settle={settle}
.csparam window={window + light*(iload > 0)*(iload < 1u)}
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

* regulation on, at VIN level through 10 kOhm
vreg reg_source 0 {reg*vdd}
rreg reg_source reg 10k

xdut vin vout 0 clk reg tahboost

* load: holds iload above 0.2 V, falls to zero at 0 V
vload vout load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.2, 1)

* output capacitor current, from a bench copy of COUT as in the converter bench
.param cout={300p*sw_cap_mim_ca/2e-15}
ecout_copy vout_copy 0 vout 0 1
ccout_copy vout_copy 0 {cout}

* Vout starts at 1.2 V, under the trip point at every corner, so that every run
* holds a transfer from its first phase 2 on, where the highest node and the
* step are taken. The run starts from an operating point with the .ic nodes held, so
* the reference and the divider start settled, which their nanoampere currents
* would take hundreds of cycles to do from zero. A light load gets a window of
* light cycles more, so that it holds two transfers or more.
.ic v(vout)=1.2 v(vout_copy)=1.2 v(xdut.c1t)={vdd} v(xdut.c2t)={vdd} v(vin)={vdd} v(pin)={vdd}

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
.tran {0.0025/fclk} {(settle + window + light*(iload > 0)*(iload < 1u))/fclk}

.control
set num_threads=1
save v(vin) i(vpin) v(vout) i(vload) @ccout_copy[i] @c.xdut.cwire_vout[i]
+ v(xdut.p2b) v(xdut.c1t) v(xdut.xcore.gate_vdd1) v(xdut.xcore.gate_vout) v(xdut.xreg.vref)
run

let period = 1/fclk
let start = settle*period
let stop = (settle+window)*period
let half = vdd/2

* output over whole clock cycles
meas tran vout_average avg v(vout) from=$&start to=$&stop
meas tran window_swing pp v(vout) from=$&start to=$&stop
meas tran vref avg v(xdut.xreg.vref) from=$&start to=$&stop

* highest node, from the first phase 2 on
let first_phase2 = period/2
* C1T rises to VOUT and part of 3 VIN - VOUT at the start of each transfer, and
* the SWvdd1 gate follows it.
meas tran peak_vout max v(vout) from=$&first_phase2 to=$&stop
meas tran peak_c1t max v(xdut.c1t) from=$&first_phase2 to=$&stop
meas tran peak_gate_vdd1 max v(xdut.xcore.gate_vdd1) from=$&first_phase2 to=$&stop
meas tran peak_gate_vout max v(xdut.xcore.gate_vout) from=$&first_phase2 to=$&stop
define larger(a, b) (a + b + abs(a - b))/2
let node_max = larger(larger(peak_vout, peak_c1t), larger(peak_gate_vdd1, peak_gate_vout))

* step of the last transfer
* With no load a transfer may come only every few thousand cycles, and a window
* without one would show the droop alone. So the ripple is also never less than
* the step of the run's last transfer, from the output as its phase 2 starts
* to the highest it reaches over the next period.
let step_start = 0
meas tran step_start when v(xdut.p2b)=$&half fall=last from=$&first_phase2 to=$&stop
let step_end = step_start + period
meas tran step_from find v(vout) at=$&step_start
meas tran step_to max v(vout) from=$&step_start to=$&step_end
let step = step_to - step_from

* whole regulation cycles
* Energy is taken from half a period before the first transfer of the window to
* half a period before its last, both in the idle phase 1 with C1 and C2 at VIN,
* so the window holds whole regulation cycles.
let power_in = v(vin)*i(vpin)
let current_stored = @ccout_copy[i] + @c.xdut.cwire_vout[i]
let first_transfer = stop
let last_transfer = stop
meas tran first_transfer when v(xdut.p2b)=$&half fall=1 from=$&start to=$&stop
meas tran last_transfer when v(xdut.p2b)=$&half fall=last from=$&start to=$&stop
let cycles_between = (last_transfer - first_transfer)/period
let begin = first_transfer - period/2
let end = last_transfer - period/2

* one transfer and the idle cycles after it
* With fewer than two transfers in the window the regulation cycle is put
* together from the run's last transfer: the input energy and the charge into
* COUT over the two cycles from half a period before it, and the input power and
* the discharge of VOUT over the whole idle cycles that follow. The idle cycles
* then last as long as that charge takes to leak away. Without a transfer, or
* with fewer than two idle cycles or none that discharge VOUT, nothing is known
* of a regulation cycle, and the input power is set to 1 W to fail any limit.
let transfer_begin = step_start - period/2
let transfer_end = step_start + 1.5*period
let idle_cycles = floor((stop - transfer_end)/period)
let idle_end = transfer_end + idle_cycles*period

if cycles_between gt 0.5
  let power_load = v(vout)*i(vload)
  let power_stored = v(vout)*current_stored
  meas tran energy_in integ power_in from=$&begin to=$&end
  meas tran energy_load integ power_load from=$&begin to=$&end
  meas tran energy_stored integ power_stored from=$&begin to=$&end
  let efficiency_pct = 100*energy_load/(energy_in - energy_stored)
  let pin_uw = 1e6*(energy_in - energy_stored)/(end - begin)
else
  let efficiency_pct = 0
  let pin_uw = 1e6
  if (step_start gt 0) and (idle_cycles ge 2)
    meas tran transfer_energy integ power_in from=$&transfer_begin to=$&transfer_end
    meas tran transfer_charge integ current_stored from=$&transfer_begin to=$&transfer_end
    meas tran idle_energy integ power_in from=$&transfer_end to=$&idle_end
    meas tran idle_charge integ current_stored from=$&transfer_end to=$&idle_end
    let idle_power = idle_energy/(idle_end - transfer_end)
    let leakage = -idle_charge/(idle_end - transfer_end)
    if (leakage gt 0) and (transfer_charge gt 0)
      let idle_time = transfer_charge/leakage
      let pin_uw = 1e6*(transfer_energy + idle_power*idle_time)/(transfer_end - transfer_begin + idle_time)
    end
  end
end
let ripple_mv = 1e3*larger(window_swing, step)
print efficiency_pct pin_uw ripple_mv node_max cycles_between vref

* naming the figure vout hides v(vout), so this comes last
let vout = vout_average
print vout
.endc

.end
