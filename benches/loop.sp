loop: bootstrap loop gain by Tian's probe between a and ag, at codes 0, 16 and 31
.include spice/bias_core.spice
.include spice/trim.spice
.include spice/bank.spice
.include benches/column.spice

* ONE CIRCUIT WITH THE LOOP OPENED AT MN2'S GATE
* Each code gets its own copy with its own supplies, so that one operating point serves all three
* and no code is reached by a fresh operating point from another.
.subckt opened vdd vddd vss trim0 trim1 trim2 trim3 trim4 col0 col1 col2 col3 col4 col5 col6 col7
xcore vdd vss pb a ag x tap bias_core
vloop x xl 0
xtrim vdd vddd vss xl tap trim0 trim1 trim2 trim3 trim4 trim
xmirror vdd vss pb nref ncas mirror
xfilter vss nref ncas ng nc filter
xbank vss ng nc col0 col1 col2 col3 col4 col5 col6 col7 bank
vprobe a ag dc 0 ac 1
iprobe vss ag dc 0 ac 0
.ends opened

* CODE 0: trim4 high, the rest low
vsupply0 vdd_src0 0 {vdd}
rsupply0 vdd_src0 vdd0 1
vlogic0 vddd_src0 0 {vddd}
rlogic0 vddd_src0 vddd0 10
vlow0 low0 0 0
vhigh0 high0 0 {vddd}
rpin00 low0 p00 1k
rpin01 low0 p01 1k
rpin02 low0 p02 1k
rpin03 low0 p03 1k
rpin04 high0 p04 1k
xcode0 vdd0 vddd0 0 p00 p01 p02 p03 p04 c00 c01 c02 c03 c04 c05 c06 c07 opened
xcols0 c00 c01 c02 c03 c04 c05 c06 c07 0 columns

* CODE 16: every pin low, the reset code
vsupply16 vdd_src16 0 {vdd}
rsupply16 vdd_src16 vdd16 1
vlogic16 vddd_src16 0 {vddd}
rlogic16 vddd_src16 vddd16 10
vlow16 low16 0 0
rpin160 low16 p160 1k
rpin161 low16 p161 1k
rpin162 low16 p162 1k
rpin163 low16 p163 1k
rpin164 low16 p164 1k
xcode16 vdd16 vddd16 0 p160 p161 p162 p163 p164 c160 c161 c162 c163 c164 c165 c166 c167 opened
xcols16 c160 c161 c162 c163 c164 c165 c166 c167 0 columns

* CODE 31: trim4 low, the rest high
vsupply31 vdd_src31 0 {vdd}
rsupply31 vdd_src31 vdd31 1
vlogic31 vddd_src31 0 {vddd}
rlogic31 vddd_src31 vddd31 10
vlow31 low31 0 0
vhigh31 high31 0 {vddd}
rpin310 high31 p310 1k
rpin311 high31 p311 1k
rpin312 high31 p312 1k
rpin313 high31 p313 1k
rpin314 low31 p314 1k
xcode31 vdd31 vddd31 0 p310 p311 p312 p313 p314 c310 c311 c312 c313 c314 c315 c316 c317 opened
xcols31 c310 c311 c312 c313 c314 c315 c316 c317 0 columns

.nodeset v(xcode0.pb)={vdd-0.9} v(xcode16.pb)={vdd-0.95} v(xcode31.pb)={vdd-1.05}

