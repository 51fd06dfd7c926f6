# Model output collapsed at light load at ff_hot

## What was seen
With the switches' off currents as constants, the model gave 0.08 V and 0.4 % efficiency at ff_hot, VIN 0.6 V, 0.2 uA and 25 kHz, where the extracted transistors give 0.943 V and 7.6 % (`signoff sim signoff/tahboost.toml converter --corner ff_hot --at vdd=0.6`). At 2 uA and 250 kHz the model was within 1.3 % of the transistors.

## Cause
The switches bench takes each off current at no load, with 2 VIN across SWvout and SWvdd1. At 25 kHz each phase lasts 20 us, and 2.1 uA back through SWvout alone takes 43 pC a cycle from the output, five times the load's 8 pC. In the circuit VOUT sags, the voltage across the leaking switches falls with it, and so does their current (drain-induced barrier lowering). The constant currents took no part in that, so the model found no output above zero.

## Fix
A third block deck, `benches/model_leakage.sp`, takes the SWvout off current with 2 VIN and with VIN across. The model scales the off currents of SWvout, SWvdd1 and SWvdd2 exponentially with the voltage that each holds at the model's own VOUT, and finds VOUT by bisection. At the point above it now gives 0.813 V and 6.3 %, and at 2 uA the error is unchanged. The model still overstates the leakage there, because the currents of SWvdd1 and SWvdd2 follow SWvout's slope and the voltages in phase 2 are taken from VOUT alone.
