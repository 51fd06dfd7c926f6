# efficiency_light, attempt 2: lvt PMOS switches at L 1 um

The lvt PMOS switches went to L 1 um at three times the width, with their gate control scaled, as in attempt 2 of `doc/sizing.md`.

The row itself (0.2 uA, 25 kHz) was not run on this attempt. Its leakage figure was: with no load at ff_hot the input rose from 6.7 uW (attempt 1, same prototype phase generator) to 10.8 uW, on the schematic (`signoff sim signoff/tahboost.toml noload --corner ff_hot`). At 0.2 uA the output is about 0.28 uW, so an input of that size leaves the row far out of reach, further than attempt 1's 4.3 %. The attempt was dropped for its cost at tt (62.3 % at 2 uA against 73.7 %).

Full record: `doc/sizing.md`, attempt 2.
