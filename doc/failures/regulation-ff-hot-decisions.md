# Regulation at ff_hot: pump decisions with VOUT above the trip point

## What was seen
In `signoff run signoff/tahboost.toml` (converter blocks extracted, controller on its schematics) the regulated rows at ff_hot missed where tt and ss_cold met them:

| row | point | ff_hot | limit |
|---|---|---|---|
| reg_vout | VIN 0.6 V, no load and 0.2 uA | 1.353 and 1.342 V | 1.19 to 1.31 V |
| reg_ripple | VIN 0.6 V with no load, 0.2 and 2 uA, VIN 0.55 V at 2 uA | 128.4, 193, 191 and 120.6 mV | 120 mV |
| reg_startup | 2 uA | not settled: the two 10-cycle averages at the end differ by 1.9 % (90 % reached after 13.6 cycles) | 100 cycles, settled within 1 % |

The same gate, divider and comparator benches passed at ff_hot: no pattern error, the tap within 0.001 mV of VOUT/4 and 99.9 % of a step, a decision in 82 ns with 2 mV of overdrive.

A run of the regulated waveforms at ff_hot, VIN 0.6 V and no load, with the comparator's inputs and outputs saved (`signoff sim signoff/tahboost.toml reg_waveforms --corner ff_hot --at vdd=0.6 --at iload=0 --at settle=0`, and its deck run again with more nodes saved), showed the comparator calling a transfer in every cycle that follows a skipped one, while VDIV sat 15 to 31 mV above VREF. VOUT then climbs by about 65 mV every second cycle and falls by about 18 mV in each cycle between, from the leakage of the PMOS switches at 70 C (finding 17), so it settles well above the trip point.

## Cause
The comparator decides right. The benches stepped too coarsely to follow its latch at ff_hot.

A first run of the same deck saved the comparator's inner nodes around the start of three cycles. VDIV stayed 15 to 30 mV above VREF through every decision, and the integrator went the right way in every cycle (55 ns after CLK started to rise DP was 110 mV under DN, in a cycle that decided right and in one that decided wrong). At ff_hot the integrator falls so fast that both sides of the latch are let go within a fraction of a nanosecond: DP and DN pass the release point of MRP and MRN at about 30 mV/ns, 9 mV apart with 2.8 mV at the input, and the latch then settles within a few ns. The comparator's own nodes started each cycle alike to a few millivolts, which pointed outside the cell, at the clock gate.

The clock gate turned out to carry the last decision only through CLKG, and to the simulator rather than to the comparator. The deck that `signoff sim signoff/tahboost.toml reg_waveforms --corner ff_hot --at vdd=0.6 --at iload=0 --at settle=0 --at cycles=6` wrote was run again with `ngspice -b` for 12 cycles, with the comparator's and the gate's inner nodes saved, once with the bench's steps and once with a maximum step of 2 ns (0.0005/fclk), and a third time for 8 cycles with 0.4 ns. These runs take the controller from its schematics and the converter blocks from Magic's extraction. Cycle by cycle:

| run | maximum step | wrong decisions in cycles 2 to 11 | VOUT at the cycle starts, from cycle 2 | ripple over cycles 4 to 11 |
|---|---|---|---|---|
| bench | 10 ns | 4 (transfers with VDIV 6.5 to 34.8 mV above VREF) | 1.253 to 1.402 V | 124 mV |
| 2 ns | 2 ns | none, down to 2.4 and -1.3 mV | 1.219 to 1.285 V | 83 mV |
| 0.4 ns | 0.4 ns | none in cycles 2 to 7, the same as with 2 ns | within 0.1 mV of the 2 ns run | not run |

After a transfer, CLKG rises with CLK, and the phase generator and the switches hold the step near 1 ns through the comparator's decision. After a skipped cycle CLKG is already high and nothing else moves, so the step grows from the CLK breakpoint to 6 and then 10 ns just as the latch is let go (steps at 35.8, 41.9, 48.1 and 58.1 ns after the CLK rise in cycle 4 of the bench run). Both release devices then turn off within one step, and the latch lands on either side. With 2 ns steps the decision no longer depends on the last one, so no load difference at OUTP and OUTN is needed to explain what was seen, and the gate was left as it is.

At tt and ss_cold the decision takes about 165 and 820 ns, and the latch is let go over many steps, so the 10 ns steps were enough there. The comparator bench already runs with 2 ns steps, which is why it never showed the fault. The result also hangs on where the steps happen to fall: with the merged core (`doc/layout.md`) and 10 ns steps the same point gave 1.250 V and 103.8 mV, inside both limits, where Magic's netlist had given 1.353 V.

## Fix
The circuit is unchanged. Every bench that runs with REG high (regulated, reg_mode, reg_waveforms, and startup with REG high) carries a source of its own, vsteps, whose corners fall every 2 ns over the first 200 ns of each cycle. ngspice stops at each corner, so the step stays at 2 ns or less over the comparator's decision at ff_hot and at 10 ns elsewhere. With REG low the start-up bench delays that source past the end of the run, and the specification's start-up rows are run as before.

At ff_hot, VIN 0.6 V and no load (ngspice on the deck that `signoff sim signoff/tahboost.toml regulated --corner ff_hot --at vdd=0.6 --at iload=0` wrote, with the merged core):

| maximum step | VOUT (V) | ripple (mV) | highest node (V) | run time |
|---|---|---|---|---|
| 10 ns, the bench before | 1.2498 | 103.8 | 1.624 | 24 s |
| 2 ns over the first 200 ns of each cycle | 1.2452 | 83.87 | 1.5785 | 41 s |
| 2 ns throughout | 1.2452 | 83.84 | 1.5784 | 80 s |

The regulated rows at ff_hot with the new bench (`signoff sim signoff/tahboost.toml regulated --corner ff_hot --samples 0`, converter blocks extracted with the merged core, controller from its schematics):

| VIN, load | VOUT before (V) | VOUT now (V) | ripple before (mV) | ripple now (mV) |
|---|---|---|---|---|
| 0.55 V, no load | 1.237 | 1.232 | 74.7 | 75.3 |
| 0.55 V, 0.2 uA | 1.236 | 1.230 | 108.1 | 79.7 |
| 0.55 V, 2 uA | 1.215 | 1.215 | 120.6 | 89.5 |
| 0.6 V, no load | 1.353 | 1.248 | 128.4 | 82.5 |
| 0.6 V, 0.2 uA | 1.342 | 1.240 | 193 | 97.7 |
| 0.6 V, 2 uA | 1.218 | 1.224 | 191 | 115.5 |

The "before" columns are the sign-off run of "What was seen". VOUT at VIN 0.5 V and 2 uA is 1.204 V (reg_vout_min), and the highest node with no load at VIN 0.6 V 1.579 V (reg_node_max). The efficiency at VIN 0.55 V is 37.9 % at 2 uA and 7.7 % at 0.2 uA, which still miss for the leakage of the PMOS switches (finding 17). Start-up with REG high at ff_hot reaches 90 % after 14.5 cycles, and its last two 10-cycle averages differ by 0.09 % (`signoff sim signoff/tahboost.toml startup --corner ff_hot --at iload=2e-6 --at fclk=250e3 --at reg=1 --samples 0`).
