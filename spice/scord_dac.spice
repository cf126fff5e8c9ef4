.subckt scord_dac VDD VSS T0 T1 T2 T3 T4 T5 VBN VBNC VS VR
* pin inverters, 0.5u long
* minimum-length inverters stall the operating point's source stepping at -40 C
xi0p clear0 T0 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xi0n clear0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xi1p clear1 T1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xi1n clear1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xi2p clear2 T2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xi2n clear2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xi3p clear3 T3 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xi3n clear3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xi4p clear4 T4 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xi4n clear4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xi5p clear5 T5 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xi5n clear5 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* gate generator, a copy of the bias unit turned around by a pmos mirror
* The sinks run at a quarter of the unit's density, so they take their gate
* from a diode of their own (vbs) rather than from VBN. The cascodes get vbc
* from a long diode at half that current, whose Vgs over the cascodes' own
* sets the tails, independent of VBNC.
xmr nr VBN VSS VSS sg13_lv_nmos w=0.45u l=2u ng=1 ; the bias unit's density, 2.25 uA at tt
xmrc pr VBNC nr VSS sg13_lv_nmos w=0.9u l=1u ng=1 ; the bias cascode's density
xpr pr pr VDD VDD sg13_lv_pmos w=8u l=2u ng=2
xps vbs pr VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ; 1:1, four lsb into xsd
xpc vbc pr VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ; 1:2, same fingers as xpr
xsd vbs vbs VSS VSS sg13_lv_nmos w=8u l=11u ng=4 ; four sink units, in the array's corners
xcd vbc vbc VSS VSS sg13_lv_nmos w=0.5u l=9.2u ng=1 ; puts the tails 65 to 90 mV over the sinks' vdss

* sinks, one 2u/11u unit per lsb, a quarter of the bias unit's density
xs0 tail0 vbs VSS VSS sg13_lv_nmos w=2u l=11u ng=1
xs1 tail1 vbs VSS VSS sg13_lv_nmos w=4u l=11u ng=2
xs2 tail2 vbs VSS VSS sg13_lv_nmos w=8u l=11u ng=4
xs3 tail3 vbs VSS VSS sg13_lv_nmos w=16u l=11u ng=8
xs4 tail4 vbs VSS VSS sg13_lv_nmos w=32u l=11u ng=16
xs5 tail5 vbs VSS VSS sg13_lv_nmos w=64u l=11u ng=32
xsm tailm vbs VSS VSS sg13_lv_nmos w=64u l=11u ng=32

* cascodes, 2u/5.5u a unit, at half the sinks' density
xc0 drain0 vbc tail0 VSS sg13_lv_nmos w=2u l=5.5u ng=1
xc1 drain1 vbc tail1 VSS sg13_lv_nmos w=4u l=5.5u ng=2
xc2 drain2 vbc tail2 VSS sg13_lv_nmos w=8u l=5.5u ng=4
xc3 drain3 vbc tail3 VSS sg13_lv_nmos w=16u l=5.5u ng=8
xc4 drain4 vbc tail4 VSS sg13_lv_nmos w=32u l=5.5u ng=16
xc5 drain5 vbc tail5 VSS sg13_lv_nmos w=64u l=5.5u ng=32
xcm drainm vbc tailm VSS sg13_lv_nmos w=64u l=5.5u ng=32

* switches to vr, one finger per lsb so every drain sits at one level
xr0 VR T0 drain0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xr1 VR T1 drain1 VSS sg13_lv_nmos w=1u l=0.5u ng=2
xr2 VR T2 drain2 VSS sg13_lv_nmos w=2u l=0.5u ng=4
xr3 VR T3 drain3 VSS sg13_lv_nmos w=4u l=0.5u ng=8
xr4 VR T4 drain4 VSS sg13_lv_nmos w=8u l=0.5u ng=16
xr5 VR T5 drain5 VSS sg13_lv_nmos w=16u l=0.5u ng=32

* dump switches to vdd, same fingers, so every bit draws its current at every code
xd0 VDD clear0 drain0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xd1 VDD clear1 drain1 VSS sg13_lv_nmos w=1u l=0.5u ng=2
xd2 VDD clear2 drain2 VSS sg13_lv_nmos w=2u l=0.5u ng=4
xd3 VDD clear3 drain3 VSS sg13_lv_nmos w=4u l=0.5u ng=8
xd4 VDD clear4 drain4 VSS sg13_lv_nmos w=8u l=0.5u ng=16
xd5 VDD clear5 drain5 VSS sg13_lv_nmos w=16u l=0.5u ng=32

* fixed path to vs, always on, a copy of the msb switch
xrm VS VDD drainm VSS sg13_lv_nmos w=16u l=0.5u ng=32
.ends
