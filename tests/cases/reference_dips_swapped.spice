* Reference stand-in: as reference_dips.spice with the 5 mV dip first

.subckt tahboost_ref VIN VSS VREF
vref VREF VSS pwl(0 0 40u 0.4 50u 0.39 140u 0.33 1.04m 0.302 2m 0.3
+ 3m 0.3 3.2m 0.295 3.4m 0.3 5m 0.3 5.2m 0.298 5.4m 0.3 10m 0.3)
isteady VIN VSS 1.2n
.ends
