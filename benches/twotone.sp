scord 2fm and 4fm products, two tones of -20 dBm at fm = 1 MHz
.include spice/scord.spice
.func half_emf(p) = {sqrt(0.8*pow(10, p/10))/2}

* supply, reference, trim code 32
vdd VDD 0 {vdd}
* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg
vhi hi 0 {vdd}
rt0 0 T0 1k
rt1 0 T1 1k
rt2 0 T2 1k
rt3 0 T3 1k
rt4 0 T4 1k
rt5 hi T5 1k

* gain pins from the gain code, 32 unless a run sets it
.param gcode = 32
.param gbit0 = {gcode - 2 * floor(gcode / 2)}
.param gbit1 = {floor(gcode / 2) - 2 * floor(gcode / 4)}
.param gbit2 = {floor(gcode / 4) - 2 * floor(gcode / 8)}
.param gbit3 = {floor(gcode / 8) - 2 * floor(gcode / 16)}
.param gbit4 = {floor(gcode / 16) - 2 * floor(gcode / 32)}
.param gbit5 = {floor(gcode / 32)}
vg0 gdrive0 0 {vdd * gbit0}
vg1 gdrive1 0 {vdd * gbit1}
vg2 gdrive2 0 {vdd * gbit2}
vg3 gdrive3 0 {vdd * gbit3}
vg4 gdrive4 0 {vdd * gbit4}
vg5 gdrive5 0 {vdd * gbit5}
rg0 G0 gdrive0 1k
rg1 G1 gdrive1 1k
rg2 G2 gdrive2 1k
rg3 G3 gdrive3 1k
rg4 G4 gdrive4 1k
rg5 G5 gdrive5 1k

* tones at 1.9 GHz +- 1 MHz from 10 ns, 1 ns edge
vamp amp 0 pwl(0 0 10n 0 11n {half_emf(-20)})
bsp spx 0 v = v(amp)*(sin(2*pi*1.899e9*time) + sin(2*pi*1.901e9*time))
bsn sn 0 v = -v(amp)*(sin(2*pi*1.899e9*time) + sin(2*pi*1.901e9*time))
vnoise spx sp 0
rsp sp RFP 50
rsn sn RFN 50

xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord
cload OUT 0 2p

.control
* one envelope period after 300 ns of settling, at the bench's maximum step and
* again at half of it: the 4fm line is the first to show the step's error
save v(OUT)
set wr_vecnames
set wr_singlescale
let step = 10p
let half_step = step / 2
tran $&step 800n 0 $&step
wrdata twotone_out.txt v(OUT)
rusage trantime tranpoints
tran $&half_step 800n 0 $&half_step
wrdata twotone_half_out.txt v(OUT)
rusage trantime tranpoints
setplot new
let idx = vector(1)
let t0 = 300n
let t1 = 800n
let step = const.step
let half_step = const.half_step
wrdata twotone_window.txt t0 t1 step half_step
.endc
.end
