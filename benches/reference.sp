* tahboost reference: VREF and its supply current after settling, and its start-up from above

.param vdd=0.55
.param ramp=40u stop=10m
.csparam ramp={ramp}
.csparam stop={stop}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/tahboost_ref.spice

* supply ramps from zero over ten clock periods: 10 Ohm source, 1 nF at the pin
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

xdut vin 0 vref tahboost_ref

* comparator input: the native gate of tahboost_cmp, with its tail at VSS,
* where its capacitance to VSS is largest and holds VREF back most at start-up
xload 0 vref 0 0 sky130_fd_pr__nfet_05v0_nvt L=18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear
.tran 0.1u {stop} 0 2u uic

.control
set num_threads=1
save v(vref) i(vpin)
run

* Both stages settle from above with time constants up to about 1 ms at
* ss_cold, so the final value is taken over the last millisecond of 10 ms.
let last = stop - 1m
let check = stop - 2m
meas tran final avg v(vref) from=$&last to=$&stop
meas tran final_before avg v(vref) from=$&check to=$&last
meas tran supply avg i(vpin) from=$&last to=$&stop
let vref_mv = 1e3*final
let ref_supply_na = 1e9*supply
if abs(final - final_before) > 0.1m
  echo "error: VREF still moves by more than 0.1 mV a millisecond at the end of the run"
end

* start-up: VREF against its final value from the end of the ramp
* Before the end of the ramp VREF follows VIN itself.
let ramp_end = ramp
let at_10us = ramp + 10u
let at_100us = ramp + 100u
let at_1ms = ramp + 1m
meas tran lowest min v(vref) from=$&ramp_end to=$&stop
meas tran vref_10us find v(vref) at=$&at_10us
meas tran vref_100us find v(vref) at=$&at_100us
meas tran vref_1ms find v(vref) at=$&at_1ms
let ref_low_mv = 1e3*(lowest - final)
let ref_over_10us_mv = 1e3*(vref_10us - final)
let ref_over_100us_mv = 1e3*(vref_100us - final)
let ref_over_1ms_mv = 1e3*(vref_1ms - final)

print vref_mv ref_supply_na ref_low_mv ref_over_10us_mv ref_over_100us_mv ref_over_1ms_mv
.endc

.end
