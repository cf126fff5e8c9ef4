scord response at 10.5 GHz against 1.9 GHz, one tone of -20 dBm
.include spice/scord.spice
.func half_emf(p) = {sqrt(0.8*pow(10, p/10))/2}
.param carrier = 1.9e9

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

* 100 ohm differential source, zero input then the tone from 110 ns, 1 ns edge
vamp amp 0 pwl(0 0 110n 0 111n {half_emf(-20)})
bsp sp 0 v = v(amp)*sin(2*pi*carrier*time)
bsn sn 0 v = -v(amp)*sin(2*pi*carrier*time)
rsp sp RFP 50
rsn sn RFN 50

xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord
cload OUT 0 2p

.control
* each window is 50 ns after 60 ns of settling, a whole number of carrier periods
save v(OUT)
tran 25p 220n 0 25p
meas tran zero_low avg v(OUT) from=60n to=110n
meas tran tone_low avg v(OUT) from=170n to=220n
let rise_1g9_mv = 1e3*(tone_low - zero_low)
set low = $curplot

* 21 points a carrier period at 10.5 GHz
alterparam carrier = 10.5e9
reset
save v(OUT)
tran 4.5p 220n 0 4.5p
meas tran zero_high avg v(OUT) from=60n to=110n
meas tran tone_high avg v(OUT) from=170n to=220n
let rise_10g5_mv = 1e3*(tone_high - zero_high)

let rise_1g9_mv = {$low}.rise_1g9_mv
let response_drop_db = abs(10*log10(rise_10g5_mv/rise_1g9_mv))
print rise_1g9_mv rise_10g5_mv response_drop_db
rusage trantime tranpoints
.endc
.end
