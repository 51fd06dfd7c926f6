* tahboost waveforms: output, flying capacitors, self-controlled gates and phases over two cycles

.param vdd=0.55 iload=2u fclk=250k
.param settle=40 cycles=2
.csparam fclk={fclk}
.csparam settle={settle}
.csparam cycles={cycles}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* supply, clock and load as in the converter bench
vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

vclock clock_source 0 pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

xdut vin vout 0 clk 0 tahboost

vload vout load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.2, 1)

* Only the last cycles are kept. The time step is the converter bench's, so
* both benches settle to the same waveform.
.ic v(vout)={3*vdd-iload*1e5} v(xdut.c1t)={vdd} v(xdut.c2t)={vdd} v(vin)={vdd} v(pin)={vdd}
.option method=gear
.tran {0.0025/fclk} {(settle+cycles)/fclk} {settle/fclk} uic

.control
set num_threads=1
save v(vout) v(xdut.c1t) v(xdut.c2t) v(xdut.xcore.gate_vdd1) v(xdut.xcore.gate_vdd2)
+ v(xdut.xcore.gate_vout) v(xdut.p1) v(xdut.p2b)
run

let start = settle/fclk
let stop = (settle+cycles)/fclk

set wr_singlescale
set wr_vecnames
wrdata waveforms.txt v(vout) v(xdut.c1t) v(xdut.c2t) v(xdut.xcore.gate_vdd1) v(xdut.xcore.gate_vdd2)
+ v(xdut.xcore.gate_vout) v(xdut.p1) v(xdut.p2b)

meas tran vout_average avg v(vout) from=$&start to=$&stop
meas tran ripple pp v(vout) from=$&start to=$&stop
let ripple_mv = 1e3*ripple
print vout_average ripple_mv
.endc

.end
