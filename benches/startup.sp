scord power-up from a 1 us supply and reference ramp
.include spice/scord.spice

* supply and reference ramp together, trim and gain codes 32 follow the supply
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF dc {iref - 45.5n} pwl(0 0 1u {iref - 45.5n})
rref VDD IREF 10meg
rt0 0 T0 1k
rt1 0 T1 1k
rt2 0 T2 1k
rt3 0 T3 1k
rt4 0 T4 1k
rt5 VDD T5 1k
rg0 0 G0 1k
rg1 0 G1 1k
rg2 0 G2 1k
rg3 0 G3 1k
rg4 0 G4 1k
rg5 VDD G5 1k

* zero RF through the 100 ohm source
rsp 0 RFP 50
rsn 0 RFN 50

xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord
cload OUT 0 2p

.control
* the settled state is the dc operating point at full supply
op
let op_out = v(OUT)
let op_vr = v(xdut.xloop.vr)
let op_vs = v(xdut.xloop.vs)
let op_gp = v(xdut.xloop.gp)
let op_gn = v(xdut.xloop.gn)
let op_grp = v(xdut.xloop.grp)
let op_grn = v(xdut.xloop.grn)
let head_v = v(VDD) - v(xdut.xloop.vs)
let vp_v = v(xdut.xloop.vp)
print head_v vp_v
set dc = $curplot

save v(VDD) v(OUT) v(xdut.xloop.vr) v(xdut.xloop.vs) v(xdut.xloop.gp) v(xdut.xloop.gn) v(xdut.xloop.grp) v(xdut.xloop.grn) v(xdut.xloop.vp) i(vdd)
tran 2n 20u 0 5n
set run = $curplot
let vdd_start_v = v(VDD)[0]
print vdd_start_v

* last time each node is more than 2 mV from its operating point
let band = 2m
let off_out = abs(v(OUT) - {$dc}.op_out) gt band
let off_vr = abs(v(xdut.xloop.vr) - {$dc}.op_vr) gt band
let off_vs = abs(v(xdut.xloop.vs) - {$dc}.op_vs) gt band
let off_gp = abs(v(xdut.xloop.gp) - {$dc}.op_gp) gt band
let off_gn = abs(v(xdut.xloop.gn) - {$dc}.op_gn) gt band
let off_grp = abs(v(xdut.xloop.grp) - {$dc}.op_grp) gt band
let off_grn = abs(v(xdut.xloop.grn) - {$dc}.op_grn) gt band
let off_gates = (off_gp + off_gn + off_grp + off_grn) gt 0

* The operating point can itself be a dead or starved bias, which the band
* above would call settled. VDD - VS and VP must also reach the working
* windows: 0.41 to 0.54 V and 0.22 to 0.38 V over the corners and crossings,
* each widened by about 0.1 V.
let head = v(VDD) - v(xdut.xloop.vs)
let off_head = (head lt 0.30) + (head gt 0.65)
let off_vp = (v(xdut.xloop.vp) lt 0.12) + (v(xdut.xloop.vp) gt 0.48)
let off_state = (off_head + off_vp) gt 0
let off_any = (off_out + off_vr + off_vs + off_gates + off_state) gt 0
let settle_out_us = (vecmax(time*off_out) - 1u)*1e6
let settle_vr_us = (vecmax(time*off_vr) - 1u)*1e6
let settle_gates_us = (vecmax(time*off_gates) - 1u)*1e6
let settle_state_us = (vecmax(time*off_state) - 1u)*1e6
let settle_us = (vecmax(time*off_any) - 1u)*1e6
print settle_out_us settle_vr_us settle_gates_us settle_state_us settle_us

* supply current once everything has settled
meas tran idd avg i(vdd) from=15u to=20u
let idd_ma = -idd*1e3
let out_20us_v = v(OUT)[length(time) - 1]
let op_out_v = {$dc}.op_out
print idd_ma out_20us_v op_out_v
.endc
.end
