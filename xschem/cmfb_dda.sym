v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -67 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -47 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outp dir=inout}
L 4 -100 -20 -80 -20 {}
T {outp} -75 -27 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outn dir=inout}
L 4 -100 0 -80 0 {}
T {outn} -75 -7 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
L 4 -100 20 -80 20 {}
T {vcm} -75 13 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibn dir=in}
L 4 -100 40 -80 40 {}
T {ibn} -75 33 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vcmfb dir=out}
L 4 100 -60 80 -60 {}
T {vcmfb} 75 -67 0 1 0.15 0.15 {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {@symname} -30 -110 0 0 0.2 0.2 {}
T {@name} -30 -95 0 0 0.2 0.2 {}
