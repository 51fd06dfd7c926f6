v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 580 -360 580 -480 {lab=C1T}
N 500 -480 580 -480 {lab=C1T}
N 580 -300 580 -280 {lab=VOUT}
N 580 -280 580 -180 {lab=VOUT}
N 580 -180 660 -180 {lab=VOUT}
N 580 -330 620 -330 {lab=VOUT}
N 620 -330 620 -280 {lab=VOUT}
N 580 -280 620 -280 {lab=VOUT}
N 320 -430 320 -450 {lab=VOUT}
N 320 -450 320 -480 {lab=VOUT}
N 320 -400 360 -400 {lab=VOUT}
N 360 -400 360 -450 {lab=VOUT}
N 320 -450 360 -450 {lab=VOUT}
N 320 -370 320 -330 {lab=G}
N 320 -330 320 -290 {lab=G}
N 320 -330 440 -330 {lab=G}
N 440 -330 540 -330 {lab=G}
N 440 -330 440 -290 {lab=G}
N 440 -230 440 -200 {lab=KICK}
N 320 -230 320 -210 {lab=C2T}
N 320 -210 320 -160 {lab=C2T}
N 320 -260 360 -260 {lab=C2T}
N 360 -260 360 -210 {lab=C2T}
N 320 -210 360 -210 {lab=C2T}
N 220 -160 320 -160 {lab=C2T}
N 260 -400 280 -400 {lab=C1T}
N 260 -260 280 -260 {lab=C1T}
N 260 -400 260 -330 {lab=C1T}
N 260 -330 260 -260 {lab=C1T}
N 200 -330 260 -330 {lab=C1T}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -330 0 0 {name=M1
W=300
L=0.5
nf=60
mult=1
ad=43.5
as=44.95
pd=317.4
ps=327.98
nrd=0.000466667
nrs=0.000466667
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M2
W=30
L=0.5
nf=6
mult=1
ad=4.35
as=5.8
pd=31.74
ps=42.32
nrd=0.00466667
nrs=0.00466667
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -260 0 0 {name=M3
W=30
L=0.5
nf=6
mult=1
ad=4.35
as=5.8
pd=31.74
ps=42.32
nrd=0.00466667
nrs=0.00466667
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} 200 -330 0 1 {name=p1 lab=C1T}
C {devices/iopin.sym} 660 -180 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} 220 -160 0 1 {name=p3 lab=C2T}
C {devices/lab_pin.sym} 500 -480 0 0 {name=p4 lab=C1T}
C {devices/lab_pin.sym} 320 -480 0 0 {name=p5 lab=VOUT}
C {devices/opin.sym} 440 -330 0 0 {name=p6 lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -260 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/iopin.sym} 440 -200 1 0 {name=p7 lab=KICK}
T {1 pF kick: the rising SWgnd1 gate lifts G as
C1T collapses, which cuts the reverse charge from VOUT.
At no load that charge was the largest loss} 480 -250 0 0 0.25 0.25 {}
T {W 300 L 0.5: only v(C1) of drive, so wider than the VIN
switches, but its off current from VOUT costs three times
its charge at ff_hot, so no wider than vout_min on the
extracted core needs.
L 0.5 is the best sum of leakage and gate charge (doc/sizing.md)} 700 -380 0 0 0.25 0.25 {}
T {M2 W 30: pulls G up to VOUT as soon as C1T falls
at the start of phase 1, before charge flows back.
Off in phase 2 with its gate above its source} 200 -580 0 0 0.25 0.25 {}
T {M3 W 30: settles the 1.5 pF gate in phase 2
with only v(C1) of drive, and no wider, because it
holds G down against M2 as phase 1 starts
body on C2T, isolated p-well over deep n-well
L 0.5, the halo raises Vt at minimum length} 360 -150 0 0 0.25 0.25 {}
T {nrd and nrs are set to 0.14/W, the model default.
The symbol default of 0.29/W about doubles the diffusion resistance.} 200 -60 0 0 0.25 0.25 {}
