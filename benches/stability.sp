scord difference amplifier loop gain, loop broken at otaout

* blocks, wired as in scord
xbias VDD 0 IREF vp vbn vbnc scord_bias
xterm 0 RFP RFN vp gp gn grp grn scord_term
xdet VDD 0 gp gn grp grn vs vr scord_det
xdac VDD 0 T0 T1 T2 T3 T4 T5 vbn vbnc vs vr scord_dac
xamp VDD 0 vs vr inp inn otafb OUT scord_amp
xota VDD 0 inp inn otaout vbn vbnc scord_ota

* wire estimates
cwrfp RFP 0 40f
cwrfn RFN 0 40f
cwgp gp 0 15f
cwgn gn 0 15f
cwgrp grp 0 15f
cwgrn grn 0 15f
cwvs vs 0 30f
cwvr vr 0 30f
cwinp inp 0 20f
cwinn inn 0 20f
cwota otaout 0 30f
cwout OUT 0 50f
cwvp vp 0 40f
cwvbn vbn 0 60f
cwvbnc vbnc 0 60f

* supply, reference and load
vdd VDD 0 {vdd}
iiref 0 IREF {iref}
rref IREF 0 1meg
cload OUT 0 2p

* rf source at zero amplitude
vrfp srcp 0 0
vrfn srcn 0 0
rrfp RFP srcp 50
rrfn RFN srcn 50

* trim code 32
vcodelo codelo 0 0
vcodehi codehi 0 {vdd}
rt0 T0 codelo 1k
rt1 T1 codelo 1k
rt2 T2 codelo 1k
rt3 T3 codelo 1k
rt4 T4 codelo 1k
rt5 T5 codehi 1k

* loop probe: a series voltage run, then a shunt current run into the amp side
vprobe otafb otaout dc 0 ac 1
iprobe 0 otafb dc 0 ac 0

.control
ac dec 20 1 10g
let tv = -v(otaout)/v(otafb)
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10g
let idrive = -i(vprobe)
let ti = -idrive/(idrive + 1)
let tvolt = {$voltage_run}.tv
let loop = (tvolt*ti - 1)/(2 + tvolt + ti)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf_hz when loop_db=0 cross=last
meas ac phase_deg find loop_deg when loop_db=0 cross=last
meas ac dc_gain_db find loop_db at=1

* The phase is unwrapped from 1 Hz, where it is near zero. A lead past +180 deg
* at the crossing is as unstable as a lag past -180 deg, so the margin uses both.
let pm_deg = 180 - abs(phase_deg)
let ugf_mhz = ugf_hz/1e6
print pm_deg ugf_mhz
.endc
