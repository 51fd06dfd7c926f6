* Losses stand-in whose C1B net is named C1_B, 1 MHz clock

.include stand_in_parts.spice

* devices
* Level 1 with no body effect and no junction current, so a device with vds
* across and Vov of overdrive carries 100 uA/V^2 * W/L * (Vov vds - vds^2/2)
* exactly, as long as vds is at most Vov. Unlike BSIM4, level 1 counts junction
* current in its drain current, so the junctions are kept out of it.
.model stand_in_n nmos level=1 vto=0.4 kp=100u gamma=0 lambda=0 is=1e-20

.subckt idle_nfet vss
msky130_fd_pr__nfet_01v8_lvt vss vss vss vss stand_in_n w=1u l=1u
.ends

.subckt idle_pfet vss
msky130_fd_pr__pfet_01v8_lvt vss vss vss vss stand_in_n w=1u l=1u
.ends

.subckt resistor_nfet d g s b w=10u
msky130_fd_pr__nfet_01v8_lvt d g s b stand_in_n w={w} l=1u
.ends

* SWi2 is a pfet_01v8_lvt, and only its name matters here
.subckt resistor_pfet d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b stand_in_n w=10u l=1u
.ends

.subckt idle_standard_pfet vss
msky130_fd_pr__pfet_01v8 vss vss vss vss stand_in_n w=1u l=1u
.ends

.subckt driver_stub vss
xp1 vss idle_pfet
xn1 vss idle_nfet
xp2 vss idle_pfet
xn2 vss idle_nfet
.ends

.subckt sw_vdd_stub vss
xm1 vss idle_pfet
xm2 vss idle_pfet
xm3 vss idle_nfet
.ends

.subckt sw_vout_stub vss kick g
xm1 vss idle_pfet
xm2 vss idle_pfet
xm3 vss idle_nfet
vgate g vss 1
xc1 g kick mim_cap
.ends

.subckt tahboost VIN VOUT VSS CLK REG

iin VIN VSS 20u
rclk CLK VSS 1meg
* output
* VOUT rises by 5 mV every cycle, falls by 10 mV from 100 to 150 ns and
* recovers by 400 ns.
vdip dip VSS pulse(0 1 100n 50n 250n 1p 1u)
bout VOUT VSS v = 1.48 + 5e3*time - 0.01*v(dip)
cout VOUT VSS 300p
cwire_vout VOUT VSS 40p

* phases: P1 from 100 to 400 ns, P1D from 150 to 400 ns, P2B low from 500 to 950 ns
vp1 P1 VSS pulse(0 0.55 100n 1p 1p 300n 1u)
vp1d P1D VSS pulse(0 0.55 150n 1p 1p 250n 1u)
vp2b P2B VSS pulse(0.55 0 500n 1p 1p 450n 1u)

* plates
* The bottom-plate capacitors come from the bench. C1B and C2B each rise by
* 0.3 V from 600 to 700 ns and fall back from 200 to 300 ns.
vc1b C1_B VSS pulse(0.1 0.4 600n 100n 100n 500n 1u)
vc2b C2B VSS pulse(0 0.3 600n 100n 100n 500n 1u)
rc1t C1T VSS 1meg
vc2t C2T VSS 1.1

xcore VSS core

* phase generator, one device on all the time
xnog VSS NOG_DRAIN NOG_GATE nog
vnog_drain NOG_DRAIN VSS 0.2
vnog_gate NOG_GATE VSS 1.4

.ends

* SWgnd1 is on in phase 1 and leaks with 0.1 V of overdrive after it,
* SWgnd2 is on all the time, SWi2 is on in phase 2, and the last device of the
* SWi1 driver is on all the time.
.subckt core VSS
vgate_gnd1 GATE_GND1 VSS pulse(0.5 1.4 100n 1p 1p 300n 1u)
vgate_i2 GATE_I2 VSS pulse(0 1.4 500n 1p 1p 450n 1u)
von ON VSS 1.4
vdrain1 DRAIN1 VSS 0.1
vdrain2 DRAIN2 VSS 0.2
xswgnd1 DRAIN1 GATE_GND1 VSS VSS resistor_nfet
xswgnd2 DRAIN1 ON VSS VSS resistor_nfet
xswi1 VSS idle_pfet
xswi2 DRAIN2 GATE_I2 VSS VSS resistor_pfet
xswvdd1 VSS sw_vdd_stub
xswvdd2 VSS sw_vdd_stub
xswvout VSS ON GATE_VOUT sw_vout_stub
xdrv_gnd1 VSS driver_stub
xdrv_gnd2 VSS driver_stub
xdrv_i1 VSS DRAIN1 ON drive_i1_stub
xdrv_i2 VSS driver_stub
xdrv_vdd1 VSS driver_stub
xdrv_vdd2 VSS driver_stub
.ends

.subckt drive_i1_stub vss drain on
xp1 vss idle_pfet
xn1 vss idle_nfet
xp2 vss idle_pfet
xn2 drain on vss vss resistor_nfet w=20u
.ends

.subckt nog VSS NOG_DRAIN NOG_GATE
xmp0 VSS idle_pfet
xmn0 VSS idle_nfet
xmp1a VSS idle_pfet
xmp1b VSS idle_pfet
xmn1a VSS idle_nfet
xmn1b VSS idle_nfet
xmp4a VSS idle_pfet
xmp4b VSS idle_pfet
xmn4a VSS idle_nfet
xmn4b VSS idle_nfet
xmp5 VSS idle_pfet
xmn5 VSS idle_nfet
xmp6a VSS idle_pfet
xmp6b VSS idle_pfet
xmn6a VSS idle_nfet
xmn6b VSS idle_nfet
xmp7 VSS idle_pfet
xmn7 NOG_DRAIN NOG_GATE VSS VSS resistor_nfet
.ends
