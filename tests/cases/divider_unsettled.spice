* Divider stand-in: the tap stays 0.5 mV under its level after a step of VOUT

.subckt tahboost_div VOUT VSS VDIV
bdiv VDIV VSS v = 0.25*v(VOUT) + 1m + v(deviation)
vdeviation deviation VSS pwl(0 0 20u 0 20.02u -0.5m 2.02m -0.5m)
iload VOUT VSS 2n
.ends
