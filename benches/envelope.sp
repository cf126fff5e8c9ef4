scord envelope response at 15 MHz, two tones of -23 dBm
.include spice/scord.spice
.func half_emf(p) = {sqrt(0.8*pow(10, p/10))/2}

* supply, reference, trim and gain codes 32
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
rg0 0 G0 1k
rg1 0 G1 1k
rg2 0 G2 1k
rg3 0 G3 1k
rg4 0 G4 1k
rg5 hi G5 1k

* tones at 1.9 GHz +- 7.5 MHz from 110 ns, 1 ns edge
vamp amp 0 pwl(0 0 110n 0 111n {half_emf(-23)})
bsp spx 0 v = v(amp)*(sin(2*pi*1.8925e9*time) + sin(2*pi*1.9075e9*time))
bsn sn 0 v = -v(amp)*(sin(2*pi*1.8925e9*time) + sin(2*pi*1.9075e9*time))
vnoise spx sp 0
rsp sp RFP 50
rsn sn RFN 50

xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord
cload OUT 0 2p

.control
* zero input over 60 to 110 ns, then 4 envelope periods after 200 ns of settling
save v(OUT)
tran 25p 577n 0 25p
meas tran zero_out avg v(OUT) from=60n to=110n
set run = $curplot
setplot new
let idx = vector(1)
let out_v = {$run}.zero_out
set wr_vecnames
set wr_singlescale
wrdata envelope_zero.txt out_v
let t0 = 310n
let t1 = 310n + 4/15e6
wrdata envelope_window.txt t0 t1
setplot {$run}
wrdata envelope_out.txt v(OUT)
rusage trantime tranpoints
.endc
.end
