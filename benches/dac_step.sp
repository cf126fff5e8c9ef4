scord_dac trim step over the 64 codes
.include spice/scord_bias.spice

vdd VDD 0 {vdd}
iiref 0 IREF {iref}
xbias VDD 0 IREF vp vbn vbnc scord_bias
xdut VDD 0 T0 T1 T2 T3 T4 T5 vbn vbnc VS VR scord_dac

* detector nodes held at their operating level
vvs VS 0 {vdd - 0.44}
vvr VR 0 {vdd - 0.44}

* trim pins
rt0 T0 drive0 1k
rt1 T1 drive1 1k
rt2 T2 drive2 1k
rt3 T3 drive3 1k
rt4 T4 drive4 1k
rt5 T5 drive5 1k
vt0 drive0 0 0
vt1 drive1 0 0
vt2 drive2 0 0
vt3 drive3 0 0
vt4 drive4 0 0
vt5 drive5 0 0

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0

op
let supply = v(vdd)
set bench = $curplot

* sink currents at every code
let ir = vector(64)
let is = vector(64)
let code = 0
while code < 64
  let rest = code
  let weight = 32
  let bit = 5
  while bit >= 0
    let level = 0
    if rest >= weight
      let level = supply
      let rest = rest - weight
    end
    alter vt{$&bit} dc = level
    let weight = weight / 2
    let bit = bit - 1
  end
  op
  set point = $curplot
  setplot $bench
  let ir[code] = -{$point}.i(vvr)
  let is[code] = -{$point}.i(vvs)
  destroy $point
  let code = code + 1
end

let lsb = (ir[63] - ir[0]) / 63
let lsb_ua = 1e6 * lsb
let fixed_ua = 1e6 * is[32]
let step_error_lsb = 0
let code = 0
while code < 63
  let deviation = abs((ir[code + 1] - ir[code]) / lsb - 1)
  if deviation > step_error_lsb
    let step_error_lsb = deviation
  end
  let code = code + 1
end

print lsb_ua
print fixed_ua
print step_error_lsb
.endc
.end
