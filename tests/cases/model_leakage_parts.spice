* Stand-in for the model's leakage bench: 1 MOhm from VOUT to C1T, 10 MOhm from VOUT to ground

.subckt tahboost_core VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B
rback VOUT C1T 1meg
rground VOUT VSS 10meg
.ends
