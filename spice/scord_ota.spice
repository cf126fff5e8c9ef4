.subckt scord_ota VDD VSS INP INN OTAOUT VBN VBNC
* local bias from one unit
xmbn nbs VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; unit sink, 10 uA
xmbc pb VBNC nbs VSS sg13_lv_nmos w=4u l=1u ng=1 ; wide cascode, lifts the sink's drain
xmpb pb pb VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ; weak inversion, keeps pb high for xmbc
xmpm nb pb VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ; 1:1 copy into nb
xmnb nb nb VSS VSS sg13_lv_nmos w=16u l=2u ng=4 ; reference for the sinks

* fold source gate
xmsf vbp nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ; half of xmnb, 6 uA
xmpf vbp vbp VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ; 1:14.8 into each fold source

* cascode gate
* The gate sits near 0.15 V at 1.08 V and 85 C, too low for a sink, so the
* diode is loaded with a resistor. The switch opens it when IREF is off.
xmpv vcp vcp VDD VDD sg13_lv_pmos w=1u l=2.6u ng=1 ; strong inversion, tracks vsg of the cascodes plus vdss of the sources
xrcp vcp ncp VSS rppd w=0.5u l=88u ; about 47 kohm, 4 to 7 uA
xmcp ncp VBNC VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; triode, about 1 % of xrcp

* input pair and tail
xmt tail nb VSS VSS sg13_lv_nmos w=192u l=2u ng=48 ; 12 units, 132 uA
xm1 f1 INN tail VSS sg13_lv_nmos w=64u l=0.5u ng=8 ; w*l = 32 um^2 for offset
xm2 f2 INP tail VSS sg13_lv_nmos w=64u l=0.5u ng=8 ; w*l = 32 um^2 for offset

* folded cascode
xmf1 f1 vbp VDD VDD sg13_lv_pmos w=37u l=2u ng=10 ; strong inversion, low gm for noise, 85 uA, 19 uA on to the cascode
xmf2 f2 vbp VDD VDD sg13_lv_pmos w=37u l=2u ng=10 ; strong inversion, low gm for noise, 85 uA, 19 uA on to the cascode
xmc1 o1 vcp f1 VDD sg13_lv_pmos w=48u l=0.5u ng=4 ; weak inversion, low vdss
xmc2 o2 vcp f2 VDD sg13_lv_pmos w=48u l=0.5u ng=4 ; weak inversion, low vdss
xm3 o1 o1 VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; short, so the mirror pole stays far above the crossing; wide for a low vdss under o2 at the top
xm4 o2 o1 VSS VSS sg13_lv_nmos w=15.04u l=0.5u ng=4 ; 6 % under xm3, offsets o2 sitting above o1

* second stage
* xm6 is drawn at 0.3 um, where the halo gives the highest vth, so o2 keeps
* xm4 in saturation when OUT is at the top and R2 takes current from the output.
xm5 OTAOUT pb VDD VDD sg13_lv_pmos w=576u l=1u ng=144 ; 18 xmpb, 190 uA, weak inversion for swing
xm6 OTAOUT o2 VSS VSS sg13_lv_nmos w=62.4u l=0.3u ng=16 ; 245 uA at zero input

* With IREF off, ncp rises to vcp and this device holds o2 at VSS. Otherwise o2
* floats up, and xm6 draws about 70 uA from VDD through RL, R1 and R2.
xmoff o2 ncp VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ; gate at a few mV when biased, under 4 nA

* compensation
xrz o2 nz VSS rppd w=1u l=14u ; 3.7 kohm, zero near 80 MHz for lead at the crossing
xcc nz OTAOUT cap_cmim w=18.9u l=18.9u ; 0.54 pF, 8 dB of loop gain or more at 15 MHz, and no wider, for noise

* wire estimates until the ota is drawn
cwf1 f1 VSS 20f
cwf2 f2 VSS 20f
cwo1 o1 VSS 20f
cwo2 o2 VSS 20f
cwnz nz VSS 20f
cwtail tail VSS 20f
cwvbp vbp VSS 20f
cwvcp vcp VSS 20f
cwnb nb VSS 20f
cwpb pb VSS 20f
.ends
