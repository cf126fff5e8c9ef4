scord difference amplifier loop gain, loop broken at otaout

.include spice/scord.spice

xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT otaout otafb scord_loop

* supply, reference and load
vdd VDD 0 {vdd}
* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg
cload OUT 0 2p

* rf source at zero amplitude
vrfp srcp 0 0
vrfn srcn 0 0
rrfp RFP srcp 50
rrfn RFN srcn 50

* trim and gain codes 32
vcodelo codelo 0 0
vcodehi codehi 0 {vdd}
rt0 T0 codelo 1k
rt1 T1 codelo 1k
rt2 T2 codelo 1k
rt3 T3 codelo 1k
rt4 T4 codelo 1k
rt5 T5 codehi 1k
rg0 G0 codelo 1k
rg1 G1 codelo 1k
rg2 G2 codelo 1k
rg3 G3 codelo 1k
rg4 G4 codelo 1k
rg5 G5 codehi 1k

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
