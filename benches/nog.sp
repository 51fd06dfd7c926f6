* tahboost phase generator: dead times, P1D delay and supply current

.param vdd=0.55 fclk=250k
.param settle=4 window=4
.csparam vdd={vdd}
.csparam fclk={fclk}
.csparam settle={settle}
.csparam window={window}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* tahboost.spice brings in both tahboost_nog and tahboost_core
.include ../spice/tahboost.spice

* supply of the phase generator alone: 10 Ohm source, 1 nF at the pin
vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

* clock at VIN level through 10 kOhm, 20 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

xnog vin 0 clk p1 p1d p2b tahboost_nog

* load: the core with its six drivers, on a supply of its own
* The capacitor nodes are held at their phase-1 levels, which keeps every
* node within the device rating. The core's supply current is not counted.
vcore core_vin 0 {vdd}
vvout vout 0 {2.6*vdd}
vc1t c1t 0 {vdd}
vc2t c2t 0 {vdd}
vc1b c1b 0 0
vc2b c2b 0 0
xcore core_vin vout 0 c1t c1b c2t c2b p1 p1d p2b tahboost_core

* wire loads of the phase outputs, as in tahboost.spice
cwire_p1 p1 0 10f
cwire_p1d p1d 0 10f
cwire_p2b p2b 0 10f

.ic v(vin)={vdd} v(pin)={vdd}
.option method=gear
* Steps of 4 ns at most hold the dead times within 0.1 ns of a 2 ns run. A step
* that grows with the period moves them by up to 5 ns at 25 kHz.
.tran {0.0025/fclk} {(settle+window)/fclk} 0 4n uic

.control
set num_threads=1
save v(p1) v(p1d) v(p2b) i(vpin)
run

let period = 1/fclk
let start = settle*period
let stop = (settle+window)*period
let last = stop - period
let middle = last + period/2
let half = vdd/2

* Each pair of edges is found from the clock edge that starts it, so an
* overlap of the phases reads as a negative dead time.
meas tran p2b_rise when v(p2b)=$&half rise=1 from=$&last
meas tran p1_rise when v(p1)=$&half rise=1 from=$&last
meas tran p1d_rise when v(p1d)=$&half rise=1 from=$&last
meas tran p1d_fall when v(p1d)=$&half fall=1 from=$&middle
meas tran p2b_fall when v(p2b)=$&half fall=1 from=$&middle

meas tran supply avg i(vpin) from=$&start to=$&stop

let dead_p1d_p2b_ns = 1e9*(p2b_fall - p1d_fall)
let dead_p2b_p1_ns = 1e9*(p1_rise - p2b_rise)
let p1d_delay_ns = 1e9*(p1d_rise - p1_rise)
let supply_na = 1e9*supply
print dead_p1d_p2b_ns dead_p2b_p1_ns p1d_delay_ns supply_na
.endc

.end
