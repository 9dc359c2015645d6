.subckt inner a b
XMA a b 0 0 sg13_hv_nmos w=2u l=1u
.ends
.subckt top vdd vss out
xin out inner
.ends
