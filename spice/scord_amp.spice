.subckt scord_amp VDD VSS VS VR INP INN OTAOUT OUT
* inverting side, g = r2 / (r1 + rl)
* r1 short against rl, since g multiplies its noise
xr1n VS INN VSS rppd w=1u l=4.25u
xr2n INN OTAOUT VSS rppd w=1u l=30.9u

* non-inverting side, divider is the + side r2 (5 r2 over 1.25 r2)
xr1p VR INP VSS rppd w=1u l=4.25u
xrtop VDD INP VSS rppd w=1u l=154.5u
xrbot INP VSS VSS rppd w=1u l=38.6u

* output pole with the 2 pF load, 24 MHz from ro (co + 2 pF) alone, for noise bandwidth
xro OTAOUT OUT VSS rppd w=1u l=8u
xco OUT VSS cap_cmim w=26u l=26u
.ends
