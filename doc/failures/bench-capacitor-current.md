# Capacitor current rings under trapezoidal integration

## What was seen
The converter bench reported a reverse charge of 18.9 pC a cycle at tt, 0.2 uA and 25 kHz, more than twice the 8 pC that the load takes in a cycle. At 250 kHz the same deck gave 1.39 pC through signoff and 0.64 pC by hand, where the circuit and corner were the same.

## Cause
The bench takes the current out of the core from the load current plus the currents of COUT and the VOUT wire load (@c[i]). Under ngspice's default trapezoidal method a capacitor current rings from step to step with alternating sign. The reverse charge integrates only the negative part of that current, so the ringing was rectified into a false charge. It grew with the step size, which is ten times larger at 25 kHz.

## Fix
The converter, startup and noload benches run with method=gear, which damps the ringing. The reverse charge then read 0.75 pC at 25 kHz and 0.54 pC at 250 kHz, both by hand at tt.
