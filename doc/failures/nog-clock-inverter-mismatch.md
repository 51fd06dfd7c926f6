# Start-up lost at ss_cold over mismatch with the drawn phase generator

## What was seen
With the phase generator drawn and its delay lines in res_high_po, `signoff run signoff/tahboost.toml` gave 1.148 V at ss_cold, VIN 0.5 V and 2 uA against 1.15 V (vout_min), and the start-up row failed at ss_cold. Of its 10 mismatch samples, 9 did not settle above 2.3 VIN. With SWvout widened to 400 um the nominal output rose to 1.172 V, but the samples spread from 0.948 to 1.201 V and 5 of them did not settle. Before the phase generator changed, the same samples spread over 24 mV.

## Causes
1. The clock inverter (MP0, MN0) was left at the minimum width of 0.42 um, while the NOR pull-up that it drives (MP1A) had grown from 3 to 12 um for the res_high_po lines (`doc/failures/nog-high-po-line-loading.md`).
2. At ss, 0 C and VIN 0.5 V that inverter runs in weak inversion, so CLKB rose and fell over hundreds of nanoseconds. Where CLKB crosses the NOR's threshold then depends on the threshold mismatch of a few small transistors, and with it the phase-1 timing of the whole converter.

## Fix
1. MP0 and MN0 are 2 um wide. On the extracted converter vout_min at ss_cold is 1.188 V again, and the 10 samples settle between 1.174 and 1.198 V, with the core at its signed-off sizes (`doc/sizing.md`).
2. Every stage that drives a widened gate is to be checked for its edge at ss_cold, since a minimum device there costs both delay and matching.
