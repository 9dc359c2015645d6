* The core's three leaves, cut down to the start-up's devices and one of each other leaf
.subckt bootstrap vdd vss pb a ag x tap
XMN2 pb ag x vss sg13_hv_nmos w=20u l=2u ng=2 m=1
.ends
.subckt snacc vdd vss pb tap
XMN16 d tap vss vss sg13_hv_nmos w=0.3u l=5u ng=1 m=1
.ends
.subckt startup vdd vss pb a
XMS1 a s vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XMS3 s pb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends
