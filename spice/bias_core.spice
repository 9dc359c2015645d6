* bias_core: bootstrap reference with its SNACC devices and start-up
* ag is kept apart from a so that the loop can be opened between them
.subckt bias_core vdd vss pb a ag x tap
xboot vdd vss pb a ag x tap bootstrap
xsnacc vdd vss pb tap snacc
xstart vdd vss pb a startup
.ends bias_core
