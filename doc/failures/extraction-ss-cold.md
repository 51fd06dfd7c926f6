# Vout at ss_cold lost to the drawn core

## What was seen
The third sizing gave 1.189 V at ss_cold, VIN 0.5 V and 2 uA on the schematic. The first drawn core gave 1.158 V there (`signoff run signoff/tahboost_core.toml`), 8 mV over vout_min. The start-up row over ten mismatch samples at ss_cold needs every sample to settle above 1.15 V, and the schematic samples spread over 14 mV. The new phase generator then took the extracted figure down to 1.119 V, because its P1D delay at ss_cold and 0.5 V is about 390 ns against 160 ns before.

## Causes
1. The wiring of the core adds 86 to 168 fF to each capacitor node and 45 to 94 fF to each gate net, against the 50 fF and 20 fF that the schematic had estimated. Lumped on the schematic, the extracted values account for 22 mV of the 31 mV, about half on the capacitor nodes and half on the gates.
2. The phase generator's delays are longer at low VIN, because its gates, like the switch turn-off, slow down as VIN falls, while only the RC part of each delay stays fixed. The conduction time of phase 1 shrinks with them.

## Fix
SWvout went from 220 to 300 um and SWvdd from 160 to 240 um, which bought about 30 mV for 2.5 points of efficiency at ff_hot (`doc/sizing.md`). After the later changes of sw_vout for the no-load power (`noload-reverse-charge.md`) the extracted core gives 1.179 V.
