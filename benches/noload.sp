* tahboost input power and highest node voltage with no load

.param vdd=0.55 fclk=250k
.param settle=40 window=20
.csparam fclk={fclk}
.csparam settle={settle}
.csparam window={window}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

vclock clock_source 0 pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

xdut vin vout 0 clk 0 tahboost

* output capacitor current, from a bench copy of COUT as in the converter bench
.param cout={300p*sw_cap_mim_ca/2e-15}
ecout_copy vout_copy 0 vout 0 1
ccout_copy vout_copy 0 {cout}

.ic v(vout)={3*vdd} v(vout_copy)={3*vdd} v(xdut.c1t)={vdd} v(xdut.c2t)={vdd} v(vin)={vdd} v(pin)={vdd}
.option method=gear
.tran {0.0025/fclk} {(settle+window)/fclk} uic

.control
set num_threads=1
save v(vin) i(vpin) v(vout) @ccout_copy[i] @c.xdut.cwire_vout[i]
+ v(xdut.c1t) v(xdut.xcore.gate_vdd1) v(xdut.xcore.gate_vout)
run

let period = 1/fclk
let start = settle*period
let stop = (settle+window)*period

* energy still going into COUT is not consumed
let power_in = v(vin)*i(vpin)
let power_stored = v(vout)*(@ccout_copy[i] + @c.xdut.cwire_vout[i])
meas tran energy_in integ power_in from=$&start to=$&stop
meas tran energy_stored integ power_stored from=$&start to=$&stop
meas tran vout_noload avg v(vout) from=$&start to=$&stop

* highest node, for the rating of the 1.8 V devices
* C1T reaches 3 VIN, the SWvdd1 gate follows it, and the kick can lift the
* SWvout gate above VOUT.
meas tran peak_vout max v(vout) from=$&start to=$&stop
meas tran peak_c1t max v(xdut.c1t) from=$&start to=$&stop
meas tran peak_gate_vdd1 max v(xdut.xcore.gate_vdd1) from=$&start to=$&stop
meas tran peak_gate_vout max v(xdut.xcore.gate_vout) from=$&start to=$&stop
define larger(a, b) (a + b + abs(a - b))/2
let node_max = larger(larger(peak_vout, peak_c1t), larger(peak_gate_vdd1, peak_gate_vout))

let pin_uw = 1e6*(energy_in - energy_stored)/(stop - start)
print pin_uw vout_noload node_max
.endc

.end
