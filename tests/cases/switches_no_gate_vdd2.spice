* Switch stand-in without the SWvdd2 gate net

.include switches_parts.spice

.subckt tahboost_core VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B
xloads VIN VOUT C1T C1B C2T C2B VSS terminal_loads
xgate1 GATE_VDD1 C1T C1T VOUT VSS gate_stub lag=70m
.ends
