# Comparator offset set by the latch, not by the input pair

## What was seen
The input pair (nfet_05v0_nvt 4/18, 72 um2) gives an offset sigma of 1.0 mV from the kit's 6 mV um. Over ten fixed mismatch seeds at tt (tt_mm models, VIN 0.55 V, 250 kHz, inputs from ideal sources, outputs loaded with 5 fF, the trip point found to 0.08 mV by bisection between -20.3 and 19.7 mV) the whole comparator gave a sigma of 8.7 mV and a mean of 2.4 mV. Shifting one device's threshold by 10 mV on the nominal models moved the trip point by:

| device | size | trip-point shift per mV of threshold |
|---|---|---|
| MIP, input pair | 4/18 native | 1.00 |
| MLPP, latch PMOS | 0.42/0.5 lvt | 0.40 |
| MRP, release | 0.42/1 lvt | 0.21 |
| MHP, hold | 0.42/0.5 lvt | 0.10 |
| MLNP, MT2, MZP | | under 0.01 |

## Cause
The integrator's gain to the release point is only about 5. At 0.5 V the pair's source must sit near 0.13 V for weak inversion, DP and DN can fall only to about 0.3 V before the latch lets go, and gm/I is at most 1/(n Ut). The latch decides where the release devices' current meets the current of the latch PMOS, so both pairs act as inputs of a second comparator, and the minimum-size PMOS pair (23.8 mV sigma a device) sets most of the offset.

## Fix
The latch PMOS and the release devices went to W 1 L 1 and the hold devices to W 1 L 0.5. Over seeds 1 to 10, with the trip point found by the same bisection, the sigma fell to 3.5 mV (mean -0.1 mV), at 6.24 nW at tt and 250 kHz (4.96 nW before) and 857 ns at ss_cold (587 ns before), so matching the latch costs both energy and speed. Reaching about 1 mV would need more gain ahead of the latch (a second integrating stage on native devices) or a trim, each of which adds to the controller's 20 nW budget.
