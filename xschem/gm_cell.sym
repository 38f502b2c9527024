v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
L 4 -100 -100 -80 -100 {}
T {VDD} -75 -107 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
L 4 -100 -80 -80 -80 {}
T {VSS} -75 -87 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -67 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
L 4 -100 -40 -80 -40 {}
T {inn} -75 -47 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=outp dir=out}
L 4 100 -100 80 -100 {}
T {outp} 75 -107 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=outn dir=out}
L 4 100 -80 80 -80 {}
T {outn} 75 -87 0 1 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vtune dir=in}
L 4 -100 -20 -80 -20 {}
T {vtune} -75 -27 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rng dir=in}
L 4 -100 0 -80 0 {}
T {rng} -75 -7 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
L 4 -100 20 -80 20 {}
T {vbp} -75 13 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
L 4 -100 40 -80 40 {}
T {vbn} -75 33 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vb8 dir=in}
L 4 -100 60 -80 60 {}
T {vb8} -75 53 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbcp dir=in}
L 4 -100 80 -80 80 {}
T {vbcp} -75 73 0 0 0.15 0.15 {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
T {@symname} -30 -150 0 0 0.2 0.2 {}
T {@name} -30 -135 0 0 0.2 0.2 {}
