v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=VDD dir=inout}
L 4 -100 -200 -80 -200 {}
T {VDD} -75 -207 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VSS dir=inout}
L 4 -100 -180 -80 -180 {}
T {VSS} -75 -187 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=tap25p dir=inout}
L 4 -100 -160 -80 -160 {}
T {tap25p} -75 -167 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=tap25n dir=inout}
L 4 -100 -140 -80 -140 {}
T {tap25n} -75 -147 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=tap100p dir=inout}
L 4 -100 -120 -80 -120 {}
T {tap100p} -75 -127 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=tap100n dir=inout}
L 4 -100 -100 -80 -100 {}
T {tap100n} -75 -107 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=refp dir=inout}
L 4 -100 -80 -80 -80 {}
T {refp} -75 -87 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=refn dir=inout}
L 4 -100 -60 -80 -60 {}
T {refn} -75 -67 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rep_rng dir=in}
L 4 -100 -40 -80 -40 {}
T {rep_rng} -75 -47 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=chop dir=in}
L 4 -100 -20 -80 -20 {}
T {chop} -75 -27 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=preset dir=in}
L 4 -100 0 -80 0 {}
T {preset} -75 -7 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=park dir=in}
L 4 -100 20 -80 20 {}
T {park} -75 13 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cinp dir=inout}
L 4 -100 40 -80 40 {}
T {cinp} -75 33 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=cinn dir=inout}
L 4 -100 60 -80 60 {}
T {cinn} -75 53 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=coutp dir=inout}
L 4 -100 80 -80 80 {}
T {coutp} -75 73 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=coutn dir=inout}
L 4 -100 100 -80 100 {}
T {coutn} -75 93 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=crp dir=inout}
L 4 -100 120 -80 120 {}
T {crp} -75 113 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=crn dir=inout}
L 4 -100 140 -80 140 {}
T {crn} -75 133 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=cr100p dir=inout}
L 4 -100 160 -80 160 {}
T {cr100p} -75 153 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=cr100n dir=inout}
L 4 -100 180 -80 180 {}
T {cr100n} -75 173 0 0 0.15 0.15 {}
P 4 5 -80 -220 80 -220 80 220 -80 220 -80 -220 {}
T {@symname} -30 -250 0 0 0.2 0.2 {}
T {@name} -30 -235 0 0 0.2 0.2 {}
