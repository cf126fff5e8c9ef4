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

* sinks, one 0.5u/11u finger per lsb (0.56 uA from the 10 uA unit)
xs0 tail0 VBN VSS VSS sg13_lv_nmos w=0.5u l=11u ng=1
xs1 tail1 VBN VSS VSS sg13_lv_nmos w=1u l=11u ng=2
xs2 tail2 VBN VSS VSS sg13_lv_nmos w=2u l=11u ng=4
xs3 tail3 VBN VSS VSS sg13_lv_nmos w=4u l=11u ng=8
xs4 tail4 VBN VSS VSS sg13_lv_nmos w=8u l=11u ng=16
xs5 tail5 VBN VSS VSS sg13_lv_nmos w=16u l=11u ng=32
xsm tailm VBN VSS VSS sg13_lv_nmos w=16u l=11u ng=32

* cascodes at the unit's w/l ratio, so the tails sit near the unit's drain
* and the lsb follows the unit over corners
xc0 drain0 VBNC tail0 VSS sg13_lv_nmos w=0.5u l=5.5u ng=1
xc1 drain1 VBNC tail1 VSS sg13_lv_nmos w=1u l=5.5u ng=2
xc2 drain2 VBNC tail2 VSS sg13_lv_nmos w=2u l=5.5u ng=4
xc3 drain3 VBNC tail3 VSS sg13_lv_nmos w=4u l=5.5u ng=8
xc4 drain4 VBNC tail4 VSS sg13_lv_nmos w=8u l=5.5u ng=16
xc5 drain5 VBNC tail5 VSS sg13_lv_nmos w=16u l=5.5u ng=32
xcm drainm VBNC tailm VSS sg13_lv_nmos w=16u l=5.5u ng=32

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
