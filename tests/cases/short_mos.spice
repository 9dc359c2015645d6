.subckt top vdd vss out
XMA out vdd vss sg13_hv_nmos w=2u l=1u
.ends
