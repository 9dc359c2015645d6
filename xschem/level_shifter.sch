v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vddd}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vss}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=in}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=out}
C {iopin.sym} -600 0 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -100 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -70 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} -320 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -280 -130 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -280 -100 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {input inverter on vddd, twice the NMOS width for the weak hv PMOS at 1.08 V; ad 0.34 um2 pd 2.68 um} -240 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 60 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -320 60 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -280 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input inverter, drives one gate only; ad 0.17 um2 pd 1.68 um} -240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l9 sig_type=std_logic lab=outb}
C {lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pulls outb down; 20u/0.45u must overpower MP1 at 3.6 V with no overdrive left (ss, -40 C, vddd 1.08 V, threshold 0.2 V up after dose); two fingers share one drain; ad 3.8 um2 pd 20.76 um} 260 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MN2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 200 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 720 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pulls out down; same as MN1, MP2 is the weaker load; ad 3.8 um2 pd 20.76 um} 760 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MK2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 200 0 0 {name=l18 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1020 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {keeper, 0.5u/2u weak: holds out low while outb is high, so out is driven without vddd; off before MP2 conducts; ad 0.17 um2 pd 1.68 um} 1060 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l21 sig_type=std_logic lab=outb}
C {lab_pin.sym} 180 -100 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {weak long load; L 10u halves its pull against a pull-down in weak inversion; wider than MP2 so outb wins at power-up; ad 0.34 um2 pd 2.68 um} 260 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MP2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 -100 0 0 {name=l26 sig_type=std_logic lab=outb}
C {lab_pin.sym} 720 -130 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {weak long load; same length as MP1 and half its width; ad 0.17 um2 pd 1.68 um} 760 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=CUP model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -70 0 1 {name=l30 sig_type=std_logic lab=outb}
T {holds outb at vdd during the ramp, about 24 fF} 1340 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CDOWN model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 230 0 1 {name=l32 sig_type=std_logic lab=vss}
T {holds out at vss during the ramp, about 24 fF} 1340 180 0 0 0.15 0.15 {}
C {capa.sym} -450 300 0 0 {name=C1 m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} -450 270 0 1 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} -450 330 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wire-load estimate 3 fF} -430 290 0 0 0.15 0.15 {}
C {capa.sym} -350 300 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} -350 270 0 1 {name=l35 sig_type=std_logic lab=inb}
C {lab_pin.sym} -350 330 0 1 {name=l36 sig_type=std_logic lab=vss}
T {wire-load estimate 2 fF} -330 290 0 0 0.15 0.15 {}
C {capa.sym} 1500 350 0 0 {name=C3 m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1500 320 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 380 0 1 {name=l38 sig_type=std_logic lab=vss}
T {wire-load estimate 3 fF} 1520 340 0 0 0.15 0.15 {}
C {capa.sym} 1600 350 0 0 {name=C4 m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1600 320 0 1 {name=l39 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1600 380 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wire-load estimate 3 fF} 1620 340 0 0 0.15 0.15 {}
T {Power-up state without vddd: out low, outb high (code 16 after the trim4 inversion)} -600 -400 0 0 0.25 0.25 {}
