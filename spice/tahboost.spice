* tahboost: 3x series-parallel step-up converter with pulse-skipping regulation

.include tahboost_core.spice
.include ../build/tahboost_nog.spice
.include tahboost_caps.spice
.include tahboost_reg.spice

.subckt tahboost VIN VOUT VSS CLK REG

xcore VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B tahboost_core
xnog VIN VSS CLKG P1 P1D P2B tahboost_nog
xcaps C1T C1B C2T C2B VOUT VSS tahboost_caps

* With REG low CLKG is CLK, and the converter is the free-running one.
xreg VIN VOUT VSS CLK REG CLKG tahboost_reg

* wire loads
* No layout covers the routing between the blocks. About 1 mm of metal 2 to 4
* runs from the core to each capacitor plate and to VOUT at 0.05 fF/um, and the
* NOG outputs and the controller's clock are shorter.
cwire_c1t C1T VSS 50f
cwire_c1b C1B VSS 50f
cwire_c2t C2T VSS 50f
cwire_c2b C2B VSS 50f
cwire_vout VOUT VSS 50f
cwire_p1 P1 VSS 10f
cwire_p1d P1D VSS 10f
cwire_p2b P2B VSS 10f
cwire_clkg CLKG VSS 10f

.ends
