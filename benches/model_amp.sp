* supply and reference
vdd VDD 0 {vdd}
* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg

* detector outputs at their zero-input levels
vvs vs 0 dc {vs_zero} ac 1
vvr vr 0 dc {vr_zero}
.csparam vs_zero = {vs_zero}

xbias VDD 0 IREF vp vbn vbnc scord_bias
xamp VDD 0 vs vr inp inn otaout OUT G0 G1 G2 G3 G4 G5 scord_amp
xota VDD 0 inp inn otaout vbn vbnc scord_ota

* gain code 32
vghi ghi 0 {vdd}
rg0 G0 0 1k
rg1 G1 0 1k
rg2 G2 0 1k
rg3 G3 0 1k
rg4 G4 0 1k
rg5 G5 ghi 1k
cload OUT 0 2p

* current probe for the output resistance
iprobe 0 OUT dc 0 ac 0

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0
save v(OUT) v(inn) v(inp) v(otaout) v(vp) v(vbn) v(vbnc) v(vdd)
op
let outside = 0
foreach node out inn inp otaout vp vbn vbnc
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end
if outside > 0
  echo error: $&outside nodes outside the supply at the operating point
end
print v(OUT) v(inn)

* top of the output swing, vs pulled down well past full scale
let vs_low = vs_zero - 0.3
alter vvs dc = vs_low
op
let outside = 0
foreach node out inn inp otaout vp vbn vbnc
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end
if outside > 0
  echo error: $&outside nodes outside the supply at the operating point
end
let out_top = v(OUT)
print out_top
alter vvs dc = vs_zero

* gain from vs, with its pole
ac dec 40 1k 1g
let gain_re = real(v(OUT))
let gain_im = imag(v(OUT))
wrdata model_amp_gain.txt gain_re gain_im

* output impedance
alter @vvs[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 1k 10k
let out_ohm = real(v(OUT))
wrdata model_amp_out.txt out_ohm
.endc
.end
