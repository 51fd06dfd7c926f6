v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 -40 30 {}
L 4 -40 -30 20 0 {}
L 4 -40 30 20 0 {}
L 4 -60 0 -40 0 {}
L 4 20 0 60 0 {}
L 4 -10 -50 -10 -15 {}
L 4 -10 15 -10 50 {}
B 5 -12.5 -52.5 -7.5 -47.5 {name=VIN dir=inout}
B 5 -12.5 47.5 -7.5 52.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
T {VIN} -5 -50 0 0 0.2 0.2 {}
T {VSS} -5 38 0 0 0.2 0.2 {}
T {IN} -58 -14 0 0 0.2 0.2 {}
T {OUT} 58 -14 0 1 0.2 0.2 {}
T {@symname} 25 12 0 0 0.2 0.2 {}
T {@name} 25 -26 0 0 0.2 0.2 {}
