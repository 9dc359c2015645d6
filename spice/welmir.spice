* welmir: trimmed 10 uA reference and eight cascoded column sinks
* trim2, trim3 and trim4 are active low, so that the reset code and the unpowered state of the
* shifters are both code 28
.subckt welmir vdd vddd vss trim0 trim1 trim2 trim3 trim4 trim5 col0 col1 col2 col3 col4 col5 col6 col7
xcore vdd vss pb a a x tap bias_core
xtrim vdd vddd vss x tap trim0 trim1 trim2 trim3 trim4 trim5 trim
xmirror vdd vss pb nref ncas mirror
xfilter vss nref ncas ng nc filter
xbank vss ng nc col0 col1 col2 col3 col4 col5 col6 col7 bank
.ends welmir
