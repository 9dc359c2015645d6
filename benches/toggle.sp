trim level shifters toggled both ways after power-up without vddd
.include spice/bias_core.spice
.include spice/trim.spice
.param ramp=5u

* SUPPLIES
* vdd comes up first with vddd held at 0, so the shifters must find code 28 on their own
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10
vlogic logic 0 pwl(0 0 {ramp+4u} 0 {ramp+5u} {vddd})
rlogic logic vddd 10
vground vss 0 0

* TRIM INPUTS
* code 28 (every pin low), then pins 0, 1, 4 and 5 high (code 47), then pins 2 and 3 high alone
* (code 16), then code 28 again
vtrim0 s0 0 pwl(0 0 {ramp+8u} 0 {ramp+8.002u} {vddd} {ramp+10u} {vddd} {ramp+10.002u} 0)
vtrim1 s1 0 pwl(0 0 {ramp+8u} 0 {ramp+8.002u} {vddd} {ramp+10u} {vddd} {ramp+10.002u} 0)
vtrim2 s2 0 pwl(0 0 {ramp+10u} 0 {ramp+10.002u} {vddd} {ramp+12u} {vddd} {ramp+12.002u} 0)
vtrim3 s3 0 pwl(0 0 {ramp+10u} 0 {ramp+10.002u} {vddd} {ramp+12u} {vddd} {ramp+12.002u} 0)
vtrim4 s4 0 pwl(0 0 {ramp+8u} 0 {ramp+8.002u} {vddd} {ramp+10u} {vddd} {ramp+10.002u} 0)
vtrim5 s5 0 pwl(0 0 {ramp+8u} 0 {ramp+8.002u} {vddd} {ramp+10u} {vddd} {ramp+10.002u} 0)
rtrim0 s0 trim0 1k
rtrim1 s1 trim1 1k
rtrim2 s2 trim2 1k
rtrim3 s3 trim3 1k
rtrim4 s4 trim4 1k
rtrim5 s5 trim5 1k

* DEVICE UNDER TEST
xtrim vdd vddd vss x tap trim0 trim1 trim2 trim3 trim4 trim5 trim

* CORE
* The real core runs the ladder, so the tree's nodes sit where they do in the product.
xcore vdd vss pb a a x tap bias_core

.control
set outs = ( xtrim.g0 xtrim.g1 xtrim.g2b xtrim.g3b xtrim.g4b xtrim.g5 )
set outbs = ( xtrim.g0b xtrim.g1b xtrim.g2 xtrim.g3 xtrim.g4 xtrim.g5b )
set pins = ( trim0 trim1 trim2 trim3 trim4 trim5 )
save vdd vddd trim0 trim1 trim2 trim3 trim4 trim5 xtrim.g0 xtrim.g0b xtrim.g1 xtrim.g1b xtrim.g2 xtrim.g2b xtrim.g3 xtrim.g3b xtrim.g4 xtrim.g4b xtrim.g5 xtrim.g5b

* POWER-UP, 5 US RAMP, THEN TOGGLES
tran 1n 18u
meas tran rail find v(vdd) at=12u
meas tran logic find v(vddd) at=12u
let high = rail / 2
let half = logic / 2
* a find that fails leaves level at mid-rail, which fails either check

* expected shifter inputs at each check: after the vdd ramp, after vddd, code 47, code 16, code 28
compose times values 8u 12u 14u 16u 18u
compose states values 0 0 1 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 1 0 0 0 1 0 0 0 0 1 0 0
let fastfail = 0
let bit = 1
while bit <= 6
  let check = 0
  while check < 5
    let when = times[check] - 0.01u
    let expected = states[5 * bit - 5 + check]
    let level = 0.5 * rail
    meas tran level find v($outs[$&bit]) at=$&when
    if expected > 0.5
      if level < 0.9 * rail
        let fastfail = fastfail + 1
      end
    else
      if level > 0.1 * rail
        let fastfail = fastfail + 1
      end
    end
    let level = 0.5 * rail
    meas tran level find v($outbs[$&bit]) at=$&when
    if expected > 0.5
      if level > 0.1 * rail
        let fastfail = fastfail + 1
      end
    else
      if level < 0.9 * rail
        let fastfail = fastfail + 1
      end
    end
    let check = check + 1
  end
  let bit = bit + 1
end
echo "sequence_failures = $&fastfail"

* FLIP TIMES
* every pin rises once and falls once after 12 us; each output is timed from its own pin edge
let flip = 0
let missing = 0
let bit = 1
while bit <= 6
  let delay = -1
  meas tran delay trig v($pins[$&bit]) val=$&half td=12u rise=1 targ v($outs[$&bit]) val=$&high td=12u rise=1
  if delay < 0
    let missing = missing + 1
  end
  if delay > flip
    let flip = delay
  end
  let delay = -1
  meas tran delay trig v($pins[$&bit]) val=$&half td=12u rise=1 targ v($outbs[$&bit]) val=$&high td=12u fall=1
  if delay < 0
    let missing = missing + 1
  end
  if delay > flip
    let flip = delay
  end
  let delay = -1
  meas tran delay trig v($pins[$&bit]) val=$&half td=12u fall=1 targ v($outs[$&bit]) val=$&high td=12u fall=1
  if delay < 0
    let missing = missing + 1
  end
  if delay > flip
    let flip = delay
  end
  let delay = -1
  meas tran delay trig v($pins[$&bit]) val=$&half td=12u fall=1 targ v($outbs[$&bit]) val=$&high td=12u rise=1
  if delay < 0
    let missing = missing + 1
  end
  if delay > flip
    let flip = delay
  end
  let bit = bit + 1
end
let flipns = flip * 1e9
echo "missing_flips = $&missing"
echo "flip_ns = $&flipns"
let count = fastfail + missing
set faststate = "$&count"

* POWER-UP, 1 MS RAMP
* results of the first run are kept in a variable because its plot is left behind
* The step is held to 50 ns. With the real core at -40 C the default step stalled ('timestep too
* small') near 0.8 V of the ramp, and with both thresholds 0.2 V higher 0.2 us and 0.1 us stalled
* near 1.3 V and 3.0 V.
alterparam ramp=1m
reset
tran 1u 1.003m 0 50n
meas tran rail find v(vdd) at=1.002m
let slowfail = 0
let bit = 1
while bit <= 6
  let level = 0.5 * rail
  meas tran level find v($outs[$&bit]) at=1.002m
  if level > 0.1 * rail
    let slowfail = slowfail + 1
  end
  let level = 0.5 * rail
  meas tran level find v($outbs[$&bit]) at=1.002m
  if level < 0.9 * rail
    let slowfail = slowfail + 1
  end
  let bit = bit + 1
end
echo "powerup1m_failures = $&slowfail"
let total = slowfail + $faststate
echo "failures = $&total"
.endc
.end
