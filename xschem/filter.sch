v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=nref}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=ncas}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=ng}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=nc}
T {SINK GATE FILTER} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 -440 0 0 {name=RG w=1e-6 l=158e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -470 0 1 {name=l1 lab=nref}
C {lab_pin.sym} 0 -410 0 1 {name=l2 lab=ng}
T {About 235 kOhm. With CG and the eight sink gates (5.9 pF) tau is 1.5 us.} 30 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l3 lab=ng}
C {lab_pin.sym} 0 -270 0 1 {name=l4 lab=vss}
T {0.6 pF. ng carries 6.5 pF in all, which keeps kT/C low.} 30 -320 0 0 0.2 0.2 {}
T {CASCODE GATE FILTER} 700 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 700 -440 0 0 {name=RC w=1e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -470 0 1 {name=l5 lab=ncas}
C {lab_pin.sym} 700 -410 0 1 {name=l6 lab=nc}
T {About 250 kOhm. Tau 1.0 us with CC and the cascode gates.} 730 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l7 lab=nc}
C {lab_pin.sym} 700 -270 0 1 {name=l8 lab=vss}
T {3.75 pF.} 730 -320 0 0 0.2 0.2 {}
T {ng and nc reach only poly, MIM and gates, so no strike can land on them.} 0 -180 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 -120 0 0 0.4 0.4 {}
T {Wire-load estimates. ng and nc run the length of the bank.} 0 -90 0 0 0.2 0.2 {}
C {capa.sym} 40 0 0 0 {name=CWNREF m=1 value=5f}
C {lab_pin.sym} 40 -30 0 1 {name=l9 lab=nref}
C {lab_pin.sym} 40 30 0 1 {name=l10 lab=vss}
C {capa.sym} 160 0 0 0 {name=CWNCAS m=1 value=5f}
C {lab_pin.sym} 160 -30 0 1 {name=l11 lab=ncas}
C {lab_pin.sym} 160 30 0 1 {name=l12 lab=vss}
C {capa.sym} 280 0 0 0 {name=CWNG m=1 value=20f}
C {lab_pin.sym} 280 -30 0 1 {name=l13 lab=ng}
C {lab_pin.sym} 280 30 0 1 {name=l14 lab=vss}
C {capa.sym} 400 0 0 0 {name=CWNC m=1 value=20f}
C {lab_pin.sym} 400 -30 0 1 {name=l15 lab=nc}
C {lab_pin.sym} 400 30 0 1 {name=l16 lab=vss}
