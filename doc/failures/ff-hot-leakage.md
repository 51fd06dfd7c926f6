# Efficiency at ff_hot lost to leakage

## What was seen
At ff, 70 C with VIN 0.55 V, 2 uA and 250 kHz the first cut reached 33.4 % against the 55 % of the efficiency row, and 4.3 % against 50 % at 0.2 uA and 25 kHz (schematic, `signoff run signoff/tahboost.toml`). At tt the same circuit gave 74.2 %. With no load it drew 6.3 uW at ff_hot against 0.77 uW at tt.

## Causes
1. The pfet_01v8_lvt devices of the six drivers, of M2 in both sw_vdd cells and of M2 in sw_vout had L 0.35 um. At ff, 70 C an off pfet_01v8_lvt leaks 42 nA per um at L 0.35 um with 0.55 V across, against 3.3 nA per um at 0.5 um. About 100 um of them is off at any time, which drew some 4 uA from VIN.
2. The lvt PMOS switches must carry about 5 uA at ss_cold with only VIN, or v(C1) for SWvout, of drive. The ratio of that on current to the off current at ff_hot does not depend on width, and it is only about 4 for SWvout at L 0.5 um. SWvout, SWvdd1 and SWi2 leaked 2.2, 1.1 and 0.7 uA at ff_hot.
3. The off current of SWvout flows from VOUT back into C1 in phase 1, so each coulomb of it has to be delivered again through the whole stack, at three times its charge from VIN. SWvdd1 leaks from C1T to VIN in phase 2 and empties C1 and C2 together.

## Fix
1. Every pfet_01v8_lvt outside the power switches now has L 0.5 um. Together with SWi1 as a pfet_01v8_lvt 20/1, this took efficiency at ff_hot from 33.4 % to 44.9 %.
2. The loss table (`make losses`, `doc/losses.md`) splits the input energy of each cycle by device, so each switch's leakage, conduction and gate drive can be weighed at every corner.
3. Resistance was moved to the NMOS ground switches and to SWi1, which do not leak, and SWvout was made narrower, because its leakage costs most (`doc/sizing.md`, attempt 3). Efficiency at ff_hot is now 46.1 %, and 10.0 % at 0.2 uA and 25 kHz.

Both rows are still short. The loss table at ff_hot puts 22 % of the input in the switches' off current, and a longer channel costs more in gate charge than it saves, so no sizing of these switches reaches 55 % while keeping vout_min at ss_cold. The rows stay in `signoff/pending` with three recorded attempts.
