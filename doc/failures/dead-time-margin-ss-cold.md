# Dead time shorter than twice the switch turn-off at ss_cold

## What was seen
The converter bench prints the two dead times that the core sees and the slowest switch turn-off of each edge. At VIN 0.55 V and 2 uA the margin, dead time less twice the turn-off, is 6 ns at tt and 31 ns at ff_hot, but -269 ns at ss_cold (`signoff sim signoff/tahboost.toml converter --corner ss_cold --at vdd=0.55`, extracted core). The dead times there are 150 to 160 ns, and the switches take 130 to 270 ns to turn off. The row dead_time_margin fails at ss_cold.

## Causes
1. At ss, 0 C and VIN 0.55 V every lvt gate runs in weak inversion, since the nfet_01v8_lvt threshold is about 0.56 V there. Each stage of the phase generator, the drivers and the gate control takes 40 to 60 ns, and a turn-off passes three or four of them.
2. The dead times must also stay at or under 200 ns at ss_cold with VIN 0.5 V, where the same gates are about twice as slow again. Only the RC part of the phase generator's delays holds still over that range, so a dead time long enough at 0.55 V grows past 200 ns at 0.5 V.
3. Stronger drivers and phase-generator outputs shorten the turn-off, but they load the phase generator and lengthen its own delays at 0.5 V.

## Fix
None yet. Three attempts are recorded in `doc/sizing.md`, and the row stays in `signoff/pending` with its best figure. Note that the converter meets its rows at ss_cold with this timing, because a switch whose gate has crossed VIN/2 already conducts a thousand times less than when on, and the 10 % criterion of the turn-off is conservative.
