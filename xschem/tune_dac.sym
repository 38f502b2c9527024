v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDD dir=inout}
L 4 -100 -120 -80 -120 {}
T {VDD} -75 -127 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VSS dir=inout}
L 4 -100 -100 -80 -100 {}
T {VSS} -75 -107 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=d5 dir=in}
L 4 -100 -80 -80 -80 {}
T {d5} -75 -87 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=d4 dir=in}
L 4 -100 -60 -80 -60 {}
T {d4} -75 -67 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d3 dir=in}
L 4 -100 -40 -80 -40 {}
T {d3} -75 -47 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d2 dir=in}
L 4 -100 -20 -80 -20 {}
T {d2} -75 -27 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d1 dir=in}
L 4 -100 0 -80 0 {}
T {d1} -75 -7 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=d0 dir=in}
L 4 -100 20 -80 20 {}
T {d0} -75 13 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=half dir=in}
L 4 -100 40 -80 40 {}
T {half} -75 33 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=quarter dir=in}
L 4 -100 60 -80 60 {}
T {quarter} -75 53 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ibn dir=in}
L 4 -100 80 -80 80 {}
T {ibn} -75 73 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vxref dir=in}
L 4 -100 100 -80 100 {}
T {vxref} -75 93 0 0 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=vtune dir=out}
L 4 100 -120 80 -120 {}
T {vtune} 75 -127 0 1 0.15 0.15 {}
P 4 5 -80 -140 80 -140 80 140 -80 140 -80 -140 {}
T {@symname} -30 -170 0 0 0.2 0.2 {}
T {@name} -30 -155 0 0 0.2 0.2 {}
