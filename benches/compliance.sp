Sink compliance over the column swing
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

* The operating point can fall into the zero-current state, so pb is seeded.
.nodeset v(xdut.pb)={vdd-0.95}

.control
* All columns swing together from the far end of their lines. Point 100 is the 1.5 V value.
dc v.xcols.vcolumn 0.5 2.8 0.01
* The filter's resistors carry no DC current, so a drop across them is an unsettled operating point.
let drop_uv = vecmax(abs(v(xdut.nref) - v(xdut.ng)) + abs(v(xdut.ncas) - v(xdut.nc)))*1e6
echo "filter_drop_uv = $&drop_uv"
if drop_uv > 100
  echo "the filter carries a DC drop: the operating point is not settled"
  quit 1
end
let k = 0
while k < 8
  let sink = i(v.xcols.vm$&k)
  let nominal_ua = sink[100]*1e6

  * a sink below 1 uA means a core in its zero state
  if nominal_ua < 1
    echo "dev_pct = 999"
  else
    let deviation = vecmax(abs(sink/sink[100] - 1))*100
    echo "dev_pct = $&deviation"
  end
  let k = k + 1
end
.endc
.end
