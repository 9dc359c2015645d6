coreloop: loop gain of the drawn bias_core by Tian's probe between a and ag
.include spice/bias_core.spice
.include spice/trim.spice
.include build/netlist/ladder.spice
.include build/netlist/level_shifter.spice
.include build/netlist/mirror.spice
.include build/netlist/filter.spice
.include build/netlist/sink.spice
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

* CORE OPENED AT MN2'S GATE, WITH THE MIRROR AND ITS LOAD
xcore vdd 0 pb a ag x tap bias_core
vloop x xl 0
xtrim vdd vddd 0 xl tap trim0 trim1 trim2 trim3 trim4 trim5 trim
xmirror vdd 0 pb nref ncas mirror
xfilter 0 nref ncas ng nc filter
xbank 0 ng nc col0 col1 col2 col3 col4 col5 col6 col7 bank
xcols col0 col1 col2 col3 col4 col5 col6 col7 0 columns

* TIAN PROBE
* a drives ag through vprobe; iprobe injects at ag in the second run.
vprobe a ag dc 0 ac 1
iprobe 0 ag dc 0 ac 0
.nodeset v(pb)={vdd-1.05}

* Return ratios: Tv from the voltage run, Ti from the current run, T = (Tv Ti - 1)/(Tv + Ti + 2).
.control
op
let core_ua = i(vloop)*1e6
echo "core_ua = $&core_ua"
if core_ua < 1
  echo "core current below 1 uA: the loop sits in its zero state"
  quit 1
end
ac dec 40 1 1g
let tv = -v(a)/v(ag)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let ti = -i(vprobe)/(1 + i(vprobe))
let gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(gain)
let phase_deg = cph(gain)*180/pi
meas ac dc_gain_db find gain_db at=1
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=unity_hz
let pm = 180 + phase_unity
let ugf_khz = unity_hz/1e3
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm"
.endc
.end
