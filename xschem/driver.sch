v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -410 320 -430 {lab=VIN}
N 320 -430 320 -460 {lab=VIN}
N 320 -380 350 -380 {lab=VIN}
N 350 -380 350 -430 {lab=VIN}
N 320 -430 350 -430 {lab=VIN}
N 520 -410 520 -430 {lab=VIN}
N 520 -430 520 -460 {lab=VIN}
N 520 -380 550 -380 {lab=VIN}
N 550 -380 550 -430 {lab=VIN}
N 520 -430 550 -430 {lab=VIN}
N 200 -460 320 -460 {lab=VIN}
N 320 -460 520 -460 {lab=VIN}
N 320 -210 320 -190 {lab=VSS}
N 320 -190 320 -160 {lab=VSS}
N 320 -240 350 -240 {lab=VSS}
N 350 -240 350 -190 {lab=VSS}
N 320 -190 350 -190 {lab=VSS}
N 520 -210 520 -190 {lab=VSS}
N 520 -190 520 -160 {lab=VSS}
N 520 -240 550 -240 {lab=VSS}
N 550 -240 550 -190 {lab=VSS}
N 520 -190 550 -190 {lab=VSS}
N 200 -160 320 -160 {lab=VSS}
N 320 -160 520 -160 {lab=VSS}
N 260 -380 280 -380 {lab=IN}
N 260 -240 280 -240 {lab=IN}
N 260 -380 260 -310 {lab=IN}
N 260 -310 260 -240 {lab=IN}
N 200 -310 260 -310 {lab=IN}
N 320 -350 320 -310 {lab=MID}
N 320 -310 320 -270 {lab=MID}
N 320 -310 400 -310 {lab=MID}
N 400 -310 460 -310 {lab=MID}
N 460 -380 480 -380 {lab=MID}
N 460 -240 480 -240 {lab=MID}
N 460 -380 460 -310 {lab=MID}
N 460 -310 460 -240 {lab=MID}
N 520 -350 520 -310 {lab=OUT}
N 520 -310 520 -270 {lab=OUT}
N 520 -310 600 -310 {lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -380 0 0 {name=P1
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.035
nrs=0.035
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -240 0 0 {name=N1
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.035
nrs=0.035
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -380 0 0 {name=P2
W=24
L=0.5
nf=6
mult=1
ad=3.48
as=4.64
pd=25.74
ps=34.32
nrd=0.00583333
nrs=0.00583333
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -240 0 0 {name=N2
W=24
L=0.5
nf=6
mult=1
ad=3.48
as=4.64
pd=25.74
ps=34.32
nrd=0.00583333
nrs=0.00583333
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} 200 -460 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 200 -160 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -310 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 600 -310 0 0 {name=p4 lab=OUT}
C {devices/lab_pin.sym} 400 -310 0 0 {name=p5 lab=MID}
T {first stage W 4
light load on the phase generator} 200 -540 0 0 0.25 0.25 {}
T {second stage W 24
taper of 6 into the switch gate} 460 -540 0 0 0.25 0.25 {}
T {L 0.5 on every device: the halo raises the NMOS Vt at
minimum length, and an off pfet_01v8_lvt at ff_hot leaks
42 nA/um at L 0.35 against 3.3 nA/um at L 0.5} 200 -130 0 0 0.25 0.25 {}
T {nrd and nrs are set to 0.14/W, the model default.
The symbol default of 0.29/W about doubles the diffusion resistance.} 200 -70 0 0 0.25 0.25 {}
