Filter time constant with the bank load
.include spice/welmir.spice
.include spice/bias_core.spice
.include spice/trim.spice
.include spice/bank.spice
.include benches/column.spice

* SUPPLIES
vsupply vdd_src 0 {vdd}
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
xcols col0 col1 col2 col3 col4 col5 col6 col7 0 columns

* AC INJECTION
* A small AC current enters nref and ncas through kit capacitors, so the operating point is untouched.
* tau is 1/(2 pi f3dB) of v(ng)/v(nref), the filter's own transfer with the eight sink gates on ng.
vinjection injection 0 dc 0 ac 1
rinjection injection coupling 100k
xinjection coupling xdut.nref cap_cmim w=10u l=10u
vcascode_injection cascode_injection 0 dc 0 ac 1
rcascode_injection cascode_injection cascode_coupling 100k
xcascode_injection cascode_coupling xdut.ncas cap_cmim w=10u l=10u

* The operating point can fall into the zero-current state, so pb is seeded.
.nodeset v(xdut.pb)={vdd-0.95}

.control
op
* The filter's resistors carry no DC current, so a drop across them is an unsettled operating point.
let drop_uv = vecmax(abs(v(xdut.nref) - v(xdut.ng)) + abs(v(xdut.ncas) - v(xdut.nc)))*1e6
echo "filter_drop_uv = $&drop_uv"
if drop_uv > 100
  echo "the filter carries a DC drop: the operating point is not settled"
  quit 1
end
let mean_ua = (i(v.xcols.vm0) + i(v.xcols.vm1) + i(v.xcols.vm2) + i(v.xcols.vm3) + i(v.xcols.vm4) + i(v.xcols.vm5) + i(v.xcols.vm6) + i(v.xcols.vm7))/8*1e6
echo "sink_ua = $&mean_ua"

* The sinks carry the core current 1:1, so their mean below 1 uA is a core in its zero state.
if mean_ua < 1
  echo "tau_us = 999"
else
  ac dec 100 1k 10meg
  let gate_gain = mag(v(xdut.ng)/v(xdut.nref))
  let cascode_gain = mag(v(xdut.nc)/v(xdut.ncas))
  meas ac gate_corner_hz when gate_gain=0.70710678 fall=1
  meas ac cascode_corner_hz when cascode_gain=0.70710678 fall=1
  let tau = 1e6/(2*pi*gate_corner_hz)
  let cascode_tau = 1e6/(2*pi*cascode_corner_hz)
  echo "tau_us = $&tau"
  echo "cascode_tau_us = $&cascode_tau"
end
.endc
.end
