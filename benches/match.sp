Sink matching at the operating point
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

xdut vdd vddd 0 trim0 trim1 trim2 trim3 trim4 col0 col1 col2 col3 col4 col5 col6 col7 welmir
xcols col0 col1 col2 col3 col4 col5 col6 col7 0 columns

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
let sink0 = i(v.xcols.vm0)
let others = (i(v.xcols.vm1) + i(v.xcols.vm2) + i(v.xcols.vm3) + i(v.xcols.vm4) + i(v.xcols.vm5) + i(v.xcols.vm6) + i(v.xcols.vm7))/7
let mean_ua = (sink0 + 7*others)/8*1e6
echo "sink_ua = $&mean_ua"

* The sinks carry the core current 1:1, so their mean below 1 uA is a core in its zero state.
if mean_ua < 1
  echo "dev_pct = 999"
else
  let deviation = (sink0/others - 1)*100
  echo "dev_pct = $&deviation"
end
.endc
.end
