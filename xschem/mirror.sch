v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=pb}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=nref}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=ncas}
T {NREF BRANCH} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=MPA l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=pa}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vdd}
T {Copy of MP4 at the same Vsd, 10 uA. AD 3.8 um2.} 60 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MPCA l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l5 lab=pa}
C {lab_pin.sym} -20 -340 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 20 -310 0 1 {name=l7 lab=nref}
C {lab_pin.sym} 20 -340 0 1 {name=l8 lab=pa}
T {Cascode. Body on its own source so that its Vsg equals MPD2's. AD 3.8 um2.} 60 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -220 0 0 {name=MNCR l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l9 lab=nref}
C {lab_pin.sym} -20 -220 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 20 -190 0 1 {name=l11 lab=nz}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=vss}
T {Sink cascode unit. Holds nz at the sinks' drain voltage. AD 3.8 um2.} 60 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNR l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=nz}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=vss}
T {Sink unit, diode through MNCR. AD 6.08 um2.} 60 -125 0 0 0.2 0.2 {}
T {NCAS BRANCH} 600 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -460 0 0 {name=MPB l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -490 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -460 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 620 -430 0 1 {name=l19 lab=ncas}
C {lab_pin.sym} 620 -460 0 1 {name=l20 lab=vdd}
T {Half unit at 5 uA. No cascode, because 1% of this current moves ncas by 1 mV. AD 3.4 um2.} 660 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -340 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l21 lab=ncas}
C {lab_pin.sym} 580 -340 0 0 {name=l22 lab=ncas}
C {lab_pin.sym} 620 -310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -340 0 1 {name=l24 lab=vss}
T {Narrow diode. Sinks sit at 0.27 to 0.31 V of drain. AD 0.68 um2.} 660 -365 0 0 0.2 0.2 {}
T {PCAS BRANCH} 1200 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -460 0 0 {name=MPD1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -490 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -460 0 0 {name=l26 lab=pw}
C {lab_pin.sym} 1220 -430 0 1 {name=l27 lab=pw}
C {lab_pin.sym} 1220 -460 0 1 {name=l28 lab=vdd}
T {Half unit at 5 uA, one Vsg of MP4. AD 3.4 um2.} 1260 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -340 0 0 {name=MPD2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l29 lab=pw}
C {lab_pin.sym} 1180 -340 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 1220 -310 0 1 {name=l31 lab=pcas}
C {lab_pin.sym} 1220 -340 0 1 {name=l32 lab=pw}
T {Second Vsg, so that MPA works at the Vsd of MP4. AD 3.4 um2.} 1260 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -220 0 0 {name=MNP l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 1 {name=l33 lab=pcas}
C {lab_pin.sym} 1180 -220 0 0 {name=l34 lab=ncas}
C {lab_pin.sym} 1220 -190 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -220 0 1 {name=l36 lab=vss}
T {Copy of MNB, 5 uA. AD 0.68 um2.} 1260 -245 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 40 0 0 0.4 0.4 {}
T {Wire-load estimates for a compact placement.} 0 70 0 0 0.2 0.2 {}
C {capa.sym} 40 160 0 0 {name=CWPB m=1 value=10f}
C {lab_pin.sym} 40 130 0 1 {name=l37 lab=pb}
C {lab_pin.sym} 40 190 0 1 {name=l38 lab=vss}
C {capa.sym} 160 160 0 0 {name=CWPA m=1 value=5f}
C {lab_pin.sym} 160 130 0 1 {name=l39 lab=pa}
C {lab_pin.sym} 160 190 0 1 {name=l40 lab=vss}
C {capa.sym} 280 160 0 0 {name=CWPCAS m=1 value=5f}
C {lab_pin.sym} 280 130 0 1 {name=l41 lab=pcas}
C {lab_pin.sym} 280 190 0 1 {name=l42 lab=vss}
C {capa.sym} 400 160 0 0 {name=CWPW m=1 value=5f}
C {lab_pin.sym} 400 130 0 1 {name=l43 lab=pw}
C {lab_pin.sym} 400 190 0 1 {name=l44 lab=vss}
C {capa.sym} 520 160 0 0 {name=CWNREF m=1 value=10f}
C {lab_pin.sym} 520 130 0 1 {name=l45 lab=nref}
C {lab_pin.sym} 520 190 0 1 {name=l46 lab=vss}
C {capa.sym} 640 160 0 0 {name=CWNZ m=1 value=3f}
C {lab_pin.sym} 640 130 0 1 {name=l47 lab=nz}
C {lab_pin.sym} 640 190 0 1 {name=l48 lab=vss}
C {capa.sym} 760 160 0 0 {name=CWNCAS m=1 value=10f}
C {lab_pin.sym} 760 130 0 1 {name=l49 lab=ncas}
C {lab_pin.sym} 760 190 0 1 {name=l50 lab=vss}
T {CNREF: 4 pF on nref. A strike on the nref diode's drain then stays small-signal,
so its disturbance is about Q/gm instead of a diode cut off until 10 uA restores the charge.} -200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -140 330 0 0 {name=CNREF model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 300 0 0 {name=lcn1 lab=nref}
C {lab_pin.sym} -140 360 0 0 {name=lcn2 lab=vss}
