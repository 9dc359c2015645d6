v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=ng}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=nc}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=col}
T {COLUMN SINK} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -460 0 0 {name=MC l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=col}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=nc}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=nd}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vss}
T {Cascode, wide and short for a low Vdsat at a 0.5 V column. AD 3.8 um2.} 60 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 0 {name=MS l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l5 lab=nd}
C {lab_pin.sym} -20 -340 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 20 -310 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -340 0 1 {name=l8 lab=vss}
T {256 um2 of gate at gm/Id 7.7, about 0.35% sigma. AD 6.08 um2.} 60 -365 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 -220 0 0 0.4 0.4 {}
T {Wire-load estimates.} 0 -190 0 0 0.2 0.2 {}
C {capa.sym} 40 -100 0 0 {name=CWNG m=1 value=2f}
C {lab_pin.sym} 40 -130 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 40 -70 0 1 {name=l10 lab=vss}
C {capa.sym} 160 -100 0 0 {name=CWNC m=1 value=2f}
C {lab_pin.sym} 160 -130 0 1 {name=l11 lab=nc}
C {lab_pin.sym} 160 -70 0 1 {name=l12 lab=vss}
C {capa.sym} 280 -100 0 0 {name=CWND m=1 value=2f}
C {lab_pin.sym} 280 -130 0 1 {name=l13 lab=nd}
C {lab_pin.sym} 280 -70 0 1 {name=l14 lab=vss}
C {capa.sym} 400 -100 0 0 {name=CWCOL m=1 value=5f}
C {lab_pin.sym} 400 -130 0 1 {name=l15 lab=col}
C {lab_pin.sym} 400 -70 0 1 {name=l16 lab=vss}
