# efficiency, attempt 1: lvt PMOS switches at L 0.5 um

SWvdd1, SWvdd2 and SWi2 were pfet_01v8_lvt 160/0.5, SWvout 320/0.5, SWi1 a pfet_01v8 50/0.35 and the ground switches nfet_01v8_lvt 50/0.5, which put the VIN-driven switches near 6 to 7 kOhm at ss_cold. The drivers and gate control still had lvt PMOS at L 0.35 um.

At ff_hot, VIN 0.55 V, 2 uA and 250 kHz this gave 33.4 % against 55 %, on the schematic (`signoff run signoff/tahboost.toml`, row efficiency). The no-load input at ff_hot was 6.3 uW (`signoff sim signoff/tahboost.toml noload --corner ff_hot`), against 0.77 uW at tt. SWvout, SWvdd1 and SWi2 leaked 2.2, 1.1 and 0.7 uA in their off phases.

Full record: `doc/sizing.md`, attempt 1.
