.subckt top vdd vss out
XMA out pb vdd vdd sg13_hv_pmos w=2u l=1u
