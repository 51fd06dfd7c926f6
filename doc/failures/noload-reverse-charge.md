# No-load input power over its row after the resizing

## What was seen
After the third sizing and the drawn core, the no-load bench at tt read 1.81 uW on the extracted core against the 1.5 uW of the noload_power row, which the first cut had met with 0.77 uW (`signoff run signoff/tahboost.toml`). The schematic gave 1.56 uW. The loss bench at tt with no load (`signoff sim signoff/tahboost.toml losses --corner tt --schematic --at vdd=0.55 --at iload=0 --at fclk=250e3`) put 1.89 pJ of the 6.40 pJ a cycle into the reverse charge through SWvout, and another 0.87 pJ into SWgnd1 carrying that charge to ground.

## Causes
1. The ground switches went from 50 to 200 um. SWgnd1 now pulls C1B down, and C1T with it, about four times faster at the start of phase 1.
2. M2 of sw_vout went from L 0.35 to 0.5 um against leakage, so it lifts the SWvout gate to VOUT more slowly. SWvout conducted backwards for longer while C1T fell.
3. M3 of sw_vout, at 40 um, held the SWvout gate down towards C2T against M2 in that window.

## Fix
1. M2 of sw_vout went to 30 um. It is off in phase 2 with its gate above its source, so its width costs no leakage.
2. The kick capacitor went from 0.5 to 1 pF, which lifts the SWvout gate further as the SWgnd1 gate rises.
3. M3 of sw_vout went to 30 um, the least that still keeps vout_min at ss_cold.
4. The driver output stage went from 16 to 24 um, because the larger kick capacitor loads the SWgnd1 gate and had pushed the dead-time margin at tt below zero.

The no-load input is now 1.26 uW on the extracted core (`signoff sim signoff/tahboost.toml noload --corner tt`). On a copy of the schematic with the extracted capacitances lumped on its nets, these steps gave 1.76, 1.64 (M2), 1.42 (kick), 1.23 (M3) and 1.23 uW (drivers).
