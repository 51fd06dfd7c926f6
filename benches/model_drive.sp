* tahboost model parameters: gate charge per cycle, phase-generator charge and phase timing

.param vdd=0.55 fclk=250k
.param settle=2 window=4
.csparam vdd={vdd}
.csparam fclk={fclk}
.csparam settle={settle}
.csparam window={window}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* phase generator supply
vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

* clock at VIN level through 10 kOhm, 20 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

xnog vin 0 clk p1 p1d p2b tahboost_nog

* core on supplies of its own
* Every capacitor node and VOUT sits at VIN, so the VIN switches, SWi1, SWi2
* and SWvout never have a voltage across them. The gate charge is what VIN,
* C1T, C2T and VOUT give. C1B and C2B have their own sources, which take the
* current of the ground switches.
vcore core_vin 0 {vdd}
vc1t c1t 0 {vdd}
vc2t c2t 0 {vdd}
vvout vout 0 {vdd}
vc1b c1b 0 {vdd}
vc2b c2b 0 {vdd}
xcore core_vin vout 0 c1t c1b c2t c2b p1 p1d p2b tahboost_core

cwire_p1 p1 0 10f
cwire_p1d p1d 0 10f
cwire_p2b p2b 0 10f

.ic v(vin)={vdd} v(pin)={vdd}
.option method=gear
* The phase timing is taken from the run at 250 kHz, where steps are 4 ns.
.tran {0.0025/fclk} {(settle+window)/fclk} 0 {0.001/fclk} uic

.control
set num_threads=1
save v(p1) v(p1d) v(p2b) i(vpin) i(vcore) i(vc1t) i(vc2t) i(vvout)
run

let period = 1/fclk
let start = settle*period
let stop = (settle+window)*period
let last = stop - period
let middle = last + period/2
let half = vdd/2

* phase timing over the last cycle
meas tran p2b_rise when v(p2b)=$&half rise=1 from=$&last
meas tran p1d_rise when v(p1d)=$&half rise=1 from=$&last
meas tran p1d_fall when v(p1d)=$&half fall=1 from=$&middle
meas tran p2b_fall when v(p2b)=$&half fall=1 from=$&middle

* charge per cycle drawn by each supply
let gate_current = i(vcore) + i(vc1t) + i(vc2t) + i(vvout)
meas tran gate_charge integ gate_current from=$&start to=$&stop
meas tran nog_charge integ i(vpin) from=$&start to=$&stop

let phase1_ns = 1e9*(p1d_fall - p1d_rise)
* P2B stays low into the next cycle, whose rise is one period after this one's
let phase2_ns = 1e9*(p2b_rise + period - p2b_fall)
let gate_charge_pc = -1e12*gate_charge/window
let nog_charge_pc = 1e12*nog_charge/window
print phase1_ns phase2_ns gate_charge_pc nog_charge_pc
.endc

.end
