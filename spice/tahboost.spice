* tahboost: 3x series-parallel step-up converter

.include tahboost_core.spice
.include ../build/tahboost_nog.spice

.subckt tahboost VIN VOUT VSS CLK

xcore VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B tahboost_core
xnog VIN VSS CLK P1 P1D P2B tahboost_nog

* flying and output capacitors, 2 fF/um^2 on (w + 0.15)(l + 0.15)
xc1 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=223.45 l=223.45
xc2 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=223.45 l=223.45
xcout VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=387.15 l=387.15

* bottom plates
* One shared metal-3 plate of 226 um x 226 um under each flying capacitor:
* 51076 um^2 x 12.37 aF/um^2 + 904 um x 40.99 aF/um. COUT's plate sits on VSS.
cbottom1 C1B VSS 0.669p
cbottom2 C2B VSS 0.669p

* wire loads
* About 1 mm of metal 2 to 4 to each capacitor plate at 0.05 fF/um, and the
* shorter runs of the NOG outputs.
cwire_c1t C1T VSS 50f
cwire_c1b C1B VSS 50f
cwire_c2t C2T VSS 50f
cwire_c2b C2B VSS 50f
cwire_vout VOUT VSS 50f
cwire_p1 P1 VSS 10f
cwire_p1d P1D VSS 10f
cwire_p2b P2B VSS 10f

.ends
