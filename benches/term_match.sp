scord_term differential return loss at 1.9 GHz
.include spice/scord_bias.spice
.include spice/scord_det.spice

vdd VDD 0 {vdd}
* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg
xbias VDD 0 IREF vp vbn vbnc scord_bias

xdut 0 RFP RFN vp gp gn grp grn scord_term
xdet VDD 0 gp gn grp grn vs vr scord_det

* 100 ohm differential port, opposite phases
vsp emfp 0 dc 0 ac 0.5
vsn emfn 0 dc 0 ac 0.5 180
rsp emfp RFP 50
rsn emfn RFN 50

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0

op
let outside = 0
foreach node vp vbn vbnc gp gn grp grn vs vr
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end
set bias = $curplot
ac lin 1 1.9e9 1.9e9

* differential current, half the difference of the two pin currents
let current = ((v(emfp) - v(rfp)) - (v(emfn) - v(rfn))) / 100
let zin = (v(rfp) - v(rfn)) / current
let s11 = (zin - 100) / (zin + 100)
let return_loss_db = -20 * log10(mag(s11))
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)

* no figures from a false solution, so the row fails as not run
set result = $curplot
setplot $bias
if outside > 0
  echo error: $&outside nodes outside the supply at the operating point
else
  setplot $result
  print return_loss_db
  print zin_re_ohm
  print zin_im_ohm
end
.endc
.end
