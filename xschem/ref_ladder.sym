v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -37 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=refp dir=inout}
L 4 -100 -10 -80 -10 {}
T {refp} -75 -17 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=refn dir=inout}
L 4 -100 10 -80 10 {}
T {refn} -75 3 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=tap25p dir=out}
L 4 80 -30 100 -30 {}
T {tap25p} 75 -37 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=tap25n dir=out}
L 4 80 -10 100 -10 {}
T {tap25n} 75 -17 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=tap100p dir=out}
L 4 80 10 100 10 {}
T {tap100p} 75 3 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=tap100n dir=out}
L 4 80 30 100 30 {}
T {tap100n} 75 23 0 1 0.15 0.15 {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 -65 0 0 0.2 0.2 {}
