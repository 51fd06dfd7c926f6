* Divider stand-in: the tap sits 1 mV above a quarter of VOUT, lags a step of
* VOUT by 1 mV, recovers by 120 us and overshoots by 0.5 mV at 300 us

.subckt tahboost_div VOUT VSS VDIV
bdiv VDIV VSS v = 0.25*v(VOUT) + 1m + v(deviation)
vdeviation deviation VSS pwl(0 0 20u 0 20.02u -1m 120u 0 300u 0.5m 500u 0 2.02m 0)
iload VOUT VSS 2n
ilate VOUT VSS pwl(0 0 20.1u 0 20.2u 5n)
.ends
