scord square-law sweep at 1.9 GHz with output noise
.include spice/scord.spice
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

* 100 ohm differential source, amplitude stepped with 1 ns edges
vamp amp 0 pwl(0 0 110n 0
+ 111n {half_emf(-40)} 220n {half_emf(-40)} 221n {half_emf(-38)} 330n {half_emf(-38)}
+ 331n {half_emf(-36)} 440n {half_emf(-36)} 441n {half_emf(-34)} 550n {half_emf(-34)}
+ 551n {half_emf(-32)} 660n {half_emf(-32)} 661n {half_emf(-30)} 770n {half_emf(-30)}
+ 771n {half_emf(-28)} 880n {half_emf(-28)} 881n {half_emf(-26)} 990n {half_emf(-26)}
+ 991n {half_emf(-24)} 1100n {half_emf(-24)} 1101n {half_emf(-22)} 1210n {half_emf(-22)}
+ 1211n {half_emf(-20)} 1320n {half_emf(-20)} 1321n {half_emf(-18)} 1430n {half_emf(-18)}
+ 1431n {half_emf(-16)} 1540n {half_emf(-16)} 1541n {half_emf(-14)} 1650n {half_emf(-14)}
+ 1651n {half_emf(-12)} 1760n {half_emf(-12)} 1761n {half_emf(-10)} 1870n {half_emf(-10)}
+ 1871n {half_emf(-8)} 1980n {half_emf(-8)} 1981n {half_emf(-6)} 2090n {half_emf(-6)}
+ 2091n {half_emf(-4)} 2200n {half_emf(-4)} 2201n {half_emf(-2)} 2310n {half_emf(-2)}
+ 2311n {half_emf(0)} 2420n {half_emf(0)})
bsp spx 0 v = v(amp)*sin(2*pi*1.9e9*time)
bsn sn 0 v = -v(amp)*sin(2*pi*1.9e9*time)
vnoise spx sp dc 0 ac 1
rsp sp RFP 50
rsn sn RFN 50

xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord
cload OUT 0 2p

.control
* output noise at zero input, 1 kHz to 1 GHz
op
noise v(OUT) vnoise dec 20 1k 1g 1
setplot noise2
let onoise_v = onoise_total
print all > sqlaw_noise_parts.txt
setplot new
let idx = vector(1)
let onoise_v = noise2.onoise_v
set wr_vecnames
set wr_singlescale
wrdata sqlaw_noise.txt onoise_v

* each step settles 60 ns, then averages 95 carrier periods
save v(OUT) v(xdut.xloop.vs) v(xdut.xloop.vr)
tran 25p 2420n 0 25p
set sweep = $curplot
let steps = 22
let p_dbm = vector(21)
let out_v = vector(21)
let vs_v = vector(21)
let vr_v = vector(21)
let k = 0
while k < steps
  let t1 = k*110n + 60n
  let t2 = k*110n + 110n
  unlet mout mvs mvr
  meas tran mout avg v(OUT) from=$&t1 to=$&t2
  meas tran mvs avg v(xdut.xloop.vs) from=$&t1 to=$&t2
  meas tran mvr avg v(xdut.xloop.vr) from=$&t1 to=$&t2
  if k = 0
    let zero_out = mout
    let zero_vs = mvs
    let zero_vr = mvr
  else
    let j = k - 1
    let p_dbm[j] = -40 + 2*j
    let out_v[j] = mout
    let vs_v[j] = mvs
    let vr_v[j] = mvr
  end
  let k = k + 1
end
setplot new
let idx = vector(21)
let p_dbm = {$sweep}.p_dbm
let emf_half_v = sqrt(0.8*10^(p_dbm/10))/2
let out_v = {$sweep}.out_v
let vs_v = {$sweep}.vs_v
let vr_v = {$sweep}.vr_v
wrdata sqlaw_steps.txt p_dbm emf_half_v out_v vs_v vr_v
setplot new
let idx = vector(1)
let out_v = {$sweep}.zero_out
let vs_v = {$sweep}.zero_vs
let vr_v = {$sweep}.zero_vr
wrdata sqlaw_zero.txt out_v vs_v vr_v
rusage trantime tranpoints
.endc
.end
