** three pieces of the generated ladder, with its switch tree left out
.subckt ladder x tap vss g0 g0b g1 g1b g2 g2b g3 g3b g4 g4b
XRH0 x mid0 vss rhigh w=6u l=3.73u m=1 b=0
XRP0 mid0 tap1 vss rppd w=2u l=8.085u m=1 b=0
C1 mid0 vss 1f m=1
XRH1 tap1 mid1 vss rhigh w=6u l=3.655u m=1 b=0
XRP1 mid1 tap2 vss rppd w=2u l=7.92u m=1 b=0
XRH2 tap2 mid2 vss rhigh w=6u l=3.58u m=1 b=0
XRP2 mid2 tap vss rppd w=2u l=7.755u m=1 b=0
XMS0 tap1 g0b tap vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends
