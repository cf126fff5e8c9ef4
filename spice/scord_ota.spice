.subckt scord_ota VDD VSS INP INN OTAOUT VBN VBNC
* stand-in first cut, replaced by the ota design
xmt1 nt VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmtc1 tail VBNC nt VSS sg13_lv_nmos w=2u l=1u ng=1
xmt2 nt2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmtc2 tail VBNC nt2 VSS sg13_lv_nmos w=2u l=1u ng=1
xmt3 nt3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmtc3 tail VBNC nt3 VSS sg13_lv_nmos w=2u l=1u ng=1
xmt4 nt4 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmtc4 tail VBNC nt4 VSS sg13_lv_nmos w=2u l=1u ng=1
xm1 d1 INN tail VSS sg13_lv_nmos w=10u l=0.5u ng=2
xm2 d2 INP tail VSS sg13_lv_nmos w=10u l=0.5u ng=2
xm3 d1 d1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
xm4 d2 d1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
xm5 OTAOUT d2 VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
xm6 OTAOUT VBN VSS VSS sg13_lv_nmos w=20u l=2u ng=10
xrz d2 nz VSS rppd w=1u l=4u
xcc nz OTAOUT cap_cmim w=18u l=18u
.ends
