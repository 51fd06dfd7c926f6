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
Not fully found. A third run of the same deck saved the comparator's inner nodes around the start of three cycles (`ngspice -b` on the deck that `signoff sim` wrote, 6 cycles). What it shows:
- VDIV stays 15 to 30 mV above VREF through every decision, with the right sign, so the divider and the reference are not at fault. Both inputs dip by 10 to 15 mV as CLK rises, but together.
- The integrator goes the right way in every cycle: 55 ns after CLK starts to rise DP is 110 mV under DN both in a cycle that decides right and in one that decides wrong.
- At ff_hot the integrator falls so fast that by then both DP and DN are under the threshold of MRP and MRN, so both sides of the latch are let go within a few ns of each other, and the race is decided in the latch itself. In the cycles after a skip LN overtakes LP (0.24 against 0.19 V at 55 ns) and the decision is a transfer; in the cycles after a transfer LP leads from the start.
- The comparator's own nodes start each cycle alike to a few millivolts (DP and DN at VIN, LP and LN at zero, the latch supply TOP at 0.153 V, CUT at 0.375 and 0.378 V), so what remembers the last decision is probably outside the cell: the clock gate's latches, whose state sets the load that OUTP and OUTN see as they start to move. This was not run.

The comparator bench runs at VIN 0.5 V, gives both inputs the same source, changes the sign of the overdrive every three cycles, and loads OUTP and OUTN with a copy of the gate's NAND latch only, so it does not see this. At tt and ss_cold the integrator is slower against the latch's release (165 and 821 ns to a decision), and DP and DN part further before both are let go.

## Fix
Not made yet. Candidates: let the latch go later against the integrator at the fast corner, or stop the integrator higher, so that one side is released well before the other; and balance the loads of OUTP and OUTN, then give the comparator bench the clock gate as load. The rows stand in `signoff/pending` with these figures.
