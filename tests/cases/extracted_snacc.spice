* bias_core's bootstrap and SNACC as they come extracted: flat, renumbered, some drains and sources swapped
.subckt bias_core vdd vss pb a ag x tap
X0 pb pb vdd vdd sg13_hv_pmos w=20u l=4u
X1 xsnacc_c vdd vdd vdd sg13_hv_pmos w=20u l=4u
X2 vdd vdd xsnacc_c vdd sg13_hv_pmos w=6u l=0.4u
X3 vdd pb xsnacc_c vdd sg13_hv_pmos w=0.3u l=20u
X4 xsnacc_c xsnacc_c vss vss sg13_hv_nmos w=4u l=0.5u
X5 vss xsnacc_c pb vss sg13_hv_nmos w=4u l=0.5u
X6 x ag pb vss sg13_hv_nmos w=20u l=2u
X7 xsnacc_d vss vss vss sg13_hv_nmos w=20u l=2u
X8 vss vss xsnacc_d vss sg13_hv_nmos w=4u l=0.5u
X9 vss tap xsnacc_d vss sg13_hv_nmos w=0.3u l=5u
X10 xsnacc_d xsnacc_d vdd vdd sg13_hv_pmos w=6u l=0.4u
X11 vdd xsnacc_d pb vdd sg13_hv_pmos w=6u l=0.4u
X12 a pb vdd vdd sg13_hv_pmos w=20u l=4u
X13 a tap vss vss sg13_hv_nmos w=20u l=2u
C0 pb vss 12f
.ends
