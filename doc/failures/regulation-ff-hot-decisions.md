# Regulation at ff_hot: pump decisions with VOUT above the trip point

## What was seen
In `signoff run signoff/tahboost.toml` (converter blocks extracted, controller on its schematics) the regulated rows at ff_hot missed where tt and ss_cold met them:

| row | point | ff_hot | limit |
|---|---|---|---|
| reg_vout | VIN 0.6 V, no load and 0.2 uA | 1.353 and 1.342 V | 1.19 to 1.31 V |
| reg_ripple | VIN 0.6 V at 0.2 and 2 uA, VIN 0.55 V at 2 uA | 193, 191 and 120.6 mV | 120 mV |
| reg_startup | 2 uA | not settled: the two 10-cycle averages at the end differ by 1.9 % (90 % reached after 13.6 cycles) | 100 cycles, settled within 1 % |

The same gate, divider and comparator benches passed at ff_hot: no pattern error, the tap within 0.001 mV of VOUT/4 and 99.9 % of a step, a decision in 82 ns with 2 mV of overdrive.

A run of the regulated waveforms at ff_hot, VIN 0.6 V and no load, with the comparator's inputs and outputs saved (`signoff sim signoff/tahboost.toml reg_waveforms --corner ff_hot --at vdd=0.6 --at iload=0 --at settle=0`, and its deck run again with more nodes saved), showed the comparator calling a transfer in every cycle that follows a skipped one, while VDIV sat 15 to 31 mV above VREF. VOUT then climbs by about 65 mV every second cycle and falls by about 18 mV in each cycle between, from the leakage of the PMOS switches at 70 C (finding 17), so it settles well above the trip point.

## Cause
Not fully found. What the run shows: as CLK rises, VDIV falls by 15 mV and VREF by 12 mV within the first 80 ns after a skipped cycle, against 10 and 7 mV after a transfer, and at ff_hot the comparator decides within that time (82 ns). Both inputs are high-impedance nodes, the divider's tap and the reference, and the two take the kick of the comparator's clock through the native pair differently, so it is not absorbed before the decision. Why the kick differs after a skipped cycle was not found. The comparator bench feeds both inputs through equal 1 MOhm and 0.5 pF, so the kicks on its two inputs are alike, and the bench does not see what unequal nodes do. At tt and ss_cold the decision takes 165 and 821 ns, and the inputs have settled by then.

## Fix
Not made yet. Candidates: capacitance on VREF and VDIV that holds the kick under a millivolt, or a comparator that waits for its inputs to settle at the fast corner. The rows stand in `signoff/pending` with these figures.
