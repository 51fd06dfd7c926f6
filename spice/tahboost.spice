* tahboost: 3x series-parallel step-up converter

.include tahboost_core.spice
.include ../build/tahboost_nog.spice
.include tahboost_flying.spice

.subckt tahboost VIN VOUT VSS CLK

xcore VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B tahboost_core
xnog VIN VSS CLK P1 P1D P2B tahboost_nog
xflying C1T C1B C2T C2B VSS tahboost_flying

* output capacitor, 300 pF
* Its bottom plate sits on VSS.
xcout VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=387.15 l=387.15

* wire loads
* About 1 mm of metal 2 to 4 to the output capacitor, and the shorter runs of
* the NOG outputs.
cwire_vout VOUT VSS 50f
cwire_p1 P1 VSS 10f
cwire_p1d P1D VSS 10f
cwire_p2b P2B VSS 10f

.ends
