main: whole circuit from power-up at the reset code
.include spice/welmir.spice
.include spice/bias_core.spice
.include spice/trim.spice
.include spice/bank.spice
.include benches/column.spice

* SUPPLIES
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vlogic vddd_src 0 pwl(0 0 10u {vddd})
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
tran 20n 100u
let k = 0
while k < 8
  meas tran sink avg i(v.xcols.vm$&k) from=90u to=100u
  let err = (sink/10u - 1)*100
  let microamps = sink*1e6
  echo "ua_sink$&k = $&microamps"
  echo "err_pct = $&err"
  let k = k + 1
end
.endc
.end
