v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -960 0 0 {name=p1 lab=VIN}
N -300 -960 -350 -960 {lab=VIN}
C {devices/iopin.sym} -300 -920 0 0 {name=p2 lab=VSS}
N -300 -920 -350 -920 {lab=VSS}
C {devices/opin.sym} -300 -880 0 0 {name=p3 lab=VREF}
N -300 -880 -350 -880 {lab=VREF}
T {first stage: V1 near 350 mV with little temperature coefficient} -60 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -1500 0 0 {name=MN1
W=8
L=16
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X}
N 120 -1530 120 -1550 {lab=VIN}
C {devices/lab_pin.sym} 120 -1550 0 1 {name=l1 sig_type=std_logic lab=VIN}
N 80 -1500 50 -1500 {lab=V1}
C {devices/lab_pin.sym} 50 -1500 0 0 {name=l2 sig_type=std_logic lab=V1}
N 120 -1500 150 -1500 {lab=VSS}
C {devices/lab_pin.sym} 150 -1500 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 120 -1470 120 -1450 {lab=V1}
C {devices/lab_pin.sym} 120 -1450 0 1 {name=l4 sig_type=std_logic lab=V1}
T {Vgs 0, so the native's threshold sets the current (0.3 nA at tt).} 210 -1512 0 0 0.2 0.2 {layer=8}
T {W/L 1/2 against the W/L 6 below puts V1 where its PTAT and CTAT parts cancel.} 210 -1494 0 0 0.2 0.2 {layer=8}
T {W 8 rather than 4 doubles the current, so that V1 settles within} 210 -1476 0 0 0.2 0.2 {layer=8}
T {about 1 ms at ss_cold} 210 -1458 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -1240 0 0 {name=MD1A
W=9
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 120 -1270 120 -1290 {lab=V1}
C {devices/lab_pin.sym} 120 -1290 0 1 {name=l5 sig_type=std_logic lab=V1}
N 80 -1240 50 -1240 {lab=V1}
C {devices/lab_pin.sym} 50 -1240 0 0 {name=l6 sig_type=std_logic lab=V1}
N 120 -1240 150 -1240 {lab=VSS}
C {devices/lab_pin.sym} 150 -1240 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 120 -1210 120 -1190 {lab=D1A}
C {devices/lab_pin.sym} 120 -1190 0 1 {name=l8 sig_type=std_logic lab=D1A}
T {two strings of three W 9 L 1 in series act as one W 6 L 1 device} 210 -1252 0 0 0.2 0.2 {layer=8}
T {with 54 um2 of gate. At L 1 the thick-oxide NMOS and the native track} 210 -1234 0 0 0.2 0.2 {layer=8}
T {over process (V1 within 3 mV from ss to ff), at L 0.5 and L 2 they do not} 210 -1216 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -1110 0 0 {name=MD1B
W=9
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 120 -1140 120 -1160 {lab=D1A}
C {devices/lab_pin.sym} 120 -1160 0 1 {name=l9 sig_type=std_logic lab=D1A}
N 80 -1110 50 -1110 {lab=V1}
C {devices/lab_pin.sym} 50 -1110 0 0 {name=l10 sig_type=std_logic lab=V1}
N 120 -1110 150 -1110 {lab=VSS}
C {devices/lab_pin.sym} 150 -1110 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 120 -1080 120 -1060 {lab=D1B}
C {devices/lab_pin.sym} 120 -1060 0 1 {name=l12 sig_type=std_logic lab=D1B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -980 0 0 {name=MD1C
W=9
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 120 -1010 120 -1030 {lab=D1B}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l13 sig_type=std_logic lab=D1B}
N 80 -980 50 -980 {lab=V1}
C {devices/lab_pin.sym} 50 -980 0 0 {name=l14 sig_type=std_logic lab=V1}
N 120 -980 150 -980 {lab=VSS}
C {devices/lab_pin.sym} 150 -980 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 120 -950 120 -930 {lab=VSS}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -850 0 0 {name=MD1D
W=9
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 120 -880 120 -900 {lab=V1}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l17 sig_type=std_logic lab=V1}
N 80 -850 50 -850 {lab=V1}
C {devices/lab_pin.sym} 50 -850 0 0 {name=l18 sig_type=std_logic lab=V1}
N 120 -850 150 -850 {lab=VSS}
C {devices/lab_pin.sym} 150 -850 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 120 -820 120 -800 {lab=D1D}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l20 sig_type=std_logic lab=D1D}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -720 0 0 {name=MD1E
W=9
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 120 -750 120 -770 {lab=D1D}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l21 sig_type=std_logic lab=D1D}
N 80 -720 50 -720 {lab=V1}
C {devices/lab_pin.sym} 50 -720 0 0 {name=l22 sig_type=std_logic lab=V1}
N 120 -720 150 -720 {lab=VSS}
C {devices/lab_pin.sym} 150 -720 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 120 -690 120 -670 {lab=D1E}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l24 sig_type=std_logic lab=D1E}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -590 0 0 {name=MD1F
W=9
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 120 -620 120 -640 {lab=D1E}
C {devices/lab_pin.sym} 120 -640 0 1 {name=l25 sig_type=std_logic lab=D1E}
N 80 -590 50 -590 {lab=V1}
C {devices/lab_pin.sym} 50 -590 0 0 {name=l26 sig_type=std_logic lab=V1}
N 120 -590 150 -590 {lab=VSS}
C {devices/lab_pin.sym} 150 -590 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 120 -560 120 -540 {lab=VSS}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -400 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 100 -430 100 -450 {lab=V1}
C {devices/lab_pin.sym} 100 -450 0 1 {name=l29 sig_type=std_logic lab=V1}
N 100 -370 100 -350 {lab=VIN}
C {devices/lab_pin.sym} 100 -350 0 1 {name=l30 sig_type=std_logic lab=VIN}
T {0.52 pF to VIN against about 0.18 pF of gates on V1, so V1 comes down} 160 -412 0 0 0.2 0.2 {layer=8}
T {onto its value after a VIN ramp. With 0.3 pF (W 12) V1 lags and VREF} 160 -394 0 0 0.2 0.2 {layer=8}
T {dips 5 mV under its final value at ss_cold} 160 -376 0 0 0.2 0.2 {layer=8}
T {second stage: VREF between V1 and a body-on-gate diode} 1100 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1260 -1500 0 0 {name=MN2
W=4
L=16
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X}
N 1280 -1530 1280 -1550 {lab=VIN}
C {devices/lab_pin.sym} 1280 -1550 0 1 {name=l31 sig_type=std_logic lab=VIN}
N 1240 -1500 1210 -1500 {lab=V1}
C {devices/lab_pin.sym} 1210 -1500 0 0 {name=l32 sig_type=std_logic lab=V1}
N 1280 -1500 1310 -1500 {lab=VSS}
C {devices/lab_pin.sym} 1310 -1500 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1280 -1470 1280 -1450 {lab=VREF}
C {devices/lab_pin.sym} 1280 -1450 0 1 {name=l34 sig_type=std_logic lab=VREF}
T {W 4 L 16 driven from V1. Its source on VREF gives it the body effect} 1370 -1512 0 0 0.2 0.2 {layer=8}
T {of MN1, so the native's threshold cancels between the stages} 1370 -1494 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -1240 0 0 {name=MD2
W=2
L=2
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1280 -1270 1280 -1290 {lab=VREF}
C {devices/lab_pin.sym} 1280 -1290 0 1 {name=l35 sig_type=std_logic lab=VREF}
N 1240 -1240 1210 -1240 {lab=VREF}
C {devices/lab_pin.sym} 1210 -1240 0 0 {name=l36 sig_type=std_logic lab=VREF}
N 1280 -1240 1310 -1240 {lab=VREF}
C {devices/lab_pin.sym} 1310 -1240 0 1 {name=l37 sig_type=std_logic lab=VREF}
N 1280 -1210 1280 -1190 {lab=VSS}
C {devices/lab_pin.sym} 1280 -1190 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {body on VREF in an isolated p-well, its deep n-well on VIN. The body bias} 1370 -1252 0 0 0.2 0.2 {layer=8}
T {lowers this diode's voltage, so VREF keeps the flatness of V1 at 308 mV} 1370 -1234 0 0 0.2 0.2 {layer=8}
T {instead of 350 mV. One W 2 L 2 device keeps the forward-biased source} 1370 -1216 0 0 0.2 0.2 {layer=8}
T {junction small: a string of W 5 L 1 devices pulled VREF down by 15 mV at 70 C.} 1370 -1198 0 0 0.2 0.2 {layer=8}
T {The drawn source must stay minimal (about -5 mV per um2 at ff_hot)} 1370 -1180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -980 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1260 -1010 1260 -1030 {lab=VREF}
C {devices/lab_pin.sym} 1260 -1030 0 1 {name=l39 sig_type=std_logic lab=VREF}
N 1260 -950 1260 -930 {lab=VIN}
C {devices/lab_pin.sym} 1260 -930 0 1 {name=l40 sig_type=std_logic lab=VIN}
T {matches the 0.82 pF of the VDIV node, so the comparator's kickback} 1320 -992 0 0 0.2 0.2 {layer=8}
T {lands alike on both inputs. Tied to VIN, so VREF rises with VIN} 1320 -974 0 0 0.2 0.2 {layer=8}
T {and settles down onto its value} 1320 -956 0 0 0.2 0.2 {layer=8}
T {bottom-plate estimates} 1100 -650 0 0 0.35 0.35 {}
C {devices/capa.sym} 1140 -520 0 0 {name=CB1
m=1
value=5.79f
footprint=1206
device="ceramic capacitor"}
N 1140 -550 1140 -570 {lab=VIN}
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l41 sig_type=std_logic lab=VIN}
N 1140 -490 1140 -470 {lab=VSS}
C {devices/lab_pin.sym} 1140 -470 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1340 -520 0 0 {name=CB2
m=1
value=8.23f
footprint=1206
device="ceramic capacitor"}
N 1340 -550 1340 -570 {lab=VIN}
C {devices/lab_pin.sym} 1340 -570 0 1 {name=l43 sig_type=std_logic lab=VIN}
N 1340 -490 1340 -470 {lab=VSS}
C {devices/lab_pin.sym} 1340 -470 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {metal-3 plates of C1 and C2 to substrate, 12.37 aF/um2 and 40.99 aF/um} 1100 -420 0 0 0.2 0.2 {layer=8}
T {of the kit's extraction rules. They go when the block is drawn} 1100 -402 0 0 0.2 0.2 {layer=8}
