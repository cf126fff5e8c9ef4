* supply and reference
vdd VDD 0 {vdd}
* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg

* gain pins from the code, trim code 32
.csparam gain_code = {gain_code}
vg0 G0 0 {vdd*(floor(gain_code) - 2*floor(gain_code/2))}
vg1 G1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
vg2 G2 0 {vdd*(floor(gain_code/4) - 2*floor(gain_code/8))}
vg3 G3 0 {vdd*(floor(gain_code/8) - 2*floor(gain_code/16))}
vg4 G4 0 {vdd*(floor(gain_code/16) - 2*floor(gain_code/32))}
vg5 G5 0 {vdd*(floor(gain_code/32) - 2*floor(gain_code/64))}
vhi hi 0 {vdd}
rt0 0 T0 1k
rt1 0 T1 1k
rt2 0 T2 1k
rt3 0 T3 1k
rt4 0 T4 1k
rt5 hi T5 1k

* amplifier from ideal sources at the detector's zero-input levels
vvs vs 0 dc {vs_zero} ac 1
vvr vr 0 dc {vr_zero}
.csparam vs_zero = {vs_zero}

xbias VDD 0 IREF vp vbn vbnc scord_bias
xamp VDD 0 vs vr inp inn otaout OUT G0 G1 G2 G3 G4 G5 scord_amp
xota VDD 0 inp inn otaout vbn vbnc scord_ota
cload OUT 0 2p

* current probe for the output resistance
iprobe 0 OUT dc 0 ac 0

* The same amplifier behind the detector block, driven by a current at the
* detector node, because the node's own impedance (about 520 ohm) moves the
* output pole by several MHz against an ideal source.
rsp RFP 0 50
rsn RFN 0 50
* its own reference, since two bias blocks on one pin would each take half
iiref2 0 IREF2 {iref - 45.5n}
rref2 VDD IREF2 10meg
xdbias VDD 0 IREF2 dvp dvbn dvbnc scord_bias
xterm 0 RFP RFN dvp tgp tgn tgrp tgrn scord_term
xroute tgp tgn tgrp tgrn gp gn grp grn 0 scord_route
xdet VDD 0 gp gn grp grn dvs dvr scord_det
xdac VDD 0 T0 T1 T2 T3 T4 T5 dvbn dvbnc dvs dvr scord_dac
xdamp VDD 0 dvs dvr dinp dinn dotaout DOUT G0 G1 G2 G3 G4 G5 scord_amp
xdota VDD 0 dinp dinn dotaout dvbn dvbnc scord_ota
cdload DOUT 0 2p
idet 0 dvs dc 0 ac 0

* a start near the working point, since gmin stepping from zero met a singular
* matrix in the output resistor, which the model bench refuses
.nodeset v(otaout)={0.2*vdd} v(OUT)={0.2*vdd} v(dotaout)={0.2*vdd} v(DOUT)={0.2*vdd}

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0
save v(OUT) v(inn) v(inp) v(otaout) v(vp) v(vbn) v(vbnc) v(vdd) v(DOUT) v(dvs) v(dvr)
op
let outside = 0
foreach node out inn inp otaout vp vbn vbnc dout dvs dvr
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end
if outside > 0
  echo error: $&outside nodes outside the supply at the operating point
end
print v(OUT) v(inn)

* Top of the output swing, the highest OUT over VS pulled down to 0.3 V below
* its zero, in 20 mV steps and then in 2 mV steps around the best. Past the
* top the OTA leaves its range and OUT folds back, so no single point far
* beyond full scale reads the top.
setplot new
set top = $curplot
let out_top = 0
let vs_top = vs_zero
let pass = 0
while pass < 2
  if pass = 0
    let first = vs_zero - 0.02
    let spacing = -0.02
    let count = 15
  else
    let first = vs_top - 0.018
    let spacing = 0.002
    let count = 19
  end
  let step = 0
  while step < count
    let vs_low = first + spacing*step
    alter vvs dc = vs_low
    op
    let outside = 0
    foreach node out inn inp otaout vp vbn vbnc
      let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
    end
    if outside > 0
      echo error: $&outside nodes outside the supply at the operating point
    end
    let out_now = v(OUT)
    set point = $curplot
    setplot $top
    let out_now = {$point}.out_now
    if out_now > out_top
      let out_top = out_now
      let vs_top = vs_low
    end
    destroy $point
    let step = step + 1
  end
  let pass = pass + 1
end
print out_top
alter vvs dc = vs_zero

* gain from vs, and the response to a current at the detector node
alter @idet[acmag] = 1
ac dec 40 1k 1g
let gain_re = real(v(OUT))
let gain_im = imag(v(OUT))
let det_re = real(v(DOUT))
let det_im = imag(v(DOUT))
wrdata model_amp_gain.txt gain_re gain_im det_re det_im

* output impedance
alter @vvs[acmag] = 0
alter @idet[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 1k 10k
let out_ohm = real(v(OUT))
wrdata model_amp_out.txt out_ohm
.endc
.end
