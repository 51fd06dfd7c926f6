* tahboost converter: Vout, efficiency, ripple, reverse charge and gate swings

.param vdd=0.55 iload=2u fclk=250k
.param settle=40 window=20
.csparam vdd={vdd}
.csparam iload={iload}
.csparam fclk={fclk}
.csparam settle={settle}
.csparam window={window}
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

xdut vin vout 0 clk tahboost

* load: holds iload above 0.2 V, falls to zero at 0 V
vload vout load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.2, 1)

* start near the operating point to shorten settling
.ic v(vout)={3*vdd-iload*1e5} v(xdut.c1t)={vdd} v(xdut.c2t)={vdd} v(vin)={vdd} v(pin)={vdd}
.option method=gear
.tran {0.0025/fclk} {(settle+window)/fclk} uic

.control
set num_threads=1
save v(vin) i(vpin) v(vout) i(vload) @c.xdut.xcout.c1[i] @c.xdut.cwire_vout[i]
+ v(xdut.p2b) v(xdut.c2t) v(xdut.xcore.gate_vdd1) v(xdut.xcore.gate_vdd2) v(xdut.xcore.gate_vout)
run

let period = 1/fclk
let start = settle*period
let stop = (settle+window)*period
let last = stop - period
let half = vdd/2

* energy over the window
let power_in = v(vin)*i(vpin)
let power_load = v(vout)*i(vload)
let current_out = i(vload) + @c.xdut.xcout.c1[i] + @c.xdut.cwire_vout[i]
let power_stored = v(vout)*(@c.xdut.xcout.c1[i] + @c.xdut.cwire_vout[i])
let current_back = (abs(current_out) - current_out)/2
meas tran energy_in integ power_in from=$&start to=$&stop
meas tran energy_load integ power_load from=$&start to=$&stop
meas tran energy_stored integ power_stored from=$&start to=$&stop
meas tran charge_back integ current_back from=$&start to=$&stop

* output
meas tran vout_average avg v(vout) from=$&start to=$&stop
meas tran ripple pp v(vout) from=$&last to=$&stop

* gate swings over the last cycle
meas tran swing_vdd1 pp v(xdut.xcore.gate_vdd1) from=$&last to=$&stop
meas tran swing_vdd2 pp v(xdut.xcore.gate_vdd2) from=$&last to=$&stop
meas tran swing_vout pp v(xdut.xcore.gate_vout) from=$&last to=$&stop
meas tran gate_low min v(xdut.xcore.gate_vout) from=$&last to=$&stop

* SWvout gate settling in phase 2: from P2B falling to within 10 % of its swing
* A converter that has stopped has no such edges. Both measures then keep the
* values set here, and the settling time reads as the whole period.
let gate_level = gate_low + 0.1*swing_vout
let phase2_start = last
let gate_settled = stop
meas tran phase2_start when v(xdut.p2b)=$&half fall=1 from=$&last
meas tran gate_settled when v(xdut.xcore.gate_vout)=$&gate_level fall=1 from=$&phase2_start

let efficiency_pct = 100*energy_load/(energy_in - energy_stored)
let ripple_mv = 1e3*ripple
let qrev_pc = 1e12*charge_back/window
let gate_settle_ns = 1e9*(gate_settled - phase2_start)
* naming the figure vout hides v(vout), so this comes last
let vout = vout_average
print vout efficiency_pct ripple_mv qrev_pc gate_settle_ns swing_vdd1 swing_vdd2 swing_vout
.endc

.end
