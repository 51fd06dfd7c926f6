# Start-up bench passed a converter that never started

## What was seen
Two cases showed that the first startup bench could not be trusted. A converter that cannot carry 2 uA settles near 0.15 V, where the load sink has backed off, and the bench found 90 % of that final value within a few cycles. That is a pass of the start-up rows for a converter that never started. Then, on a stand-in whose output is held at 0 V, the bench printed no figures at all (tests/cases/startup_shorted.spice).

## Causes
1. cycles_to_90 was taken against whatever final value the output reached, with no floor and no check that it had settled.
2. The drift of the output was divided by the final value, which is zero for a dead output, and the 90 % crossing of a zero target does not exist. Either one left the figures undefined.

## Fixes
1. Start-up counts only when the average over the last ten cycles is above 2.3 VIN (1.15 V at 0.5 V, where the whole load current flows) and has drifted by less than 1 % from the ten cycles before. Otherwise cycles_to_90 is 10000, so the row fails.
2. The drift is divided by the final value plus 1 mV, and the crossing time keeps the end of the run where no crossing is found, with `reached` listed in the bench's may_fail. The shorted stand-in now gives started = 0 and cycles_to_90 = 10000, and its test passes.
