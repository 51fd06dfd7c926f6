# StrongARM second stage after the native integrator at ss_cold

## What was seen
One version kept the native-pair integrator and replaced the double-tail latch with a StrongARM latch, whose native input pair took DP and DN and whose tail was fired when DP and DN had fallen. A NAND of DP and DN, and later a replica node discharged by a long lvt NMOS, set the firing time. Both decided correctly at tt and ff_hot, but at ss_cold (`benches/comparator.sp`, ss, 0 C, VIN 0.5 V) every measured decision failed. The waveforms showed the latch firing only once DP and DN had fallen close to the pair's source voltage, about 0.13 V, where the difference between them had gone. The StrongARM then resolved on its own mismatch and did not finish before CLK fell. A sensitivity run at tt put the StrongARM's cross-coupled NMOS ahead of the input pair in the offset.

## Cause
At ss, 0 C and 0.5 V an lvt gate whose input sits between 0.2 and 0.35 V passes about a nanoamp, so any detector of the DP and DN level takes hundreds of nanoseconds, while DP and DN cross that range in about 100 ns. A replica timed by an lvt device does not track the native pair, whose current changes far less between corners. In the StrongARM the cross-coupled lvt NMOS only conduct once their sources are within 0.1 V of VSS at 0.5 V, by which time the native input pair is in its linear region and no longer steers the current.

## Fix
The comparator went back to the double-tail structure, whose latch is released by DP and DN themselves through MRP and MRN. That timing follows the integrator at every corner without a detector.
