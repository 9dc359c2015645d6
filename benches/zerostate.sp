zerostate: supply swept from 0 to 3.6 V with and without the start-up
.include spice/bias_core.spice
.include spice/trim.spice
.include spice/bank.spice
.include benches/column.spice

* SUPPLIES
* Each arm has its own supply and is swept alone, with the other arm unpowered, so that one
* arm's Newton steps never disturb the other's branch. vddd follows vdd.
vsupply_s vdd_src_s 0 0
rsupply_s vdd_src_s vdd_s 1
elogic_s vddd_src_s 0 vdd_src_s 0 {vddd/vdd}
rlogic_s vddd_src_s vddd_s 10
vsupply_n vdd_src_n 0 0
rsupply_n vdd_src_n vdd_n 1
elogic_n vddd_src_n 0 vdd_src_n 0 {vddd/vdd}
rlogic_n vddd_src_n vddd_n 10

* TRIM PINS AT THE RESET CODE
vcode code_low 0 0
rtrim0 code_low trim0 1k
rtrim1 code_low trim1 1k
rtrim2 code_low trim2 1k
rtrim3 code_low trim3 1k
rtrim4 code_low trim4 1k

* WITH START-UP
xcore_s vdd_s 0 pb_s a_s a_s x_s tap_s bias_core
vloop_s x_s xl_s 0
xtrim_s vdd_s vddd_s 0 xl_s tap_s trim0 trim1 trim2 trim3 trim4 trim
xmirror_s vdd_s 0 pb_s nref_s ncas_s mirror
xfilter_s 0 nref_s ncas_s ng_s nc_s filter
xbank_s 0 ng_s nc_s cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 bank
xcols_s cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 0 columns

* WITHOUT START-UP
xcore_n vdd_n 0 pb_n a_n a_n x_n tap_n bias_core
vloop_n x_n xl_n 0
xtrim_n vdd_n vddd_n 0 xl_n tap_n trim0 trim1 trim2 trim3 trim4 trim
xmirror_n vdd_n 0 pb_n nref_n ncas_n mirror
xfilter_n 0 nref_n ncas_n ng_n nc_n filter
xbank_n 0 ng_n nc_n cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 bank
xcols_n cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 0 columns
* The start-up is held off through its own gate node, so that both arms are the same netlist.
vdisable xcore_n.xstart.s vdd_n 0

* At -40 C the nodes of an idle arm are nearly floating at low supply, and Newton wanders off.
* A 1 TOhm shunt on every node keeps it on course and adds at most 3.6 pA.
* A step that misses its iteration limit restarts from gmin stepping, which can land on the
* conducting branch although the zero state is a stable solution there. 200 iterations let every
* step converge from the one before.
.option rshunt=1e12 itl2=200

.control
save i(vloop_s) i(vloop_n)
dc vsupply_n 0 3.6 0.02
let stuck = abs(i(vloop_n))*1e6
meas dc nostart_most max stuck
echo "nostart_ua = $&nostart_most"
* Steps of 10 mV: at cold_high a 20 mV step of this arm failed every stepping method and fell
* back to a transient.
dc vsupply_s 0 3.6 0.01
let started = i(vloop_s)*1e6
meas dc start_least min started from=3.0 to=3.6
echo "start_ua = $&start_least"
.endc
.end
