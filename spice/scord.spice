.subckt scord VDD VSS RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT
xloop VDD VSS RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT otaout otaout scord_loop
.ends

* The whole wiring, with the difference amplifier's loop brought out at the
* OTA's output: OTAOUT is the OTA's side, OTAFB the side of Ro and R2. scord
* ties them, and the loop bench opens them through its probe.
.subckt scord_loop VDD VSS RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT OTAOUT OTAFB
xbias VDD VSS IREF vp vbn vbnc scord_bias
xterm VSS RFP RFN vp tgp tgn tgrp tgrn scord_term
xdet VDD dvss gp gn grp grn vs vr scord_det
xdac VDD VSS T0 T1 T2 T3 T4 T5 vbn vbnc vs vr scord_dac
xamp VDD VSS vs vr inp inn OTAFB OUT G0 G1 G2 G3 G4 G5 scord_amp
xota VDD VSS inp inn OTAOUT vbn vbnc scord_ota

* gate routes from the termination's pins to the detector's, below
xroute tgp tgn tgrp tgrn gp gn grp grn VSS scord_route

* detector source bus, two Metal3 lines 1.4 um x 24.4 um (1.5 ohm end to end)
* fed at both ends, so the spread sources see a twelfth of each, in series with
* the four 3 x 3 Via3 arrays onto the straps (0.25 ohm)
rwdvss dvss VSS 0.3 tc1=3.5e-3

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
* one straight Metal2 line between the facing pins. The drawn cells are
* extracted for capacitance only, so each R also carries the cells' own lines
* and vias (Metal2 to Metal5 88 mohm/sq and 3500 ppm/K, 9 ohm a via, from the
* SG13G2 Process Specification, sections 2.13 and 2.14). The specification
* gives vias no temperature coefficient, so the whole R takes the metal's.
* In the detector each finger rises from its gate ring through 1 x 4 vias a
* level to Metal3 (4.5 ohm), runs a 0.4 um stub and drops through 2 x 2 vias
* onto its 0.8 um trunk (2.25 ohm). A device's two fingers join on the trunk.
rwgp tgp gp 7.9 tc1=3.5e-3 ; termination 8 x 2 via stack to Metal5 1.7, route 10 um x 0.9 um 1.0, detector 5.2 (stubs 2.6 and 10.5 um, trunk 8.7 um to the first and 8.6 um on)
rwgn tgn gn 8.4 tc1=3.5e-3 ; as gp, detector 5.7 (stubs 2.6 and 10.5 um, trunk 13.9 and 4.6 um)
rwgrp tgrp grp 28.2 tc1=3.5e-3 ; termination 8 x 1 via stack to Metal5 3.4 and 144 um x 0.7 um 18.1, route 10 um x 0.7 um 1.3, detector 5.4 (stubs 8.5 and 4.5 um, trunk 10.6 and 4.6 um)
rwgrn tgrn grn 28.4 tc1=3.5e-3 ; as grp, detector 5.6 (stubs 8.5 and 4.5 um, trunk 12.0 and 8.6 um)
cwgp gp VSS 1f ; route over field
cwgn gn VSS 1f
cwgrp grp VSS 1f
cwgrn grn VSS 1f
.ends
