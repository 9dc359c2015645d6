v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 150 80 150 {}
L 4 -80 -110 -80 150 {}
L 4 80 -110 80 150 {}
B 5 97.5 -92.5 102.5 -87.5 {name=x dir=inout}
L 7 80 -90 100 -90 {}
T {x} 75 -96 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=tap dir=inout}
L 7 80 -70 100 -70 {}
T {tap} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vss dir=inout}
L 7 80 -50 100 -50 {}
T {vss} 75 -56 0 1 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=g0 dir=inout}
L 7 -100 -90 -80 -90 {}
T {g0} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=g0b dir=inout}
L 7 -100 -70 -80 -70 {}
T {g0b} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=g1 dir=inout}
L 7 -100 -50 -80 -50 {}
T {g1} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=g1b dir=inout}
L 7 -100 -30 -80 -30 {}
T {g1b} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=g2 dir=inout}
L 7 -100 -10 -80 -10 {}
T {g2} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=g2b dir=inout}
L 7 -100 10 -80 10 {}
T {g2b} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=g3 dir=inout}
L 7 -100 30 -80 30 {}
T {g3} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=g3b dir=inout}
L 7 -100 50 -80 50 {}
T {g3b} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=g4 dir=inout}
L 7 -100 70 -80 70 {}
T {g4} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=g4b dir=inout}
L 7 -100 90 -80 90 {}
T {g4b} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=g5 dir=inout}
L 7 -100 110 -80 110 {}
T {g5} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=g5b dir=inout}
L 7 -100 130 -80 130 {}
T {g5b} -75 124 0 0 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 155 0 0 0.2 0.2 {}
