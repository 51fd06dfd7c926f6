# Comparator release path leaking after the decision at ff_hot

## What was seen
Without the hold devices MHP and MHN, the release devices MRP and MRN went straight to VSS. After the decision the tail is cut and DP and DN float at about 0.15 V. At ff_hot the comparator bench showed 39.5 nA of supply current late in the decision phase, and 5.6 nA of it flowed through the release device on the side whose latch node was high. With the hold devices in place the same device carries 0.06 nA, and the total is 33.9 nA, the off current of the lvt PMOS devices.

## Cause
At ff, 70 C the precharge PMOS, though off, passes 5.6 nA into its DP or DN node. With the tail cut nothing takes that charge away, so the node rises until its release device conducts what it receives, from the high latch node through MT2. The leak is small, but it is a path from VIN to VSS that grows with the precharge device's leakage, and it would also pull a slow high latch node down at a hotter or faster corner.

## Fix
Each release device now reaches VSS through a hold device gated by its own output (MHP by OUTP, MHN by OUTN). The output that falls opens the path of its own latch node, the high one. Because the hold device then also blocks the reset path, the clear devices MZP and MZN, gated by CLKB, pull LP and LN down while CLK is low.
