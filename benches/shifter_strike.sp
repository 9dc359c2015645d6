level shifter latches return to their input's state after a strike
.include spice/bias_core.spice
.include spice/trim.spice

* SUPPLIES
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 10
vlogic logic 0 pwl(0 0 5u 0 6u {vddd})
rlogic logic vddd 10
vground vss 0 0

* TRIM INPUTS
* Shifter 0 drives the most switch gates of the tree, so its outputs are the slowest to restore.
* Its input is low for the first three strikes and high for the last three.
vtrim0 s0 0 pwl(0 0 19u 0 19.002u {vddd})
rtrim0 s0 trim0 1k
vcode code_low 0 0
rtrim1 code_low trim1 1k
rtrim2 code_low trim2 1k
rtrim3 code_low trim3 1k
rtrim4 code_low trim4 1k

* DEVICE UNDER TEST
xtrim vdd vddd vss x tap trim0 trim1 trim2 trim3 trim4 trim
xcore vdd vss pb a a x tap bias_core

* STRIKES
* 0.41 pC, double exponential with a 10 ps rise and a 200 ps fall, as PWL corners whose trapezoidal
* integral is the charge. The current flows out of from and into to, so an n+ drain strike runs from
* its node to vss and a p+ drain strike from its well into its node.
.subckt strike from to onset=0
istrike from to pwl({onset} 0m {onset+1p} 0.191961m {onset+1.331p} 0.251188m
+ {onset+1.772p} 0.326876m {onset+2.358p} 0.422291m {onset+3.139p} 0.540402m
+ {onset+4.179p} 0.683072m {onset+5.562p} 0.849812m {onset+7.404p} 1.03614m {onset+9.855p} 1.23187m
+ {onset+13.12p} 1.42029m {onset+17.46p} 1.57945m {onset+23.24p} 1.6869m {onset+30.94p} 1.72718m
+ {onset+41.18p} 1.69797m {onset+54.82p} 1.60956m {onset+72.97p} 1.47657m {onset+97.13p} 1.30971m
+ {onset+129.3p} 1.11528m {onset+172.1p} 0.900396m {onset+229.1p} 0.677183m {onset+304.9p} 0.46346m
+ {onset+405.9p} 0.279762m {onset+540.3p} 0.142884m {onset+719.1p} 0.0584199m
+ {onset+957.2p} 0.0177637m {onset+1274p} 0.00364186m {onset+1696p} 0.000441823m
+ {onset+2258p} 2.66604e-05m {onset+3005p} 6.34972e-07m {onset+4000p} 0m)
.ends strike

* Each strike hits the junction that pulls its node away from its state: out (g0), outb (g0b) and
* the input inverter's output inb, first with the input low, then with it high.
xstrike1 vdd xtrim.g0 strike onset=10u
xstrike2 xtrim.g0b vss strike onset=13u
xstrike3 xtrim.xshift0.inb vss strike onset=16u
xstrike4 xtrim.g0 vss strike onset=22u
xstrike5 vdd xtrim.g0b strike onset=25u
xstrike6 vddd xtrim.xshift0.inb strike onset=28u

.control
save vdd xtrim.g0 xtrim.g0b
tran 1n 31u
meas tran rail find v(vdd) at=9u

* LATCH AFTER EACH STRIKE
* stuck counts strikes after which out or outb is still off its level 2 us later. upsets counts the
* strikes that moved either output past mid-rail, and recovery is the latest time that either is
* off its level by more than 10% of the rail within 2.9 us of a strike.
compose onsets values 10u 13u 16u 22u 25u 28u
compose inputs values 0 0 0 1 1 1
let stuck = 0
let upsets = 0
let recovery = 0
let strike = 0
while strike < 6
  let onset = onsets[strike]
  let check = onset + 2u
  let want = inputs[strike] * rail
  let wantb = rail - want
  meas tran level find v(xtrim.g0) at=$&check
  meas tran levelb find v(xtrim.g0b) at=$&check
  if abs(level - want) > 0.1 * rail
    let stuck = stuck + 1
  else
    if abs(levelb - wantb) > 0.1 * rail
      let stuck = stuck + 1
    end
  end
  let window = (time ge onset) * (time le onset + 2.9u)
  let away = (abs(v(xtrim.g0) - want) gt 0.1 * rail) + (abs(v(xtrim.g0b) - wantb) gt 0.1 * rail)
  let crossed = (abs(v(xtrim.g0) - want) gt 0.5 * rail) + (abs(v(xtrim.g0b) - wantb) gt 0.5 * rail)
  if vecmax(window * crossed) > 0
    let upsets = upsets + 1
  end
  let last = vecmax(window * (away gt 0) * time)
  if last - onset > recovery
    let recovery = last - onset
  end
  let strike = strike + 1
end
let recoveryns = recovery * 1e9
echo "upsets = $&upsets"
echo "recovery_ns = $&recoveryns"
echo "stuck = $&stuck"
.endc
.end
