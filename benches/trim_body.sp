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

* trim pins from the code
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit5 = {floor(code / 32)}
rt0 T0 drive0 1k
rt1 T1 drive1 1k
rt2 T2 drive2 1k
rt3 T3 drive3 1k
rt4 T4 drive4 1k
rt5 T5 drive5 1k
vt0 drive0 0 {vdd * bit0}
vt1 drive1 0 {vdd * bit1}
vt2 drive2 0 {vdd * bit2}
vt3 drive3 0 {vdd * bit3}
vt4 drive4 0 {vdd * bit4}
vt5 drive5 0 {vdd * bit5}

* gain pins from the gain code
.param gbit0 = {gcode - 2 * floor(gcode / 2)}
.param gbit1 = {floor(gcode / 2) - 2 * floor(gcode / 4)}
.param gbit2 = {floor(gcode / 4) - 2 * floor(gcode / 8)}
.param gbit3 = {floor(gcode / 8) - 2 * floor(gcode / 16)}
.param gbit4 = {floor(gcode / 16) - 2 * floor(gcode / 32)}
.param gbit5 = {floor(gcode / 32)}
rg0 G0 gdrive0 1k
rg1 G1 gdrive1 1k
rg2 G2 gdrive2 1k
rg3 G3 gdrive3 1k
rg4 G4 gdrive4 1k
rg5 G5 gdrive5 1k
vg0 gdrive0 0 {vdd * gbit0}
vg1 gdrive1 0 {vdd * gbit1}
vg2 gdrive2 0 {vdd * gbit2}
vg3 gdrive3 0 {vdd * gbit3}
vg4 gdrive4 0 {vdd * gbit4}
vg5 gdrive5 0 {vdd * gbit5}

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0
op
let outside = 0
foreach node out xdut.xloop.vs xdut.xloop.vr xdut.xloop.vp xdut.xloop.vbn xdut.xloop.vbnc xdut.xloop.inp xdut.xloop.inn
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end

* no figure from a false solution, so the search stops
if outside > 0
  echo error: $&outside nodes outside the supply at the operating point
else
  let out_v = v(out)
  print out_v
end
.endc
.end
