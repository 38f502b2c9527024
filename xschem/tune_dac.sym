v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VDD dir=inout}
L 4 -100 -130 -80 -130 {}
T {VDD} -75 -137 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VSS dir=inout}
L 4 -100 -110 -80 -110 {}
T {VSS} -75 -117 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=d5 dir=in}
L 4 -100 -90 -80 -90 {}
T {d5} -75 -97 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=d4 dir=in}
L 4 -100 -70 -80 -70 {}
T {d4} -75 -77 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=d3 dir=in}
L 4 -100 -50 -80 -50 {}
T {d3} -75 -57 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=d2 dir=in}
L 4 -100 -30 -80 -30 {}
T {d2} -75 -37 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=d1 dir=in}
L 4 -100 -10 -80 -10 {}
T {d1} -75 -17 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=d0 dir=in}
L 4 -100 10 -80 10 {}
T {d0} -75 3 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=half dir=in}
L 4 -100 30 -80 30 {}
T {half} -75 23 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=quarter dir=in}
L 4 -100 50 -80 50 {}
T {quarter} -75 43 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=eighth dir=in}
L 4 -100 70 -80 70 {}
T {eighth} -75 63 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ibn dir=in}
L 4 -100 90 -80 90 {}
T {ibn} -75 83 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vxref dir=in}
L 4 -100 110 -80 110 {}
T {vxref} -75 103 0 0 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=vtune dir=out}
L 4 100 -130 80 -130 {}
T {vtune} 75 -137 0 1 0.15 0.15 {}
P 4 5 -80 -150 80 -150 80 150 -80 150 -80 -150 {}
T {@symname} -30 -180 0 0 0.2 0.2 {}
T {@name} -30 -165 0 0 0.2 0.2 {}
