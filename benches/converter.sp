* tahboost converter: Vout, efficiency, ripple, reverse charge, gate swings and dead times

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

xdut vin vout 0 clk 0 tahboost

* load: holds iload above 0.2 V, falls to zero at 0 V
vload vout load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.2, 1)

* output capacitor current
* No probe reaches COUT, whose block is extracted with its devices renumbered.
* A bench copy of its drawn 300 pF, scaled with the kit's MIM corner and held at
* v(vout), carries the same current. The copy leaves out the kit's edge term
* (sw_cap_mim_dw), which moves COUT by under 1 % at the MIM corners.
.param cout={300p*sw_cap_mim_ca/2e-15}
ecout_copy vout_copy 0 vout 0 1
ccout_copy vout_copy 0 {cout}

* start near the operating point to shorten settling
.ic v(vout)={3*vdd-iload*1e5} v(vout_copy)={3*vdd-iload*1e5} v(xdut.c1t)={vdd} v(xdut.c2t)={vdd} v(vin)={vdd} v(pin)={vdd}
.option method=gear
.tran {0.0025/fclk} {(settle+window)/fclk} uic

.control
set num_threads=1
save v(vin) i(vpin) v(vout) i(vload) @ccout_copy[i] @c.xdut.cwire_vout[i]
+ v(xdut.p2b) v(xdut.c2t) v(xdut.xcore.gate_vdd1) v(xdut.xcore.gate_vdd2) v(xdut.xcore.gate_vout)
+ v(xdut.p1) v(xdut.p1d) v(xdut.c1t) v(xdut.xcore.gate_gnd1) v(xdut.xcore.gate_gnd2)
+ v(xdut.xcore.gate_i1) v(xdut.xcore.gate_i2)
run

let period = 1/fclk
let start = settle*period
let stop = (settle+window)*period
let last = stop - period
let half = vdd/2

* energy over the window
let power_in = v(vin)*i(vpin)
let power_load = v(vout)*i(vload)
let current_stored = @ccout_copy[i] + @c.xdut.cwire_vout[i]
let current_out = i(vload) + current_stored
let power_stored = v(vout)*current_stored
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

* dead times at the core's inputs over the last cycle
* Each pair of edges is searched from half a period before its P2B edge, so an
* overlap of the phases reads as a negative dead time.
meas tran p2b_rise when v(xdut.p2b)=$&half rise=1 from=$&last
meas tran p2b_fall when v(xdut.p2b)=$&half fall=1 from=$&last
let rise_search = p2b_rise - period/2
let fall_search = p2b_fall - period/2
meas tran p1_rise when v(xdut.p1)=$&half rise=1 from=$&rise_search
meas tran p1d_rise when v(xdut.p1d)=$&half rise=1 from=$&rise_search
meas tran p1_fall when v(xdut.p1)=$&half fall=1 from=$&fall_search
meas tran p1d_fall when v(xdut.p1d)=$&half fall=1 from=$&fall_search

* switch turn-off
* A switch counts as off once its gate is within 10 % of VIN of its off value:
* 0 V for SWgnd1 and SWgnd2, VIN for SWi1 and SWi2, its own capacitor node for
* SWvdd1 and SWvdd2, and VOUT for SWvout. Each turn-off is timed from the VIN/2
* crossing of the phase that drives the switch.
* SWvout turns off only when phase 1 collapses C1T, so it is timed from the P1
* rise. It must be off before SWvdd1 closes, which the P1D delay covers, and it
* stays out of the dead-time margin.
let off_level = 0.1*vdd
let open_vdd1 = v(xdut.c1t) - v(xdut.xcore.gate_vdd1)
let open_vdd2 = v(xdut.c2t) - v(xdut.xcore.gate_vdd2)
let open_i1 = v(vin) - v(xdut.xcore.gate_i1)
let open_i2 = v(vin) - v(xdut.xcore.gate_i2)
let open_vout = v(vout) - v(xdut.xcore.gate_vout)
meas tran gnd1_off when v(xdut.xcore.gate_gnd1)=$&off_level fall=1 from=$&p1_fall
meas tran gnd2_off when v(xdut.xcore.gate_gnd2)=$&off_level fall=1 from=$&p1d_fall
meas tran vdd1_off when open_vdd1=$&off_level fall=1 from=$&p1d_fall
meas tran vdd2_off when open_vdd2=$&off_level fall=1 from=$&p1d_fall
meas tran i1_off when open_i1=$&off_level fall=1 from=$&p2b_rise
meas tran i2_off when open_i2=$&off_level fall=1 from=$&p2b_rise
meas tran vout_off when open_vout=$&off_level fall=1 from=$&p1_rise

let efficiency_pct = 100*energy_load/(energy_in - energy_stored)
let ripple_mv = 1e3*ripple
let qrev_pc = 1e12*charge_back/window
let gate_settle_ns = 1e9*(gate_settled - phase2_start)
let dead_p1d_p2b_ns = 1e9*(p2b_fall - p1d_fall)
let dead_p2b_p1_ns = 1e9*(p1_rise - p2b_rise)
let off_gnd1_ns = 1e9*(gnd1_off - p1_fall)
let off_gnd2_ns = 1e9*(gnd2_off - p1d_fall)
let off_vdd1_ns = 1e9*(vdd1_off - p1d_fall)
let off_vdd2_ns = 1e9*(vdd2_off - p1d_fall)
let off_i1_ns = 1e9*(i1_off - p2b_rise)
let off_i2_ns = 1e9*(i2_off - p2b_rise)
let off_vout_ns = 1e9*(vout_off - p1_rise)
let p1d_delay_ns = 1e9*(p1d_rise - p1_rise)

* slowest turn-off of each edge and the worse margin
* compose would read a list of negative numbers as one difference, so the
* larger and smaller of two figures are written out.
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
let off_phase1_ns = larger(larger(off_gnd1_ns, off_gnd2_ns), larger(off_vdd1_ns, off_vdd2_ns))
let off_phase2_ns = larger(off_i1_ns, off_i2_ns)
let dead_margin_ns = smaller(dead_p1d_p2b_ns - 2*off_phase1_ns, dead_p2b_p1_ns - 2*off_phase2_ns)
print dead_p1d_p2b_ns dead_p2b_p1_ns p1d_delay_ns off_gnd1_ns off_gnd2_ns off_vdd1_ns off_vdd2_ns
print off_i1_ns off_i2_ns off_vout_ns off_phase1_ns off_phase2_ns dead_margin_ns

* naming the figure vout hides v(vout), so this comes last
let vout = vout_average
print vout efficiency_pct ripple_mv qrev_pc gate_settle_ns swing_vdd1 swing_vdd2 swing_vout
.endc

.end
