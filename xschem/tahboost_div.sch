v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -960 0 0 {name=p1 lab=VOUT}
N -300 -960 -350 -960 {lab=VOUT}
C {devices/iopin.sym} -300 -920 0 0 {name=p2 lab=VSS}
N -300 -920 -350 -920 {lab=VSS}
C {devices/opin.sym} -300 -880 0 0 {name=p3 lab=VDIV}
N -300 -880 -350 -880 {lab=VDIV}
T {diodes, top to bottom} -60 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -1500 0 0 {name=M4A
W=0.65
L=20
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -1530 120 -1550 {lab=VOUT}
C {devices/lab_pin.sym} 120 -1550 0 1 {name=l1 sig_type=std_logic lab=VOUT}
N 80 -1500 50 -1500 {lab=VOUT}
C {devices/lab_pin.sym} 50 -1500 0 0 {name=l2 sig_type=std_logic lab=VOUT}
N 120 -1500 150 -1500 {lab=N3}
C {devices/lab_pin.sym} 150 -1500 0 1 {name=l3 sig_type=std_logic lab=N3}
N 120 -1470 120 -1450 {lab=M4}
C {devices/lab_pin.sym} 120 -1450 0 1 {name=l4 sig_type=std_logic lab=M4}
T {two W 0.65 L 20 in series make one diode of L 40, longer than the} 210 -1512 0 0 0.2 0.2 {layer=8}
T {kit's models go: about 0.19 nA at VOUT 1.25 V, tt, and 26 um2 of gate} 210 -1494 0 0 0.2 0.2 {layer=8}
T {for about 1.1 mV of Vth mismatch (0.8 mV at W 1.3, which cost 13 nW with REG low).} 210 -1476 0 0 0.2 0.2 {layer=8}
T {Gate and drain on the upper node, source and body on the lower one,} 210 -1458 0 0 0.2 0.2 {layer=8}
T {so all four diodes sit at the same bias and the DC ratio is 1/4 but for mismatch} 210 -1440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -1370 0 0 {name=M4B
W=0.65
L=20
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -1400 120 -1420 {lab=M4}
C {devices/lab_pin.sym} 120 -1420 0 1 {name=l5 sig_type=std_logic lab=M4}
N 80 -1370 50 -1370 {lab=VOUT}
C {devices/lab_pin.sym} 50 -1370 0 0 {name=l6 sig_type=std_logic lab=VOUT}
N 120 -1370 150 -1370 {lab=N3}
C {devices/lab_pin.sym} 150 -1370 0 1 {name=l7 sig_type=std_logic lab=N3}
N 120 -1340 120 -1320 {lab=N3}
C {devices/lab_pin.sym} 120 -1320 0 1 {name=l8 sig_type=std_logic lab=N3}
T {Each diode has an isolated p-well of its own on its lower node.} 210 -1382 0 0 0.2 0.2 {layer=8}
T {The four p-wells share one deep n-well tied to VOUT} 210 -1364 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -1240 0 0 {name=M3A
W=0.65
L=20
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -1270 120 -1290 {lab=N3}
C {devices/lab_pin.sym} 120 -1290 0 1 {name=l9 sig_type=std_logic lab=N3}
N 80 -1240 50 -1240 {lab=N3}
C {devices/lab_pin.sym} 50 -1240 0 0 {name=l10 sig_type=std_logic lab=N3}
N 120 -1240 150 -1240 {lab=N2}
C {devices/lab_pin.sym} 150 -1240 0 1 {name=l11 sig_type=std_logic lab=N2}
N 120 -1210 120 -1190 {lab=M3}
C {devices/lab_pin.sym} 120 -1190 0 1 {name=l12 sig_type=std_logic lab=M3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -1110 0 0 {name=M3B
W=0.65
L=20
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -1140 120 -1160 {lab=M3}
C {devices/lab_pin.sym} 120 -1160 0 1 {name=l13 sig_type=std_logic lab=M3}
N 80 -1110 50 -1110 {lab=N3}
C {devices/lab_pin.sym} 50 -1110 0 0 {name=l14 sig_type=std_logic lab=N3}
N 120 -1110 150 -1110 {lab=N2}
C {devices/lab_pin.sym} 150 -1110 0 1 {name=l15 sig_type=std_logic lab=N2}
N 120 -1080 120 -1060 {lab=N2}
C {devices/lab_pin.sym} 120 -1060 0 1 {name=l16 sig_type=std_logic lab=N2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -980 0 0 {name=M2A
W=0.65
L=20
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -1010 120 -1030 {lab=N2}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l17 sig_type=std_logic lab=N2}
N 80 -980 50 -980 {lab=N2}
C {devices/lab_pin.sym} 50 -980 0 0 {name=l18 sig_type=std_logic lab=N2}
N 120 -980 150 -980 {lab=VDIV}
C {devices/lab_pin.sym} 150 -980 0 1 {name=l19 sig_type=std_logic lab=VDIV}
N 120 -950 120 -930 {lab=M2}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l20 sig_type=std_logic lab=M2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -850 0 0 {name=M2B
W=0.65
L=20
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -880 120 -900 {lab=M2}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l21 sig_type=std_logic lab=M2}
N 80 -850 50 -850 {lab=N2}
C {devices/lab_pin.sym} 50 -850 0 0 {name=l22 sig_type=std_logic lab=N2}
N 120 -850 150 -850 {lab=VDIV}
C {devices/lab_pin.sym} 150 -850 0 1 {name=l23 sig_type=std_logic lab=VDIV}
N 120 -820 120 -800 {lab=VDIV}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l24 sig_type=std_logic lab=VDIV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -720 0 0 {name=M1A
W=0.65
L=20
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -750 120 -770 {lab=VDIV}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l25 sig_type=std_logic lab=VDIV}
N 80 -720 50 -720 {lab=VDIV}
C {devices/lab_pin.sym} 50 -720 0 0 {name=l26 sig_type=std_logic lab=VDIV}
N 120 -720 150 -720 {lab=VSS}
C {devices/lab_pin.sym} 150 -720 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 120 -690 120 -670 {lab=M1}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l28 sig_type=std_logic lab=M1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -590 0 0 {name=M1B
W=0.65
L=20
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -620 120 -640 {lab=M1}
C {devices/lab_pin.sym} 120 -640 0 1 {name=l29 sig_type=std_logic lab=M1}
N 80 -590 50 -590 {lab=VDIV}
C {devices/lab_pin.sym} 50 -590 0 0 {name=l30 sig_type=std_logic lab=VDIV}
N 120 -590 150 -590 {lab=VSS}
C {devices/lab_pin.sym} 150 -590 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 120 -560 120 -540 {lab=VSS}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {capacitors, top to bottom} 1100 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1500 0 0 {name=C4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
N 1140 -1530 1140 -1550 {lab=N3}
C {devices/lab_pin.sym} 1140 -1550 0 1 {name=l33 sig_type=std_logic lab=N3}
N 1140 -1470 1140 -1450 {lab=VOUT}
C {devices/lab_pin.sym} 1140 -1450 0 1 {name=l34 sig_type=std_logic lab=VOUT}
T {four equal 0.5 pF MIMs, so a step of VOUT reaches VDIV at once.} 1200 -1512 0 0 0.2 0.2 {layer=8}
T {Larger ones slow the DC settling, which the diode current sets} 1200 -1494 0 0 0.2 0.2 {layer=8}
T {(a time constant of about 90 us at tt)} 1200 -1476 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1300 0 0 {name=C3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
N 1140 -1330 1140 -1350 {lab=N2}
C {devices/lab_pin.sym} 1140 -1350 0 1 {name=l35 sig_type=std_logic lab=N2}
N 1140 -1270 1140 -1250 {lab=N3}
C {devices/lab_pin.sym} 1140 -1250 0 1 {name=l36 sig_type=std_logic lab=N3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1100 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
N 1140 -1130 1140 -1150 {lab=N2}
C {devices/lab_pin.sym} 1140 -1150 0 1 {name=l37 sig_type=std_logic lab=N2}
N 1140 -1070 1140 -1050 {lab=VDIV}
C {devices/lab_pin.sym} 1140 -1050 0 1 {name=l38 sig_type=std_logic lab=VDIV}
T {Each bottom plate (second terminal) is on VSS, VDIV, N3 or VOUT.} 1200 -1112 0 0 0.2 0.2 {layer=8}
T {A bottom plate on N2 costs more of the AC ratio than one on VDIV or N3} 1200 -1094 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -900 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
N 1140 -930 1140 -950 {lab=VDIV}
C {devices/lab_pin.sym} 1140 -950 0 1 {name=l39 sig_type=std_logic lab=VDIV}
N 1140 -870 1140 -850 {lab=VSS}
C {devices/lab_pin.sym} 1140 -850 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -800 0 0 {name=C5 model=cap_mim_m3_1 W=2.85 L=2.85 MF=1 spiceprefix=X}
N 1640 -830 1640 -850 {lab=VDIV}
C {devices/lab_pin.sym} 1640 -850 0 1 {name=l60 sig_type=std_logic lab=VDIV}
N 1640 -770 1640 -750 {lab=VOUT}
C {devices/lab_pin.sym} 1640 -750 0 1 {name=l61 sig_type=std_logic lab=VOUT}
T {18 fF from VOUT makes up the comparator's native gate on VDIV (about 43 fF} 1700 -812 0 0 0.2 0.2 {layer=8}
T {in reset, when a transfer comes) and the inner bottom plates, so a step of} 1700 -794 0 0 0.2 0.2 {layer=8}
T {VOUT reaches the tap at 1/4 and not 94 % of it. Sized for tahboost_cmp's W 4 L 18 pair} 1700 -776 0 0 0.2 0.2 {layer=8}
T {bottom-plate estimates} 1100 -650 0 0 0.35 0.35 {}
C {devices/capa.sym} 1140 -520 0 0 {name=CB2
m=1
value=5.57f
footprint=1206
device="ceramic capacitor"}
N 1140 -550 1140 -570 {lab=VDIV}
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l41 sig_type=std_logic lab=VDIV}
N 1140 -490 1140 -470 {lab=VSS}
C {devices/lab_pin.sym} 1140 -470 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1340 -520 0 0 {name=CB3
m=1
value=5.57f
footprint=1206
device="ceramic capacitor"}
N 1340 -550 1340 -570 {lab=N3}
C {devices/lab_pin.sym} 1340 -570 0 1 {name=l43 sig_type=std_logic lab=N3}
N 1340 -490 1340 -470 {lab=VSS}
C {devices/lab_pin.sym} 1340 -470 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1540 -520 0 0 {name=CB4
m=1
value=5.57f
footprint=1206
device="ceramic capacitor"}
N 1540 -550 1540 -570 {lab=VOUT}
C {devices/lab_pin.sym} 1540 -570 0 1 {name=l45 sig_type=std_logic lab=VOUT}
N 1540 -490 1540 -470 {lab=VSS}
C {devices/lab_pin.sym} 1540 -470 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {metal-3 plates of C2, C3 and C4 to substrate, 12.37 aF/um2 and 40.99 aF/um} 1100 -420 0 0 0.2 0.2 {layer=8}
T {of the kit's extraction rules. They go when the block is drawn.} 1100 -402 0 0 0.2 0.2 {layer=8}
T {C1 has its bottom plate on VSS and needs none} 1100 -384 0 0 0.2 0.2 {layer=8}
