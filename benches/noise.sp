noise: output noise of one sink from 1 Hz to 100 kHz
.include spice/welmir.spice
.include spice/bias_core.spice
.include spice/trim.spice
.include spice/bank.spice
.include benches/column.spice

* SUPPLIES
vsupply vdd_src 0 dc {vdd} ac 1
rsupply vdd_src vdd 1
vlogic vddd_src 0 {vddd}
rlogic vddd_src vddd 10

* TRIM PINS AT THE RESET CODE
vcode code_low 0 0
rtrim0 code_low trim0 1k
rtrim1 code_low trim1 1k
rtrim2 code_low trim2 1k
rtrim3 code_low trim3 1k
rtrim4 code_low trim4 1k
rtrim5 code_low trim5 1k

xdut vdd vddd 0 trim0 trim1 trim2 trim3 trim4 trim5 col0 col1 col2 col3 col4 col5 col6 col7 welmir

* COLUMN LINES, SINK 0 SENSED
* hsense turns the current of sink 0 into a noiseless voltage for .noise.
vcolumn column_src 0 1.5
rcolumn column_src far 10
vsense line0 col0 0
hsense sensed 0 vsense 1
xline0 line0 far 0 column
xline1 col1 far 0 column
xline2 col2 far 0 column
xline3 col3 far 0 column
xline4 col4 far 0 column
xline5 col5 far 0 column
xline6 col6 far 0 column
xline7 col7 far 0 column
.nodeset v(xdut.pb)={vdd-1.05}

* RESISTOR NOISE CHECK
* A kit rppd carrying DC current must show its thermal noise, 4kT/R, in .noise.
vres res_src 0 dc 1 ac 1
vres_sense res_src res_top 0
xrcheck res_top 0 0 rppd w=1u l=37.5u
hres res_out 0 vres_sense 1

.control
op
let sink_ua = i(vsense)*1e6
echo "sink_ua = $&sink_ua"
if sink_ua < 1
  echo "sink current below 1 uA: the core sits in its zero state"
  quit 1
end
* The filter's resistors carry no DC current, so a drop across them is an unsettled operating point.
let drop_uv = vecmax(abs(v(xdut.nref) - v(xdut.ng)) + abs(v(xdut.ncas) - v(xdut.nc)))*1e6
echo "filter_drop_uv = $&drop_uv"
if drop_uv > 100
  echo "the filter carries a DC drop: the operating point is not settled"
  quit 1
end
noise v(sensed) vsupply dec 20 1 100k
setplot noise2
let rms = onoise_total/abs(op1.i(vsense))*100
echo "rms_pct = $&rms"
noise v(res_out) vres dec 1 100k 1meg
setplot noise3
let resistance = 1/abs(op1.i(vres_sense))
let res_density = onoise_spectrum[length(onoise_spectrum)-1]
let ideal = sqrt(4*1.380649e-23*(273.15+27)/resistance)
let ratio = res_density/ideal
echo "rppd_noise_ratio = $&ratio"
.endc
.end
