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
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 70 0 90 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VIN dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=VREF dir=out}
T {VIN} 5 -45 0 0 0.2 0.2 {}
T {VSS} 5 30 0 0 0.2 0.2 {}
T {VREF} 65 -8 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -70 0 1 0.2 0.2 {}
