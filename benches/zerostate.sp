zerostate: supply swept from 0 to 3.6 V with and without the start-up
.include spice/bias_core.spice
.include spice/trim.spice
.include spice/bank.spice
.include benches/column.spice

* CORE WITHOUT START-UP
.subckt bias_core_nostart vdd vss pb a ag x tap
xboot vdd vss pb a ag x tap bootstrap
xsnacc vdd vss pb snacc
.ends bias_core_nostart

* SUPPLIES
* vddd follows vdd in the sweep. There is no .nodeset, so the sweep starts from the zero state.
vsupply vdd_src 0 0
rsupply vdd_src vdd 1
elogic vddd_src 0 vdd_src 0 {vddd/vdd}
rlogic vddd_src vddd 10

* TRIM PINS AT THE RESET CODE
vcode code_low 0 0
rtrim0 code_low trim0 1k
rtrim1 code_low trim1 1k
rtrim2 code_low trim2 1k
rtrim3 code_low trim3 1k
rtrim4 code_low trim4 1k

* WITH START-UP
xcore_s vdd 0 pb_s a_s a_s x_s tap_s bias_core
vloop_s x_s xl_s 0
xtrim_s vdd vddd 0 xl_s tap_s trim0 trim1 trim2 trim3 trim4 trim
xmirror_s vdd 0 pb_s nref_s ncas_s mirror
xfilter_s 0 nref_s ncas_s ng_s nc_s filter
xbank_s 0 ng_s nc_s cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 bank
xcols_s cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 0 columns

* WITHOUT START-UP
xcore_n vdd 0 pb_n a_n a_n x_n tap_n bias_core_nostart
vloop_n x_n xl_n 0
xtrim_n vdd vddd 0 xl_n tap_n trim0 trim1 trim2 trim3 trim4 trim
xmirror_n vdd 0 pb_n nref_n ncas_n mirror
xfilter_n 0 nref_n ncas_n ng_n nc_n filter
xbank_n 0 ng_n nc_n cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 bank
xcols_n cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 0 columns

* At -40 C the nodes of the idle arm are nearly floating at low supply, and Newton wanders off.
* A 1 TOhm shunt on every node keeps it on course and adds at most 3.6 pA.
.option rshunt=1e12

.control
save v(vdd) i(vloop_s) i(vloop_n)
dc vsupply 0 3.6 0.02
let started = i(vloop_s)*1e6
let stuck = abs(i(vloop_n))*1e6
meas dc start_least min started from=3.0 to=3.6
meas dc nostart_most max stuck
echo "start_ua = $&start_least"
echo "nostart_ua = $&nostart_most"
.endc
.end
