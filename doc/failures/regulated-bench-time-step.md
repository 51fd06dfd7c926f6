# Regulated bench with a long time step

## What was seen
To save time in the skipped cycles, the regulated bench was run with steps of up to 40 ns (a tmax of 0.01/fclk) instead of the converter bench's 10 ns. On the schematic at tt, VIN 0.55 V and 2 uA it then gave 75.2 % efficiency and 106 mV of ripple, against 69.9 % and 76 mV with 10 ns steps (`ngspice -b regulated.sp`, window of 25 cycles, the same netlists). A full `signoff run signoff/tahboost.toml` was made with the 40 ns steps before this was seen.

## Cause
A transfer is refined by the step control only around its edges. Between them the 40 ns steps miss part of the charge that the flying capacitors and the SWvout gate move, and the comparator's decision, taken on nodes that move by a few millivolts, shifts with it, so the whole pattern of transfers changes.

## Fix
The regulated bench keeps the converter bench's 10 ns steps, as every other bench of the converter does, and its figures come from runs made with them. A run costs about three times as much in its skipped cycles.

The 10 ns steps later proved too long for the comparator's latch at ff_hot, so every bench with REG high now also stops every 2 ns over the first 200 ns of each cycle (`doc/failures/regulation-ff-hot-decisions.md`).
