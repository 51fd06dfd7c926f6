* Reference stand-in: VREF comes down onto 300 mV, then dips by 2 mV at 3 ms and by 5 mV at 5 ms

.subckt tahboost_ref VIN VSS VREF
vref VREF VSS pwl(0 0 40u 0.4 50u 0.39 140u 0.33 1.04m 0.302 2m 0.3
+ 3m 0.3 3.2m 0.298 3.4m 0.3 5m 0.3 5.2m 0.295 5.4m 0.3 10m 0.3)
isteady VIN VSS 1.2n
iearly VIN VSS pwl(0 0 1m 0 1.01m 50n 8.9m 50n 8.91m 0)
.ends
