* Reference stand-in without its VREF port

.subckt tahboost_ref VIN VSS
isteady VIN VSS 1.2n
.ends
