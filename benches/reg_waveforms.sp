* tahboost regulated waveforms: output and the phase generator's clock over twenty cycles

.param vdd=0.55 iload=2u fclk=250k
.param settle=15 cycles=20
.csparam fclk={fclk}
.csparam settle={settle}
.csparam cycles={cycles}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* supply, clock, REG and load as in the regulated bench
vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

vclock clock_source 0 pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

vreg reg_source 0 {vdd}
rreg reg_source reg 10k

xdut vin vout 0 clk reg tahboost

vload vout load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.2, 1)

* Only the last cycles are kept. The start and the time step are the regulated
* bench's, so both benches settle to the same waveform.
.ic v(vout)=1.1 v(xdut.c1t)={vdd} v(xdut.c2t)={vdd} v(vin)={vdd} v(pin)={vdd}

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
.tran {0.0025/fclk} {(settle+cycles)/fclk} {settle/fclk}

.control
set num_threads=1
save v(vout) v(xdut.clkg)
run

let start = settle/fclk
let stop = (settle+cycles)/fclk

set wr_singlescale
set wr_vecnames
wrdata reg_waveforms.txt v(vout) v(xdut.clkg)

meas tran vout_average avg v(vout) from=$&start to=$&stop
meas tran ripple pp v(vout) from=$&start to=$&stop
let ripple_mv = 1e3*ripple
print vout_average ripple_mv
.endc

.end
