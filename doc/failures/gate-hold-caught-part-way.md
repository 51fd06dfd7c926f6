# HOLD caught part-way by the CLK fall

## What was seen
With the clocked copy of the decision made of gated drivers only, HOLD was kept by its own charge while CLK was low and by MNX once phase 2 had started. In the gate bench at tt a pump decision 50 ns before the CLK fall left HOLD at 0.4 V when CLK fell (`ngspice -b gate.sp` on that netlist). MPG1 was then partly on, CLKGB crept up for 1.3 us, and CLKG fell 1.3 us late with a 157 ns edge, which left a 684 ns phase 2. At ss_cold the same netlist did not take a pump decision 400 ns before the fall (pattern_errors 2), because OUTN to HOLD took over 400 ns.

## Causes
1. HOLD drives the 40 um gate of MPG1, so it takes about 10 ns to cross at tt and over 100 ns at ss_cold. A change of DEC inside that time before CLK falls is frozen between the rails, and nothing restored it.
2. At ss_cold every stage of the decision path ran at a fan-out of three to five with 1 um devices, 50 to 100 ns a stage.

## Fix
1. A keeper (MPK0 to MNK2), switched on only while CLK is low, restores a HOLD caught part-way within about 10 ns at tt. Because it is off while CLK is high, it can be strong without fighting the drivers.
2. MPC1 is 6 um against a 1.5 um stack, so CLKCB rises early in the CLK fall and the hold latch closes before CLKGB moves.
3. The decision path was resized for ss_cold (1.5 um stacks, DECD 3/2 um, hold drivers 8 um), and the bench takes a decision 400 ns before the fall as the latest that must act in the same cycle. Decisions later than that may go either way.

With these, the bench reads no pattern error and no runt at tt, ss_cold and ff_hot. A decision that lands just at the close still moves HOLD after CLK has fallen while the keeper settles it: 39 % of VIN at tt for a skip 25 ns before the fall, and 13 % at ss_cold for REG rising 500 ns before it.
