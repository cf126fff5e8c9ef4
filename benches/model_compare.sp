.func half_emf(p) = {sqrt(0.8*pow(10, p/10))/2}

* supply, reference, trim code 32, gain pins from the code
vdd VDD 0 {vdd}
* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg
vhi hi 0 {vdd}
rt0 0 T0 1k
rt1 0 T1 1k
rt2 0 T2 1k
rt3 0 T3 1k
rt4 0 T4 1k
rt5 hi T5 1k
.csparam gain_code = {gain_code}
vg0 G0 0 {vdd*(floor(gain_code) - 2*floor(gain_code/2))}
vg1 G1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
vg2 G2 0 {vdd*(floor(gain_code/4) - 2*floor(gain_code/8))}
vg3 G3 0 {vdd*(floor(gain_code/8) - 2*floor(gain_code/16))}
vg4 G4 0 {vdd*(floor(gain_code/16) - 2*floor(gain_code/32))}
vg5 G5 0 {vdd*(floor(gain_code/32) - 2*floor(gain_code/64))}

* 100 ohm differential source, one for each circuit: zero, -20 and -10 dBm, each
* level settling for settle and then averaging 95 carrier periods; then two
* tones of -23 dBm 7.5 MHz either side of the carrier, two beat periods after
* 150 ns of settling
.param level = {settle + 50n}
.param tones = {3*level}
.param beat = {tones + 150n}
.csparam settle = {settle}
.csparam level = {level}
.csparam beat = {beat}
vamp amp 0 pwl(0 0 {level} 0 {level + 1n} {half_emf(-20)} {2*level} {half_emf(-20)}
+ {2*level + 1n} {half_emf(-10)} {tones} {half_emf(-10)} {tones + 1n} 0)
vtone tone 0 pwl(0 0 {tones} 0 {tones + 1n} {half_emf(-23)})
bsp spx 0 v = v(amp)*sin(2*pi*1.9e9*time) + v(tone)*(sin(2*pi*1.8925e9*time) + sin(2*pi*1.9075e9*time))
bsn snx 0 v = -v(amp)*sin(2*pi*1.9e9*time) - v(tone)*(sin(2*pi*1.8925e9*time) + sin(2*pi*1.9075e9*time))
rsp spx RFP 50
rsn snx RFN 50

* one circuit a run: the model alone takes 4 to 6 ps steps, which the
* transistors would have to follow in a shared run
.csparam transistors = {transistors}
.if (transistors == 1)
xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord
.else
nmodel RFP RFN OUT VDD 0 scord_model
.endif
cload OUT 0 2p

.control
pre_osdi {osdi}
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0
if transistors = 1
  save v(OUT) v(xdut.xloop.vs) v(xdut.xloop.vr) v(xdut.xloop.vp) v(xdut.xloop.vbn) v(xdut.xloop.vbnc) v(vdd)
else
  save v(OUT)
end

let t1 = settle
let t2 = level
let t3 = level + settle
let t4 = 2*level
let t5 = 2*level + settle
let t6 = 3*level
let t7 = beat + 2/15e6 + 1n
tran 25p $&t7 0 25p
set sweep = $curplot

* the starting point is the operating point, which must lie between the rails
if transistors = 1
  let outside = 0
  foreach node out xdut.xloop.vs xdut.xloop.vr xdut.xloop.vp xdut.xloop.vbn xdut.xloop.vbnc
    let outside = outside + (v($node)[0] lt -0.001) + (v($node)[0] gt (v(vdd)[0] + 0.001))
  end
  if outside > 0
    echo error: $&outside nodes outside the supply at the operating point
  end
end

meas tran out_zero avg v(OUT) from=$&t1 to=$&t2
meas tran out_m20 avg v(OUT) from=$&t3 to=$&t4
meas tran out_m10 avg v(OUT) from=$&t5 to=$&t6
set wr_singlescale
wrdata model_compare_out.txt v(OUT)
rusage trantime tranpoints
setplot new
let out_v = vector(3)
let out_v[0] = {$sweep}.out_zero
let out_v[1] = {$sweep}.out_m20
let out_v[2] = {$sweep}.out_m10
unset wr_singlescale
wrdata model_compare_levels.txt out_v
.endc
.end
