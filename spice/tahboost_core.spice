* tahboost_core: power switches, gate control and drivers

.include ../build/sw_vdd.spice
.include ../build/sw_vout.spice
.include ../build/driver.spice

.subckt tahboost_core VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B

* drivers
xdrv_gnd1 VIN VSS P1 GATE_GND1 driver
* SWgnd2 closes on P1D, after SWgnd1 has pulled C1 down. C2T then still sits at
* 2 VIN while C1T collapses, which turns M3 of sw_vout off before it can drag the
* SWvout gate down with C2T and open a path from VOUT back into C1.
xdrv_gnd2 VIN VSS P1D GATE_GND2 driver
xdrv_i1 VIN VSS P2B GATE_I1 driver
xdrv_i2 VIN VSS P2B GATE_I2 driver
xdrv_vdd1 VIN VSS P1D IN_VDD1 driver
xdrv_vdd2 VIN VSS P1D IN_VDD2 driver

* ground switches, 50 um: about 6 kOhm at ss, 0.5 V, 0 C
XSWGND1 C1B GATE_GND1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XSWGND2 C2B GATE_GND2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* series switches
* SWi1 is a standard pfet_01v8 because it has 2 VIN of drive and leaks far less at ff_hot
XSWI1 C1B GATE_I1 C2T C2T sky130_fd_pr__pfet_01v8 W=50 L=0.35 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* same W and L as M1 of sw_vdd, which sees the same drive of VIN
XSWI2 C2B GATE_I2 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=160 L=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.85

* self-controlled switches
xswvdd1 VIN C1T VSS IN_VDD1 sw_vdd
xswvdd2 VIN C2T VSS IN_VDD2 sw_vdd
* the ground-switch gate kicks the SWvout gate up as phase 1 starts
xswvout C1T VOUT C2T GATE_GND1 sw_vout

.ends
