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
