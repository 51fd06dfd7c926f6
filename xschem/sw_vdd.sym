v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -30 -70 -30 {}
L 4 70 0 90 0 {}
L 4 0 60 0 80 {}
L 4 -90 30 -70 30 {}
L 4 0 -80 0 -60 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VIN dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=NODE dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -92.5 27.5 -87.5 32.5 {name=IN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=G dir=out}
T {VIN} -65 -38 0 0 0.2 0.2 {}
T {NODE} 65 -8 0 1 0.2 0.2 {}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
T {IN} -65 22 0 0 0.2 0.2 {}
T {G} 5 -55 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -80 0 1 0.2 0.2 {}
