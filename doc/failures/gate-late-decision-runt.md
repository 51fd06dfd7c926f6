# A late decision cut the phase 2 of the clock gate to a runt

## What was seen
The first cut of tahboost_gate held the decision in the NAND set-reset latch, gated its inputs with CLK, and drove the series pull-up of the NOR stage (CLKGB = not (CLK or HOLD)) from the latch through one inverter. In the gate bench at tt (`ngspice -b gate.sp` on that netlist, REG changes and late decisions as in the final bench) a skip decision 25 ns before CLK started to fall set the latch about 30 ns after the fall had begun. CLKG had already started its phase 2, rose again 66 ns later and left a runt (clkg_low_min_pct 3.4, pattern_errors 1, HOLD moving by 103 % of VIN after CLK had fallen).

## Causes
1. The path from the comparator output through the gated set, the latch and the inverter to the 36 um gate of the series pull-up took 20 to 30 ns at tt and several times that at ss_cold. The NOR stage answers the CLK fall within 10 ns, so a decision that entered the latch in that window reached the clock gate only after CLKG had started to fall.
2. Nothing tied the state that the clock gate saw to CLK, so HOLD could change at any time while CLK was low.

## Fix
1. HOLD is now a clocked copy of the latch output DEC. Its drivers pass DEC only while CLK is high (MNH2 on CLK, MPH1 on CLKCB), and a keeper holds it while CLK is low. A decision that reaches DEC after the fall waits for the next cycle.
2. MNX pulls HOLD low once CLKGB has started to rise, so a decision that meets the fall ends in a whole phase 2 rather than in a runt. The same late skip now gives a whole phase 2 that starts about 6 ns late at tt, and the bench reads no runt at any corner.
