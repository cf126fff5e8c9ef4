scord_dac linearity over the 64 codes
.include spice/scord_bias.spice

vdd VDD 0 {vdd}

* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg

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
* no transient fallback, so a failed operating point stops the run; the plain
* newton step goes first, since gmin stepping alone settled one ff_hot sample
* with vbn at 1e14 V
optran 0 1 1 0 10u 0

set rails = ( IREF vbn vbnc vp xdut.vbs xdut.vbc xdut.pr xdut.nr xdut.tail0 xdut.tail5 xdut.tailm xdut.drain0 xdut.drain5 xdut.drainm )

op
let supply = v(vdd)
let outside = 0
foreach node $rails
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end
set bench = $curplot

* sink currents at every code
let ir = vector(64)
let is = vector(64)
let unphysical = outside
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
  let outside = 0
  foreach node $rails
    let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
  end
  set point = $curplot
  setplot $bench
  let ir[code] = -{$point}.i(vvr)
  let is[code] = -{$point}.i(vvs)
  let false_point = {$point}.outside
  if false_point > 0
    let unphysical = unphysical + 1
  end
  destroy $point
  let code = code + 1
end

* end-point lsb, then dnl and the smallest step of every code transition
let lsb = (ir[63] - ir[0]) / 63
let lsb_ua = 1e6 * lsb
let fixed_ua = 1e6 * is[32]
let dnl_lsb = 0
let min_step_lsb = 2
let code = 0
while code < 63
  let step = (ir[code + 1] - ir[code]) / lsb
  if abs(step - 1) > dnl_lsb
    let dnl_lsb = abs(step - 1)
  end
  if step < min_step_lsb
    let min_step_lsb = step
  end
  let code = code + 1
end
let carry_dnl_lsb = (ir[32] - ir[31]) / lsb - 1

* no figures from a false solution, so the rows fail as not run
if unphysical > 0
  echo error: nodes outside the rails at $&unphysical codes
else
  print lsb_ua
  print fixed_ua
  print dnl_lsb
  print min_step_lsb
  print carry_dnl_lsb
end
.endc
.end
