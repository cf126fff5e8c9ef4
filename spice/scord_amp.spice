.subckt scord_amp VDD VSS VS VR INP INN OTAOUT OUT
* inverting side, g = r2 / (r1 + rl)
xr1n VS INN VSS rppd w=1u l=8.5u
xr2n INN OTAOUT VSS rppd w=1u l=46u

* non-inverting side, divider is the + side r2 (5 r2 over 1.25 r2)
xr1p VR INP VSS rppd w=1u l=8.5u
xrtop VDD INP VSS rppd w=1u l=230u
xrbot INP VSS VSS rppd w=1u l=57.5u

* output pole with the 2 pF load
xro OTAOUT OUT VSS rppd w=1u l=5.5u
xco OUT VSS cap_cmim w=26u l=26u
.ends
