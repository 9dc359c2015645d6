iq: quiescent current of both supplies from a settled transient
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

* The sink currents flow from the column supply, so they are not in either supply current.
.control
save i(vsupply) i(vlogic)
tran 20n 100u
meas tran analog avg i(vsupply) from=90u to=100u
meas tran logic avg i(vlogic) from=90u to=100u
let total = -(analog + logic)*1e6
let analog_ua = -analog*1e6
let logic_ua = -logic*1e6
echo "vdd_ua = $&analog_ua"
echo "vddd_ua = $&logic_ua"
echo "iq_ua = $&total"
.endc
.end
