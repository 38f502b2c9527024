v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -47 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=refp dir=inout}
L 4 -100 -20 -80 -20 {}
T {refp} -75 -27 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=refn dir=inout}
L 4 -100 0 -80 0 {}
T {refn} -75 -7 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=tap25p dir=out}
L 4 100 -40 80 -40 {}
T {tap25p} 75 -47 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=tap25n dir=out}
L 4 100 -20 80 -20 {}
T {tap25n} 75 -27 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=tap100p dir=out}
L 4 100 0 80 0 {}
T {tap100p} 75 -7 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=tap100n dir=out}
L 4 100 20 80 20 {}
T {tap100n} 75 13 0 1 0.15 0.15 {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 -75 0 0 0.2 0.2 {}
