v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDD} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outp dir=in}
L 4 -80 -20 -60 -20 {}
T {outp} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=outn dir=in}
L 4 -80 0 -60 0 {}
T {outn} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=in}
L 4 -80 20 -60 20 {}
T {vcm} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ibn dir=in}
L 4 -80 40 -60 40 {}
T {ibn} -55 34 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vcmfb dir=out}
L 4 60 60 80 60 {}
T {vcmfb} 55 54 0 1 0.2 0.2 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
