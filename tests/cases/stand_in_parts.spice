* Parts shared by the stand-ins, for a 1 MHz clock

* output capacitor, with the inner name c1 of the kit's MiM capacitor
.subckt output_cap top bottom
c1 top bottom 60p
.ends

* gate waveforms
* The SWvout gate normally falls from 1.5 V to 1.0 V between 80 ns and 120 ns
* of the cycle and bounces back up by 0.1 V at 140 ns. Between slow_from and
* slow_until every gate swings further and the SWvout gate falls to 0.8 V
* over 100 ns instead. Both sets agree at the cycle boundaries.
.subckt core_stub vss slow_from=0 slow_until=0
vsquare square vss pulse(0 1 600n 20n 20n 340n 1u)
vfast fast vss pulse(0 1 80n 40n 40n 480n 1u)
vslow slow vss pulse(0 1 80n 100n 40n 420n 1u)
vbounce bounce vss pulse(0 0.2 130n 10n 10n 1n 1u)
bselect select vss v = time < {slow_from} ? 0 : (time < {slow_until} ? 1 : 0)

bgate_vdd1 gate_vdd1 vss v = (1.2 + 0.2*v(select))*v(square)
bgate_vdd2 gate_vdd2 vss v = 0.2 + (0.9 + 0.1*v(select))*v(square)
bgate_vout gate_vout vss v = v(select) > 0.5 ? 1.5 - 0.7*v(slow) : 1.5 - 0.5*(v(fast) - v(bounce))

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