* Return ratios: Tv from the voltage run, Ti from the current run, T = (Tv Ti - 1)/(Tv + Ti + 2).
.control
op
let core0_ua = i(v.xcode0.vloop)*1e6
let core16_ua = i(v.xcode16.vloop)*1e6
let core31_ua = i(v.xcode31.vloop)*1e6
echo "core_code0_ua = $&core0_ua"
echo "core_code16_ua = $&core16_ua"
echo "core_code31_ua = $&core31_ua"
* Source-drain voltage of MP3, which runs short at the top codes because a sits above x.
let headroom0 = v(vdd0) - v(xcode0.a)
let headroom16 = v(vdd16) - v(xcode16.a)
let headroom31 = v(vdd31) - v(xcode31.a)
echo "mp3_vsd_code0_v = $&headroom0"
echo "mp3_vsd_code16_v = $&headroom16"
echo "mp3_vsd_code31_v = $&headroom31"
if core0_ua < 1 | core16_ua < 1 | core31_ua < 1
  echo "core current below 1 uA: a loop sits in its zero state"
  quit 1
end
* The filter's resistors carry no DC current, so a drop across them is an unsettled operating point.
let drop = max(abs(v(xcode16.nref) - v(xcode16.ng)), abs(v(xcode16.ncas) - v(xcode16.nc)))
let drop_uv = drop*1e6
echo "filter_drop_uv = $&drop_uv"
if drop > 1e-4
  echo "the filter carries a DC drop: the operating point is not settled"
  quit 1
end
ac dec 40 1 1g
let tv0 = -v(xcode0.a)/v(xcode0.ag)
let tv16 = -v(xcode16.a)/v(xcode16.ag)
let tv31 = -v(xcode31.a)/v(xcode31.ag)
alter @v.xcode0.vprobe[acmag] = 0
alter @v.xcode16.vprobe[acmag] = 0
alter @v.xcode31.vprobe[acmag] = 0
alter @i.xcode0.iprobe[acmag] = 1
alter @i.xcode16.iprobe[acmag] = 1
alter @i.xcode31.iprobe[acmag] = 1
ac dec 40 1 1g
let ti0 = -i(v.xcode0.vprobe)/(1 + i(v.xcode0.vprobe))
let ti16 = -i(v.xcode16.vprobe)/(1 + i(v.xcode16.vprobe))
let ti31 = -i(v.xcode31.vprobe)/(1 + i(v.xcode31.vprobe))
let gain0 = (ac1.tv0*ti0 - 1)/(ac1.tv0 + ti0 + 2)
let gain16 = (ac1.tv16*ti16 - 1)/(ac1.tv16 + ti16 + 2)
let gain31 = (ac1.tv31*ti31 - 1)/(ac1.tv31 + ti31 + 2)
let db0 = db(gain0)
let db16 = db(gain16)
let db31 = db(gain31)
let ph0 = cph(gain0)*180/pi
let ph16 = cph(gain16)*180/pi
let ph31 = cph(gain31)*180/pi
set wr_singlescale
set wr_vecnames
wrdata loop.txt db0 ph0 db16 ph16 db31 ph31
meas ac dc_gain0 find db0 at=1
meas ac dc_gain16 find db16 at=1
meas ac dc_gain31 find db31 at=1
meas ac unity0 when db0=0 fall=1
meas ac unity16 when db16=0 fall=1
meas ac unity31 when db31=0 fall=1
meas ac phase0 find ph0 at=unity0
meas ac phase16 find ph16 at=unity16
meas ac phase31 find ph31 at=unity31
let pm0 = 180 + phase0
let pm16 = 180 + phase16
let pm31 = 180 + phase31
let ugf0 = unity0/1e3
let ugf16 = unity16/1e3
let ugf31 = unity31/1e3
echo "dc_gain_code0_db = $&dc_gain0"
echo "dc_gain_code16_db = $&dc_gain16"
echo "dc_gain_code31_db = $&dc_gain31"
echo "ugf_code0_khz = $&ugf0"
echo "ugf_code16_khz = $&ugf16"
echo "ugf_code31_khz = $&ugf31"
echo "pm_code0_deg = $&pm0"
echo "pm_code16_deg = $&pm16"
echo "pm_code31_deg = $&pm31"
echo "pm_deg = $&pm0"
echo "pm_deg = $&pm16"
echo "pm_deg = $&pm31"
.endc
.end
