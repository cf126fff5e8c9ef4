.subckt scord_bias VDD VSS IREF VP VBN VBNC
* reference: 6 of the 10 uA through a cascoded unit at the mirrors' density
xmn0 nref0 VBN VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1 ; 0.6 of the 2u/2u unit
xmnc0 IREF IREF nref0 VSS sg13_lv_nmos w=2.4u l=1u ng=1 ; wide, so its sink keeps its margin

* The other 4 uA runs from the pin through xrf into a diode at the same density.
* Its drop lifts the pin, which is VBNC, about 0.27 V above VBN. The lift moves
* with the rppd corner, and this value splits the room between every sink and
* its cascode at 1.08 V and 85 C for both resistor corners.
xrf IREF VBN VSS rppd w=0.5u l=129u ; about 69 kohm
xmnb VBN VBN VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1 ; 0.4 of the unit
xcf VBN VSS cap_cmim w=20u l=20u

* VBNC is the pin, filtered outside the reference loop. It has no loop of its
* own, so there is no zero-current state.
xrc IREF VBNC VSS rppd w=0.5u l=10u
xcc VBNC VSS cap_cmim w=20u l=20u

* cascoded copy into pb, 12 uA
xmn1 n1 VBN VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1 ; 1.2 units
xmnc1 pb VBNC n1 VSS sg13_lv_nmos w=4.8u l=1u ng=1
xmp0 pb pb VDD VDD sg13_lv_pmos w=64u l=1u ng=16 ; deep weak inversion, keeps pb high for xmnc1

* vp generator: one detector finger, so vp follows the pair's device
* The finger must have the detector's own finger width, 27.5 um. At equal Vgs
* and Vds a 5 um finger carries 37 % less per um than a 13.75 um one, and a
* mismatch of this kind moved VS by 0.1 V. The diode sits at Vds = Vp, about
* 0.29 V against the pair's 0.73 V, so the pair runs 1.2 to 1.4 times its
* current per um.
xmp2 VP pb VDD VDD sg13_lv_pmos w=328u l=1u ng=82 ; 5.1 xmp0, 66 uA at tt, 2.4 uA per um of finger
xmnvp VP VP VSS VSS sg13_lv_nmos w=27.5u l=0.5u ng=1 ; one 27.5u/0.5u detector finger

* vp decoupling
xcvp VP VSS cap_cmim w=30u l=30u
.ends
