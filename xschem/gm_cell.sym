v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VDD dir=inout}
L 4 -100 -110 -80 -110 {}
T {VDD} -75 -117 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VSS dir=inout}
L 4 -100 -90 -80 -90 {}
T {VSS} -75 -97 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inp dir=in}
L 4 -100 -70 -80 -70 {}
T {inp} -75 -77 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inn dir=in}
L 4 -100 -50 -80 -50 {}
T {inn} -75 -57 0 0 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=outp dir=out}
L 4 100 -110 80 -110 {}
T {outp} 75 -117 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outn dir=out}
L 4 100 -90 80 -90 {}
T {outn} 75 -97 0 1 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vtune dir=in}
L 4 -100 -30 -80 -30 {}
T {vtune} -75 -37 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rng dir=in}
L 4 -100 -10 -80 -10 {}
T {rng} -75 -17 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vcmfb dir=in}
L 4 -100 10 -80 10 {}
T {vcmfb} -75 3 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbp dir=in}
L 4 -100 30 -80 30 {}
T {vbp} -75 23 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbn dir=in}
L 4 -100 50 -80 50 {}
T {vbn} -75 43 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vb8 dir=in}
L 4 -100 70 -80 70 {}
T {vb8} -75 63 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vbcp dir=in}
L 4 -100 90 -80 90 {}
T {vbcp} -75 83 0 0 0.15 0.15 {}
P 4 5 -80 -130 80 -130 80 130 -80 130 -80 -130 {}
T {@symname} -30 -160 0 0 0.2 0.2 {}
T {@name} -30 -145 0 0 0.2 0.2 {}
