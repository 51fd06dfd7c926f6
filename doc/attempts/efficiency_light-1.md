# efficiency_light, attempt 1: lvt PMOS switches at L 0.5 um

The sizes of attempt 1 in `doc/sizing.md`: SWvdd1, SWvdd2 and SWi2 pfet_01v8_lvt 160/0.5, SWvout 320/0.5, SWi1 a pfet_01v8 50/0.35, the ground switches nfet_01v8_lvt 50/0.5, and lvt PMOS at L 0.35 um in the drivers and gate control.

At ff_hot, 0.2 uA and 25 kHz this gave 4.3 % against 50 %, on the schematic (`signoff run signoff/tahboost.toml`, row efficiency_light), while tt gave 66.1 % and ss_cold 74.9 %. Each cycle 32.7 pC flowed back from VOUT through the off PMOS switches, against the 8 pC that the load takes.

Full record: `doc/sizing.md`, attempt 1.
