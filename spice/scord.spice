.subckt scord VDD VSS RFP RFN IREF T0 T1 T2 T3 T4 T5 OUT
xloop VDD VSS RFP RFN IREF T0 T1 T2 T3 T4 T5 OUT otaout otaout scord_loop
.ends

* The whole wiring, with the difference amplifier's loop brought out at the
* OTA's output: OTAOUT is the OTA's side, OTAFB the side of Ro and R2. scord
* ties them, and the loop bench opens them through its probe.
.subckt scord_loop VDD VSS RFP RFN IREF T0 T1 T2 T3 T4 T5 OUT OTAOUT OTAFB
xbias VDD VSS IREF vp vbn vbnc scord_bias
xterm VSS RFP RFN vp gp gn grp grn scord_term
xdet VDD VSS gp gn grp grn vs vr scord_det
xdac VDD VSS T0 T1 T2 T3 T4 T5 vbn vbnc vs vr scord_dac
xamp VDD VSS vs vr inp inn OTAFB OUT scord_amp
xota VDD VSS inp inn OTAOUT vbn vbnc scord_ota

* wire estimates on the nets that reach a block still in schematic; the
* pins and the gates run only into drawn cells, whose extraction holds them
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
