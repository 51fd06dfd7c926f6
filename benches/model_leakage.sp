* tahboost model parameters: SWvout off current at two voltages across it

.param vdd=0.55
.csparam vdd={vdd}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* phase 1, as in the switches bench: C1T at VIN and VOUT above it
vvin vin 0 {vdd}
vvout vout 0 {3*vdd}
vc1t c1t 0 {vdd}
vc2t c2t 0 {vdd}
vc1b c1b 0 0
vc2b c2b 0 0
vp1 p1 0 {vdd}
vp1d p1d 0 {vdd}
vp2b p2b 0 {vdd}

xcore vin vout 0 c1t c1b c2t c2b p1 p1d p2b tahboost_core

.control
set num_threads=1

* 2 VIN across, VOUT at no load
op
let vout_off_full_na = 1e9*abs(i(vvout))
echo vout_off_full_na = $&vout_off_full_na

* VIN across, VOUT sagging to 2 VIN
let level = 2*vdd
alter vvout dc = $&level
op
let vout_off_half_na = 1e9*abs(i(vvout))
echo vout_off_half_na = $&vout_off_half_na
.endc

.end
