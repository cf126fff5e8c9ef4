* supply and reference
vdd VDD 0 {vdd}
iiref 0 IREF {iref}

* detector outputs at their zero-input levels
vvs vs 0 dc {vs_zero} ac 1
vvr vr 0 dc {vr_zero}
.csparam vs_zero = {vs_zero}

xbias VDD 0 IREF vp vbn vbnc scord_bias
xamp VDD 0 vs vr inp inn otaout OUT scord_amp
xota VDD 0 inp inn otaout vbn vbnc scord_ota
cload OUT 0 2p

* current probe for the output resistance
iprobe 0 OUT dc 0 ac 0

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0
save v(OUT) v(inn)
op
print v(OUT) v(inn)

* top of the output swing, vs pulled down well past full scale
let vs_low = vs_zero - 0.3
alter vvs dc = vs_low
op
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
