.subckt scord_term VSS RFP RFN VP GP GN GRP GRN
* 2 x 50 ohm to the centre tap
xrtp RFP VSS VSS rppd w=8u l=1.45u
xrtn RFN VSS VSS rppd w=8u l=1.45u

* couplers, cc + cg >= 7 pF for kT/C gate noise
xccp RFP GP cap_cmim w=68u l=68u
xccn RFN GN cap_cmim w=68u l=68u

* gate bias, 15 ns with cc so pumped gate charge settles within a step
xrbp GP VP VSS rppd w=1u l=7.4u
xrbn GN VP VSS rppd w=1u l=7.4u

* replica gates: same network, couplers to VSS
xccrp GRP VSS cap_cmim w=68u l=68u
xccrn GRN VSS cap_cmim w=68u l=68u
xrbrp GRP VP VSS rppd w=1u l=7.4u
xrbrn GRN VP VSS rppd w=1u l=7.4u
.ends
