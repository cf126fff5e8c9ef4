.func half_emf(p) = {sqrt(0.8*pow(10, p/10))/2}

* supply, reference, trim and gain codes 32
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
rg0 0 G0 1k
rg1 0 G1 1k
rg2 0 G2 1k
rg3 0 G3 1k
rg4 0 G4 1k
rg5 hi G5 1k

* 100 ohm differential source, zero then -20 dBm, one for each circuit;
* each level settles for settle, then averages 95 carrier periods
.param level = {settle + 50n}
.csparam settle = {settle}
.csparam level = {level}
vamp amp 0 pwl(0 0 {level} 0 {level + 1n} {half_emf(-20)} {2*level} {half_emf(-20)})
bsp spx 0 v = v(amp)*sin(2*pi*1.9e9*time)
bsn snx 0 v = -v(amp)*sin(2*pi*1.9e9*time)
rsp spx RFP 50
rsn snx RFN 50
rmp spx MRFP 50
rmn snx MRFN 50

xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord
cload OUT 0 2p

nmodel MRFP MRFN MOUT VDD 0 scord_model
cmload MOUT 0 2p

.control
pre_osdi {osdi}
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0
save v(OUT) v(MOUT) v(xdut.xloop.vs) v(xdut.xloop.vr) v(xdut.xloop.vp) v(xdut.xloop.vbn) v(xdut.xloop.vbnc) v(vdd)

let t1 = settle
let t2 = level
let t3 = level + settle
let t4 = 2*level
tran 25p $&t4 0 25p
set sweep = $curplot

* the starting point is the operating point, which must lie between the rails
let outside = 0
foreach node out xdut.xloop.vs xdut.xloop.vr xdut.xloop.vp xdut.xloop.vbn xdut.xloop.vbnc
  let outside = outside + (v($node)[0] lt -0.001) + (v($node)[0] gt (v(vdd)[0] + 0.001))
end
if outside > 0
  echo error: $&outside nodes outside the supply at the operating point
end

meas tran out_zero avg v(OUT) from=$&t1 to=$&t2
meas tran out_on avg v(OUT) from=$&t3 to=$&t4
meas tran mout_zero avg v(MOUT) from=$&t1 to=$&t2
meas tran mout_on avg v(MOUT) from=$&t3 to=$&t4
setplot new
let index = vector(2)
let transistors_v = vector(2)
let model_v = vector(2)
let transistors_v[0] = {$sweep}.out_zero
let transistors_v[1] = {$sweep}.out_on
let model_v[0] = {$sweep}.mout_zero
let model_v[1] = {$sweep}.mout_on
wrdata model_compare_levels.txt transistors_v model_v
.endc
.end
