v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VIN dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CLK dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=INN dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=OUTN dir=out}
T {VIN} -95 -87.5 0 0 0.2 0.2 {}
T {CLK} -95 -47.5 0 0 0.2 0.2 {}
T {INP} -95 -7.5 0 0 0.2 0.2 {}
T {INN} -95 32.5 0 0 0.2 0.2 {}
T {VSS} -95 72.5 0 0 0.2 0.2 {}
T {OUTP} 95 -47.5 0 1 0.2 0.2 {}
T {OUTN} 95 -7.5 0 1 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
