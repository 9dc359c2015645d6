v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SNACC ON PB} 0 -520 0 0 0.5 0.5 {}
T {Partners are held off (gate to own source) and drawn beside the device they
guard, in its well, with its W and L, each partner drain facing a drain of that
device at the least diffusion space, so that they collect a comparable share of
a strike.} 0 -480 0 0 0.2 0.2 {}
T {MP12a: partner of MP4, one finger facing each 5 um drain of MP4. Three fingers
are 5 um wide and the last 4.16 um, since it shares its drain strip with MP13
(W 19.16u L 4u ng 4).} 60 -410 0 0 0.2 0.2 {}
T {MP12b: partner of MP11, AD 2.04 um2} 300 -390 0 0 0.2 0.2 {}
T {MN9 diode at c into MN8 on pb, 1:1, W 4u L 0.5u. A larger ratio over-cancels a
strike centred on the partner. The pair conducts its standing current before a strike,
so its width buys speed against the 37 and 36 fF of wiring that the drawn core puts on c and d.
AD 1.36 um2.} 560 -390 0 0 0.2 0.2 {}
T {MN7a: partner of MN2, one finger facing each 5 um drain of MN2. Three fingers
are 5 um wide and the last 4.16 um, since it shares its drain strip with MN16
(W 19.16u L 2u ng 4).} 60 0 0 0 0.2 0.2 {}
T {MN7b: partner of MN8, AD 1.36 um2} 300 20 0 0 0.2 0.2 {}
T {MP10 diode at d into MP11 on pb, 1:1. W 6u L 0.4u, the shortest hv PMOS and wider
than the NMOS pair, so that the hole mirror answers about as fast. AD 2.04 um2.} 560 20 0 0 0.2 0.2 {}
T {STANDING CURRENT} 1300 -520 0 0 0.5 0.5 {}
T {MP13 copies pb at 1/330 (W 0.3u L 20u), about 40 nA, into MN9. MN8 sits at the
high drain voltage of pb and draws about 90 nA from it, over twice MN9's current, because
a 0.5 um hv NMOS has a strong drain-induced shift. MN16 copies MN1 from tap (W 0.3u L 5u,
about 80 nA) into the MP10 diode, so that MP11 returns what MN8 takes, within 11 nA at
every corner. Both mirrors then conduct when a strike arrives, and both currents vanish
in the zero state. MP13's p+ drain on c and MN16's n+ drain on d are partners of MP4 and
MN2: each shares the drain strip of the last partner finger, whose channel a notch
splits, so that the strip faces a 5 um drain on pb over its whole length. AD 0.1 um2
(MP13, MN16).} 1300 -480 0 0 0.2 0.2 {}
T {Wire loads: each net's total wire capacitance in the extraction of the drawn core in the sign-off run of signoff/bias_core.toml (facing drains, four-finger core).
The 103 fF of pb is split over the three leaves.} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MP12a l=4u w=19.16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=c}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 0 {name=MP12b l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 360 -270 0 0 {name=l7 lab=c}
C {lab_pin.sym} 360 -300 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -240 0 0 {name=MN9 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l9 lab=c}
C {lab_pin.sym} 580 -240 0 0 {name=l10 lab=c}
C {lab_pin.sym} 620 -210 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 -240 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -240 0 0 {name=MN8 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 780 -240 0 0 {name=l14 lab=c}
C {lab_pin.sym} 820 -210 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 -240 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MN7a l=2u w=19.16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l17 lab=d}
C {lab_pin.sym} 80 100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 120 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 0 {name=MN7b l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=l21 lab=d}
C {lab_pin.sym} 320 100 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 360 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MP10 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=d}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=d}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MP11 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l30 lab=d}
C {lab_pin.sym} 820 130 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 820 100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -300 0 0 {name=MP13 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1320 -300 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1360 -270 0 0 {name=l35 lab=c}
C {lab_pin.sym} 1360 -300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 100 0 0 {name=MN16 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 70 0 0 {name=l45 lab=d}
C {lab_pin.sym} 1320 100 0 0 {name=l46 lab=tap}
C {lab_pin.sym} 1360 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1360 100 0 0 {name=l48 lab=vss}
C {capa.sym} 1000 -130 0 0 {name=CWC value=37f}
C {lab_pin.sym} 1000 -160 0 0 {name=l49 lab=c}
C {lab_pin.sym} 1000 -100 0 0 {name=l50 lab=vss}
C {capa.sym} 1080 -130 0 0 {name=CWD value=36f}
C {lab_pin.sym} 1080 -160 0 0 {name=l51 lab=d}
C {lab_pin.sym} 1080 -100 0 0 {name=l52 lab=vss}
C {capa.sym} 1160 -130 0 0 {name=CWPB value=33f}
C {lab_pin.sym} 1160 -160 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 1160 -100 0 0 {name=l54 lab=vss}
C {iopin.sym} 0 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -380 0 0 {name=p3 lab=pb}
C {iopin.sym} 0 -350 0 0 {name=p4 lab=tap}
