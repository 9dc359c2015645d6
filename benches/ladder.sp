ladder DC sweep of the code with 10 uA forced into x

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* STRING CURRENT
iforce vdd x 10u

* CODE
* vcode steps the code, and each bit reaches its gate pair at vdd levels through 1 kOhm.
vcode code 0 0
bbit0 s0 0 v={vdd*(floor(v(code)/1+1e-3)-2*floor(v(code)/2+1e-3))}
bbit1 s1 0 v={vdd*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))}
bbit2 s2 0 v={vdd*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))}
bbit3 s3 0 v={vdd*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))}
bbit4 s4 0 v={vdd*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))}
binv0 s0b 0 v={vdd-v(s0)}
binv1 s1b 0 v={vdd-v(s1)}
binv2 s2b 0 v={vdd-v(s2)}
binv3 s3b 0 v={vdd-v(s3)}
binv4 s4b 0 v={vdd-v(s4)}
rg0 s0 g0 1k
rg0b s0b g0b 1k
rg1 s1 g1 1k
rg1b s1b g1b 1k
rg2 s2 g2 1k
rg2b s2b g2b 1k
rg3 s3 g3 1k
rg3b s3b g3b 1k
rg4 s4 g4 1k
rg4b s4b g4b 1k

* DEVICE UNDER TEST
xladder x tap vss g0 g0b g1 g1b g2 g2b g3 g3b g4 g4b ladder

* MN1 STAND-IN
xmn1 vdd tap vss vss sg13_hv_nmos w=20u l=2u ng=2

.control
dc vcode 0 31 1
let volts = v(tap)
let target = 10u * 72k * 2.05 ^ ((16 - v(code)) / 31)
let k = 0
let largest = 0
let smallest = 100
let error = 0
while k < 32
  let value = volts[k]
  echo "tap_v$&k = $&value"
  let deviation = abs(volts[k] / target[k] - 1) * 100
  if deviation > error
    let error = deviation
  end
  if k < 31
    let step = (volts[k] / volts[k + 1] - 1) * 100
    echo "step_pct$&k = $&step"
    if step > largest
      let largest = step
    end
    if step < smallest
      let smallest = step
    end
  end
  let k = k + 1
end
echo "step_pct = $&largest"
echo "step_min_pct = $&smallest"
echo "value_err_pct = $&error"
.endc
.end
