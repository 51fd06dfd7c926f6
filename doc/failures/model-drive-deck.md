# Gate charge read as 892 pC a cycle

## What was seen
The first run of the model bench at tt gave a gate charge of 892 pC a cycle and a model efficiency of 2.3 %, against 67.3 % from the transistors (`signoff sim signoff/tahboost.toml model --corner tt`, extracted core). The drive deck gave the same charge per cycle at 25 kHz as at 250 kHz, so the standing current came out as exactly zero.

## Cause
Two faults in the first cut of `benches/model_drive.sp` and of the bench script. The deck tied every capacitor node of the core, C1B and C2B too, to the core's supply, so SWgnd1 and SWgnd2 shorted that supply to ground in phase 1. And the script gave the run's clock as a `.param` ahead of the deck's own defaults, which ngspice let the later line override, so both runs were at 250 kHz.

## Fix
C1T, C2T and VOUT sit at VIN on sources of their own, and C1B and C2B on two more whose current is not counted, so no switch has a voltage across it that the counted sources feed. The script repeats the corner's and the run's parameters after the deck's defaults, as sign-off does. The deck then gave 2.2 pC a cycle and 6 nA at tt (`make model`). Once the SWvout gate charge was added as a term of its own, the model's efficiency at tt came within 0.5 points of the transistors.
