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
L 4 -100 -100.0 -80 -100.0 {}
T {VDD} -75 -106.0 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
L 4 -100 -80.0 -80 -80.0 {}
T {VSS} -75 -86.0 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -60.0 -80 -60.0 {}
T {inp} -75 -66.0 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
L 4 -100 -40.0 -80 -40.0 {}
T {inn} -75 -46.0 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=outp dir=out}
L 4 100 -100.0 80 -100.0 {}
T {outp} 75 -106.0 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=outn dir=out}
L 4 100 -80.0 80 -80.0 {}
T {outn} 75 -86.0 0 1 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vtune dir=in}
L 4 -100 -20.0 -80 -20.0 {}
T {vtune} -75 -26.0 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rng dir=in}
L 4 -100 0.0 -80 0.0 {}
T {rng} -75 -6.0 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcmfb dir=in}
L 4 -100 20.0 -80 20.0 {}
T {vcmfb} -75 14.0 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=in}
L 4 -100 40.0 -80 40.0 {}
T {vbp} -75 34.0 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbn dir=in}
L 4 -100 60.0 -80 60.0 {}
T {vbn} -75 54.0 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vb8 dir=in}
L 4 -100 80.0 -80 80.0 {}
T {vb8} -75 74.0 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbcp dir=in}
L 4 -100 100.0 -80 100.0 {}
T {vbcp} -75 94.0 0 0 0.15 0.15 {}
P 4 5 -80 -120.0 80 -120.0 80 120.0 -80 120.0 -80 -120.0 {}
T {@symname} -30 125.0 0 0 0.2 0.2 {}
T {@name} -30 -140.0 0 0 0.2 0.2 {}
