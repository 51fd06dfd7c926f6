# Divider's AC ratio misses 1/4 with four equal MIMs

## What was seen
benches/divider.sp steps VOUT by 50 mV and prints the tap's change 1 us later as a share of 12.5 mV. With four equal 0.5 pF MIMs and their bottom-plate estimates, the tap moves by 98.6 % of its share with no load, and by 93.8 % at tt (93.5 % at ss_cold and 93.8 % at ff_hot, with the low and high MIM corners) with the comparator's input gate on VDIV. The rest arrives with the DC time constant of the diodes, 83 us to within 1 % at tt and 272 us at ss_cold.

## Cause
Every capacitance from an inner node to VSS lowers the capacitive ratio, and none can raise it. C1 keeps its bottom plate on VSS and C4 on VOUT, where they cost nothing, but C2 and C3 must put a bottom plate (about 5.6 fF each, 1.1 % of the MIM) on an inner node. On VDIV or N3 each costs about 0.7 % of the ratio, on N2 about 1 %, so the best orientation still loses 1.4 %. The comparator's native gate (W 4 L 18) adds about 43 fF on VDIV while it is in reset, when a transfer arrives, and about 120 fF while it decides.

## Fix
The cell keeps its four equal MIMs and gains a fifth of 18 fF (W 2.85) from VDIV to VOUT, which makes up the comparator's gate and the inner bottom plates. Two ways were measured on the bench at tt:

| variant | tap step, no load | tap step, comparator gate on VDIV |
|---|---|---|
| equal MIMs | 98.6 % | 93.8 % |
| MIMs graded to C2 = C3 = C1 + 5.5 fF, C4 = C3 + 16.7 fF (W 15.6, 15.687, 15.687, 15.948) | 99.9 % | 95.1 % |
| equal MIMs and an 18 fF MIM from VDIV to VOUT (kept) | 104.8 % | 99.9 % |

The fifth MIM makes up a load only of the size it was made for, tahboost_cmp's W 4 L 18 input device, so it must change with that device. The DC level is the diodes' alone either way, so the error only delays part of each step.
