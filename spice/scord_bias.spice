.subckt scord_bias VDD VSS IREF VP VBN VBNC
* reference: wide-swing cascode, 10 uA unit (w=2u l=2u under w=2u l=1u)
xmn0 nref0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmnc0 IREF VBNC nref0 VSS sg13_lv_nmos w=2u l=1u ng=1

* gate line filter against pin noise, 2 MHz corner
xrf IREF VBN VSS rppd w=0.5u l=10u
xcf VBN VSS cap_cmim w=20u l=20u

* cascode gate: plain mirror into pb, since a cascode here under vbnc
* makes a loop with a zero-current state that the operating point can find
xmn1 pb VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmp0 pb pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xmp1 VBNC pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xmn2 VBNC VBNC VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* vp generator: one detector finger pair at the pair's current density
xmp2 VP pb VDD VDD sg13_lv_pmos w=8u l=1u ng=2
xmnvp VP VP VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2

* vp decoupling
xcvp VP VSS cap_cmim w=30u l=30u
.ends
