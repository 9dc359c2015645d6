.subckt top vdd vss out
xcore vdd vss pb core_missing
XMA out pb vdd vdd sg13_hv_pmos w=2u l=1u
.ends
