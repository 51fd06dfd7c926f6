# Output collapses at ss_cold under 2 uA

## What was seen
At ss_cold (ss, 0 C) with VIN 0.5 V, 2 uA and 250 kHz the converter bench started at 1.3 V and settled at 0.60 V (schematic, `signoff sim signoff/tahboost.toml converter --corner ss_cold --at vdd=0.5`, with the hand-written prototype phase generator). The xschem phase generator gives the same picture in `signoff run signoff/tahboost.toml`, 0.604 V. The start-up bench at ss_cold never reached a settled output above 1.15 V. At 0.2 uA and 25 kHz the same corner gave 1.30 V and 75 %, so the converter works there and only fails to carry 2 uA.

A by-hand run of the converter bench at ss, 0 C and VIN 0.5 V with the final phase generator showed the chain. SWi1 barely conducted in phase 2 (C1B stayed near 0.47 V while C2T sat at 0.92 V), so C1T never rose far above C2T. M3 of sw_vout then had almost no gate drive and left the SWvout gate near 0.65 V, and SWvout stayed off while VOUT fell. Widening SWi1 to 200/0.35 in a scratch copy lifted the output to 0.93 V after 60 cycles, still falling short and not settled.

With the phases fed from timed sources (100 ns dead time) the same collapse happened. In phase 2, C1T stayed 0.2 V above VOUT with the SWvout gate at C2T, so SWvout had only about 0.36 V of source-gate voltage. SWi1 dropped 90 mV. In phase 1 the VIN switches had not fully recharged C1 and C2 at the end of the phase.

## Causes
1. SWvout is driven by the voltage on C1, not by VIN, and the lvt PMOS threshold at ss_cold is close to 0.5 V. At 320/0.5 it measures 24 kOhm at ss_cold with VIN less 80 mV of drive (`doc/switches.md`), where the budget wants about 5 kOhm.
2. SWi1, a standard pfet_01v8 with 2 VIN of drive, measures 22 kOhm at ss_cold. Its 0.92 V of source-gate voltage at VIN 0.5 V is close to the threshold of the standard device there, so the collapse feeds itself: a weak SWi1 leaves C1T low, which takes the drive from M3 of sw_vout and so from SWvout.
3. The VIN switches (6.6 kOhm) and the ground switches (6 kOhm) are close to the budget, but the four in series with the two above leave the output impedance well past the 175 kOhm that the Vout row allows.

## Fix
1. SWi1 became a pfet_01v8_lvt 80/1. With 2 VIN of drive it measures 0.69 kOhm at ss_cold, and at L 1 um it leaks ten times less than at 0.5 um, so its width costs little at ff_hot.
2. The ground switches went from 50 to 200 um (1.5 kOhm at ss_cold). They are NMOS and leak three orders of magnitude less than the lvt PMOS, so they take the resistance that the PMOS switches cannot afford. C1 and C2 are then charged fully in phase 1, which gives SWvout more drive in phase 2, because its source-gate voltage is the voltage on C1.
3. SWi2 went to 240 um. SWvout went down to 220 um, because its off current costs most at ff_hot.

The converter then gives 1.189 V at ss_cold and 0.5 V, and starts in 47 cycles there, in all ten mismatch samples (schematic, `signoff sim signoff/tahboost.toml converter --corner ss_cold --at vdd=0.5` and `signoff sim signoff/tahboost.toml startup --corner ss_cold`). `doc/sizing.md` records the runs that chose these sizes.
