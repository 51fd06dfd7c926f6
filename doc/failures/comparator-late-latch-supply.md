# Comparator latch supplied too late at ss_cold

## What was seen
With the CLKB inverter's NMOS at 0.42/10 the comparator bench decided correctly at tt and ff_hot, and drew 4.49 nW at tt and 250 kHz. At ss_cold (`benches/comparator.sp` with the ss, 0 C, low MIM and resistor models and VIN 0.5 V) the wrong output fell in all four measured cycles, so every decision measure failed and no decision time was printed. In the waveform DP and DN were 20 mV apart, the right way, when TOP started to rise.

## Cause
The slow CLKB fall is there to turn MT2 on only as DP and DN start to fall, which saves the current that the latch draws against MRP and MRN at tt. At ss, 0 C and 0.5 V the long NMOS slows down more than the integrator does, so TOP rose after DP and DN had already passed below the release devices' threshold. MRP and MRN were then both off, and the latch was set by what the falling DP and DN coupled into LP and LN through the gate-drain capacitance of MRP and MRN. The faster side couples more and pulls its own latch node down, which is the wrong way.

## Fix
The NMOS of the CLKB inverter is 0.42/6. TOP now rises before DP and DN reach the release point at every corner, and the decision takes 575 ns at ss_cold, at 5.20 nW at tt against 4.49 nW with the other sizes unchanged. Shortening the release devices from 0.6/1 to 0.42/1 then brought tt back to 4.96 nW with 587 ns at ss_cold. A longer device needs a run at ss_cold first, since L 10 already fails there.
