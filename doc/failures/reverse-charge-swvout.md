# Reverse charge through SWvout at the start of phase 1

## What was seen
The first transistor cut, run by hand at tt (VIN 0.55 V, 2 uA, 250 kHz, schematic), settled near 1.14 V instead of the expected 1.48 V. Its output was not periodic with the clock: it climbed from 0.97 V to 1.26 V over seven cycles and then lost about 0.25 V in one cycle, again and again. In the collapsing cycle C1 was found charged to 0.94 V in phase 1.

With the phases fed from timed sources (100 ns dead time, P1D 100 ns after P1) the output held at 1.41 V, but 3.2 pC of the 8 pC delivered each cycle flowed back out of VOUT, and the efficiency was 61 %.

## Causes
1. Both ground switches closed together at the start of phase 1, so C2T fell from 2 VIN to VIN together with C1T. M3 of sw_vout, whose gate is C1T and source is C2T, kept the voltage of C1 as its drive and pulled the SWvout gate down with C2T. SWvout then stayed fully on while C1T fell below VOUT.
2. The prototype NOG gave about 20 ns of dead time and raised P1D with P1, so SWvdd1 could close while SWvout still conducted. That tied VOUT to VIN through two on switches, which is the collapse seen every seven cycles.
3. Even with M3 off, the SWvout gate sits at C2T (2 VIN) when phase 2 ends. M2 can only lift it once C1T is a threshold below VOUT, so during the fall of C1T the switch conducts backwards, and SWgnd1 pulls that reverse current through C1. At tt about 67 uA flowed for about 50 ns.

## Fixes
1. SWgnd2 is driven from P1D instead of P1. C2T now stays at 2 VIN while C1T collapses, so M3 turns off as soon as C1T falls below C2T plus its threshold.
2. The NOG gets a real dead time and a rising-edge delay on P1D (see the NOG schematic).
3. A 0.5 pF cap_mim_m3_1 from the SWgnd1 gate to the SWvout gate (port KICK of sw_vout) lifts that gate by about 0.13 V as phase 1 starts. Because SWvout is in weak inversion there, this cuts the reverse current many times. With timed phases at tt the reverse charge went from 3.2 pC to 0.64 pC a cycle and the efficiency from 61 % to 76 %. Kick capacitors of 0.25, 0.35, 0.5, 0.7, 1 and 2 pF gave 0.58, 0.57, 0.64, 0.74, 0.87 and 1.35 pC. Larger ones draw more from VOUT when the gate is pulled back at the end of phase 1. We took 0.5 pF for margin at the other corners, which have not been run with it yet.

The reverse charge is still about 8 % of the delivered charge at tt, against the 3 % that the budget holds. The converter bench prints it as qrev_pc.
