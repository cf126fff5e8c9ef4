.subckt scord VDD VSS RFP RFN IREF T0 T1 T2 T3 T4 T5 OUT
xloop VDD VSS RFP RFN IREF T0 T1 T2 T3 T4 T5 OUT otaout otaout scord_loop
.ends

* The whole wiring, with the difference amplifier's loop brought out at the
* OTA's output: OTAOUT is the OTA's side, OTAFB the side of Ro and R2. scord
* ties them, and the loop bench opens them through its probe.
.subckt scord_loop VDD VSS RFP RFN IREF T0 T1 T2 T3 T4 T5 OUT OTAOUT OTAFB
xbias VDD VSS IREF vp vbn vbnc scord_bias
xterm VSS RFP RFN vp tgp tgn tgrp tgrn scord_term
xdet VDD dvss gp gn grp grn vs vr scord_det
xdac VDD VSS T0 T1 T2 T3 T4 T5 vbn vbnc vs vr scord_dac
xamp VDD VSS vs vr inp inn OTAFB OUT scord_amp
xota VDD VSS inp inn OTAOUT vbn vbnc scord_ota

* gate routes from the termination's pins to the detector's, below
xroute tgp tgn tgrp tgrn gp gn grp grn VSS scord_route

* detector source bus, two Metal3 lines 1.4 um x 36 um, 1.5 ohm end to end each and
* fed at both ends, so the spread sources see about a twelfth of that
rwdvss dvss VSS 0.1

* wire estimates on the nets that reach a block still in schematic
cwvs vs VSS 30f
cwvr vr VSS 30f
cwinp inp VSS 20f
cwinn inn VSS 20f
cwota OTAOUT VSS 30f
cwout OUT VSS 50f
cwvp vp VSS 40f
cwvbn vbn VSS 60f
cwvbnc vbnc VSS 60f
.ends

.subckt scord_route tgp tgn tgrp tgrn gp gn grp grn VSS
* Gate routes until the macro is drawn, a subcircuit of their own so that the
* model bench's termination and detector run takes the same routes. The
* detector sits 10 um above the termination on the same axis, so each route is
* one straight Metal2 line between the facing pins. The drawn cells are extracted for capacitance only,
* so each R also carries the cells' own lines and vias (Metal2 88 mohm/sq, 9 ohm
* a via, from the SG13G2 Process Specification, sections 2.13 and 2.14).
rwgp tgp gp 9 ; termination 8 x 2 via stack to Metal5 1.7, route 10 um x 0.9 um 1.0, detector 0.8 um trunk, stubs and vias 6.3
rwgn tgn gn 9 ; mirror of gp
rwgrp tgrp grp 29 ; termination 8 x 1 via stack to Metal5 3.4 and 144 um x 0.7 um 18.1, route 10 um x 0.7 um 1.3, detector 6.3
rwgrn tgrn grn 29 ; mirror of grp
cwgp gp VSS 1f ; route over field
cwgn gn VSS 1f
cwgrp grp VSS 1f
cwgrn grn VSS 1f
.ends
