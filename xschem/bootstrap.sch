v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BOOTSTRAP CORE} 0 -420 0 0 0.5 0.5 {}
T {MP4, MP3: 1:1 mirror, L 4u for output resistance and matching,
W 20u puts 10 uA in moderate inversion (Vsg 1.03 V tt).
ng 4 (was 2): each of MP4's four drains can then face a partner drain (MP12a
twice, MP13), and MP3 keeps MP4's fingers for matching. AD 1.7 um2 a finger.} 60 -390 0 0 0.2 0.2 {}
T {MN1: threshold reference, W 20u L 2u, Vgs 0.72 V at 10 uA,
TC about -940 ppm/K matched by the resistor blend. ng 4 as MN2, AD 1.7 um2 a finger.} 460 -60 0 0 0.2 0.2 {}
T {MN2: follower onto x, same unit as MN1 so that a tracks Vgs1.
Its drain sits on pb. ng 4 (was 2), so that MN7a's two drains and MN16's
each face a drain of MN2. AD 1.7 um2 a finger.} 60 80 0 0 0.2 0.2 {}
T {CC: loop compensation on a, 2.7 pF (60 x 30 um cap_cmim), sets the dominant pole.
Twice the 1.35 pF that served 14 uA: the reset code draws 16 uA at -40 C with both thresholds 0.2 V higher.} 620 -230 0 0 0.2 0.2 {}
T {Wire loads: each net's total wire capacitance in the extraction of the drawn core in the sign-off run of signoff/bias_core.toml (facing drains, four-finger core).
The 103 fF of pb and 48 fF of a are split over the three leaves.} 0 200 0 0 0.2 0.2 {}
T {ZERO-STATE SINK} 1200 -420 0 0 0.5 0.5 {}
T {RS: rhigh of about 2.2 MOhm (W 0.5u, 17 legs of 40u) feeding the MN5 diode,
about 1.2 uA at 3.3 V. A resistor, because hold must follow vdd at a few hundred
millivolts of supply, where a MOS source is still off and the core would find
its only equilibrium in conduction.} 1260 -390 0 0 0.2 0.2 {}
T {MN5 diode and MN6 sink on a, 34:8, so MN6 draws about 0.31 uA at tt, in weak
inversion and saturated down to about 0.1 V on a. It out-pulls MP3's return of
MN2's leakage while a is low. The width is set by the NMOS threshold 0.2 V lower
at fast_hot, where the leakage is largest: 1u left a barrier of 0.126 V at ag,
8u gives 0.25 V. The sink takes its current from MN1: the output at tt moves
by -0.36%, about a sixth of a trim step.
AD 6.5 and 2.72 um2.} 1260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -260 0 0 {name=MP4 l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -260 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 220 -230 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 220 -260 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -260 0 0 {name=MP3 l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -290 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 -260 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 440 -230 0 0 {name=l7 lab=a}
C {lab_pin.sym} 440 -260 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN2 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ag}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=x}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN1 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=tap}
C {lab_pin.sym} 440 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -130 0 0 {name=CC model=cap_cmim w=60e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -160 0 0 {name=l17 lab=a}
C {lab_pin.sym} 600 -100 0 0 {name=l18 lab=vss}
C {capa.sym} 760 -130 0 0 {name=CWPB value=55f}
C {lab_pin.sym} 760 -160 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 760 -100 0 0 {name=l20 lab=vss}
C {capa.sym} 840 -130 0 0 {name=CWA value=41f}
C {lab_pin.sym} 840 -160 0 0 {name=l21 lab=a}
C {lab_pin.sym} 840 -100 0 0 {name=l22 lab=vss}
C {capa.sym} 920 -130 0 0 {name=CWAG value=17f}
C {lab_pin.sym} 920 -160 0 0 {name=l23 lab=ag}
C {lab_pin.sym} 920 -100 0 0 {name=l24 lab=vss}
C {capa.sym} 1000 -130 0 0 {name=CWX value=11f}
C {lab_pin.sym} 1000 -160 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1000 -100 0 0 {name=l26 lab=vss}
C {capa.sym} 1080 -130 0 0 {name=CWTAP value=22f}
C {lab_pin.sym} 1080 -160 0 0 {name=l27 lab=tap}
C {lab_pin.sym} 1080 -100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 -260 0 0 {name=RS w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=16 m=1}
C {lab_pin.sym} 1300 -290 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1300 -230 0 0 {name=l31 lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MN5 l=2u w=34u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l33 lab=hold}
C {lab_pin.sym} 1280 0 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 1320 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN6 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l37 lab=a}
C {lab_pin.sym} 1480 0 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1520 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l40 lab=vss}
C {capa.sym} 1160 -130 0 0 {name=CWHOLD value=25f}
C {lab_pin.sym} 1160 -160 0 0 {name=l41 lab=hold}
C {lab_pin.sym} 1160 -100 0 0 {name=l42 lab=vss}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=pb}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=a}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=ag}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=x}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=tap}
