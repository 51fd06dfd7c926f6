* tahboost start-up waveform: VIN ramps from zero with the load connected

.param vdd=0.55 iload=2u fclk=250k
.param ramp=10 cycles=150 average=10
.csparam fclk={fclk}
.csparam cycles={cycles}
.csparam average={average}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* supply, clock and load as in the start-up bench
vsupply supply 0 pwl(0 0 {ramp/fclk} {vdd})
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

vsquare square 0 pulse(0 1 0 20n 20n {0.5/fclk-20n} {1/fclk})
bclock clock_source 0 v=v(supply)*v(square)
rclock clock_source clk 10k

xdut vin vout 0 clk 0 tahboost

vload vout load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.2, 1)

.option method=gear
.tran {0.0025/fclk} {cycles/fclk}

.control
set num_threads=1
save v(vout) v(vin)
run

set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(vin)

let stop = cycles/fclk
let start = stop - average/fclk
meas tran vout_final avg v(vout) from=$&start to=$&stop
print vout_final
.endc

.end
