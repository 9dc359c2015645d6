* bias_core as it comes extracted: flat, with renumbered devices and inner nets named xsnacc_c
.subckt bias_core vdd vss pb a ag x tap
X0 vdd vdd xsnacc_c vdd sg13_hv_pmos w=5u l=1u
X1 pb xsnacc_c vss vss sg13_hv_nmos w=2u l=1u
.ends
