v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout}
L 4 -100 -90 -80 -90 {}
T {VDD} -75 -97 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
L 4 -100 -70 -80 -70 {}
T {VSS} -75 -77 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 4 -100 -50 -80 -50 {}
T {inp} -75 -57 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 4 -100 -30 -80 -30 {}
T {inn} -75 -37 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=strobe dir=in}
L 4 -100 -10 -80 -10 {}
T {strobe} -75 -17 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=out dir=out}
L 4 100 -90 80 -90 {}
T {out} 75 -97 0 1 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=chop dir=in}
L 4 -100 10 -80 10 {}
T {chop} -75 3 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=park dir=in}
L 4 -100 30 -80 30 {}
T {park} -75 23 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vcm dir=in}
L 4 -100 50 -80 50 {}
T {vcm} -75 43 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vbp dir=in}
L 4 -100 70 -80 70 {}
T {vbp} -75 63 0 0 0.15 0.15 {}
P 4 5 -80 -110 80 -110 80 110 -80 110 -80 -110 {}
T {@symname} -30 -140 0 0 0.2 0.2 {}
T {@name} -30 -125 0 0 0.2 0.2 {}
