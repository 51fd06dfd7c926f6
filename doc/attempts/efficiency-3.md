# efficiency, attempt 3: resistance moved to the NMOS switches, every PMOS at L 0.5 um or longer

SWi1 became a pfet_01v8_lvt 80/1, every lvt PMOS in the drivers and gate control went to L 0.5 um, the ground switches to 200 um, and the widths of SWvout, SWvdd and SWi2 were traded one against another on a loss table (`doc/losses.md`, `make losses`). About 25 variants were run at ss_cold and ff_hot.

At ff_hot, VIN 0.55 V, 2 uA and 250 kHz the best variant gave 47.5 % and the kept sizes 46.1 % against 55 %, on the schematic (`signoff sim signoff/tahboost.toml converter --corner ff_hot --at vdd=0.55`). The design now signed off, after width was spent on vout_min at ss_cold with the drawn core and phase generator, gives 39.4 % with every block extracted (`signoff run signoff/tahboost.toml`). The loss table of the kept sizes put 22 % of the input in the switches' off current, and 55 % would need 3.8 pJ a cycle less input against 5.3 pJ of leakage. The on current at ss_cold over the off current at ff_hot of a pfet_01v8_lvt does not depend on its width, and a longer channel costs more gate charge than it saves, so no sizing of the specified gate control reaches the row.

Full record: `doc/sizing.md`, attempt 3 and the steps after it.
