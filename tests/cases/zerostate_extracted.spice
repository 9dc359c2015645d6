* bias_core as it comes extracted, with the start-up's gate node named xstart_s
.subckt bias_core vdd vss pb a ag x tap
X0 a xstart_s vdd vdd sg13_hv_pmos w=1u l=2u
X1 xstart_s pb vdd vdd sg13_hv_pmos w=2u l=1u
X2 pb ag x vss sg13_hv_nmos w=20u l=2u
.ends
