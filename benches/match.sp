Sink matching at the operating point
.include spice/welmir.spice
.include spice/bias_core.spice
.include spice/trim.spice
.include spice/bank.spice
.include benches/column.spice

* SUPPLIES
* The part powers up from 0 V, because an operating point of some mismatch samples at slow_cold
* failed gmin and source stepping and fell back to a transient.
vsupply vdd_src 0 pwl(0 0 1u 0 6u {vdd})
rsupply vdd_src vdd 1
vlogic vddd_src 0 pwl(0 0 1u 0 6u {vddd})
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

.control
save i(v.xcols.vm0) i(v.xcols.vm1) i(v.xcols.vm2) i(v.xcols.vm3) i(v.xcols.vm4) i(v.xcols.vm5) i(v.xcols.vm6) i(v.xcols.vm7)
tran 20n 50u 0 20n
let k = 0
let others = 0
while k < 8
  meas tran sink avg i(v.xcols.vm$&k) from=45u to=50u
  if k = 0
    let sink0 = sink
  else
    let others = others + sink/7
  end
  let k = k + 1
end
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
