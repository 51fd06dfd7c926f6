* tahboost start-up: VIN ramps from zero with the load connected

.param vdd=0.55 iload=2u fclk=250k reg=0
.param ramp=10 cycles=100 average=10
.csparam vdd={vdd}
.csparam reg={reg}
.csparam fclk={fclk}
.csparam cycles={cycles}
.csparam average={average}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* supply ramps from zero over ten clock cycles
vsupply supply 0 pwl(0 0 {ramp/fclk} {vdd})
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

* the host oscillator runs from the same supply
vsquare square 0 pulse(0 1 0 20n 20n {0.5/fclk-20n} {1/fclk})
bclock clock_source 0 v=v(supply)*v(square)
rclock clock_source clk 10k

* REG from the same supply, high for the regulated mode
breg reg_source 0 v={reg}*v(supply)
rreg reg_source reg 10k

xdut vin vout 0 clk reg tahboost

vload vout load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.2, 1)

* The run ends at the 100 cycles that the rows allow. At ss_cold the last two
* averages then differ by 0.39 %, against 0.014 % after 150 cycles, and the
* start-up figure moves from 45.02 to 44.96 cycles.
.option method=gear
.tran {0.0025/fclk} {cycles/fclk}

.control
set num_threads=1
save v(vout) v(vin)
run

let period = 1/fclk
let stop = cycles*period
let start = stop - average*period
let check = start - average*period

meas tran vout_final avg v(vout) from=$&start to=$&stop
meas tran vout_before avg v(vout) from=$&check to=$&start

* A converter that cannot carry its load settles low, where the sink has
* backed off, and would reach 90 % of that at once. So we count start-up only
* when the output has settled above 2.3 VIN (1.15 V at 0.5 V), with the whole
* load current flowing. A regulated output settles near 1.25 V at any VIN, and
* must then be above 1.15 V, the floor of the regulated rows.
let floor = (1 - reg)*2.3*vdd + reg*1.15
let drift = abs(vout_final - vout_before)/(abs(vout_final) + 1m)
let target = 0.9*vout_final
* an output that never rose keeps this value, and is judged by started below
let reached = stop
meas tran reached when v(vout)=$&target rise=1
let started = (vout_final gt floor) and (drift lt 0.01)
let cycles_to_90 = started*reached/period + (1 - started)*1e4
print cycles_to_90 vout_final started drift
.endc

.end
