* Stand-in for the model's capacitor bench whose C1 is missing

.subckt tahboost_caps C1T C1B C2T C2B VOUT VSS
c2 C2T C2B 80p
cout VOUT VSS 300p
.ends

.subckt tahboost_core VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B
ctop1 C1T VSS 0.3p
cbottom1 C1B VSS 0.5p
ctop2 C2T VSS 0.2p
cbottom2 C2B VSS 0.7p
.ends
