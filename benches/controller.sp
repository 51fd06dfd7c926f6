* tahboost controller: supply of the regulation controller, with the phase generator as its load

.param vdd=0.55 fclk=250k reg=1 vout=1.1
.param settle=4 window=8
.csparam vdd={vdd}
.csparam fclk={fclk}
.csparam settle={settle}
.csparam window={window}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* tahboost.spice brings in both tahboost_reg and tahboost_nog
.include ../spice/tahboost.spice

* controller supply: 10 Ohm source, 1 nF at the pin
vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

* output rail held at vout through 10 Ohm
* The divider's current is drawn from VOUT, so it is a cost of the mode too.
* Below the trip point the comparator calls for a transfer every cycle, and
* CLKG toggles every cycle, which is the most the controller can draw.
vrail rail 0 {vout}
rrail rail rail_pin 10
crail rail_pin 0 1n
vrail_meter rail_pin vout 0

* clock at VIN level through 10 kOhm, 20 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

* REG at VIN level through 10 kOhm
vreg reg_source 0 {reg*vdd}
rreg reg_source reg 10k

xreg vin vout 0 clk reg clkg tahboost_reg

* load: the phase generator on a supply of its own, which is not counted, with
* the wire loads of tahboost.spice
vnog nog_vin 0 {vdd}
xnog nog_vin 0 clkg p1 p1d p2b tahboost_nog
cwire_clkg clkg 0 10f
cwire_p1 p1 0 10f
cwire_p1d p1d 0 10f
cwire_p2b p2b 0 10f

.option method=gear
.tran {0.0025/fclk} {(settle+window)/fclk}

.control
set num_threads=1
save v(vin) i(vpin) v(vout) i(vrail_meter) v(clkg)
run

let period = 1/fclk
let start = settle*period
let stop = (settle+window)*period

let power_vin = v(vin)*i(vpin)
let power_rail = v(vout)*i(vrail_meter)
meas tran energy_vin integ power_vin from=$&start to=$&stop
meas tran energy_rail integ power_rail from=$&start to=$&stop

* CLKG low time over the window, against a clock low half of every cycle
let low = v(clkg) lt vdd/2
meas tran clkg_low integ low from=$&start to=$&stop

let vin_nw = 1e9*energy_vin/(stop - start)
let divider_nw = 1e9*energy_rail/(stop - start)
let supply_nw = vin_nw + divider_nw
let clkg_low_pct = 100*clkg_low/(stop - start)
print supply_nw vin_nw divider_nw clkg_low_pct
.endc

.end
