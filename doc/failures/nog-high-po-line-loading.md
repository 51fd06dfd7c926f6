# Phase generator too slow at ss_cold with res_high_po delay lines

## What was seen
The phase generator's delays were moved from res_xhigh_po to res_high_po, whose temperature coefficient ngspice keeps, with each line made about 2.7 times longer to keep its RC delay (R1A 330 um, R1B 1800 um, R2 2250 um) and nothing else changed. The nog bench at 250 kHz with the extracted core as load then gave dead times of 130 and 120 ns at tt but 322 and 221 ns at ss_cold, against the 200 ns of the rows dead_time_phase1_end and dead_time_phase2_end (`signoff sim signoff/tahboost.toml nog --corner X --at fclk=250e3`, schematic phase generator). With res_xhigh_po the same bench had given 111 and 116 ns at tt and 152 and 180 ns at ss_cold.

## Causes
1. res_high_po has about 320 Ohm per square against 2000 for res_xhigh_po, so for the same delay the line is longer and has several times the capacitance per ohm. Its near end loads the NOR output that drives it much more than the old line did.
2. Each NOR output rises through two pfet_01v8_lvt of 3 um in series. At ss, 0 C and VIN 0.5 V they run in weak inversion, and the heavier head of the line slowed the rise of PH2 and P1, which ends the dead times, by a factor of two more than at tt.

## Fix
1. The four series pull-ups of the two NORs (MP1A, MP1B, MP6A, MP6B) went from 3 to 12 um. This took the ss_cold dead times to 133 and 135 ns with lines of 250, 1450 and 2300 um, at a cost of about 20 nA of supply current at 250 kHz.
2. The lines were then set to 250, 1850 and 2200 um, so that the P1D-to-P2B dead time at tt covers twice the SWgnd1 turn-off again. The steps are recorded in `doc/sizing.md`.
