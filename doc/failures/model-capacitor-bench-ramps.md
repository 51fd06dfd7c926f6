# Parasitic capacitance read negative at ff_hot

## What was seen
The model's capacitor bench (`benches/model_flying.sp`) read the parasitic capacitance of C1T as -1.53 pF and of C2T as -1.70 pF at ff_hot, and the SWvout gate charge as -1.58 pC. With those figures the model's Vout at ff_hot was 1.581 V against 1.495 V from the transistors, a 5.8 % error against the 3 % of model_agreement. At tt and ss_cold the same bench gave plausible figures.

## Cause
The capacitor nodes were ramped between their phase-1 and phase-2 levels in 100 ns. While a node moves, the gate of its switch follows it only through the small M2 of sw_vdd or sw_vout, and at ff_hot the strong lvt switches conduct between the sources of the bench for part of the ramp: SWvout from VOUT into C1T, SWvdd1 from C1T into VIN. That charge flows through the same sources as the parasitic charge and swamped it. The off currents before and after the ramp were also taken out as a mean over the window, which is wrong by up to half their difference times the window.

## Fix
The ramps take 10 ns, with steps of at most 0.5 ns, and the settled current before a ramp is taken out up to its middle and the current after it from there on. The bench then reads 0.78, 0.86, 0.22 and 1.01 pF on C1T, C1B, C2T and C2B at ff_hot, close to the tt figures, and the model's error at ff_hot fell to 0.6 % (`signoff sim signoff/tahboost.toml model --corner ff_hot`, extracted core).
