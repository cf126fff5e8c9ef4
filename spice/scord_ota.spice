.subckt scord_ota VDD VSS INP INN OTAOUT VBN VBNC
* local bias from one unit
xmbn nbs VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; unit sink, 10 uA
xmbc pb VBNC nbs VSS sg13_lv_nmos w=4u l=1u ng=1 ; wide cascode, lifts the sink's drain
xmpb pb pb VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ; weak inversion, keeps pb high for xmbc
xmpm nb pb VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ; 1:1 copy into nb
xmpc vc pb VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ; 1:1 copy into vc

* The tail and xm6 run from nb, a diode at an eighth of the unit's density, and
* not from VBN. A VBN device needs about 0.35 V across it, more than OTAOUT has at zero input.
xmnb nb nb VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ; reference for tail and sink
xmt tail nb VSS VSS sg13_lv_nmos w=104u l=1u ng=26 ; 13 diodes, 126 uA incl. vc current

* cascode bias rides on the tail
* vc sits one strong-inversion vgs above the tail, so the pair keeps its vdss
* plus 50 mV over the input common-mode range and the cascodes take the rest.
* Note that this holds from 1.2 V up. At 1.08 V and 85 C the stack has about
* 0.35 V, and the pair and a cascode need 0.39 V for 50 mV each.
xmcb vc vc tail VSS sg13_lv_nmos w=1.5u l=2u ng=1 ; narrow, vgs above the cascodes

* input pair and cascodes
xm1 s1 INN tail VSS sg13_lv_nmos w=64u l=0.5u ng=8 ; w*l = 32 um^2 for offset
xm2 s2 INP tail VSS sg13_lv_nmos w=64u l=0.5u ng=8 ; w*l = 32 um^2 for offset
xmc1 d1 vc s1 VSS sg13_lv_nmos w=48u l=0.5u ng=8 ; weak inversion, low vdsat
xmc2 d2 vc s2 VSS sg13_lv_nmos w=48u l=0.5u ng=8 ; weak inversion, low vdsat

* mirror load
xm3 d1 d1 VDD VDD sg13_lv_pmos w=114u l=0.42u ng=24 ; low vsg for cascode headroom
xm4 d2 d1 VDD VDD sg13_lv_pmos w=114u l=0.42u ng=24 ; low vsg for cascode headroom

* second stage
* xm5 has the mirror's current density at 190 uA, which keeps d2 at d1 and the
* systematic offset near zero. The sink also takes about 54 uA that R2 feeds in.
* The mirror and xm5 are wide, so d2 falls little as OUT nears its top and
* xmc2 stays in saturation there.
xm5 OTAOUT d2 VDD VDD sg13_lv_pmos w=372u l=0.42u ng=78 ; mirror density at 190 uA
xm6 OTAOUT nb VSS VSS sg13_lv_nmos w=200u l=1u ng=50 ; 25 diodes, 240 uA

* compensation
* rz sits well above 1/gm of xm5, so its zero adds lead near the crossing
xrz d2 nz VSS rppd w=1u l=28u ; 7.3 kohm
xcc nz OTAOUT cap_cmim w=15u l=15u ; 0.34 pF
.ends
