# efficiency, attempt 2: lvt PMOS switches at L 1 um

The lvt PMOS switches went to L 1 um at three times the width, which keeps their on-resistance at ss_cold, and M2 of sw_vdd, M2 and M3 of sw_vout and the kick capacitor were scaled with them. The longer channel cuts the off current for a given on current about 2.6 times.

At ff_hot, VIN 0.55 V, 2 uA and 250 kHz this gave 30.3 % against 55 %, on the schematic with the prototype phase generator (`signoff sim signoff/tahboost.toml converter --corner ff_hot --at vdd=0.55`). Attempt 1 run the same way gave 31.9 %. Efficiency at tt fell from 73.7 % to 62.3 %, because the gate charge grew about six times, and the no-load input at ff_hot rose from 6.7 to 10.8 uW. A split of that input put 8.2 uA into tahboost_core, most of it through the drivers' short lvt PMOS, so the loss at ff_hot was not the switch channels alone.

Full record: `doc/sizing.md`, attempt 2.
