* tahboost: 3x series-parallel step-up converter

.include tahboost_core.spice
.include ../build/tahboost_nog.spice
.include tahboost_caps.spice

.subckt tahboost VIN VOUT VSS CLK

xcore VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B tahboost_core
xnog VIN VSS CLK P1 P1D P2B tahboost_nog
xcaps C1T C1B C2T C2B VOUT VSS tahboost_caps

* wire loads
* No layout covers the routing between the blocks. About 1 mm of metal 2 to 4
* runs from the core to each capacitor plate and to VOUT at 0.05 fF/um, and the
* NOG outputs are shorter.
cwire_c1t C1T VSS 50f
cwire_c1b C1B VSS 50f
cwire_c2t C2T VSS 50f
cwire_c2b C2B VSS 50f
cwire_vout VOUT VSS 50f
cwire_p1 P1 VSS 10f
cwire_p1d P1D VSS 10f
cwire_p2b P2B VSS 10f

.ends
