v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -47 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -27 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=done dir=in}
L 4 -100 0 -80 0 {}
T {done} -75 -7 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vtune dir=in}
L 4 -100 20 -80 20 {}
T {vtune} -75 13 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vfilter dir=out}
L 4 100 -40 80 -40 {}
T {vfilter} 75 -47 0 1 0.15 0.15 {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 -75 0 0 0.2 0.2 {}
