ramp1m: settling after a 1 ms supply ramp
.include spice/welmir.spice
.include spice/bias_core.spice
.include spice/trim.spice
.include spice/bank.spice
.include benches/column.spice

* SUPPLIES
vsupply vdd_src 0 pwl(0 0 10u 0 1010u {vdd})
rsupply vdd_src vdd 1
vlogic vddd_src 0 pwl(0 0 10u 0 1010u {vddd})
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

* TIME ORIGIN
* Where the programmed ramp reaches 3.0 V, so that it exists at slow_cold too. The source only
* carries the number into the control block.
vorigin origin 0 {10u + 1m*3.0/vdd}

* SETTLED SUPPLIES
* The full supplies, carried into the control block for the settled power-up
vfull full 0 {vdd}
vfull_logic full_logic 0 {vddd}

.control
save v(full) v(full_logic) v(origin) i(v.xcols.vm0) i(v.xcols.vm1) i(v.xcols.vm2) i(v.xcols.vm3) i(v.xcols.vm4) i(v.xcols.vm5) i(v.xcols.vm6) i(v.xcols.vm7)
* The step is held to 0.2 us, because at -40 C with both thresholds 0.2 V higher the default step
* stalled ('timestep too small') near 1.2 V of the ramp.
tran 100n 1110u 0 200n
let origin = v(origin)[0]
echo "$&origin" > origin.txt
set wr_singlescale
set wr_vecnames
wrdata ramp1m.txt i(v.xcols.vm0) i(v.xcols.vm1) i(v.xcols.vm2) i(v.xcols.vm3) i(v.xcols.vm4) i(v.xcols.vm5) i(v.xcols.vm6) i(v.xcols.vm7)

* SETTLED POWER-UP
* The main bench's power-up at the same supply and code, in the same deck, so that a ramp that ends
* in another state than a plain power-up is seen in its final mean
let full = v(full)[0]
let logic = v(full_logic)[0]
alter @vsupply[pwl] = [ 0 0 10u $&full ]
alter @vlogic[pwl] = [ 0 0 10u $&logic ]
tran 20n 100u
wrdata settled.txt i(v.xcols.vm0) i(v.xcols.vm1) i(v.xcols.vm2) i(v.xcols.vm3) i(v.xcols.vm4) i(v.xcols.vm5) i(v.xcols.vm6) i(v.xcols.vm7)
.endc
.end
