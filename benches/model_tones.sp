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

* two tones of -20 dBm at 1.9 GHz -+ 1 MHz from 10 ns, 1 ns edge, so the
* envelope peaks at every multiple of 500 ns
vamp amp 0 pwl(0 0 10n 0 11n {half_emf(-20)})
bsp spx 0 v = v(amp)*(sin(2*pi*1.899e9*time) + sin(2*pi*1.901e9*time))
bsn snx 0 v = -v(amp)*(sin(2*pi*1.899e9*time) + sin(2*pi*1.901e9*time))
rsp spx RFP 50
rsn snx RFN 50

xbias VDD 0 IREF vp vbn vbnc scord_bias
xterm 0 RFP RFN vp tgp tgn tgrp tgrn scord_term
* the gate routes of the whole circuit, from spice/scord.spice
xroute tgp tgn tgrp tgrn gp gn grp grn 0 scord_route
xdet VDD 0 gp gn grp grn vs vr scord_det
xdac VDD 0 T0 T1 T2 T3 T4 T5 vbn vbnc vs vr scord_dac

* vs and vr load into the virtual ground through r1 as in the circuit: the
* amplifier's own resistors around an ideal amplifier in place of the ota
xamp VDD 0 vs vr inp inn otaout out G0 G1 G2 G3 G4 G5 scord_amp
* The amplifier gets a pole at 100 kHz (1 GHz of gain-bandwidth). Without one
* it forms a loop with the gain shunt's node capacitance that held the 770 ns
* transient for over ten minutes, and at 100 GHz the run still took 3.4 times
* as long. The rise moves by under 0.1 uV of 350 uV at -30 dBm.
eota oraw 0 inp inn 1e4
rpole oraw opole 1
cpole opole 0 1.59u
ebuf otaout 0 opole 0 1
* 1 Gohm from each input to ground, since the operating point after a reset met
* a singular matrix at inp
rleakp inp 0 1g
rleakn inn 0 1g

* a start near the working point, since gmin stepping from zero met a singular
* matrix in the output resistor, which the model bench refuses
.nodeset v(oraw)={0.2*vdd} v(opole)={0.2*vdd} v(otaout)={0.2*vdd} v(out)={0.2*vdd}

.control
* no transient fallback, so a failed operating point stops the run
optran 0 1 1 0 10u 0
save v(vs) v(vr) v(vp) v(vdd)
tran {step} 650n 0 {step}
let outside = 0
foreach node vs vr vp
  let outside = outside + (v($node)[0] lt -0.001) + (v($node)[0] gt (v(vdd)[0] + 0.001))
end
if outside > 0
  echo error: $&outside nodes outside the supply at the operating point
end
let node_v = v(vr) - v(vs)
set wr_singlescale
wrdata model_tones_out.txt node_v
rusage trantime tranpoints
.endc
.end
