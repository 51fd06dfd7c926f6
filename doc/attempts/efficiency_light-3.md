# efficiency_light, attempt 3: resistance moved to the NMOS switches, every PMOS at L 0.5 um or longer

The sizes of attempt 3 in `doc/sizing.md`: SWi1 a pfet_01v8_lvt 80/1, the drivers' and gate control's lvt PMOS at L 0.5 um, the ground switches at 200 um, and SWvout, SWvdd and SWi2 traded on the loss table.

At ff_hot, 0.2 uA and 25 kHz the kept sizes gave 10.0 % against 50 %, and the best variant 12.6 %, on the schematic (`signoff sim signoff/tahboost.toml converter --corner ff_hot`, which runs the row's point). The design now signed off gives 7.5 % with every block extracted (`signoff run signoff/tahboost.toml`), 62.9 % at tt and 67.9 % at ss_cold. At 0.2 uA the off current of the PMOS switches and the charge it costs take most of the input, as the loss table shows (`doc/losses.md`, ff_hot at 0.2 uA and 25 kHz).

Full record: `doc/sizing.md`, attempt 3.
