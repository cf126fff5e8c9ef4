scord zero-input output, supply shift and trim step
.include spice/scord.spice

vdd VDD 0 {vdd}
xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord

* rf source at zero amplitude
rsp RFP 0 50
rsn RFN 0 50

* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg
cl OUT 0 2p

* trim pins at code 32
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
vt5 drive5 0 {vdd}

* gain pins at code 32
vghi ghi 0 {vdd}
rg0 G0 0 1k
rg1 G1 0 1k
rg2 G2 0 1k
rg3 G3 0 1k
rg4 G4 0 1k
rg5 G5 ghi 1k

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0

* nodes that must lie between the rails, or the point is a false solution
set rails = ( out xdut.xloop.vs xdut.xloop.vr xdut.xloop.vp xdut.xloop.vbn xdut.xloop.vbnc xdut.xloop.inp xdut.xloop.inn )

op
let supply = v(vdd)
set bench = $curplot
let unphysical = 0

* outputs at every code
let out = vector(64)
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
  let outside = 0
  foreach node $rails
    let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
  end
  setplot $bench
  let unphysical = unphysical + {$point}.outside
  let out[code] = {$point}.v(out)
  destroy $point
  let code = code + 1
end

let offset_mv = 1e3 * (out[32] - 0.2 * supply)
let step_mv = 1e3 * (out[31] - out[33]) / 2

* a higher code lowers out
let lsb = (out[0] - out[63]) / 63
let dnl_worst_lsb = 0
let code = 0
while code < 63
  let dnl = abs((out[code] - out[code + 1]) / lsb - 1)
  if dnl > dnl_worst_lsb
    let dnl_worst_lsb = dnl
  end
  let code = code + 1
end

* supply extremes at code 32
let bit = 0
while bit < 5
  alter vt{$&bit} dc = 0
  let bit = bit + 1
end
let low = 1.08
let high = 1.32
alter vdd dc = low
alter vt5 dc = low
op
set point = $curplot
let outside = 0
foreach node $rails
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end
setplot $bench
let unphysical = unphysical + {$point}.outside
let shift_low = {$point}.v(out) - 0.2 * low
destroy $point
alter vdd dc = high
alter vt5 dc = high
op
set point = $curplot
let outside = 0
foreach node $rails
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end
setplot $bench
let unphysical = unphysical + {$point}.outside
let shift_high = {$point}.v(out) - 0.2 * high
destroy $point
let supply_shift_mv = 1e3 * abs(shift_high - shift_low)

* no figures from a false solution, so the rows fail as not run
if unphysical > 0
  echo error: nodes outside the supply at $&unphysical operating points
else
  print offset_mv
  print supply_shift_mv
  print step_mv
  print dnl_worst_lsb
end
.endc
.end
