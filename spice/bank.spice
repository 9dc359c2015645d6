* Sinks are repeated instances because ngspice can silently drop m= on a subcircuit.
.subckt bank vss ng nc col0 col1 col2 col3 col4 col5 col6 col7
xsink0 vss ng nc col0 sink
xsink1 vss ng nc col1 sink
xsink2 vss ng nc col2 sink
xsink3 vss ng nc col3 sink
xsink4 vss ng nc col4 sink
xsink5 vss ng nc col5 sink
xsink6 vss ng nc col6 sink
xsink7 vss ng nc col7 sink
.ends bank
