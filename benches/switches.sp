* tahboost_core switches: on-resistance in the on phase, off current in the off phase

.param vdd=0.55 drop=0.08
.csparam vdd={vdd}
.csparam drop={drop}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* terminals held by sources, set for each state below
vvin vin 0 {vdd}
vvout vout 0 0
vc1t c1t 0 0
vc1b c1b 0 0
vc2t c2t 0 0
vc2b c2b 0 0
vp1 p1 0 0
vp1d p1d 0 0
vp2b p2b 0 0

xcore vin vout 0 c1t c1b c2t c2b p1 p1d p2b tahboost_core

.control
set num_threads=1
* each state is a new plot, so figures are echoed as they come
let across = 0.02
let flying = vdd - drop

* phase 1, on: VIN and ground switches with 20 mV across
alter vp1 dc = $&vdd
alter vp1d dc = $&vdd
alter vp2b dc = $&vdd
let level = vdd - across
alter vc1t dc = $&level
alter vc2t dc = $&level
alter vc1b dc = $&across
alter vc2b dc = $&across
let level = 3*vdd
alter vvout dc = $&level
op
let ground1_on_kohm = 1e-3*across/abs(i(vc1b))
echo ground1_on_kohm = $&ground1_on_kohm
set ground1_on_kohm = "$&ground1_on_kohm"
let ground2_on_kohm = 1e-3*across/abs(i(vc2b))
echo ground2_on_kohm = $&ground2_on_kohm
set ground2_on_kohm = "$&ground2_on_kohm"
let vdd1_on_kohm = 1e-3*across/abs(i(vc1t))
echo vdd1_on_kohm = $&vdd1_on_kohm
set vdd1_on_kohm = "$&vdd1_on_kohm"
let vdd2_on_kohm = 1e-3*across/abs(i(vc2t))
echo vdd2_on_kohm = $&vdd2_on_kohm
set vdd2_on_kohm = "$&vdd2_on_kohm"

* phase 1, off: series switches and SWvout at no load
alter vc1t dc = $&vdd
alter vc2t dc = $&vdd
alter vc1b dc = 0
alter vc2b dc = 0
op
let i1_off_na = 1e9*abs(i(vc1b))
echo i1_off_na = $&i1_off_na
set i1_off_na = "$&i1_off_na"
let i2_off_na = 1e9*abs(i(vc2b))
echo i2_off_na = $&i2_off_na
set i2_off_na = "$&i2_off_na"
let vout_off_na = 1e9*abs(i(vvout))
echo vout_off_na = $&vout_off_na
set vout_off_na = "$&vout_off_na"

* phase 2, on: C1 and C2 hold VIN less the loaded drop, which sets the SWvout drive
alter vp1 dc = 0
alter vp1d dc = 0
alter vp2b dc = 0
let level = vdd - across
alter vc2b dc = $&level
let level = level + flying
alter vc2t dc = $&level
let level = level - across
alter vc1b dc = $&level
let level = level + flying
alter vc1t dc = $&level
let level = level - across
alter vvout dc = $&level
op
let i2_on_kohm = 1e-3*across/abs(i(vc2b))
echo i2_on_kohm = $&i2_on_kohm
set i2_on_kohm = "$&i2_on_kohm"
let i1_on_kohm = 1e-3*across/abs(i(vc1b))
echo i1_on_kohm = $&i1_on_kohm
set i1_on_kohm = "$&i1_on_kohm"
let vout_on_kohm = 1e-3*across/abs(i(vvout))
echo vout_on_kohm = $&vout_on_kohm
set vout_on_kohm = "$&vout_on_kohm"

* phase 2, off: ground and VIN switches at no load
alter vc2b dc = $&vdd
let level = 2*vdd
alter vc2t dc = $&level
alter vc1b dc = $&level
let level = 3*vdd
alter vc1t dc = $&level
alter vvout dc = $&level
op
let ground1_off_na = 1e9*abs(i(vc1b))
echo ground1_off_na = $&ground1_off_na
set ground1_off_na = "$&ground1_off_na"
let ground2_off_na = 1e9*abs(i(vc2b))
echo ground2_off_na = $&ground2_off_na
set ground2_off_na = "$&ground2_off_na"
let vdd1_off_na = 1e9*abs(i(vc1t))
echo vdd1_off_na = $&vdd1_off_na
set vdd1_off_na = "$&vdd1_off_na"
let vdd2_off_na = 1e9*abs(i(vc2t))
echo vdd2_off_na = $&vdd2_off_na
set vdd2_off_na = "$&vdd2_off_na"

* SWvdd gates against their own nodes
define larger(a, b) (a + b + abs(a - b))/2
let vdd_gate_lag_mv = 1e3*larger(v(c1t) - v(xcore.gate_vdd1), v(c2t) - v(xcore.gate_vdd2))
echo vdd_gate_lag_mv = $&vdd_gate_lag_mv

* the same figures as a table for the documents
echo "| switch | on-resistance (kOhm) | off current (nA) |"
echo "|---|---|---|"
echo "| SWgnd1 | $ground1_on_kohm | $ground1_off_na |"
echo "| SWgnd2 | $ground2_on_kohm | $ground2_off_na |"
echo "| SWvdd1 | $vdd1_on_kohm | $vdd1_off_na |"
echo "| SWvdd2 | $vdd2_on_kohm | $vdd2_off_na |"
echo "| SWi1 | $i1_on_kohm | $i1_off_na |"
echo "| SWi2 | $i2_on_kohm | $i2_off_na |"
echo "| SWvout | $vout_on_kohm | $vout_off_na |"
.endc

.end
