v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -20 -70 -20 {}
L 4 70 0 90 0 {}
L 4 -90 20 -70 20 {}
L 4 0 50 0 70 {}
L 4 0 -70 0 -50 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=C1T dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=VOUT dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=C2T dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=KICK dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=G dir=out}
T {C1T} -65 -28 0 0 0.2 0.2 {}
T {VOUT} 65 -8 0 1 0.2 0.2 {}
T {C2T} -65 12 0 0 0.2 0.2 {}
T {KICK} 0 30 0 0 0.2 0.2 {hcenter=true}
T {G} 5 -45 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -70 0 1 0.2 0.2 {}
