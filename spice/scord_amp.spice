.subckt scord_amp VDD VSS VS VR INP INN OTAOUT OUT G0 G1 G2 G3 G4 G5
* inverting side, g = r2 / (r1 + rl) at gain code 32
* r1 short against rl, since g multiplies its noise
xr1n VS INN VSS rppd w=1u l=4.25u
xran OTAOUT mn VSS rppd w=1u l=11.25u
xrbn mn INN VSS rppd w=1u l=11.25u

* non-inverting side, the divider is the + side ra (5 ra over 1.25 ra, thevenin
* 2.98 kohm at 0.2 vdd)
xr1p VR INP VSS rppd w=1u l=4.25u
xrtop VDD mp VSS rppd w=1u l=57.33u
xrbot mp VSS VSS rppd w=1u l=14.13u
xrbp mp INP VSS rppd w=1u l=11.25u

* The gain shunt floats between the two halves, which sit at one voltage at
* zero input, so it carries only the signal and the zero stays at every code.
* Its branches are binary counts of one 32.28 um unit in series, and each
* switch sits on mp, the quiet side, scaled with its branch so that ron stays
* the same part of every branch.
xrg0 mn sg0 VSS rppd w=1u l=1032.96u
xrg1 mn sg1 VSS rppd w=1u l=516.48u
xrg2 mn sg2 VSS rppd w=1u l=258.24u
xrg3 mn sg3 VSS rppd w=1u l=129.12u
xrg4 mn sg4 VSS rppd w=1u l=64.56u
xrg5 mn sg5 VSS rppd w=1u l=32.28u
xmg0 sg0 G0 mp VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmg1 sg1 G1 mp VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmg2 sg2 G2 mp VSS sg13_lv_nmos w=8u l=0.13u ng=4
xmg3 sg3 G3 mp VSS sg13_lv_nmos w=16u l=0.13u ng=8
xmg4 sg4 G4 mp VSS sg13_lv_nmos w=32u l=0.13u ng=16
xmg5 sg5 G5 mp VSS sg13_lv_nmos w=64u l=0.13u ng=32

* wire estimates until the amplifier is drawn
cwmn mn VSS 20f
cwmp mp VSS 20f
cwsg0 sg0 VSS 20f
cwsg1 sg1 VSS 20f
cwsg2 sg2 VSS 20f
cwsg3 sg3 VSS 20f
cwsg4 sg4 VSS 20f
cwsg5 sg5 VSS 20f

* output pole with the 2 pF load, 24 MHz from ro (co + 2 pF) alone, for noise bandwidth
xro OTAOUT OUT VSS rppd w=1u l=8u
xco OUT VSS cap_cmim w=26u l=26u
.ends
