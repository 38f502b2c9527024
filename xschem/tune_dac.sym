v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=VDD dir=inout}
L 4 -80 -110 -60 -110 {}
T {VDD} -55 -116 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VSS dir=inout}
L 4 -80 -90 -60 -90 {}
T {VSS} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=d5 dir=in}
L 4 -80 -70 -60 -70 {}
T {d5} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=d4 dir=in}
L 4 -80 -50 -60 -50 {}
T {d4} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d3 dir=in}
L 4 -80 -30 -60 -30 {}
T {d3} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d2 dir=in}
L 4 -80 -10 -60 -10 {}
T {d2} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=d1 dir=in}
L 4 -80 10 -60 10 {}
T {d1} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=d0 dir=in}
L 4 -80 30 -60 30 {}
T {d0} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=half dir=in}
L 4 -80 50 -60 50 {}
T {half} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ibn dir=in}
L 4 -80 70 -60 70 {}
T {ibn} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vxref dir=in}
L 4 -80 90 -60 90 {}
T {vxref} -55 84 0 0 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=vtune dir=out}
L 4 60 110 80 110 {}
T {vtune} 55 104 0 1 0.2 0.2 {}
P 4 5 -60 -130 60 -130 60 130 -60 130 -60 -130 {}
T {@symname} -30 135 0 0 0.2 0.2 {}
T {@name} -30 -150 0 0 0.2 0.2 {}
