.subckt scord_det VDD VSS GP GN GRP GRN VS VR
* pair and replica, w*l = 27.5 um^2 for 0.74 mV sigma(vt); the kit's rf
* model (nqs, gate resistance) on all four, since the replica must track the
* pair's dc point, and each is drawn as two rfnmos fingers
* the vp generator's finger must keep this finger width, because at equal vgs
* and vds the kit's model gives a 27.5 um finger 2.2 times the current per um
* of a 5 um one
xm1 VS GP VSS VSS sg13_lv_nmos w=55u l=0.5u ng=2 rfmode=1
xm2 VS GN VSS VSS sg13_lv_nmos w=55u l=0.5u ng=2 rfmode=1
xm3 VR GRP VSS VSS sg13_lv_nmos w=55u l=0.5u ng=2 rfmode=1
xm4 VR GRN VSS VSS sg13_lv_nmos w=55u l=0.5u ng=2 rfmode=1

* loads, vs about 0.47 v below vdd at zero input at tt
xrls VDD VS VSS rppd w=4u l=17u
xrlr VDD VR VSS rppd w=4u l=17u

* carrier filter, detector pole above 100 MHz
xcfs VS VSS cap_cmim w=22u l=22u
xcfr VR VSS cap_cmim w=22u l=22u
.ends
