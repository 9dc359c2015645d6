snacc: pb after a strike on each drawn pair on pb, in both orders, and on each unfaced drain, with the cancellation working and disabled
.include spice/bias_core.spice
.include spice/trim.spice
.include spice/bank.spice
.include benches/column.spice

* STRIKE PULSE
* Double exponential (rise 10 ps, fall 200 ps) in mA for a charge of 1 pC. The corners are scaled so
* that their trapezoidal integral, which ngspice follows between PWL corners, is exactly 1 pC.
.subckt pulse out params: onset=0
vshape out 0 pwl(0 0 1p 0.464475 1.434p 0.651398 2.057p 0.904927 2.95p 1.24048 4.231p 1.66915
+ 6.068p 2.18926 8.703p 2.77418 12.48p 3.36077 17.9p 3.84996 25.67p 4.13505 36.82p 4.15504
+ 52.81p 3.92927 75.74p 3.52435 108.6p 2.9921 155.8p 2.36356 223.4p 1.68528 320.5p 1.03752
+ 459.6p 0.517415 659.2p 0.19076 945.4p 0.0456005 1356p 0.00585581 1945p 0.000308434
+ 2789p 4.52519e-06 4000p 0) td={onset}
.ends pulse

* SUPPLIES
* Each copy has its own supply, so that a strike on one does not reach the other through the
* source resistance.
vsupply vdd_src 0 pwl(0 0 1u 0 6u {vdd})
rsupply vdd_src vdd 1
vsupply_off off_src 0 pwl(0 0 1u 0 6u {vdd})
rsupply_off off_src vdd_off 1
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

* HARDENED COPY
* welmir's blocks stand in the deck itself, so that the core is an instance at the top and its
* inner nets keep their names once it is extracted.
xcore vdd 0 pb a a x tap bias_core
xtrim vdd vddd 0 x tap trim0 trim1 trim2 trim3 trim4 trim5 trim
xmirror vdd 0 pb nref ncas mirror
xfilter 0 nref ncas ng nc filter
xbank 0 ng nc col0 col1 col2 col3 col4 col5 col6 col7 bank
xcols col0 col1 col2 col3 col4 col5 col6 col7 0 columns

* SAME NETLIST WITH THE CANCELLATION DISABLED
* c is held at vss and d at vdd, so that both return mirrors stay off and the partners' charge
* goes to the supplies.
xcore_off vdd_off 0 pb_off a_off a_off x_off tap_off bias_core
xtrim_off vdd_off vddd 0 x_off tap_off trim0 trim1 trim2 trim3 trim4 trim5 trim
xmirror_off vdd_off 0 pb_off nref_off ncas_off mirror
xfilter_off 0 nref_off ncas_off ng_off nc_off filter
xbank_off 0 ng_off nc_off off0 off1 off2 off3 off4 off5 off6 off7 bank
xcols_off off0 off1 off2 off3 off4 off5 off6 off7 0 columns
vdisable_c xcore_off.xsnacc.c 0 0
vdisable_d xcore_off.xsnacc.d vdd_off 0

* STRIKES
* One strike every 4 us from 30 us, each on both copies at once, in the junction's own sense: an
* NMOS drain loses its charge to vss, a PMOS drain gains it from its well. The plan comes from the
* drain measure of the drawn core. Each drawn pair on pb is struck with share on the drain on pb and
* the rest on its partner net (order core), then the other way round (order partner), and each
* unfaced length takes the whole charge on its own net (order whole). The table of strikes goes to
* strikes.txt for the measures: pair, order, charge in pC, onset in s.
.param first=30u spacing=4u share=0.7 small=0.21 large=0.41
.csparam first = {first}
.csparam spacing = {spacing}
.csparam small = {small}
.csparam large = {large}
.include build/benches/snacc_strikes.sp
.end
