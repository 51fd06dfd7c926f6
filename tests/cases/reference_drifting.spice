* Reference stand-in: VREF still rises by 1.25 mV a millisecond at the end of the run

.subckt tahboost_ref VIN VSS VREF
vref VREF VSS pwl(0 0 40u 0.4 1m 0.3 2m 0.3 10m 0.31)
isteady VIN VSS 1.2n
.ends
