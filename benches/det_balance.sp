scord detector core balance at zero input
.include spice/scord_bias.spice
.include spice/scord_term.spice
.include spice/scord_amp.spice
.include spice/scord_ota.spice

vdd VDD 0 {vdd}
* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg
xbias VDD 0 IREF vp vbn vbnc scord_bias

* rf source at zero amplitude
xterm 0 RFP RFN vp gp gn grp grn scord_term
rsp RFP 0 50
rsn RFN 0 50

xdut VDD 0 gp gn grp grn vs vr scord_det

* difference amplifier as in the top level, dac left out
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
cl OUT 0 2p

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0

op
let outside = 0
foreach node vs vr vp vbn vbnc gp gn grp grn inp inn out
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end

* no figures from a false solution, so the row fails as not run
if outside > 0
  echo error: $&outside nodes outside the supply at the operating point
else
  let vs_v = v(vs)
  let vr_v = v(vr)
  let balance_mv = 1e3 * (v(vs) - v(vr))
  print balance_mv
  print vs_v
  print vr_v
end
.endc
.end
