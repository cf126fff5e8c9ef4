scord detector core balance at zero input
.include spice/scord_bias.spice
.include spice/scord_term.spice
.include spice/scord_amp.spice
.include spice/scord_ota.spice

vdd VDD 0 {vdd}
iiref 0 IREF {iref}
xbias VDD 0 IREF vp vbn vbnc scord_bias

* rf source at zero amplitude
xterm 0 RFP RFN vp gp gn grp grn scord_term
rsp RFP 0 50
rsn RFN 0 50

xdut VDD 0 gp gn grp grn vs vr scord_det

* difference amplifier as in the top level, dac left out
xamp VDD 0 vs vr inp inn otaout OUT scord_amp
xota VDD 0 inp inn otaout vbn vbnc scord_ota
cl OUT 0 2p

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0

op
let vs_v = v(vs)
let vr_v = v(vr)
let balance_mv = 1e3 * (v(vs) - v(vr))
print balance_mv
print vs_v
print vr_v
.endc
.end
