v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
L 7 -100 -30 -80 -30 {}
T {vdd} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vddd dir=inout}
L 7 -100 -10 -80 -10 {}
T {vddd} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 7 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=in dir=inout}
L 7 -100 10 -80 10 {}
T {in} -75 4 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=inout}
L 7 80 -30 100 -30 {}
T {out} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=outb dir=inout}
L 7 80 -10 100 -10 {}
T {outb} 75 -16 0 1 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
