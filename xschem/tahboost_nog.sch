v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -960 0 0 {name=p1 lab=VIN}
N -300 -960 -350 -960 {lab=VIN}
C {iopin.sym} -300 -920 0 0 {name=p2 lab=VSS}
N -300 -920 -350 -920 {lab=VSS}
C {ipin.sym} -300 -880 0 0 {name=p3 lab=CLK}
N -300 -880 -250 -880 {lab=CLK}
C {opin.sym} -300 -840 0 0 {name=p4 lab=P1}
N -300 -840 -350 -840 {lab=P1}
C {opin.sym} -300 -800 0 0 {name=p5 lab=P1D}
N -300 -800 -350 -800 {lab=P1D}
C {opin.sym} -300 -760 0 0 {name=p6 lab=P2B}
N -300 -760 -350 -760 {lab=P2B}
T {input inverter} -60 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1500 0 0 {name=MP0
W=2
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 120 -1530 120 -1550 {lab=VIN}
C {lab_pin.sym} 120 -1550 0 1 {name=l1 sig_type=std_logic lab=VIN}
N 120 -1470 120 -1450 {lab=CLKB}
C {lab_pin.sym} 120 -1450 0 1 {name=l2 sig_type=std_logic lab=CLKB}
N 80 -1500 50 -1500 {lab=CLK}
C {lab_pin.sym} 50 -1500 0 0 {name=l3 sig_type=std_logic lab=CLK}
N 120 -1500 150 -1500 {lab=VIN}
C {lab_pin.sym} 150 -1500 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {W 2, CLKB drives the 12 um MP1A: a minimum inverter} 250 -1512 0 0 0.2 0.2 {layer=8}
T {gave a slow, mismatch-bound edge at ss_cold} 250 -1494 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -1320 0 0 {name=MN0
W=2
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -1350 120 -1370 {lab=CLKB}
C {lab_pin.sym} 120 -1370 0 1 {name=l5 sig_type=std_logic lab=CLKB}
N 120 -1290 120 -1270 {lab=VSS}
C {lab_pin.sym} 120 -1270 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 80 -1320 50 -1320 {lab=CLK}
C {lab_pin.sym} 50 -1320 0 0 {name=l7 sig_type=std_logic lab=CLK}
N 120 -1320 150 -1320 {lab=VSS}
C {lab_pin.sym} 150 -1320 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {as MP0} 250 -1332 0 0 0.2 0.2 {layer=8}
T {phase 1 NOR, drives P1} 560 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -1500 0 0 {name=MP1A
W=12
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 740 -1530 740 -1550 {lab=VIN}
C {lab_pin.sym} 740 -1550 0 1 {name=l9 sig_type=std_logic lab=VIN}
N 740 -1470 740 -1450 {lab=NOR1_MID}
C {lab_pin.sym} 740 -1450 0 1 {name=l10 sig_type=std_logic lab=NOR1_MID}
N 700 -1500 670 -1500 {lab=CLKB}
C {lab_pin.sym} 670 -1500 0 0 {name=l11 sig_type=std_logic lab=CLKB}
N 740 -1500 770 -1500 {lab=VIN}
C {lab_pin.sym} 770 -1500 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {series pull-up of P1, W 12: P1 drives the head of the R1 line,} 870 -1512 0 0 0.2 0.2 {layer=8}
T {whose near end loads a weak stack at ss_cold} 870 -1494 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -1320 0 0 {name=MP1B
W=12
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 740 -1350 740 -1370 {lab=NOR1_MID}
C {lab_pin.sym} 740 -1370 0 1 {name=l13 sig_type=std_logic lab=NOR1_MID}
N 740 -1290 740 -1270 {lab=P1}
C {lab_pin.sym} 740 -1270 0 1 {name=l14 sig_type=std_logic lab=P1}
N 700 -1320 670 -1320 {lab=PH2_DLY}
C {lab_pin.sym} 670 -1320 0 0 {name=l15 sig_type=std_logic lab=PH2_DLY}
N 740 -1320 770 -1320 {lab=VIN}
C {lab_pin.sym} 770 -1320 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {senses the slow PH2_DLY ramp, as wide as MP1A} 870 -1332 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -1140 0 0 {name=MN1A
W=2.5
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 740 -1170 740 -1190 {lab=P1}
C {lab_pin.sym} 740 -1190 0 1 {name=l17 sig_type=std_logic lab=P1}
N 740 -1110 740 -1090 {lab=VSS}
C {lab_pin.sym} 740 -1090 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 700 -1140 670 -1140 {lab=CLKB}
C {lab_pin.sym} 670 -1140 0 0 {name=l19 sig_type=std_logic lab=CLKB}
N 740 -1140 770 -1140 {lab=VSS}
C {lab_pin.sym} 770 -1140 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {ends phase 1, pulls down P1, its driver and the R1A head,} 870 -1152 0 0 0.2 0.2 {layer=8}
T {wide enough to beat the PMOS leakage at VIN 0.3 V} 870 -1134 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -960 0 0 {name=MN1B
W=0.42
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 740 -990 740 -1010 {lab=P1}
C {lab_pin.sym} 740 -1010 0 1 {name=l21 sig_type=std_logic lab=P1}
N 740 -930 740 -910 {lab=VSS}
C {lab_pin.sym} 740 -910 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 700 -960 670 -960 {lab=PH2_DLY}
C {lab_pin.sym} 670 -960 0 0 {name=l23 sig_type=std_logic lab=PH2_DLY}
N 740 -960 770 -960 {lab=VSS}
C {lab_pin.sym} 770 -960 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum, keeps PH2_DLY light} 870 -972 0 0 0.2 0.2 {layer=8}
T {P1D gate} 1800 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -1500 0 0 {name=MP4A
W=2
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1980 -1530 1980 -1550 {lab=VIN}
C {lab_pin.sym} 1980 -1550 0 1 {name=l41 sig_type=std_logic lab=VIN}
N 1980 -1470 1980 -1450 {lab=P1DB}
C {lab_pin.sym} 1980 -1450 0 1 {name=l42 sig_type=std_logic lab=P1DB}
N 1940 -1500 1910 -1500 {lab=P1}
C {lab_pin.sym} 1910 -1500 0 0 {name=l43 sig_type=std_logic lab=P1}
N 1980 -1500 2010 -1500 {lab=VIN}
C {lab_pin.sym} 2010 -1500 0 1 {name=l44 sig_type=std_logic lab=VIN}
T {W 2, P1D must fall before P2B at VIN 0.4 V} 2110 -1512 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -1320 0 0 {name=MP4B
W=0.42
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1980 -1350 1980 -1370 {lab=VIN}
C {lab_pin.sym} 1980 -1370 0 1 {name=l45 sig_type=std_logic lab=VIN}
N 1980 -1290 1980 -1270 {lab=P1DB}
C {lab_pin.sym} 1980 -1270 0 1 {name=l46 sig_type=std_logic lab=P1DB}
N 1940 -1320 1910 -1320 {lab=P1_TAP}
C {lab_pin.sym} 1910 -1320 0 0 {name=l47 sig_type=std_logic lab=P1_TAP}
N 1980 -1320 2010 -1320 {lab=VIN}
C {lab_pin.sym} 2010 -1320 0 1 {name=l48 sig_type=std_logic lab=VIN}
T {minimum, keeps P1_TAP light} 2110 -1332 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -1140 0 0 {name=MN4A
W=4.0
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 1980 -1170 1980 -1190 {lab=P1DB}
C {lab_pin.sym} 1980 -1190 0 1 {name=l49 sig_type=std_logic lab=P1DB}
N 1980 -1110 1980 -1090 {lab=NAND_MID}
C {lab_pin.sym} 1980 -1090 0 1 {name=l50 sig_type=std_logic lab=NAND_MID}
N 1940 -1140 1910 -1140 {lab=P1_TAP}
C {lab_pin.sym} 1910 -1140 0 0 {name=l51 sig_type=std_logic lab=P1_TAP}
N 1980 -1140 2010 -1140 {lab=VSS}
C {lab_pin.sym} 2010 -1140 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {W 4, the P1D delay comes from the P1_TAP ramp,} 2110 -1152 0 0 0.2 0.2 {layer=8}
T {not from P1DB wiring at ss_cold} 2110 -1134 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -960 0 0 {name=MN4B
W=4.0
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 1980 -990 1980 -1010 {lab=NAND_MID}
C {lab_pin.sym} 1980 -1010 0 1 {name=l53 sig_type=std_logic lab=NAND_MID}
N 1980 -930 1980 -910 {lab=VSS}
C {lab_pin.sym} 1980 -910 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1940 -960 1910 -960 {lab=P1}
C {lab_pin.sym} 1910 -960 0 0 {name=l55 sig_type=std_logic lab=P1}
N 1980 -960 2010 -960 {lab=VSS}
C {lab_pin.sym} 2010 -960 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {same as MN4A} 2110 -972 0 0 0.2 0.2 {layer=8}
T {P1D output} -60 -730 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -600 0 0 {name=MP5
W=1
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 120 -630 120 -650 {lab=VIN}
C {lab_pin.sym} 120 -650 0 1 {name=l57 sig_type=std_logic lab=VIN}
N 120 -570 120 -550 {lab=P1D}
C {lab_pin.sym} 120 -550 0 1 {name=l58 sig_type=std_logic lab=P1D}
N 80 -600 50 -600 {lab=P1DB}
C {lab_pin.sym} 50 -600 0 0 {name=l59 sig_type=std_logic lab=P1DB}
N 120 -600 150 -600 {lab=VIN}
C {lab_pin.sym} 150 -600 0 1 {name=l60 sig_type=std_logic lab=VIN}
T {output, the P1D rise is not timing critical} 250 -612 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -420 0 0 {name=MN5
W=1.3
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 120 -450 120 -470 {lab=P1D}
C {lab_pin.sym} 120 -470 0 1 {name=l61 sig_type=std_logic lab=P1D}
N 120 -390 120 -370 {lab=VSS}
C {lab_pin.sym} 120 -370 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 80 -420 50 -420 {lab=P1DB}
C {lab_pin.sym} 50 -420 0 0 {name=l63 sig_type=std_logic lab=P1DB}
N 120 -420 150 -420 {lab=VSS}
C {lab_pin.sym} 150 -420 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {output, W 1.3 sets the P1D fall against the P2B fall: wider lengthens} 250 -432 0 0 0.2 0.2 {layer=8}
T {the P1D-to-P2B dead time at ss_cold, narrower overlaps the phases at 0.4 V} 250 -414 0 0 0.2 0.2 {layer=8}
T {phase 2 NOR} 560 -730 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -600 0 0 {name=MP6A
W=12
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 740 -630 740 -650 {lab=VIN}
C {lab_pin.sym} 740 -650 0 1 {name=l65 sig_type=std_logic lab=VIN}
N 740 -570 740 -550 {lab=NOR2_MID}
C {lab_pin.sym} 740 -550 0 1 {name=l66 sig_type=std_logic lab=NOR2_MID}
N 700 -600 670 -600 {lab=CLK}
C {lab_pin.sym} 670 -600 0 0 {name=l67 sig_type=std_logic lab=CLK}
N 740 -600 770 -600 {lab=VIN}
C {lab_pin.sym} 770 -600 0 1 {name=l68 sig_type=std_logic lab=VIN}
T {series pull-up of PH2, as MP1A, for the head of R2} 870 -612 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -420 0 0 {name=MP6B
W=12
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 740 -450 740 -470 {lab=NOR2_MID}
C {lab_pin.sym} 740 -470 0 1 {name=l69 sig_type=std_logic lab=NOR2_MID}
N 740 -390 740 -370 {lab=PH2}
C {lab_pin.sym} 740 -370 0 1 {name=l70 sig_type=std_logic lab=PH2}
N 700 -420 670 -420 {lab=P1_DLY}
C {lab_pin.sym} 670 -420 0 0 {name=l71 sig_type=std_logic lab=P1_DLY}
N 740 -420 770 -420 {lab=VIN}
C {lab_pin.sym} 770 -420 0 1 {name=l72 sig_type=std_logic lab=VIN}
T {senses the slow P1_DLY ramp, as MP1B} 870 -432 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -240 0 0 {name=MN6A
W=2.5
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 740 -270 740 -290 {lab=PH2}
C {lab_pin.sym} 740 -290 0 1 {name=l73 sig_type=std_logic lab=PH2}
N 740 -210 740 -190 {lab=VSS}
C {lab_pin.sym} 740 -190 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 700 -240 670 -240 {lab=CLK}
C {lab_pin.sym} 670 -240 0 0 {name=l75 sig_type=std_logic lab=CLK}
N 740 -240 770 -240 {lab=VSS}
C {lab_pin.sym} 770 -240 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {ends phase 2 and drives the R2 head,} 870 -252 0 0 0.2 0.2 {layer=8}
T {wide for the same reason as MN1A} 870 -234 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -60 0 0 {name=MN6B
W=0.42
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 740 -90 740 -110 {lab=PH2}
C {lab_pin.sym} 740 -110 0 1 {name=l77 sig_type=std_logic lab=PH2}
N 740 -30 740 -10 {lab=VSS}
C {lab_pin.sym} 740 -10 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 700 -60 670 -60 {lab=P1_DLY}
C {lab_pin.sym} 670 -60 0 0 {name=l79 sig_type=std_logic lab=P1_DLY}
N 740 -60 770 -60 {lab=VSS}
C {lab_pin.sym} 770 -60 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {minimum, keeps P1_DLY light} 870 -72 0 0 0.2 0.2 {layer=8}
T {P2B output} 1180 -730 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -600 0 0 {name=MP7
W=1
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1360 -630 1360 -650 {lab=VIN}
C {lab_pin.sym} 1360 -650 0 1 {name=l81 sig_type=std_logic lab=VIN}
N 1360 -570 1360 -550 {lab=P2B}
C {lab_pin.sym} 1360 -550 0 1 {name=l82 sig_type=std_logic lab=P2B}
N 1320 -600 1290 -600 {lab=PH2}
C {lab_pin.sym} 1290 -600 0 0 {name=l83 sig_type=std_logic lab=PH2}
N 1360 -600 1390 -600 {lab=VIN}
C {lab_pin.sym} 1390 -600 0 1 {name=l84 sig_type=std_logic lab=VIN}
T {output, W 1: a slower P2B rise trims the P2B-to-P1 dead time} 1490 -612 0 0 0.2 0.2 {layer=8}
T {at ss_cold 0.5 V but stretches the SWi1 and SWi2 turn-off} 1490 -594 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -420 0 0 {name=MN7
W=2
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 1360 -450 1360 -470 {lab=P2B}
C {lab_pin.sym} 1360 -470 0 1 {name=l85 sig_type=std_logic lab=P2B}
N 1360 -390 1360 -370 {lab=VSS}
C {lab_pin.sym} 1360 -370 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 1320 -420 1290 -420 {lab=PH2}
C {lab_pin.sym} 1290 -420 0 0 {name=l87 sig_type=std_logic lab=PH2}
N 1360 -420 1390 -420 {lab=VSS}
C {lab_pin.sym} 1390 -420 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {output, W 2, its P2B fall ends the P1D-to-P2B dead time} 1490 -432 0 0 0.2 0.2 {layer=8}
T {delay resistors} 1800 -730 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1960 -600 0 0 {name=R1A
L=250
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1960 -630 1960 -650 {lab=P1}
C {lab_pin.sym} 1960 -650 0 1 {name=l89 sig_type=std_logic lab=P1}
N 1960 -570 1960 -550 {lab=P1_TAP}
C {lab_pin.sym} 1960 -550 0 1 {name=l90 sig_type=std_logic lab=P1_TAP}
N 1940 -600 1910 -600 {lab=VSS}
C {lab_pin.sym} 1910 -600 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {P1D delay tap} 2110 -612 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1960 -420 0 0 {name=R1B
L=1650
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1960 -450 1960 -470 {lab=P1_TAP}
C {lab_pin.sym} 1960 -470 0 1 {name=l92 sig_type=std_logic lab=P1_TAP}
N 1960 -390 1960 -370 {lab=P1_DLY}
C {lab_pin.sym} 1960 -370 0 1 {name=l93 sig_type=std_logic lab=P1_DLY}
N 1940 -420 1910 -420 {lab=VSS}
C {lab_pin.sym} 1910 -420 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {with R1A sets the P1D-to-P2B dead time} 2110 -432 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1960 -240 0 0 {name=R2
L=1900
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1960 -270 1960 -290 {lab=PH2}
C {lab_pin.sym} 1960 -290 0 1 {name=l95 sig_type=std_logic lab=PH2}
N 1960 -210 1960 -190 {lab=PH2_DLY}
C {lab_pin.sym} 1960 -190 0 1 {name=l96 sig_type=std_logic lab=PH2_DLY}
N 1940 -240 1910 -240 {lab=VSS}
C {lab_pin.sym} 1910 -240 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {sets the P2B-to-P1 dead time} 2110 -252 0 0 0.2 0.2 {layer=8}
T {tahboost_nog, non-overlapping two-phase generator} -300 -1780 0 0 0.5 0.5 {}
T {The dead times come from high_po RC delays. At ss_cold a MOS stage, and each switch turn-off, takes about twice as long at VIN 0.5 V} -300 80 0 0 0.3 0.3 {}
T {as at 0.55 V, so a MOS delay of twice the turn-off at 0.55 V would pass 200 ns at 0.5 V. The RC ramp hardly moves with VIN.} -300 110 0 0 0.3 0.3 {}
T {P1 is the NOR1 output itself, so no inverter adds a VIN-dependent delay to the P2B-to-P1 dead time. MN5 and MP7 set how the rest of} -300 140 0 0 0.3 0.3 {}
T {the MOS delay balances between 0.5 and 0.55 V. Every lvt device has L 0.5 um: the PMOS for leakage, the NMOS for its threshold.} -300 170 0 0 0.3 0.3 {}
T {We use res_high_po because ngspice keeps its temperature coefficient and drops that of res_xhigh_po, so the delays at 0 and 70 C are simulated.} -300 200 0 0 0.3 0.3 {}
T {At start-up the output edges outlast the RC delay, and the phase order rests on MP4A and MN5 turning P1D off before MN7 pulls P2B down.} -300 230 0 0 0.3 0.3 {}
