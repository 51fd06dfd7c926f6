v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=VIN}
N -300 -1000 -350 -1000 {lab=VIN}
C {iopin.sym} -300 -960 0 0 {name=p2 lab=VSS}
N -300 -960 -350 -960 {lab=VSS}
C {ipin.sym} -300 -920 0 0 {name=p3 lab=CLK}
N -300 -920 -250 -920 {lab=CLK}
C {ipin.sym} -300 -880 0 0 {name=p4 lab=INP}
N -300 -880 -250 -880 {lab=INP}
C {ipin.sym} -300 -840 0 0 {name=p5 lab=INN}
N -300 -840 -250 -840 {lab=INN}
C {opin.sym} -300 -800 0 0 {name=p6 lab=OUTP}
N -300 -800 -350 -800 {lab=OUTP}
C {opin.sym} -300 -760 0 0 {name=p7 lab=OUTN}
N -300 -760 -350 -760 {lab=OUTN}
T {integrator} -60 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1500 0 0 {name=MPP
W=0.42
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 120 -1530 120 -1550 {lab=VIN}
C {lab_pin.sym} 120 -1550 0 1 {name=l1 sig_type=std_logic lab=VIN}
N 120 -1470 120 -1450 {lab=DP}
C {lab_pin.sym} 120 -1450 0 1 {name=l2 sig_type=std_logic lab=DP}
N 80 -1500 50 -1500 {lab=CLK}
C {lab_pin.sym} 50 -1500 0 0 {name=l3 sig_type=std_logic lab=CLK}
N 120 -1500 150 -1500 {lab=VIN}
C {lab_pin.sym} 150 -1500 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {precharge, minimum, because its off current lifts DP at ff_hot.} 250 -1512 0 0 0.2 0.2 {layer=8}
T {It still brings DP back to VIN within 200 ns at ss_cold} 250 -1494 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1320 0 0 {name=MPN
W=0.42
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 120 -1350 120 -1370 {lab=VIN}
C {lab_pin.sym} 120 -1370 0 1 {name=l5 sig_type=std_logic lab=VIN}
N 120 -1290 120 -1270 {lab=DN}
C {lab_pin.sym} 120 -1270 0 1 {name=l6 sig_type=std_logic lab=DN}
N 80 -1320 50 -1320 {lab=CLK}
C {lab_pin.sym} 50 -1320 0 0 {name=l7 sig_type=std_logic lab=CLK}
N 120 -1320 150 -1320 {lab=VIN}
C {lab_pin.sym} 150 -1320 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {as MPP} 250 -1332 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -1140 0 0 {name=MIP
W=4
L=18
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
N 120 -1170 120 -1190 {lab=DP}
C {lab_pin.sym} 120 -1190 0 1 {name=l9 sig_type=std_logic lab=DP}
N 120 -1110 120 -1090 {lab=COMMON}
C {lab_pin.sym} 120 -1090 0 1 {name=l10 sig_type=std_logic lab=COMMON}
N 80 -1140 50 -1140 {lab=INP}
C {lab_pin.sym} 50 -1140 0 0 {name=l11 sig_type=std_logic lab=INP}
N 120 -1140 150 -1140 {lab=VSS}
C {lab_pin.sym} 150 -1140 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {native pair, W L 72 um2, so 6 mV um / sqrt(72) gives 0.7 mV a device and 1.0 mV for the pair.} 250 -1152 0 0 0.2 0.2 {layer=8}
T {L 18 keeps W, and with it the DP capacitance, small. It conducts with its gate near its source} 250 -1134 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -960 0 0 {name=MIN
W=4
L=18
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
N 120 -990 120 -1010 {lab=DN}
C {lab_pin.sym} 120 -1010 0 1 {name=l13 sig_type=std_logic lab=DN}
N 120 -930 120 -910 {lab=COMMON}
C {lab_pin.sym} 120 -910 0 1 {name=l14 sig_type=std_logic lab=COMMON}
N 80 -960 50 -960 {lab=INN}
C {lab_pin.sym} 50 -960 0 0 {name=l15 sig_type=std_logic lab=INN}
N 120 -960 150 -960 {lab=VSS}
C {lab_pin.sym} 150 -960 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MIP} 250 -972 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -780 0 0 {name=MCP
W=1
L=0.5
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
N 120 -810 120 -830 {lab=COMMON}
C {lab_pin.sym} 120 -830 0 1 {name=l17 sig_type=std_logic lab=COMMON}
N 120 -750 120 -730 {lab=CUT}
C {lab_pin.sym} 120 -730 0 1 {name=l18 sig_type=std_logic lab=CUT}
N 80 -780 50 -780 {lab=OUTP}
C {lab_pin.sym} 50 -780 0 0 {name=l19 sig_type=std_logic lab=OUTP}
N 120 -780 150 -780 {lab=VSS}
C {lab_pin.sym} 150 -780 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {stops the integrator once OUTP falls, so DP and DN stop near 0.15 V} 250 -792 0 0 0.2 0.2 {layer=8}
T {and the pair never reaches full inversion, whose charge VIN would refill each cycle} 250 -774 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -600 0 0 {name=MCN
W=1
L=0.5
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
N 120 -630 120 -650 {lab=CUT}
C {lab_pin.sym} 120 -650 0 1 {name=l21 sig_type=std_logic lab=CUT}
N 120 -570 120 -550 {lab=TAIL}
C {lab_pin.sym} 120 -550 0 1 {name=l22 sig_type=std_logic lab=TAIL}
N 80 -600 50 -600 {lab=OUTN}
C {lab_pin.sym} 50 -600 0 0 {name=l23 sig_type=std_logic lab=OUTN}
N 120 -600 150 -600 {lab=VSS}
C {lab_pin.sym} 150 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as MCP, for OUTN} 250 -612 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -420 0 0 {name=MT1
W=1
L=2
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
N 120 -450 120 -470 {lab=TAIL}
C {lab_pin.sym} 120 -470 0 1 {name=l25 sig_type=std_logic lab=TAIL}
N 120 -390 120 -370 {lab=VSS}
C {lab_pin.sym} 120 -370 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 80 -420 50 -420 {lab=CLK}
C {lab_pin.sym} 50 -420 0 0 {name=l27 sig_type=std_logic lab=CLK}
N 120 -420 150 -420 {lab=VSS}
C {lab_pin.sym} 150 -420 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {clocked tail, L 2 keeps COMMON near 0.13 V, so the pair runs in weak inversion} 250 -432 0 0 0.2 0.2 {layer=8}
T {and DP and DN part by about 10 mV per 2 mV of input before the latch lets go} 250 -414 0 0 0.2 0.2 {layer=8}
T {latch} 1040 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1500 0 0 {name=MKP
W=0.42
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1220 -1530 1220 -1550 {lab=VIN}
C {lab_pin.sym} 1220 -1550 0 1 {name=l29 sig_type=std_logic lab=VIN}
N 1220 -1470 1220 -1450 {lab=CLKB}
C {lab_pin.sym} 1220 -1450 0 1 {name=l30 sig_type=std_logic lab=CLKB}
N 1180 -1500 1150 -1500 {lab=CLK}
C {lab_pin.sym} 1150 -1500 0 0 {name=l31 sig_type=std_logic lab=CLK}
N 1220 -1500 1250 -1500 {lab=VIN}
C {lab_pin.sym} 1250 -1500 0 1 {name=l32 sig_type=std_logic lab=VIN}
T {CLKB rises quickly as CLK falls and clears the latch} 1350 -1512 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1320 0 0 {name=MKN
W=0.42
L=6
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
N 1220 -1350 1220 -1370 {lab=CLKB}
C {lab_pin.sym} 1220 -1370 0 1 {name=l33 sig_type=std_logic lab=CLKB}
N 1220 -1290 1220 -1270 {lab=VSS}
C {lab_pin.sym} 1220 -1270 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1180 -1320 1150 -1320 {lab=CLK}
C {lab_pin.sym} 1150 -1320 0 0 {name=l35 sig_type=std_logic lab=CLK}
N 1220 -1320 1250 -1320 {lab=VSS}
C {lab_pin.sym} 1250 -1320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {L 6 makes CLKB fall over tens of ns, so MT2 turns on as DP and DN start to fall} 1350 -1332 0 0 0.2 0.2 {layer=8}
T {and the latch draws less current against MRP and MRN. L 10 came on too late at ss_cold} 1350 -1314 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1140 0 0 {name=MT2
W=0.42
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1220 -1170 1220 -1190 {lab=VIN}
C {lab_pin.sym} 1220 -1190 0 1 {name=l37 sig_type=std_logic lab=VIN}
N 1220 -1110 1220 -1090 {lab=TOP}
C {lab_pin.sym} 1220 -1090 0 1 {name=l38 sig_type=std_logic lab=TOP}
N 1180 -1140 1150 -1140 {lab=CLKB}
C {lab_pin.sym} 1150 -1140 0 0 {name=l39 sig_type=std_logic lab=CLKB}
N 1220 -1140 1250 -1140 {lab=VIN}
C {lab_pin.sym} 1250 -1140 0 1 {name=l40 sig_type=std_logic lab=VIN}
T {latch supply, minimum, because its current flows through MRP and MRN until they let go} 1350 -1152 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -960 0 0 {name=MLPP
W=1
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1220 -990 1220 -1010 {lab=TOP}
C {lab_pin.sym} 1220 -1010 0 1 {name=l41 sig_type=std_logic lab=TOP}
N 1220 -930 1220 -910 {lab=LP}
C {lab_pin.sym} 1220 -910 0 1 {name=l42 sig_type=std_logic lab=LP}
N 1180 -960 1150 -960 {lab=LN}
C {lab_pin.sym} 1150 -960 0 0 {name=l43 sig_type=std_logic lab=LN}
N 1220 -960 1250 -960 {lab=VIN}
C {lab_pin.sym} 1250 -960 0 1 {name=l44 sig_type=std_logic lab=VIN}
T {latch, W 1 L 1: at minimum size this pair's 24 mV of threshold sigma} 1350 -972 0 0 0.2 0.2 {layer=8}
T {set an offset sigma of 8.7 mV, at 1/1 the comparator gives 3.5 mV} 1350 -954 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -780 0 0 {name=MLPN
W=1
L=1
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1220 -810 1220 -830 {lab=TOP}
C {lab_pin.sym} 1220 -830 0 1 {name=l45 sig_type=std_logic lab=TOP}
N 1220 -750 1220 -730 {lab=LN}
C {lab_pin.sym} 1220 -730 0 1 {name=l46 sig_type=std_logic lab=LN}
N 1180 -780 1150 -780 {lab=LP}
C {lab_pin.sym} 1150 -780 0 0 {name=l47 sig_type=std_logic lab=LP}
N 1220 -780 1250 -780 {lab=VIN}
C {lab_pin.sym} 1250 -780 0 1 {name=l48 sig_type=std_logic lab=VIN}
T {as MLPP} 1350 -792 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=MLNP
W=0.42
L=0.5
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
N 1220 -630 1220 -650 {lab=LP}
C {lab_pin.sym} 1220 -650 0 1 {name=l49 sig_type=std_logic lab=LP}
N 1220 -570 1220 -550 {lab=VSS}
C {lab_pin.sym} 1220 -550 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1180 -600 1150 -600 {lab=LN}
C {lab_pin.sym} 1150 -600 0 0 {name=l51 sig_type=std_logic lab=LN}
N 1220 -600 1250 -600 {lab=VSS}
C {lab_pin.sym} 1250 -600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {latch, off until the decision is made, minimum} 1350 -612 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -420 0 0 {name=MLNN
W=0.42
L=0.5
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
N 1220 -450 1220 -470 {lab=LN}
C {lab_pin.sym} 1220 -470 0 1 {name=l53 sig_type=std_logic lab=LN}
N 1220 -390 1220 -370 {lab=VSS}
C {lab_pin.sym} 1220 -370 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1180 -420 1150 -420 {lab=LP}
C {lab_pin.sym} 1150 -420 0 0 {name=l55 sig_type=std_logic lab=LP}
N 1220 -420 1250 -420 {lab=VSS}
C {lab_pin.sym} 1250 -420 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as MLNP} 1350 -432 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -240 0 0 {name=MRP
W=1
L=1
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
N 1220 -270 1220 -290 {lab=LP}
C {lab_pin.sym} 1220 -290 0 1 {name=l57 sig_type=std_logic lab=LP}
N 1220 -210 1220 -190 {lab=HOLDP}
C {lab_pin.sym} 1220 -190 0 1 {name=l58 sig_type=std_logic lab=HOLDP}
N 1180 -240 1150 -240 {lab=DP}
C {lab_pin.sym} 1150 -240 0 0 {name=l59 sig_type=std_logic lab=DP}
N 1220 -240 1250 -240 {lab=VSS}
C {lab_pin.sym} 1250 -240 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {holds LP low until DP falls. W 1 L 1 for matching, next to the latch PMOS} 1350 -252 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -60 0 0 {name=MRN
W=1
L=1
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
N 1220 -90 1220 -110 {lab=LN}
C {lab_pin.sym} 1220 -110 0 1 {name=l61 sig_type=std_logic lab=LN}
N 1220 -30 1220 -10 {lab=HOLDN}
C {lab_pin.sym} 1220 -10 0 1 {name=l62 sig_type=std_logic lab=HOLDN}
N 1180 -60 1150 -60 {lab=DN}
C {lab_pin.sym} 1150 -60 0 0 {name=l63 sig_type=std_logic lab=DN}
N 1220 -60 1250 -60 {lab=VSS}
C {lab_pin.sym} 1250 -60 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as MRP} 1350 -72 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 120 0 0 {name=MHP
W=1
L=0.5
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
N 1220 90 1220 70 {lab=HOLDP}
C {lab_pin.sym} 1220 70 0 1 {name=l65 sig_type=std_logic lab=HOLDP}
N 1220 150 1220 170 {lab=VSS}
C {lab_pin.sym} 1220 170 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 1180 120 1150 120 {lab=OUTP}
C {lab_pin.sym} 1150 120 0 0 {name=l67 sig_type=std_logic lab=OUTP}
N 1220 120 1250 120 {lab=VSS}
C {lab_pin.sym} 1250 120 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {opens the MRP path once OUTP falls. At ff_hot the off current of MPP} 1350 108 0 0 0.2 0.2 {layer=8}
T {lifts DP and would pull about 6 nA through MRP from the high latch node} 1350 126 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MHN
W=1
L=0.5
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
N 1220 270 1220 250 {lab=HOLDN}
C {lab_pin.sym} 1220 250 0 1 {name=l69 sig_type=std_logic lab=HOLDN}
N 1220 330 1220 350 {lab=VSS}
C {lab_pin.sym} 1220 350 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 1180 300 1150 300 {lab=OUTN}
C {lab_pin.sym} 1150 300 0 0 {name=l71 sig_type=std_logic lab=OUTN}
N 1220 300 1250 300 {lab=VSS}
C {lab_pin.sym} 1250 300 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as MHP} 1350 288 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 480 0 0 {name=MZP
W=0.42
L=0.5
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
N 1220 450 1220 430 {lab=LP}
C {lab_pin.sym} 1220 430 0 1 {name=l73 sig_type=std_logic lab=LP}
N 1220 510 1220 530 {lab=VSS}
C {lab_pin.sym} 1220 530 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 1180 480 1150 480 {lab=CLKB}
C {lab_pin.sym} 1150 480 0 0 {name=l75 sig_type=std_logic lab=CLKB}
N 1220 480 1250 480 {lab=VSS}
C {lab_pin.sym} 1250 480 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {clears LP in reset, because MHP keeps MRP from doing it} 1350 468 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 660 0 0 {name=MZN
W=0.42
L=0.5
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
N 1220 630 1220 610 {lab=LN}
C {lab_pin.sym} 1220 610 0 1 {name=l77 sig_type=std_logic lab=LN}
N 1220 690 1220 710 {lab=VSS}
C {lab_pin.sym} 1220 710 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 1180 660 1150 660 {lab=CLKB}
C {lab_pin.sym} 1150 660 0 0 {name=l79 sig_type=std_logic lab=CLKB}
N 1220 660 1250 660 {lab=VSS}
C {lab_pin.sym} 1250 660 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MZP} 1350 648 0 0 0.2 0.2 {layer=8}
T {outputs} 2140 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -1500 0 0 {name=MOPP
W=0.42
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 2320 -1530 2320 -1550 {lab=VIN}
C {lab_pin.sym} 2320 -1550 0 1 {name=l81 sig_type=std_logic lab=VIN}
N 2320 -1470 2320 -1450 {lab=OUTP}
C {lab_pin.sym} 2320 -1450 0 1 {name=l82 sig_type=std_logic lab=OUTP}
N 2280 -1500 2250 -1500 {lab=LP}
C {lab_pin.sym} 2250 -1500 0 0 {name=l83 sig_type=std_logic lab=LP}
N 2320 -1500 2350 -1500 {lab=VIN}
C {lab_pin.sym} 2350 -1500 0 1 {name=l84 sig_type=std_logic lab=VIN}
T {buffers the NAND input from LP, minimum} 2450 -1512 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -1320 0 0 {name=MOPN
W=0.42
L=0.5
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
N 2320 -1350 2320 -1370 {lab=OUTP}
C {lab_pin.sym} 2320 -1370 0 1 {name=l85 sig_type=std_logic lab=OUTP}
N 2320 -1290 2320 -1270 {lab=VSS}
C {lab_pin.sym} 2320 -1270 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 2280 -1320 2250 -1320 {lab=LP}
C {lab_pin.sym} 2250 -1320 0 0 {name=l87 sig_type=std_logic lab=LP}
N 2320 -1320 2350 -1320 {lab=VSS}
C {lab_pin.sym} 2350 -1320 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as MOPP} 2450 -1332 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -1140 0 0 {name=MONP
W=0.42
L=0.5
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 2320 -1170 2320 -1190 {lab=VIN}
C {lab_pin.sym} 2320 -1190 0 1 {name=l89 sig_type=std_logic lab=VIN}
N 2320 -1110 2320 -1090 {lab=OUTN}
C {lab_pin.sym} 2320 -1090 0 1 {name=l90 sig_type=std_logic lab=OUTN}
N 2280 -1140 2250 -1140 {lab=LN}
C {lab_pin.sym} 2250 -1140 0 0 {name=l91 sig_type=std_logic lab=LN}
N 2320 -1140 2350 -1140 {lab=VIN}
C {lab_pin.sym} 2350 -1140 0 1 {name=l92 sig_type=std_logic lab=VIN}
T {as MOPP, for LN} 2450 -1152 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -960 0 0 {name=MONN
W=0.42
L=0.5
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
N 2320 -990 2320 -1010 {lab=OUTN}
C {lab_pin.sym} 2320 -1010 0 1 {name=l93 sig_type=std_logic lab=OUTN}
N 2320 -930 2320 -910 {lab=VSS}
C {lab_pin.sym} 2320 -910 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 2280 -960 2250 -960 {lab=LN}
C {lab_pin.sym} 2250 -960 0 0 {name=l95 sig_type=std_logic lab=LN}
N 2320 -960 2350 -960 {lab=VSS}
C {lab_pin.sym} 2350 -960 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {as MOPP, for LN} 2450 -972 0 0 0.2 0.2 {layer=8}
T {tahboost_cmp, clocked comparator for the pulse-skipping mode} -300 -1780 0 0 0.5 0.5 {}
T {CLK low resets the cell. DP and DN are precharged to VIN, LP and LN are cleared, and OUTP and OUTN sit at VIN.} -300 1100 0 0 0.3 0.3 {}
T {CLK high lets the native pair pull DP and DN down, the side with the higher input faster. MRP and MRN hold the latch until DP and DN fall} -300 1130 0 0 0.3 0.3 {}
T {to about 0.3 V, and the side that lets go first wins, so OUTP falls when INP > INN. The falling output cuts the tail through MCP or MCN,} -300 1160 0 0 0.3 0.3 {}
T {DP and DN stop where they are, and nothing conducts until CLK falls.} -300 1190 0 0 0.3 0.3 {}
T {The input pair gives 1.0 mV of offset sigma and the whole cell 3.5 mV, because the integrator gain is only about 5 at VIN 0.5 V (doc/failures/comparator-latch-offset.md).} -300 1220 0 0 0.3 0.3 {}
