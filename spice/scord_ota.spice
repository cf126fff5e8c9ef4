.subckt scord_ota VDD VSS INP INN OTAOUT VBN VBNC
* local bias from one unit
xmbn nbs VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; unit sink, 10 uA
xmbc pb VBNC nbs VSS sg13_lv_nmos w=2u l=1u ng=1 ; unit cascode
xmpb pb pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; turns the unit around
xmpm nb pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; 1:1 copy into nb
xmpc vc pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; 1:1 copy into vc

* The tail and xm6 run from nb, a diode at half the unit's current density, and not
* from VBN. A VBN device needs about 0.25 V across it, more than OTAOUT has at zero input.
xmnb nb nb VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; 4u finger, reference for tail and sink
xmt tail nb VSS VSS sg13_lv_nmos w=52u l=2u ng=13 ; 13 fingers, 126 uA incl. vc current

* cascode bias rides on the tail
* vc sits one strong-inversion vgs above the tail, so the pair keeps 0.11 to 0.19 V
* across it over the input common-mode range and the cascodes take the rest.
xmcb vc vc tail VSS sg13_lv_nmos w=2u l=2u ng=1 ; narrow, vgs above the cascodes

* input pair and cascodes
xm1 s1 INN tail VSS sg13_lv_nmos w=64u l=0.5u ng=8 ; w*l = 32 um^2 for offset
xm2 s2 INP tail VSS sg13_lv_nmos w=64u l=0.5u ng=8 ; w*l = 32 um^2 for offset
xmc1 d1 vc s1 VSS sg13_lv_nmos w=48u l=0.5u ng=8 ; weak inversion, low vdsat
xmc2 d2 vc s2 VSS sg13_lv_nmos w=48u l=0.5u ng=8 ; weak inversion, low vdsat

* mirror load
xm3 d1 d1 VDD VDD sg13_lv_pmos w=38u l=0.42u ng=8 ; low vsg for cascode headroom
xm4 d2 d1 VDD VDD sg13_lv_pmos w=38u l=0.42u ng=8 ; low vsg for cascode headroom

* second stage
* xm5 has the mirror's current density at 190 uA, which keeps d2 at d1 and the
* systematic offset near zero. The sink also takes about 54 uA that R2 feeds in.
xm5 OTAOUT d2 VDD VDD sg13_lv_pmos w=124u l=0.42u ng=26 ; mirror density at 190 uA
xm6 OTAOUT nb VSS VSS sg13_lv_nmos w=100u l=2u ng=25 ; 25 fingers, 230 uA

* compensation
* rz sits well above 1/gm of xm5, so its zero adds lead near the crossing
xrz d2 nz VSS rppd w=1u l=28u ; 7.3 kohm
xcc nz OTAOUT cap_cmim w=15u l=15u ; 0.34 pF
.ends
