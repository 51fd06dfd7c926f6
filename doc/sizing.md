# Switch sizing attempts

The switches are sized at ss_cold (ss, VIN 0.5 V, 0 C) with the gate voltage each one really sees, and their length is chosen on the trade between gate charge, paid at every corner, and leakage, paid at ff_hot. `doc/switches.md` has the on-resistance and off current of the present sizes at both corners. Every figure below is from the schematic.

## Attempt 1: lvt PMOS at L 0.5 um (present design)

SWvdd1, SWvdd2 and SWi2 are pfet_01v8_lvt 160/0.5, SWvout 320/0.5, SWi1 a pfet_01v8 50/0.35, and the ground switches nfet_01v8_lvt 50/0.5. This puts the VIN-driven switches near 6 to 7 kOhm at ss_cold, close to the 5 kOhm of the specification's budget. The weak-inversion saturation of a 15 kOhm switch (about 2.3 uA against the more than 4 uA that each phase needs) ruled out the 15 kOhm of the first plan.

From `signoff run signoff/tahboost.toml` with the final phase generator, and `signoff sim signoff/tahboost.toml noload --corner ff_hot` for the no-load input at ff_hot:

| corner | Vout at 0.55 V, 2 uA (V) | efficiency (%) | no-load input (uW) |
|---|---|---|---|
| tt | 1.466 | 74.2 | 0.77 |
| ss_cold | 1.428 | 73.9 | not run |
| ff_hot | 1.376 | 33.4 | 6.3 |

At ss_cold the converter does not hold its output at 0.5 V (`doc/failures/ss-cold-collapse.md`). SWvout (24 kOhm at ss_cold with VIN less 80 mV of drive) and SWi1 (22 kOhm) are the weak ones.

## Attempt 2: lvt PMOS at L 1 um

The lvt PMOS switches went to L 1 um and three times the width, which keeps their on-resistance at ss_cold (412 kOhm against 136 kOhm for 10 um at L 1 and L 0.5). M2 of sw_vdd, M2 and M3 of sw_vout and the kick capacitor were scaled with them.

These runs used the prototype phase generator (10 to 20 ns of dead time), so they compare with attempt 1 run the same way, which gave 73.7 % at tt, 31.9 % at ff_hot and 6.7 uW with no load at ff_hot.

| corner | Vout at 0.55 V, 2 uA (V) | efficiency (%) | no-load input (uW) |
|---|---|---|---|
| tt | 1.441 | 62.3 | not run |
| ff_hot | 1.409 | 30.3 | 10.8 |

The gate charge grew about six times and cost 11 points at tt, while ff_hot did not improve. The loss at ff_hot is therefore not set by the channel leakage of the PMOS switches alone. A split of the no-load current at ff_hot (schematic, prototype phase generator) gave 8.2 uA into tahboost_core and 0.87 uA into the phase generator at VIN 0.6 V. This attempt was dropped, and L 0.5 um stays.

## efficiency_light at ff_hot

The plan's analysis puts this row (50 % at 0.2 uA and 25 kHz) out of reach at ff_hot, at about 40 % at best. The present design reaches 4.3 % there (schematic, `signoff run signoff/tahboost.toml`), with the output at 0.99 V and 32.7 pC a cycle flowing back from VOUT, which matches the 2.2 uA off current of SWvout at ff_hot over a 20 us phase. At tt the row gives 66.1 % and at ss_cold 74.9 %. The row stands in `signoff/pending` until three recorded attempts show it either met or out of reach.
