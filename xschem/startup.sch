v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} 0 -460 0 0 0.5 0.5 {}
T {MS1 injects into a while s is low. W 1u L 2u still sources tens of uA
at full gate drive, AD 0.34 um2 (a is a sensitive node).} 160 -330 0 0 0.2 0.2 {}
T {MS3 copies pb: once the loop conducts it pulls s to vdd and turns MS1 off.
W 2u L 1u carries four times the pull-down at the core's Vsg. AD 0.68 um2.} 400 -330 0 0 0.2 0.2 {}
T {MS2a..d: weak pull-down on s, four W 0.3u L 50u in series with the gate
at vdd. About 0.68 uA worst at 3.6 V, which is the branch's only current
once the core runs. AD 0.1 um2 each.} 160 80 0 0 0.2 0.2 {}
T {Wire loads: each net's total wire capacitance in the extraction of the drawn core in the sign-off run of signoff/bias_core.toml (facing drains, four-finger core).
The 103 fF of pb and 48 fF of a are split over the three leaves.} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -260 0 0 {name=MS1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -260 0 0 {name=l2 lab=s}
C {lab_pin.sym} 220 -230 0 0 {name=l3 lab=a}
C {lab_pin.sym} 220 -260 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -260 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -290 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -260 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 460 -230 0 0 {name=l7 lab=s}
C {lab_pin.sym} 460 -260 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=MS2a l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l9 lab=s}
C {lab_pin.sym} 180 -120 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 220 -120 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=MS2b l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l13 lab=m1}
C {lab_pin.sym} 380 -120 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 420 -90 0 0 {name=l15 lab=m2}
C {lab_pin.sym} 420 -120 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=MS2c l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l17 lab=m2}
C {lab_pin.sym} 580 -120 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -90 0 0 {name=l19 lab=m3}
C {lab_pin.sym} 620 -120 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MS2d l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l21 lab=m3}
C {lab_pin.sym} 780 -120 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 820 -90 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 -120 0 0 {name=l24 lab=vss}
C {capa.sym} 1000 -200 0 0 {name=CWS value=18f}
C {lab_pin.sym} 1000 -230 0 0 {name=l25 lab=s}
C {lab_pin.sym} 1000 -170 0 0 {name=l26 lab=vss}
C {capa.sym} 1080 -200 0 0 {name=CWA value=7f}
C {lab_pin.sym} 1080 -230 0 0 {name=l27 lab=a}
C {lab_pin.sym} 1080 -170 0 0 {name=l28 lab=vss}
C {capa.sym} 1160 -200 0 0 {name=CWPB value=15f}
C {lab_pin.sym} 1160 -230 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 1160 -170 0 0 {name=l30 lab=vss}
C {capa.sym} 1240 -200 0 0 {name=CWM2 value=9f}
C {lab_pin.sym} 1240 -230 0 0 {name=l31 lab=m2}
C {lab_pin.sym} 1240 -170 0 0 {name=l32 lab=vss}
C {capa.sym} 1320 -200 0 0 {name=CWM1 value=9f}
C {lab_pin.sym} 1320 -230 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 1320 -170 0 0 {name=l34 lab=vss}
C {capa.sym} 1400 -200 0 0 {name=CWM3 value=9f}
C {lab_pin.sym} 1400 -230 0 0 {name=l35 lab=m3}
C {lab_pin.sym} 1400 -170 0 0 {name=l36 lab=vss}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -350 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=pb}
C {iopin.sym} 0 -290 0 0 {name=p4 lab=a}
