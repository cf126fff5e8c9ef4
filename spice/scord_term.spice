.subckt scord_term VSS RFP RFN VP GP GN GRP GRN
* couplers, two cmim each: one gave 14 dB of return loss at 1.9 GHz
xccp1 RFP GP cap_cmim w=68u l=68u
xccp2 RFP GP cap_cmim w=68u l=68u
xccn1 RFN GN cap_cmim w=68u l=68u
xccn2 RFN GN cap_cmim w=68u l=68u

* 2 x 50 ohm behind the couplers, centre tap on the decoupled vp
* l = 1.3u, since the heads add about 5 ohm to each half
* each gate sees 50 ohm in band, where a bias resistor would give kT/C
xrtp GP VP VSS rppd w=8u l=1.3u
xrtn GN VP VSS rppd w=8u l=1.3u

* replica gates: same network, couplers to VSS
* gates on the bottom plates as in the pair, so both carry the plate's parasitic
xccrp1 VSS GRP cap_cmim w=68u l=68u
xccrp2 VSS GRP cap_cmim w=68u l=68u
xccrn1 VSS GRN cap_cmim w=68u l=68u
xccrn2 VSS GRN cap_cmim w=68u l=68u
xrtrp GRP VP VSS rppd w=8u l=1.3u
xrtrn GRN VP VSS rppd w=8u l=1.3u
.ends
