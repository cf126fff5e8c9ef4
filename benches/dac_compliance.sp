scord_dac output compliance at full scale
.include spice/scord_bias.spice

vdd VDD 0 {vdd}

* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg

xbias VDD 0 IREF vp vbn vbnc scord_bias
xdut VDD 0 T0 T1 T2 T3 T4 T5 vbn vbnc VS VR scord_dac

* outputs held together
vvs VS 0 {vdd - 0.3}
vvr VR 0 {vdd - 0.3}

* code 63
rt0 T0 VDD 1k
rt1 T1 VDD 1k
rt2 T2 VDD 1k
rt3 T3 VDD 1k
rt4 T4 VDD 1k
rt5 T5 VDD 1k

.control
* no transient fallback, so a failed operating point stops the run
optran 0 1 1 0 10u 0

set rails = ( IREF vbn vbnc vp xdut.vbs xdut.vbc xdut.pr xdut.nr xdut.tail0 xdut.tail5 xdut.tailm xdut.drain0 xdut.drain5 xdut.drainm )

* full scale with the outputs at vdd - 0.3 V
op
let supply = v(vdd)
let full = -i(vvr) - i(vvs)
let outside = 0
foreach node $rails
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end
set bench = $curplot
let reference = full
let false_points = outside

* lowest level still within 1 %, by bisection
let low = 0
let high = supply - 0.3
let step = 0
while step < 16
  let level = (low + high) / 2
  alter vvs dc = level
  alter vvr dc = level
  op
  let full = -i(vvr) - i(vvs)
  let outside = 0
  foreach node $rails
    let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
  end
  set point = $curplot
  setplot $bench
  let false_points = false_points + {$point}.outside
  let ratio = {$point}.full / reference
  if abs(ratio - 1) < 0.01
    let high = level
  else
    let low = level
  end
  destroy $point
  let step = step + 1
end

if false_points > 0
  echo error: nodes outside the rails at $&false_points operating points
else
  let compliance_v = high
  let full_scale_ua = 1e6 * reference
  print compliance_v full_scale_ua
end
.endc
.end
