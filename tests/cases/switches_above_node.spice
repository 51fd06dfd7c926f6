* Switch stand-in with both SWvdd gates above their nodes, by 20 mV and 60 mV

.include switches_parts.spice

.subckt tahboost_core VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B
xloads VIN VOUT C1T C1B C2T C2B VSS terminal_loads
xgate1 GATE_VDD1 C1T C1T VOUT VSS gate_stub lag=-20m
xgate2 GATE_VDD2 C2T C1T VOUT VSS gate_stub lag=-60m
.ends
