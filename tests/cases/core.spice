* Two-level hierarchy with the SNACC partner names, for the drain parser
.subckt boot vdd vss pb a x
XMP4 pb pb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 m=1
XMP3 a pb vdd vdd sg13_hv_pmos w=20u l=4u ng=2 m=1
XMN2 pb a x vss sg13_hv_nmos w=20u l=2u ng=2 m=1
XMN1 a x vss vss sg13_hv_nmos w=20u l=2u ng=2 m=1
XR1 x vss vss rhigh w=1u l=10u m=1 b=0
C1 pb vss 5f
.ends
.subckt guard vdd vss pb
XMP12a c vdd vdd vdd sg13_hv_pmos w=20u l=4u ng=2 m=1
XMP12b c vdd vdd vdd sg13_hv_pmos w=20u l=1u ng=4 m=1
XMN9 c c vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMN8 pb c vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMN7a d vss vss vss sg13_hv_nmos w=20u l=2u ng=2 m=1
XMN7b d vss vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMP10 d d vdd vdd sg13_hv_pmos w=20u l=1u ng=4 m=1
XMP11 pb d vdd vdd sg13_hv_pmos w=20u l=1u ng=4
+ m=1
.ends
.subckt core vdd vss pb
xboot vdd vss pb a x boot
xguard vdd vss pb guard
.ends
.subckt tail vdd vss pb out
* the two switches share their drain and inject the same way
XMA out pb vdd vdd sg13_hv_pmos w=2u l=1u
XMB n1 vss vdd vdd sg13_hv_pmos w=2u l=1u
XMC n1 vss vdd vdd sg13_hv_pmos w=2u l=1u
XMD vdd pb vss vss sg13_hv_nmos w=2u l=1u
* the same name as a core device, outside the core
XMN2 n2 pb vss vss sg13_hv_nmos w=2u l=1u
.ends
.subckt top vdd vss out
xcore vdd vss pb core
xtail vdd vss pb out tail
.ends
