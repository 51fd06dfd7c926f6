* Divider stand-in: as divider_late_overshoot.spice with the signs swapped, so
* the tap leads the step by 1 mV and undershoots by 0.5 mV at 300 us

.subckt tahboost_div VOUT VSS VDIV
bdiv VDIV VSS v = 0.25*v(VOUT) + 1m + v(deviation)
vdeviation deviation VSS pwl(0 0 20u 0 20.02u 1m 120u 0 300u -0.5m 500u 0 2.02m 0)
iload VOUT VSS 2n
.ends
