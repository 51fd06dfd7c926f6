* tahboost model parameters: flying capacitance, parasitic capacitance of each capacitor node and SWvout gate charge

.param vdd=0.55
.csparam vdd={vdd}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* every switch open
vvin vin 0 {vdd}
vvout vout 0 {3*vdd}
vp1 p1 0 0
vp1d p1d 0 0
vp2b p2b 0 {vdd}

* capacitor nodes
* At 0.5 us they ramp in 10 ns from their phase-1 to their phase-2 levels, as
* the stack does, and at 1.5 us back again, so both plates of C1 and of C2
* move together and each node takes its parasitic charge. The ramps are fast
* so that no switch conducts for long while its gate catches up with its
* node. At 2.5 us C1T, and at 3 us C2T, rise by 0.1 V alone, which charges C1
* and then C2 through their bottom plates.
vc1t c1t 0 pwl(0 {vdd} 0.5u {vdd} 0.51u {3*vdd} 1.5u {3*vdd} 1.51u {vdd} 2.5u {vdd} 2.51u {vdd+0.1})
vc1b c1b 0 pwl(0 0 0.5u 0 0.51u {2*vdd} 1.5u {2*vdd} 1.51u 0)
vc2t c2t 0 pwl(0 {vdd} 0.5u {vdd} 0.51u {2*vdd} 1.5u {2*vdd} 1.51u {vdd} 3u {vdd} 3.01u {vdd+0.1})
vc2b c2b 0 pwl(0 0 0.5u 0 0.51u {vdd} 1.5u {vdd} 1.51u 0)

xcore vin vout 0 c1t c1b c2t c2b p1 p1d p2b tahboost_core
xcaps c1t c1b c2t c2b vout 0 tahboost_caps

.option method=gear
.tran 0.5n 3.2u 0 0.5n

.control
set num_threads=1
save i(vc1t) i(vc1b) i(vc2t) i(vc2b)
run

* charge that each node takes on each step
* A source's current is counted into its positive node, so the charge that a
* node takes is minus its integral. The off current of the switches flows
* through the same sources. The settled current before each step is taken
* out up to the middle of its ramp, 5 ns into the window, and the settled
* current after it for the other 195 ns.
let early = 5n
let late = 195n
foreach node c1t c1b c2t c2b
  meas tran rise_$node integ i(v$node) from=0.5u to=0.7u
  meas tran low_$node avg i(v$node) from=0.3u to=0.5u
  meas tran high_$node avg i(v$node) from=1.3u to=1.5u
  meas tran fall_$node integ i(v$node) from=1.5u to=1.7u
  meas tran settled_$node avg i(v$node) from=2.3u to=2.5u
  let up_$node = -(rise_$node - early*low_$node - late*high_$node)
  let down_$node = fall_$node - early*high_$node - late*settled_$node
end

* parasitic capacitances and the SWvout gate charge
* On the way up M3 of sw_vout discharges the SWvout gate from VOUT into C2T,
* so C2T takes less than its own parasitic charge by that gate charge, and
* its capacitance is taken on the way down. On the way down, as C1T falls
* below VOUT, SWvout lets charge from VOUT into C1T until its gate is lifted,
* so the C1T capacitance is taken on the way up.
let cp_c1t_pf = 1e12*up_c1t/(2*vdd)
let cp_c1b_pf = 1e12*up_c1b/(2*vdd)
let cp_c2t_pf = 1e12*down_c2t/vdd
let cp_c2b_pf = 1e12*up_c2b/vdd
let vout_gate_pc = 1e12*(down_c2t - up_c2t)

* flying capacitors
* The bottom plate gives back the charge that its top plate's step puts on
* the capacitor, and nothing else moves, so the bottom-plate source sees the
* whole capacitance between the plates, wiring included. Its settled
* current over the 200 ns before the step is taken out.
meas tran step_c1 integ i(vc1b) from=2.5u to=2.7u
meas tran before_c1 avg i(vc1b) from=2.3u to=2.5u
meas tran step_c2 integ i(vc2b) from=3u to=3.2u
meas tran before_c2 avg i(vc2b) from=2.8u to=3u
let c1_pf = 1e12*(step_c1 - 200n*before_c1)/0.1
let c2_pf = 1e12*(step_c2 - 200n*before_c2)/0.1

* A flying capacitor under 1 pF is taken as missing.
if c1_pf > 1 and c2_pf > 1
  print c1_pf c2_pf cp_c1t_pf cp_c1b_pf cp_c2t_pf cp_c2b_pf vout_gate_pc
else
  echo "error: no capacitance between the plates of C1 or C2"
end
.endc

.end
