v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 580 -360 580 -480 {lab=VIN}
N 580 -480 660 -480 {lab=VIN}
N 580 -300 580 -280 {lab=NODE}
N 580 -280 580 -180 {lab=NODE}
N 580 -180 660 -180 {lab=NODE}
N 580 -330 620 -330 {lab=NODE}
N 620 -330 620 -280 {lab=NODE}
N 580 -280 620 -280 {lab=NODE}
N 320 -430 320 -450 {lab=NODE}
N 320 -450 320 -480 {lab=NODE}
N 320 -400 360 -400 {lab=NODE}
N 360 -400 360 -450 {lab=NODE}
N 320 -450 360 -450 {lab=NODE}
N 320 -370 320 -330 {lab=G}
N 320 -330 320 -290 {lab=G}
N 320 -330 440 -330 {lab=G}
N 440 -330 540 -330 {lab=G}
N 320 -230 320 -210 {lab=VSS}
N 320 -210 320 -160 {lab=VSS}
N 320 -260 360 -260 {lab=VSS}
N 360 -260 360 -210 {lab=VSS}
N 320 -210 360 -210 {lab=VSS}
N 220 -160 320 -160 {lab=VSS}
N 260 -400 280 -400 {lab=IN}
N 260 -260 280 -260 {lab=IN}
N 260 -400 260 -330 {lab=IN}
N 260 -330 260 -260 {lab=IN}
N 200 -330 260 -330 {lab=IN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -330 0 0 {name=M1
W=240
L=0.5
nf=48
mult=1
ad=34.8
as=36.25
pd=253.92
ps=264.5
nrd=0.000583333
nrs=0.000583333
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M2
W=20
L=0.5
nf=4
mult=1
ad=2.9
as=4.35
pd=21.16
ps=31.74
nrd=0.007
nrs=0.007
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -260 0 0 {name=M3
W=10
L=0.5
nf=2
mult=1
ad=1.45
as=2.9
pd=10.58
ps=21.16
nrd=0.014
nrs=0.014
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} 660 -480 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 660 -180 0 0 {name=p2 lab=NODE}
C {devices/iopin.sym} 220 -160 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} 200 -330 0 0 {name=p4 lab=IN}
C {devices/lab_pin.sym} 320 -480 0 0 {name=p5 lab=NODE}
C {devices/opin.sym} 440 -330 0 0 {name=p6 lab=G}
T {W 240 L 0.5: about 4.4 kOhm at ss, 0.5 V, 0 C
L 0.5 trades ff_hot leakage against gate charge
body on NODE, which rises over VIN} 700 -380 0 0 0.25 0.25 {}
T {M2 1/12 of M1: turns M1 off
in under 100 ns at ss_cold
supplied from NODE to hold M1 off over VIN
L 0.5, it is off with VIN across in phase 1} 200 -580 0 0 0.25 0.25 {}
T {M3 W 10, half of M2: pulls G to VSS
L 0.5 on every nfet_01v8_lvt, the halo
raises Vt at minimum length} 360 -150 0 0 0.25 0.25 {}
T {nrd and nrs are set to 0.14/W, the model default.
The symbol default of 0.29/W about doubles the diffusion resistance.} 200 -80 0 0 0.25 0.25 {}
