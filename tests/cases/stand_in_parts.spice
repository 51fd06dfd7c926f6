* Parts shared by the stand-ins, for a 1 MHz clock

* MiM capacitor, with the kit's inner name c1
.subckt mim_cap top bottom
c1 top bottom 60p
.ends

* gate waveforms
* The SWvout gate normally falls from 1.5 V to 1.0 V between 80 ns and 120 ns
* of the cycle and bounces back up by 0.1 V at 140 ns. Between slow_from and
* slow_until every gate swings further and the SWvout gate falls to 0.8 V
* over 100 ns instead. Both sets agree at the cycle boundaries.
.subckt core_stub vss slow_from=0 slow_until=0 gnd1_fall=40n i2_rise=20n
vsquare square vss pulse(0 1 600n 20n 20n 340n 1u)
vfast fast vss pulse(0 1 80n 40n 40n 480n 1u)
vslow slow vss pulse(0 1 80n 100n 40n 420n 1u)
vbounce bounce vss pulse(0 0.2 130n 10n 10n 1n 1u)
bselect select vss v = time < {slow_from} ? 0 : (time < {slow_until} ? 1 : 0)

bgate_vdd1 gate_vdd1 vss v = (1.2 + 0.2*v(select))*v(square)
bgate_vdd2 gate_vdd2 vss v = 0.2 + (0.9 + 0.1*v(select))*v(square)
bgate_vout gate_vout vss v = v(select) > 0.5 ? 1.5 - 0.7*v(slow) : 1.5 - 0.5*(v(fast) - v(bounce))

* driven gates, at 0.55 V
* SWgnd1 and SWgnd2 turn off from 965 ns and 975 ns, SWi1 and SWi2 from 505 ns.
vgate_gnd1 gate_gnd1 vss pulse(0.55 0 965n {gnd1_fall} 20n 500n 1u)
vgate_gnd2 gate_gnd2 vss pulse(0.55 0 975n 20n 20n 500n 1u)
vgate_i1 gate_i1 vss pulse(0 0.55 505n 40n 20n 400n 1u)
vgate_i2 gate_i2 vss pulse(0 0.55 505n {i2_rise} 20n 400n 1u)
.ends

* phases and flying-capacitor tops, in step with a P2B that is low from 55 ns to
* 505 ns of every cycle
* P1 passes 0.275 V at 545 ns and 965 ns, P1D at 575 ns and 975 ns, with the
* defaults. C1T and C2T fall to 0 V from 985 ns, over 40 ns and 20 ns, and
* come back before the next P1D fall.
.subckt phase_stub p1 p1d c1t c2t vss p1_up=535n p1_down=955n p1d_up=565n p1d_down=965n
vp1 p1 vss pulse(0 0.55 {p1_up} 20n 20n {p1_down - p1_up - 20e-9} 1u)
vp1d p1d vss pulse(0 0.55 {p1d_up} 20n 20n {p1d_down - p1d_up - 20e-9} 1u)
vc1t c1t vss pulse(0.55 0 985n 40n 40n 200n 1u)
vc2t c2t vss pulse(0.55 0 985n 20n 20n 200n 1u)
.ends

* gates with a known peak
* Each gate sits 0.2 V under its peak and reaches it for 100 ns at 5 us. A spike
* to 2.5 V at 2 us lies before the measuring window.
.subckt peak_core vss vdd1_peak=1 vout_peak=1
vearly early vss pulse(0 1 2u 10n 10n 100n 100u)
vlate late vss pulse(0 1 5u 10n 10n 100n 100u)
bgate_vdd1 gate_vdd1 vss v = {vdd1_peak} - 0.2 + 0.2*v(late) + (2.5 - {vdd1_peak} + 0.2)*v(early)
bgate_vout gate_vout vss v = {vout_peak} - 0.2 + 0.2*v(late) + (2.5 - {vout_peak} + 0.2)*v(early)
.ends
