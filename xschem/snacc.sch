v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SNACC ON PB} 0 -460 0 0 0.5 0.5 {}
T {Partners are held off (gate to own source) and drawn interleaved
with the device they guard, in its well, with the same W, L and ng
so that they collect a comparable share of a strike.} 0 -420 0 0 0.2 0.2 {}
T {MP12a: partner of MP4 (W 20u L 4u ng 2), AD 3.8 um2} 60 -330 0 0 0.2 0.2 {}
T {MP12b: partner of MP11 (W 20u L 1u ng 4), AD 3.8 um2} 300 -330 0 0 0.2 0.2 {}
T {MN9 diode at c into MN8 on pb, 1:1. A larger ratio over-cancels
a strike centred on the partner. W 10u L 1u ng 2 keeps the
mirror fast for the strike current, AD 1.9 um2.} 560 -330 0 0 0.2 0.2 {}
T {MN7a: partner of MN2 (W 20u L 2u ng 2), AD 3.8 um2} 60 40 0 0 0.2 0.2 {}
T {MN7b: partner of MN8 (W 10u L 1u ng 2), AD 1.9 um2} 300 40 0 0 0.2 0.2 {}
T {MP10 diode at d into MP11 on pb, 1:1. Twice the NMOS width
for the lower hole mobility, AD 3.8 um2.} 560 40 0 0 0.2 0.2 {}
T {Wire loads are estimates from a compact core placement.} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -260 0 0 {name=MP12a l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -260 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -230 0 0 {name=l3 lab=c}
C {lab_pin.sym} 120 -260 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -260 0 0 {name=MP12b l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -290 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -260 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 360 -230 0 0 {name=l7 lab=c}
C {lab_pin.sym} 360 -260 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MN9 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l9 lab=c}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=c}
C {lab_pin.sym} 620 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MN8 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=c}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN7a l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l17 lab=d}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 120 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MN7b l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l21 lab=d}
C {lab_pin.sym} 320 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 360 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MP10 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l26 lab=d}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=d}
C {lab_pin.sym} 620 -60 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=MP11 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l30 lab=d}
C {lab_pin.sym} 820 -30 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 820 -60 0 0 {name=l32 lab=vdd}
C {capa.sym} 1000 -130 0 0 {name=CWC value=8f}
C {lab_pin.sym} 1000 -160 0 0 {name=l33 lab=c}
C {lab_pin.sym} 1000 -100 0 0 {name=l34 lab=vss}
C {capa.sym} 1080 -130 0 0 {name=CWD value=8f}
C {lab_pin.sym} 1080 -160 0 0 {name=l35 lab=d}
C {lab_pin.sym} 1080 -100 0 0 {name=l36 lab=vss}
C {capa.sym} 1160 -130 0 0 {name=CWPB value=8f}
C {lab_pin.sym} 1160 -160 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1160 -100 0 0 {name=l38 lab=vss}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -350 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=pb}
