# Gate bench ending on the last cycle's phase 2

## What was seen
With the planted fault `decision_without_latch`, `signoff run signoff/tahboost.toml` caught the fault, but the gate bench gave no value at any corner: the bench had printed 25 pattern errors at tt, and sign-off dropped the run because two measures of the last cycle found nothing ("pulse_rise ... out of interval").

## Cause
The transient stopped at exactly 72 periods. The last cycle's decision is a skip, so on the real gate no phase 2 comes there. With the fault a phase 2 does come, and it ends at the last time point, where the measure of its rise has nowhere to look.

## Fix
The transient runs a quarter of a period past the 72 cycles. With the fault the bench now prints 25 pattern errors at tt and row reg_gate_pattern fails on that figure (`signoff sim signoff/tahboost.toml gate --corner tt` on a patched copy), and tests/test_gate.py passes unchanged.
