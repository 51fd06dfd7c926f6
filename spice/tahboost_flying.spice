* tahboost_flying: flying capacitors with their bottom plates and plate wiring

.subckt tahboost_flying C1T C1B C2T C2B VSS

* 100 pF each, 2 fF/um^2 on (w + 0.15)(l + 0.15)
xc1 C1T C1B sky130_fd_pr__cap_mim_m3_1 w=223.45 l=223.45
xc2 C2T C2B sky130_fd_pr__cap_mim_m3_1 w=223.45 l=223.45

* bottom plates
* One shared metal-3 plate of 226 um x 226 um under each flying capacitor:
* 51076 um^2 x 12.37 aF/um^2 + 904 um x 40.99 aF/um.
cbottom1 C1B VSS 0.669p
cbottom2 C2B VSS 0.669p

* wire loads
* About 1 mm of metal 2 to 4 to each capacitor plate at 0.05 fF/um.
cwire_c1t C1T VSS 50f
cwire_c1b C1B VSS 50f
cwire_c2t C2T VSS 50f
cwire_c2b C2B VSS 50f

.ends
