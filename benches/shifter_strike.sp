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
* Every input is low for the first three strikes and high for the last three, so each latch is
* struck in both of its states.
vtrim s0 0 pwl(0 0 19u 0 19.002u {vddd})
rtrim0 s0 trim0 1k
rtrim1 s0 trim1 1k
rtrim2 s0 trim2 1k
rtrim3 s0 trim3 1k
rtrim4 s0 trim4 1k
rtrim5 s0 trim5 1k

* DEVICE UNDER TEST
xtrim vdd vddd vss x tap trim0 trim1 trim2 trim3 trim4 trim5 trim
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

* Each strike hits the junction that pulls its node away from its state: out, outb and the input
* inverter's output inb, first with the input low, then with it high. The six shifters are struck
* together, each on the same node of its own, and each is judged on its own outputs. Shifters 2, 3
* and 4 drive their complement pairs crossed, so their out is g2b, g3b and g4b.
xstrike1 vdd xtrim.g0 strike onset=10u
xstrike2 xtrim.g0b vss strike onset=13u
xstrike3 xtrim.xshift0.inb vss strike onset=16u
xstrike4 xtrim.g0 vss strike onset=22u
xstrike5 vdd xtrim.g0b strike onset=25u
xstrike6 vddd xtrim.xshift0.inb strike onset=28u
xstrike7 vdd xtrim.g1 strike onset=10u
xstrike8 xtrim.g1b vss strike onset=13u
xstrike9 xtrim.xshift1.inb vss strike onset=16u
xstrike10 xtrim.g1 vss strike onset=22u
xstrike11 vdd xtrim.g1b strike onset=25u
xstrike12 vddd xtrim.xshift1.inb strike onset=28u
xstrike13 vdd xtrim.g2b strike onset=10u
xstrike14 xtrim.g2 vss strike onset=13u
xstrike15 xtrim.xshift2.inb vss strike onset=16u
xstrike16 xtrim.g2b vss strike onset=22u
xstrike17 vdd xtrim.g2 strike onset=25u
xstrike18 vddd xtrim.xshift2.inb strike onset=28u
xstrike19 vdd xtrim.g3b strike onset=10u
xstrike20 xtrim.g3 vss strike onset=13u
xstrike21 xtrim.xshift3.inb vss strike onset=16u
xstrike22 xtrim.g3b vss strike onset=22u
xstrike23 vdd xtrim.g3 strike onset=25u
xstrike24 vddd xtrim.xshift3.inb strike onset=28u
xstrike25 vdd xtrim.g4b strike onset=10u
xstrike26 xtrim.g4 vss strike onset=13u
xstrike27 xtrim.xshift4.inb vss strike onset=16u
xstrike28 xtrim.g4b vss strike onset=22u
xstrike29 vdd xtrim.g4 strike onset=25u
xstrike30 vddd xtrim.xshift4.inb strike onset=28u
xstrike31 vdd xtrim.g5 strike onset=10u
xstrike32 xtrim.g5b vss strike onset=13u
xstrike33 xtrim.xshift5.inb vss strike onset=16u
xstrike34 xtrim.g5 vss strike onset=22u
xstrike35 vdd xtrim.g5b strike onset=25u
xstrike36 vddd xtrim.xshift5.inb strike onset=28u

.control
save vdd xtrim.g0 xtrim.g1 xtrim.g2b xtrim.g3b xtrim.g4b xtrim.g5 xtrim.g0b xtrim.g1b xtrim.g2 xtrim.g3 xtrim.g4 xtrim.g5b
set outs = ( xtrim.g0 xtrim.g1 xtrim.g2b xtrim.g3b xtrim.g4b xtrim.g5 )
set outbs = ( xtrim.g0b xtrim.g1b xtrim.g2 xtrim.g3 xtrim.g4 xtrim.g5b )
tran 1n 31u
meas tran rail find v(vdd) at=9u

* LATCH AFTER EACH STRIKE
* stuck counts latches whose out or outb is still off its level 2 us after a strike. upsets counts the
* latches that a strike moved past mid-rail, and recovery is the latest time that either is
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
  let window = (time ge onset) * (time le onset + 2.9u)
  let shifter = 1
  while shifter <= 6
    meas tran level find v($outs[$&shifter]) at=$&check
    meas tran levelb find v($outbs[$&shifter]) at=$&check
    if abs(level - want) > 0.1 * rail
      let stuck = stuck + 1
    else
      if abs(levelb - wantb) > 0.1 * rail
        let stuck = stuck + 1
      end
    end
    let away = (abs(v($outs[$&shifter]) - want) gt 0.1 * rail) + (abs(v($outbs[$&shifter]) - wantb) gt 0.1 * rail)
    let crossed = (abs(v($outs[$&shifter]) - want) gt 0.5 * rail) + (abs(v($outbs[$&shifter]) - wantb) gt 0.5 * rail)
    if vecmax(window * crossed) > 0
      let upsets = upsets + 1
    end
    let last = vecmax(window * (away gt 0) * time)
    if last - onset > recovery
      let recovery = last - onset
    end
    let shifter = shifter + 1
  end
  let strike = strike + 1
end
let recoveryns = recovery * 1e9
echo "upsets = $&upsets"
echo "recovery_ns = $&recoveryns"
echo "stuck = $&stuck"
.endc
.end
