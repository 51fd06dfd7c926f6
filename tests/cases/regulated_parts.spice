* Parts shared by the regulated-mode stand-ins, for a 1 MHz clock

* controller: VREF on a 0.3 V source through 1 MOhm, and a resistive VOUT/4
.subckt reg_stub VOUT VSS
vsource source VSS 0.3
rref source vref 1meg
cref vref VSS 1p
xdiv VOUT VSS vdiv div_stub
.ends

.subckt div_stub VOUT VSS VDIV
r4 VOUT n3 1meg
r3 n3 n2 1meg
r2 n2 VDIV 1meg
r1 VDIV VSS 1meg
.ends

* gates and capacitor top with known peaks after the first phase 2
* Each peaks for 100 ns at 6 us. A spike to 2.5 V at 0.2 us comes before the
* first phase 2, which the highest node leaves out.
.subckt node_stub c1t vss c1t_peak=1.5 vdd1_peak=1.4 vout_peak=1.3
vearly early vss pulse(0 1 0.2u 10n 10n 100n 100u)
vlate late vss pulse(0 1 6u 10n 10n 100n 100u)
bc1t c1t vss v = 0.55 + ({c1t_peak} - 0.55)*v(late) + (2.5 - 0.55)*v(early)
bgate_vdd1 gate_vdd1 vss v = 0.55 + ({vdd1_peak} - 0.55)*v(late) + (2.5 - 0.55)*v(early)
bgate_vout gate_vout vss v = 1.2 + ({vout_peak} - 1.2)*v(late) + (2.5 - 1.2)*v(early)
.ends
