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

* ground switches, 200 um: about 1.5 kOhm at ss, 0.5 V, 0 C
* NMOS leaks three orders less than the lvt PMOS at ff_hot, so the ground switches
* take the resistance that the PMOS switches cannot afford and only cost gate charge.
XSWGND1 C1B GATE_GND1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.18 nrd=0.0007 nrs=0.0007
XSWGND2 C2B GATE_GND2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.18 nrd=0.0007 nrs=0.0007

* series switches
* SWi1 has 2 VIN of drive, 0.9 V at ss_cold, where a standard pfet_01v8 is still
* near threshold. As lvt at L 1 it is strong there and leaks ten times less than at L 0.5.
XSWI1 C1B GATE_I1 C2T C2T sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.00175 nrs=0.00175
* as wide as SWvdd: its off current is taken once, where SWvout's costs three times
XSWI2 C2B GATE_I2 VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.5 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.000583333 nrs=0.000583333

* self-controlled switches
* Their gates are named at this level, so that they keep these names in the flat
* extraction of the core, where the benches probe them.
xswvdd1 VIN C1T VSS IN_VDD1 GATE_VDD1 sw_vdd
xswvdd2 VIN C2T VSS IN_VDD2 GATE_VDD2 sw_vdd
* the ground-switch gate kicks the SWvout gate up as phase 1 starts
xswvout C1T VOUT C2T GATE_GND1 GATE_VOUT sw_vout

.ends
