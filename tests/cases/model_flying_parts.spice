* Stand-ins for the model's capacitor bench, with known capacitances

.subckt stand_in_mim top bottom value=1p
c1 top bottom {value}
.ends

* 50 pF and 80 pF, and 300 pF on the held output
.subckt tahboost_caps C1T C1B C2T C2B VOUT VSS
xc1 C1T C1B stand_in_mim value=50p
xc2 C2T C2B stand_in_mim value=80p
xcout VOUT VSS stand_in_mim value=300p
.ends

* parasitics of 0.3, 0.5, 0.2 and 0.7 pF, with 1 MOhm of leakage on C1T
* 1 and 2 MOhm from VIN leak into C1B and C2B, which sit at 0 V while their
* top plates step.
* A 1 pF gate on C2T is lifted by 1 V as the nodes rise and stays there, so
* C2T takes 1 pC less on the way up than it gives back on the way down.
.subckt tahboost_core VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B
ctop1 C1T VSS 0.3p
rleak C1T VSS 1meg
cbottom1 C1B VSS 0.5p
rleak1 VIN C1B 1meg
ctop2 C2T VSS 0.2p
cbottom2 C2B VSS 0.7p
rleak2 VIN C2B 2meg
cgate C2T gate 1p
vgate gate VSS pwl(0 0 0.5u 0 0.51u 1)
.ends
