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
C {ipin.sym} -300 -880 0 0 {name=p4 lab=OUTP}
N -300 -880 -250 -880 {lab=OUTP}
C {ipin.sym} -300 -840 0 0 {name=p5 lab=OUTN}
N -300 -840 -250 -840 {lab=OUTN}
C {ipin.sym} -300 -800 0 0 {name=p6 lab=REG}
N -300 -800 -250 -800 {lab=REG}
C {opin.sym} -300 -760 0 0 {name=p7 lab=CLKG}
N -300 -760 -350 -760 {lab=CLKG}
C {opin.sym} -300 -720 0 0 {name=p8 lab=CLKC}
N -300 -720 -350 -720 {lab=CLKC}
T {comparator clock, CLKC = CLK and REG} -60 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1500 0 0 {name=MPC1
W=6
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
N 120 -1470 120 -1450 {lab=CLKCB}
C {lab_pin.sym} 120 -1450 0 1 {name=l2 sig_type=std_logic lab=CLKCB}
N 80 -1500 50 -1500 {lab=CLK}
C {lab_pin.sym} 50 -1500 0 0 {name=l3 sig_type=std_logic lab=CLK}
N 120 -1500 150 -1500 {lab=VIN}
C {lab_pin.sym} 150 -1500 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {W 6 against a 1.5 um stack: CLKCB rises early in the} 250 -1512 0 0 0.2 0.2 {layer=8}
T {CLK fall, so the hold latch closes before CLKGB moves} 250 -1494 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1320 0 0 {name=MPC2
W=2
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
N 120 -1290 120 -1270 {lab=CLKCB}
C {lab_pin.sym} 120 -1270 0 1 {name=l6 sig_type=std_logic lab=CLKCB}
N 80 -1320 50 -1320 {lab=REG}
C {lab_pin.sym} 50 -1320 0 0 {name=l7 sig_type=std_logic lab=REG}
N 120 -1320 150 -1320 {lab=VIN}
C {lab_pin.sym} 150 -1320 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {W 2, CLKC follows REG within 0.2 us at ss_cold} 250 -1332 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -1140 0 0 {name=MNC1
W=1.5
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
N 120 -1170 120 -1190 {lab=CLKCB}
C {lab_pin.sym} 120 -1190 0 1 {name=l9 sig_type=std_logic lab=CLKCB}
N 120 -1110 120 -1090 {lab=CLKC_MID}
C {lab_pin.sym} 120 -1090 0 1 {name=l10 sig_type=std_logic lab=CLKC_MID}
N 80 -1140 50 -1140 {lab=REG}
C {lab_pin.sym} 50 -1140 0 0 {name=l11 sig_type=std_logic lab=REG}
N 120 -1140 150 -1140 {lab=VSS}
C {lab_pin.sym} 150 -1140 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {REG on the output side, so the stack midpoint} 250 -1152 0 0 0.2 0.2 {layer=8}
T {is not charged every cycle while REG is low} 250 -1134 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -960 0 0 {name=MNC2
W=1.5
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
N 120 -990 120 -1010 {lab=CLKC_MID}
C {lab_pin.sym} 120 -1010 0 1 {name=l13 sig_type=std_logic lab=CLKC_MID}
N 120 -930 120 -910 {lab=VSS}
C {lab_pin.sym} 120 -910 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 80 -960 50 -960 {lab=CLK}
C {lab_pin.sym} 50 -960 0 0 {name=l15 sig_type=std_logic lab=CLK}
N 120 -960 150 -960 {lab=VSS}
C {lab_pin.sym} 150 -960 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MNC1} 250 -972 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -780 0 0 {name=MPC3
W=3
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
N 120 -810 120 -830 {lab=VIN}
C {lab_pin.sym} 120 -830 0 1 {name=l17 sig_type=std_logic lab=VIN}
N 120 -750 120 -730 {lab=CLKC}
C {lab_pin.sym} 120 -730 0 1 {name=l18 sig_type=std_logic lab=CLKC}
N 80 -780 50 -780 {lab=CLKCB}
C {lab_pin.sym} 50 -780 0 0 {name=l19 sig_type=std_logic lab=CLKCB}
N 120 -780 150 -780 {lab=VIN}
C {lab_pin.sym} 150 -780 0 1 {name=l20 sig_type=std_logic lab=VIN}
T {CLKC driver for about 25 fF of comparator clock} 250 -792 0 0 0.2 0.2 {layer=8}
T {and wire, edges of about 60 ns at ss_cold} 250 -774 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -600 0 0 {name=MNC3
W=2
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
N 120 -630 120 -650 {lab=CLKC}
C {lab_pin.sym} 120 -650 0 1 {name=l21 sig_type=std_logic lab=CLKC}
N 120 -570 120 -550 {lab=VSS}
C {lab_pin.sym} 120 -550 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 80 -600 50 -600 {lab=CLKCB}
C {lab_pin.sym} 50 -600 0 0 {name=l23 sig_type=std_logic lab=CLKCB}
N 120 -600 150 -600 {lab=VSS}
C {lab_pin.sym} 150 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as MPC3} 250 -612 0 0 0.2 0.2 {layer=8}
T {comparator outputs} 1180 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -1500 0 0 {name=MPS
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
model=pfet_01v8_lvt
spiceprefix=X}
N 1360 -1530 1360 -1550 {lab=VIN}
C {lab_pin.sym} 1360 -1550 0 1 {name=l25 sig_type=std_logic lab=VIN}
N 1360 -1470 1360 -1450 {lab=SKIP}
C {lab_pin.sym} 1360 -1450 0 1 {name=l26 sig_type=std_logic lab=SKIP}
N 1320 -1500 1290 -1500 {lab=OUTP}
C {lab_pin.sym} 1290 -1500 0 0 {name=l27 sig_type=std_logic lab=OUTP}
N 1360 -1500 1390 -1500 {lab=VIN}
C {lab_pin.sym} 1390 -1500 0 1 {name=l28 sig_type=std_logic lab=VIN}
T {SKIP = not OUTP, W 1 for the rising edge that sets the latch} 1490 -1512 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -1320 0 0 {name=MNS
W=0.5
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
N 1360 -1350 1360 -1370 {lab=SKIP}
C {lab_pin.sym} 1360 -1370 0 1 {name=l29 sig_type=std_logic lab=SKIP}
N 1360 -1290 1360 -1270 {lab=VSS}
C {lab_pin.sym} 1360 -1270 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1320 -1320 1290 -1320 {lab=OUTP}
C {lab_pin.sym} 1290 -1320 0 0 {name=l31 sig_type=std_logic lab=OUTP}
N 1360 -1320 1390 -1320 {lab=VSS}
C {lab_pin.sym} 1390 -1320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {near minimum, small load on OUTP} 1490 -1332 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -1140 0 0 {name=MPR1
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
model=pfet_01v8_lvt
spiceprefix=X}
N 1360 -1170 1360 -1190 {lab=VIN}
C {lab_pin.sym} 1360 -1190 0 1 {name=l33 sig_type=std_logic lab=VIN}
N 1360 -1110 1360 -1090 {lab=CLEAR}
C {lab_pin.sym} 1360 -1090 0 1 {name=l34 sig_type=std_logic lab=CLEAR}
N 1320 -1140 1290 -1140 {lab=OUTN}
C {lab_pin.sym} 1290 -1140 0 0 {name=l35 sig_type=std_logic lab=OUTN}
N 1360 -1140 1390 -1140 {lab=VIN}
C {lab_pin.sym} 1390 -1140 0 1 {name=l36 sig_type=std_logic lab=VIN}
T {CLEAR = not (OUTN and REG): high for a pump} 1490 -1152 0 0 0.2 0.2 {layer=8}
T {decision or while REG is low} 1490 -1134 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -960 0 0 {name=MPR2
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
model=pfet_01v8_lvt
spiceprefix=X}
N 1360 -990 1360 -1010 {lab=VIN}
C {lab_pin.sym} 1360 -1010 0 1 {name=l37 sig_type=std_logic lab=VIN}
N 1360 -930 1360 -910 {lab=CLEAR}
C {lab_pin.sym} 1360 -910 0 1 {name=l38 sig_type=std_logic lab=CLEAR}
N 1320 -960 1290 -960 {lab=REG}
C {lab_pin.sym} 1290 -960 0 0 {name=l39 sig_type=std_logic lab=REG}
N 1360 -960 1390 -960 {lab=VIN}
C {lab_pin.sym} 1390 -960 0 1 {name=l40 sig_type=std_logic lab=VIN}
T {as MPR1} 1490 -972 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -780 0 0 {name=MNR1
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
N 1360 -810 1360 -830 {lab=CLEAR}
C {lab_pin.sym} 1360 -830 0 1 {name=l41 sig_type=std_logic lab=CLEAR}
N 1360 -750 1360 -730 {lab=CLEAR_MID}
C {lab_pin.sym} 1360 -730 0 1 {name=l42 sig_type=std_logic lab=CLEAR_MID}
N 1320 -780 1290 -780 {lab=OUTN}
C {lab_pin.sym} 1290 -780 0 0 {name=l43 sig_type=std_logic lab=OUTN}
N 1360 -780 1390 -780 {lab=VSS}
C {lab_pin.sym} 1390 -780 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as MPR1} 1490 -792 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -600 0 0 {name=MNR2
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
N 1360 -630 1360 -650 {lab=CLEAR_MID}
C {lab_pin.sym} 1360 -650 0 1 {name=l45 sig_type=std_logic lab=CLEAR_MID}
N 1360 -570 1360 -550 {lab=VSS}
C {lab_pin.sym} 1360 -550 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 1320 -600 1290 -600 {lab=REG}
C {lab_pin.sym} 1290 -600 0 0 {name=l47 sig_type=std_logic lab=REG}
N 1360 -600 1390 -600 {lab=VSS}
C {lab_pin.sym} 1390 -600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as MPR1} 1490 -612 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -420 0 0 {name=MPR3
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
model=pfet_01v8_lvt
spiceprefix=X}
N 1360 -450 1360 -470 {lab=VIN}
C {lab_pin.sym} 1360 -470 0 1 {name=l49 sig_type=std_logic lab=VIN}
N 1360 -390 1360 -370 {lab=CLEARB}
C {lab_pin.sym} 1360 -370 0 1 {name=l50 sig_type=std_logic lab=CLEARB}
N 1320 -420 1290 -420 {lab=CLEAR}
C {lab_pin.sym} 1290 -420 0 0 {name=l51 sig_type=std_logic lab=CLEAR}
N 1360 -420 1390 -420 {lab=VIN}
C {lab_pin.sym} 1390 -420 0 1 {name=l52 sig_type=std_logic lab=VIN}
T {CLEARB blocks a set while a reset is asked for,} 1490 -432 0 0 0.2 0.2 {layer=8}
T {so both outputs low reads as pump} 1490 -414 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -240 0 0 {name=MNR3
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
N 1360 -270 1360 -290 {lab=CLEARB}
C {lab_pin.sym} 1360 -290 0 1 {name=l53 sig_type=std_logic lab=CLEARB}
N 1360 -210 1360 -190 {lab=VSS}
C {lab_pin.sym} 1360 -190 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1320 -240 1290 -240 {lab=CLEAR}
C {lab_pin.sym} 1290 -240 0 0 {name=l55 sig_type=std_logic lab=CLEAR}
N 1360 -240 1390 -240 {lab=VSS}
C {lab_pin.sym} 1390 -240 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as MPR3} 1490 -252 0 0 0.2 0.2 {layer=8}
T {set and reset, gated with CLK} 2420 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -1500 0 0 {name=MPE1
W=2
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
N 2600 -1530 2600 -1550 {lab=VIN}
C {lab_pin.sym} 2600 -1550 0 1 {name=l57 sig_type=std_logic lab=VIN}
N 2600 -1470 2600 -1450 {lab=SETB}
C {lab_pin.sym} 2600 -1450 0 1 {name=l58 sig_type=std_logic lab=SETB}
N 2560 -1500 2530 -1500 {lab=CLK}
C {lab_pin.sym} 2530 -1500 0 0 {name=l59 sig_type=std_logic lab=CLK}
N 2600 -1500 2630 -1500 {lab=VIN}
C {lab_pin.sym} 2630 -1500 0 1 {name=l60 sig_type=std_logic lab=VIN}
T {W 2, releases SETB as CLK falls} 2730 -1512 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -1320 0 0 {name=MPE2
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
N 2600 -1350 2600 -1370 {lab=VIN}
C {lab_pin.sym} 2600 -1370 0 1 {name=l61 sig_type=std_logic lab=VIN}
N 2600 -1290 2600 -1270 {lab=SETB}
C {lab_pin.sym} 2600 -1270 0 1 {name=l62 sig_type=std_logic lab=SETB}
N 2560 -1320 2530 -1320 {lab=SKIP}
C {lab_pin.sym} 2530 -1320 0 0 {name=l63 sig_type=std_logic lab=SKIP}
N 2600 -1320 2630 -1320 {lab=VIN}
C {lab_pin.sym} 2630 -1320 0 1 {name=l64 sig_type=std_logic lab=VIN}
T {minimum, restores SETB} 2730 -1332 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -1140 0 0 {name=MPE3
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
N 2600 -1170 2600 -1190 {lab=VIN}
C {lab_pin.sym} 2600 -1190 0 1 {name=l65 sig_type=std_logic lab=VIN}
N 2600 -1110 2600 -1090 {lab=SETB}
C {lab_pin.sym} 2600 -1090 0 1 {name=l66 sig_type=std_logic lab=SETB}
N 2560 -1140 2530 -1140 {lab=CLEARB}
C {lab_pin.sym} 2530 -1140 0 0 {name=l67 sig_type=std_logic lab=CLEARB}
N 2600 -1140 2630 -1140 {lab=VIN}
C {lab_pin.sym} 2630 -1140 0 1 {name=l68 sig_type=std_logic lab=VIN}
T {minimum, restores SETB} 2730 -1152 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 -960 0 0 {name=MNE1
W=1.5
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
N 2600 -990 2600 -1010 {lab=SETB}
C {lab_pin.sym} 2600 -1010 0 1 {name=l69 sig_type=std_logic lab=SETB}
N 2600 -930 2600 -910 {lab=SET_MID1}
C {lab_pin.sym} 2600 -910 0 1 {name=l70 sig_type=std_logic lab=SET_MID1}
N 2560 -960 2530 -960 {lab=SKIP}
C {lab_pin.sym} 2530 -960 0 0 {name=l71 sig_type=std_logic lab=SKIP}
N 2600 -960 2630 -960 {lab=VSS}
C {lab_pin.sym} 2630 -960 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {three in series, 1.5 um each: a skip decision} 2730 -972 0 0 0.2 0.2 {layer=8}
T {reaches DEC in about 0.12 us at ss_cold} 2730 -954 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 -780 0 0 {name=MNE2
W=1.5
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
N 2600 -810 2600 -830 {lab=SET_MID1}
C {lab_pin.sym} 2600 -830 0 1 {name=l73 sig_type=std_logic lab=SET_MID1}
N 2600 -750 2600 -730 {lab=SET_MID2}
C {lab_pin.sym} 2600 -730 0 1 {name=l74 sig_type=std_logic lab=SET_MID2}
N 2560 -780 2530 -780 {lab=CLEARB}
C {lab_pin.sym} 2530 -780 0 0 {name=l75 sig_type=std_logic lab=CLEARB}
N 2600 -780 2630 -780 {lab=VSS}
C {lab_pin.sym} 2630 -780 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as MNE1} 2730 -792 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 -600 0 0 {name=MNE3
W=1.5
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
N 2600 -630 2600 -650 {lab=SET_MID2}
C {lab_pin.sym} 2600 -650 0 1 {name=l77 sig_type=std_logic lab=SET_MID2}
N 2600 -570 2600 -550 {lab=VSS}
C {lab_pin.sym} 2600 -550 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 2560 -600 2530 -600 {lab=CLK}
C {lab_pin.sym} 2530 -600 0 0 {name=l79 sig_type=std_logic lab=CLK}
N 2600 -600 2630 -600 {lab=VSS}
C {lab_pin.sym} 2630 -600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MNE1} 2730 -612 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -420 0 0 {name=MPF1
W=2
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
N 2600 -450 2600 -470 {lab=VIN}
C {lab_pin.sym} 2600 -470 0 1 {name=l81 sig_type=std_logic lab=VIN}
N 2600 -390 2600 -370 {lab=RESETB}
C {lab_pin.sym} 2600 -370 0 1 {name=l82 sig_type=std_logic lab=RESETB}
N 2560 -420 2530 -420 {lab=CLK}
C {lab_pin.sym} 2530 -420 0 0 {name=l83 sig_type=std_logic lab=CLK}
N 2600 -420 2630 -420 {lab=VIN}
C {lab_pin.sym} 2630 -420 0 1 {name=l84 sig_type=std_logic lab=VIN}
T {as MPE1} 2730 -432 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -240 0 0 {name=MPF2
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
N 2600 -270 2600 -290 {lab=VIN}
C {lab_pin.sym} 2600 -290 0 1 {name=l85 sig_type=std_logic lab=VIN}
N 2600 -210 2600 -190 {lab=RESETB}
C {lab_pin.sym} 2600 -190 0 1 {name=l86 sig_type=std_logic lab=RESETB}
N 2560 -240 2530 -240 {lab=CLEAR}
C {lab_pin.sym} 2530 -240 0 0 {name=l87 sig_type=std_logic lab=CLEAR}
N 2600 -240 2630 -240 {lab=VIN}
C {lab_pin.sym} 2630 -240 0 1 {name=l88 sig_type=std_logic lab=VIN}
T {minimum, restores RESETB} 2730 -252 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -60 0 0 {name=MPF3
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
N 2600 -90 2600 -110 {lab=VIN}
C {lab_pin.sym} 2600 -110 0 1 {name=l89 sig_type=std_logic lab=VIN}
N 2600 -30 2600 -10 {lab=RESETB}
C {lab_pin.sym} 2600 -10 0 1 {name=l90 sig_type=std_logic lab=RESETB}
N 2560 -60 2530 -60 {lab=DEC}
C {lab_pin.sym} 2530 -60 0 0 {name=l91 sig_type=std_logic lab=DEC}
N 2600 -60 2630 -60 {lab=VIN}
C {lab_pin.sym} 2630 -60 0 1 {name=l92 sig_type=std_logic lab=VIN}
T {ends the reset pulse once DEC has fallen} 2730 -72 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 120 0 0 {name=MNF1
W=1.5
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
N 2600 90 2600 70 {lab=RESETB}
C {lab_pin.sym} 2600 70 0 1 {name=l93 sig_type=std_logic lab=RESETB}
N 2600 150 2600 170 {lab=RESET_MID1}
C {lab_pin.sym} 2600 170 0 1 {name=l94 sig_type=std_logic lab=RESET_MID1}
N 2560 120 2530 120 {lab=CLEAR}
C {lab_pin.sym} 2530 120 0 0 {name=l95 sig_type=std_logic lab=CLEAR}
N 2600 120 2630 120 {lab=VSS}
C {lab_pin.sym} 2630 120 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {as MNE1} 2730 108 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 300 0 0 {name=MNF2
W=1.5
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
N 2600 270 2600 250 {lab=RESET_MID1}
C {lab_pin.sym} 2600 250 0 1 {name=l97 sig_type=std_logic lab=RESET_MID1}
N 2600 330 2600 350 {lab=RESET_MID2}
C {lab_pin.sym} 2600 350 0 1 {name=l98 sig_type=std_logic lab=RESET_MID2}
N 2560 300 2530 300 {lab=DEC}
C {lab_pin.sym} 2530 300 0 0 {name=l99 sig_type=std_logic lab=DEC}
N 2600 300 2630 300 {lab=VSS}
C {lab_pin.sym} 2630 300 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {resets only a latch that holds skip, so RESETB} 2730 288 0 0 0.2 0.2 {layer=8}
T {does not toggle every cycle while REG is low} 2730 306 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 480 0 0 {name=MNF3
W=1.5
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
N 2600 450 2600 430 {lab=RESET_MID2}
C {lab_pin.sym} 2600 430 0 1 {name=l101 sig_type=std_logic lab=RESET_MID2}
N 2600 510 2600 530 {lab=VSS}
C {lab_pin.sym} 2600 530 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 2560 480 2530 480 {lab=CLK}
C {lab_pin.sym} 2530 480 0 0 {name=l103 sig_type=std_logic lab=CLK}
N 2600 480 2630 480 {lab=VSS}
C {lab_pin.sym} 2630 480 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {as MNE1} 2730 468 0 0 0.2 0.2 {layer=8}
T {decision latch, DEC high = skip} 3660 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 -1500 0 0 {name=MPL1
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
model=pfet_01v8_lvt
spiceprefix=X}
N 3840 -1530 3840 -1550 {lab=VIN}
C {lab_pin.sym} 3840 -1550 0 1 {name=l105 sig_type=std_logic lab=VIN}
N 3840 -1470 3840 -1450 {lab=DEC}
C {lab_pin.sym} 3840 -1450 0 1 {name=l106 sig_type=std_logic lab=DEC}
N 3800 -1500 3770 -1500 {lab=SETB}
C {lab_pin.sym} 3770 -1500 0 0 {name=l107 sig_type=std_logic lab=SETB}
N 3840 -1500 3870 -1500 {lab=VIN}
C {lab_pin.sym} 3870 -1500 0 1 {name=l108 sig_type=std_logic lab=VIN}
T {NAND set-reset latch with 1 um pull-ups} 3970 -1512 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 -1320 0 0 {name=MPL2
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
model=pfet_01v8_lvt
spiceprefix=X}
N 3840 -1350 3840 -1370 {lab=VIN}
C {lab_pin.sym} 3840 -1370 0 1 {name=l109 sig_type=std_logic lab=VIN}
N 3840 -1290 3840 -1270 {lab=DEC}
C {lab_pin.sym} 3840 -1270 0 1 {name=l110 sig_type=std_logic lab=DEC}
N 3800 -1320 3770 -1320 {lab=DECB}
C {lab_pin.sym} 3770 -1320 0 0 {name=l111 sig_type=std_logic lab=DECB}
N 3840 -1320 3870 -1320 {lab=VIN}
C {lab_pin.sym} 3870 -1320 0 1 {name=l112 sig_type=std_logic lab=VIN}
T {as MPL1} 3970 -1332 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 -1140 0 0 {name=MNL1
W=1.5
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
N 3840 -1170 3840 -1190 {lab=DEC}
C {lab_pin.sym} 3840 -1190 0 1 {name=l113 sig_type=std_logic lab=DEC}
N 3840 -1110 3840 -1090 {lab=LATCH_MID1}
C {lab_pin.sym} 3840 -1090 0 1 {name=l114 sig_type=std_logic lab=LATCH_MID1}
N 3800 -1140 3770 -1140 {lab=SETB}
C {lab_pin.sym} 3770 -1140 0 0 {name=l115 sig_type=std_logic lab=SETB}
N 3840 -1140 3870 -1140 {lab=VSS}
C {lab_pin.sym} 3870 -1140 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {1.5 um stacks, as strong as the 1 um pull-ups} 3970 -1152 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 -960 0 0 {name=MNL2
W=1.5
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
N 3840 -990 3840 -1010 {lab=LATCH_MID1}
C {lab_pin.sym} 3840 -1010 0 1 {name=l117 sig_type=std_logic lab=LATCH_MID1}
N 3840 -930 3840 -910 {lab=VSS}
C {lab_pin.sym} 3840 -910 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 3800 -960 3770 -960 {lab=DECB}
C {lab_pin.sym} 3770 -960 0 0 {name=l119 sig_type=std_logic lab=DECB}
N 3840 -960 3870 -960 {lab=VSS}
C {lab_pin.sym} 3870 -960 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {as MNL1} 3970 -972 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 -780 0 0 {name=MPL3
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
model=pfet_01v8_lvt
spiceprefix=X}
N 3840 -810 3840 -830 {lab=VIN}
C {lab_pin.sym} 3840 -830 0 1 {name=l121 sig_type=std_logic lab=VIN}
N 3840 -750 3840 -730 {lab=DECB}
C {lab_pin.sym} 3840 -730 0 1 {name=l122 sig_type=std_logic lab=DECB}
N 3800 -780 3770 -780 {lab=RESETB}
C {lab_pin.sym} 3770 -780 0 0 {name=l123 sig_type=std_logic lab=RESETB}
N 3840 -780 3870 -780 {lab=VIN}
C {lab_pin.sym} 3870 -780 0 1 {name=l124 sig_type=std_logic lab=VIN}
T {as MPL1} 3970 -792 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 -600 0 0 {name=MPL4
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
model=pfet_01v8_lvt
spiceprefix=X}
N 3840 -630 3840 -650 {lab=VIN}
C {lab_pin.sym} 3840 -650 0 1 {name=l125 sig_type=std_logic lab=VIN}
N 3840 -570 3840 -550 {lab=DECB}
C {lab_pin.sym} 3840 -550 0 1 {name=l126 sig_type=std_logic lab=DECB}
N 3800 -600 3770 -600 {lab=DEC}
C {lab_pin.sym} 3770 -600 0 0 {name=l127 sig_type=std_logic lab=DEC}
N 3840 -600 3870 -600 {lab=VIN}
C {lab_pin.sym} 3870 -600 0 1 {name=l128 sig_type=std_logic lab=VIN}
T {as MPL1} 3970 -612 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 -420 0 0 {name=MNL3
W=1.5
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
N 3840 -450 3840 -470 {lab=DECB}
C {lab_pin.sym} 3840 -470 0 1 {name=l129 sig_type=std_logic lab=DECB}
N 3840 -390 3840 -370 {lab=LATCH_MID2}
C {lab_pin.sym} 3840 -370 0 1 {name=l130 sig_type=std_logic lab=LATCH_MID2}
N 3800 -420 3770 -420 {lab=RESETB}
C {lab_pin.sym} 3770 -420 0 0 {name=l131 sig_type=std_logic lab=RESETB}
N 3840 -420 3870 -420 {lab=VSS}
C {lab_pin.sym} 3870 -420 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {as MNL1} 3970 -432 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 -240 0 0 {name=MNL4
W=1.5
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
N 3840 -270 3840 -290 {lab=LATCH_MID2}
C {lab_pin.sym} 3840 -290 0 1 {name=l133 sig_type=std_logic lab=LATCH_MID2}
N 3840 -210 3840 -190 {lab=VSS}
C {lab_pin.sym} 3840 -190 0 1 {name=l134 sig_type=std_logic lab=VSS}
N 3800 -240 3770 -240 {lab=DEC}
C {lab_pin.sym} 3770 -240 0 0 {name=l135 sig_type=std_logic lab=DEC}
N 3840 -240 3870 -240 {lab=VSS}
C {lab_pin.sym} 3870 -240 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {as MNL1} 3970 -252 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 -60 0 0 {name=MPD
W=3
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
N 3840 -90 3840 -110 {lab=VIN}
C {lab_pin.sym} 3840 -110 0 1 {name=l137 sig_type=std_logic lab=VIN}
N 3840 -30 3840 -10 {lab=DECD}
C {lab_pin.sym} 3840 -10 0 1 {name=l138 sig_type=std_logic lab=DECD}
N 3800 -60 3770 -60 {lab=DEC}
C {lab_pin.sym} 3770 -60 0 0 {name=l139 sig_type=std_logic lab=DEC}
N 3840 -60 3870 -60 {lab=VIN}
C {lab_pin.sym} 3870 -60 0 1 {name=l140 sig_type=std_logic lab=VIN}
T {DECD drives the 16 um of hold-latch inputs.} 3970 -72 0 0 0.2 0.2 {layer=8}
T {DEC carries the heavier load, which helps} 3970 -54 0 0 0.2 0.2 {layer=8}
T {the latch come up in pump as VIN ramps} 3970 -36 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 120 0 0 {name=MND
W=2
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
N 3840 90 3840 70 {lab=DECD}
C {lab_pin.sym} 3840 70 0 1 {name=l141 sig_type=std_logic lab=DECD}
N 3840 150 3840 170 {lab=VSS}
C {lab_pin.sym} 3840 170 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 3800 120 3770 120 {lab=DEC}
C {lab_pin.sym} 3770 120 0 0 {name=l143 sig_type=std_logic lab=DEC}
N 3840 120 3870 120 {lab=VSS}
C {lab_pin.sym} 3870 120 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {as MPD} 3970 108 0 0 0.2 0.2 {layer=8}
T {hold latch, follows DEC while CLK is high} 4900 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5060 -1500 0 0 {name=MPH1
W=8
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
N 5080 -1530 5080 -1550 {lab=VIN}
C {lab_pin.sym} 5080 -1550 0 1 {name=l145 sig_type=std_logic lab=VIN}
N 5080 -1470 5080 -1450 {lab=HOLD_P}
C {lab_pin.sym} 5080 -1450 0 1 {name=l146 sig_type=std_logic lab=HOLD_P}
N 5040 -1500 5010 -1500 {lab=CLKCB}
C {lab_pin.sym} 5010 -1500 0 0 {name=l147 sig_type=std_logic lab=CLKCB}
N 5080 -1500 5110 -1500 {lab=VIN}
C {lab_pin.sym} 5110 -1500 0 1 {name=l148 sig_type=std_logic lab=VIN}
T {HOLD rises only while CLK and REG are high. W 8 moves} 5210 -1512 0 0 0.2 0.2 {layer=8}
T {HOLD within 0.25 us of DEC at ss_cold against the 12 um MPG1} 5210 -1494 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5060 -1320 0 0 {name=MPH2
W=8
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
N 5080 -1350 5080 -1370 {lab=HOLD_P}
C {lab_pin.sym} 5080 -1370 0 1 {name=l149 sig_type=std_logic lab=HOLD_P}
N 5080 -1290 5080 -1270 {lab=HOLD}
C {lab_pin.sym} 5080 -1270 0 1 {name=l150 sig_type=std_logic lab=HOLD}
N 5040 -1320 5010 -1320 {lab=DECD}
C {lab_pin.sym} 5010 -1320 0 0 {name=l151 sig_type=std_logic lab=DECD}
N 5080 -1320 5110 -1320 {lab=VIN}
C {lab_pin.sym} 5110 -1320 0 1 {name=l152 sig_type=std_logic lab=VIN}
T {as MPH1} 5210 -1332 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5060 -1140 0 0 {name=MNH1
W=8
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
N 5080 -1170 5080 -1190 {lab=HOLD}
C {lab_pin.sym} 5080 -1190 0 1 {name=l153 sig_type=std_logic lab=HOLD}
N 5080 -1110 5080 -1090 {lab=HOLD_N}
C {lab_pin.sym} 5080 -1090 0 1 {name=l154 sig_type=std_logic lab=HOLD_N}
N 5040 -1140 5010 -1140 {lab=DECD}
C {lab_pin.sym} 5010 -1140 0 0 {name=l155 sig_type=std_logic lab=DECD}
N 5080 -1140 5110 -1140 {lab=VSS}
C {lab_pin.sym} 5110 -1140 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {HOLD falls only while CLK is high, W 8 as MPH1} 5210 -1152 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5060 -960 0 0 {name=MNH2
W=8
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
N 5080 -990 5080 -1010 {lab=HOLD_N}
C {lab_pin.sym} 5080 -1010 0 1 {name=l157 sig_type=std_logic lab=HOLD_N}
N 5080 -930 5080 -910 {lab=VSS}
C {lab_pin.sym} 5080 -910 0 1 {name=l158 sig_type=std_logic lab=VSS}
N 5040 -960 5010 -960 {lab=CLK}
C {lab_pin.sym} 5010 -960 0 0 {name=l159 sig_type=std_logic lab=CLK}
N 5080 -960 5110 -960 {lab=VSS}
C {lab_pin.sym} 5110 -960 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {as MNH1} 5210 -972 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5060 -780 0 0 {name=MPK0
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
model=pfet_01v8_lvt
spiceprefix=X}
N 5080 -810 5080 -830 {lab=VIN}
C {lab_pin.sym} 5080 -830 0 1 {name=l161 sig_type=std_logic lab=VIN}
N 5080 -750 5080 -730 {lab=HOLDK}
C {lab_pin.sym} 5080 -730 0 1 {name=l162 sig_type=std_logic lab=HOLDK}
N 5040 -780 5010 -780 {lab=HOLD}
C {lab_pin.sym} 5010 -780 0 0 {name=l163 sig_type=std_logic lab=HOLD}
N 5080 -780 5110 -780 {lab=VIN}
C {lab_pin.sym} 5110 -780 0 1 {name=l164 sig_type=std_logic lab=VIN}
T {keeper inverter} 5210 -792 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5060 -600 0 0 {name=MNK0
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
N 5080 -630 5080 -650 {lab=HOLDK}
C {lab_pin.sym} 5080 -650 0 1 {name=l165 sig_type=std_logic lab=HOLDK}
N 5080 -570 5080 -550 {lab=VSS}
C {lab_pin.sym} 5080 -550 0 1 {name=l166 sig_type=std_logic lab=VSS}
N 5040 -600 5010 -600 {lab=HOLD}
C {lab_pin.sym} 5010 -600 0 0 {name=l167 sig_type=std_logic lab=HOLD}
N 5080 -600 5110 -600 {lab=VSS}
C {lab_pin.sym} 5110 -600 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {keeper inverter} 5210 -612 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5060 -420 0 0 {name=MPK1
W=3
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
N 5080 -450 5080 -470 {lab=VIN}
C {lab_pin.sym} 5080 -470 0 1 {name=l169 sig_type=std_logic lab=VIN}
N 5080 -390 5080 -370 {lab=KEEP_P}
C {lab_pin.sym} 5080 -370 0 1 {name=l170 sig_type=std_logic lab=KEEP_P}
N 5040 -420 5010 -420 {lab=CLK}
C {lab_pin.sym} 5010 -420 0 0 {name=l171 sig_type=std_logic lab=CLK}
N 5080 -420 5110 -420 {lab=VIN}
C {lab_pin.sym} 5110 -420 0 1 {name=l172 sig_type=std_logic lab=VIN}
T {keeper, on only while CLK is low, so it can be strong} 5210 -432 0 0 0.2 0.2 {layer=8}
T {and settle a HOLD caught part-way by the CLK fall} 5210 -414 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5060 -240 0 0 {name=MPK2
W=3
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
N 5080 -270 5080 -290 {lab=KEEP_P}
C {lab_pin.sym} 5080 -290 0 1 {name=l173 sig_type=std_logic lab=KEEP_P}
N 5080 -210 5080 -190 {lab=HOLD}
C {lab_pin.sym} 5080 -190 0 1 {name=l174 sig_type=std_logic lab=HOLD}
N 5040 -240 5010 -240 {lab=HOLDK}
C {lab_pin.sym} 5010 -240 0 0 {name=l175 sig_type=std_logic lab=HOLDK}
N 5080 -240 5110 -240 {lab=VIN}
C {lab_pin.sym} 5110 -240 0 1 {name=l176 sig_type=std_logic lab=VIN}
T {as MPK1} 5210 -252 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5060 -60 0 0 {name=MNK1
W=3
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
N 5080 -90 5080 -110 {lab=HOLD}
C {lab_pin.sym} 5080 -110 0 1 {name=l177 sig_type=std_logic lab=HOLD}
N 5080 -30 5080 -10 {lab=KEEP_N}
C {lab_pin.sym} 5080 -10 0 1 {name=l178 sig_type=std_logic lab=KEEP_N}
N 5040 -60 5010 -60 {lab=HOLDK}
C {lab_pin.sym} 5010 -60 0 0 {name=l179 sig_type=std_logic lab=HOLDK}
N 5080 -60 5110 -60 {lab=VSS}
C {lab_pin.sym} 5110 -60 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {as MPK1} 5210 -72 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5060 120 0 0 {name=MNK2
W=3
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
N 5080 90 5080 70 {lab=KEEP_N}
C {lab_pin.sym} 5080 70 0 1 {name=l181 sig_type=std_logic lab=KEEP_N}
N 5080 150 5080 170 {lab=VSS}
C {lab_pin.sym} 5080 170 0 1 {name=l182 sig_type=std_logic lab=VSS}
N 5040 120 5010 120 {lab=CLKCB}
C {lab_pin.sym} 5010 120 0 0 {name=l183 sig_type=std_logic lab=CLKCB}
N 5080 120 5110 120 {lab=VSS}
C {lab_pin.sym} 5110 120 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {as MPK1, CLKCB is high while CLK is low or REG is low} 5210 108 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5060 300 0 0 {name=MNX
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
N 5080 270 5080 250 {lab=HOLD}
C {lab_pin.sym} 5080 250 0 1 {name=l185 sig_type=std_logic lab=HOLD}
N 5080 330 5080 350 {lab=VSS}
C {lab_pin.sym} 5080 350 0 1 {name=l186 sig_type=std_logic lab=VSS}
N 5040 300 5010 300 {lab=CLKGB}
C {lab_pin.sym} 5010 300 0 0 {name=l187 sig_type=std_logic lab=CLKGB}
N 5080 300 5110 300 {lab=VSS}
C {lab_pin.sym} 5110 300 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {minimum: once phase 2 has begun it pulls HOLD low,} 5210 288 0 0 0.2 0.2 {layer=8}
T {so a race at the CLK fall ends in a whole phase 2} 5210 306 0 0 0.2 0.2 {layer=8}
T {clock gate, CLKG = CLK or HOLD} 6140 -1630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 -1500 0 0 {name=MPG1
W=12
L=0.5
nf=2
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 6320 -1530 6320 -1550 {lab=VIN}
C {lab_pin.sym} 6320 -1550 0 1 {name=l189 sig_type=std_logic lab=VIN}
N 6320 -1470 6320 -1450 {lab=GATE_P}
C {lab_pin.sym} 6320 -1450 0 1 {name=l190 sig_type=std_logic lab=GATE_P}
N 6280 -1500 6250 -1500 {lab=HOLD}
C {lab_pin.sym} 6250 -1500 0 0 {name=l191 sig_type=std_logic lab=HOLD}
N 6320 -1500 6350 -1500 {lab=VIN}
C {lab_pin.sym} 6350 -1500 0 1 {name=l192 sig_type=std_logic lab=VIN}
T {cuts the CLKGB pull-up while HOLD is high. 12 um in series} 6450 -1512 0 0 0.2 0.2 {layer=8}
T {with MPG2 gives a CLKG fall of about 40 ns at ss_cold} 6450 -1494 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 -1320 0 0 {name=MPG2
W=9
L=0.5
nf=2
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 6320 -1350 6320 -1370 {lab=GATE_P}
C {lab_pin.sym} 6320 -1370 0 1 {name=l193 sig_type=std_logic lab=GATE_P}
N 6320 -1290 6320 -1270 {lab=CLKGB}
C {lab_pin.sym} 6320 -1270 0 1 {name=l194 sig_type=std_logic lab=CLKGB}
N 6280 -1320 6250 -1320 {lab=CLK}
C {lab_pin.sym} 6250 -1320 0 0 {name=l195 sig_type=std_logic lab=CLK}
N 6320 -1320 6350 -1320 {lab=VIN}
C {lab_pin.sym} 6350 -1320 0 1 {name=l196 sig_type=std_logic lab=VIN}
T {the host clock pays for its gate, VIN only for its} 6450 -1332 0 0 0.2 0.2 {layer=8}
T {drain, which two fingers halve} 6450 -1314 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 -1140 0 0 {name=MNG1
W=2
L=0.5
nf=2
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 6320 -1170 6320 -1190 {lab=CLKGB}
C {lab_pin.sym} 6320 -1190 0 1 {name=l197 sig_type=std_logic lab=CLKGB}
N 6320 -1110 6320 -1090 {lab=VSS}
C {lab_pin.sym} 6320 -1090 0 1 {name=l198 sig_type=std_logic lab=VSS}
N 6280 -1140 6250 -1140 {lab=CLK}
C {lab_pin.sym} 6250 -1140 0 0 {name=l199 sig_type=std_logic lab=CLK}
N 6320 -1140 6350 -1140 {lab=VSS}
C {lab_pin.sym} 6350 -1140 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {W 2, CLKGB falls fast enough for the CLKG rise} 6450 -1152 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 -960 0 0 {name=MNG2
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
N 6320 -990 6320 -1010 {lab=CLKGB}
C {lab_pin.sym} 6320 -1010 0 1 {name=l201 sig_type=std_logic lab=CLKGB}
N 6320 -930 6320 -910 {lab=VSS}
C {lab_pin.sym} 6320 -910 0 1 {name=l202 sig_type=std_logic lab=VSS}
N 6280 -960 6250 -960 {lab=HOLD}
C {lab_pin.sym} 6250 -960 0 0 {name=l203 sig_type=std_logic lab=HOLD}
N 6320 -960 6350 -960 {lab=VSS}
C {lab_pin.sym} 6350 -960 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {minimum, holds CLKGB low through a skipped phase 2} 6450 -972 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 -780 0 0 {name=MPO
W=6
L=0.5
nf=2
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 6320 -810 6320 -830 {lab=VIN}
C {lab_pin.sym} 6320 -830 0 1 {name=l205 sig_type=std_logic lab=VIN}
N 6320 -750 6320 -730 {lab=CLKG}
C {lab_pin.sym} 6320 -730 0 1 {name=l206 sig_type=std_logic lab=CLKG}
N 6280 -780 6250 -780 {lab=CLKGB}
C {lab_pin.sym} 6250 -780 0 0 {name=l207 sig_type=std_logic lab=CLKGB}
N 6320 -780 6350 -780 {lab=VIN}
C {lab_pin.sym} 6350 -780 0 1 {name=l208 sig_type=std_logic lab=VIN}
T {CLKG driver: 10-90 % edges of 40 ns at ss_cold into the phase generator's 18.5 um} 6450 -792 0 0 0.2 0.2 {layer=8}
T {of gate. Edges of 16 ns, as the host clock gave, cost 3.7 nW more with REG low at tt,} 6450 -774 0 0 0.2 0.2 {layer=8}
T {and the converter bench at ss_cold gave the same Vout and dead times with 34 ns edges} 6450 -756 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 -600 0 0 {name=MNO
W=3
L=0.5
nf=2
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.14 / @W ')" nrs="expr('0.14 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 6320 -630 6320 -650 {lab=CLKG}
C {lab_pin.sym} 6320 -650 0 1 {name=l209 sig_type=std_logic lab=CLKG}
N 6320 -570 6320 -550 {lab=VSS}
C {lab_pin.sym} 6320 -550 0 1 {name=l210 sig_type=std_logic lab=VSS}
N 6280 -600 6250 -600 {lab=CLKGB}
C {lab_pin.sym} 6250 -600 0 0 {name=l211 sig_type=std_logic lab=CLKGB}
N 6320 -600 6350 -600 {lab=VSS}
C {lab_pin.sym} 6350 -600 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {as MPO} 6450 -612 0 0 0.2 0.2 {layer=8}
T {tahboost_gate, the pulse-skipping clock gate} -300 -1780 0 0 0.5 0.5 {}
T {The comparator's decision is caught in a NAND set-reset latch (DEC) whose inputs are gated with CLK. HOLD copies DEC while CLK is high and} -300 620 0 0 0.3 0.3 {}
T {keeps its state while CLK is low, so CLKG = CLK or HOLD can only keep or skip a whole phase 2. A decision that reaches the hold latch as CLK} -300 650 0 0 0.3 0.3 {}
T {falls is settled by the keeper, and once CLKGB has started to rise MNX resolves the race in favour of phase 2. Every lvt device has L 0.5 um.} -300 680 0 0 0.3 0.3 {}
T {While REG is low only CLKGB and CLKG toggle from VIN. The gates on CLK are charged by the host's clock, so the wide MPG2 and MNG1 cost VIN their drains only.} -300 710 0 0 0.3 0.3 {}
T {nrd and nrs are 0.14/W, the model default.} -300 740 0 0 0.3 0.3 {}
