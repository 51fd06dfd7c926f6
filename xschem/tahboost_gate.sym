v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VIN dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=CLK dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=OUTP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=OUTN dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=REG dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=CLKG dir=out}
B 5 117.5 17.5 122.5 22.5 {name=CLKC dir=out}
T {VIN} -95 -107.5 0 0 0.2 0.2 {}
T {CLK} -95 -67.5 0 0 0.2 0.2 {}
T {OUTP} -95 -27.5 0 0 0.2 0.2 {}
T {OUTN} -95 12.5 0 0 0.2 0.2 {}
T {REG} -95 52.5 0 0 0.2 0.2 {}
T {VSS} -95 92.5 0 0 0.2 0.2 {}
T {CLKG} 95 -27.5 0 1 0.2 0.2 {}
T {CLKC} 95 12.5 0 1 0.2 0.2 {}
T {@symname} 0 -140 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
