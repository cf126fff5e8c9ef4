scord responsivity trim: amplifier gain at every gain code, rise at the ends
.include spice/scord.spice
.func half_emf(p) = {sqrt(0.8*pow(10, p/10))/2}

* supply and reference
vdd VDD 0 {vdd}
* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg

* trim and gain pins from dc sources that the control section sets, codes 32
vt0 td0 0 0
vt1 td1 0 0
vt2 td2 0 0
vt3 td3 0 0
vt4 td4 0 0
vt5 td5 0 {vdd}
rt0 td0 T0 1k
rt1 td1 T1 1k
rt2 td2 T2 1k
rt3 td3 T3 1k
rt4 td4 T4 1k
rt5 td5 T5 1k
vg0 gd0 0 0
vg1 gd1 0 0
vg2 gd2 0 0
vg3 gd3 0 0
vg4 gd4 0 0
vg5 gd5 0 {vdd}
rg0 gd0 G0 1k
rg1 gd1 G1 1k
rg2 gd2 G2 1k
rg3 gd3 G3 1k
rg4 gd4 G4 1k
rg5 gd5 G5 1k

* 100 ohm differential source at -20 dBm, zero in the operating point
vamp amp 0 dc 0 pwl(0 {half_emf(-20)} 1u {half_emf(-20)})
bsp sp 0 v = v(amp)*sin(2*pi*1.9e9*time)
bsn sn 0 v = -v(amp)*sin(2*pi*1.9e9*time)
rsp sp RFP 50
rsn sn RFN 50

xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord
cload OUT 0 2p
.csparam supply = {vdd}

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0

* The rise scales with the amplifier's gain, and the gain at each code is read
* at DC from the DAC's offset step (trim codes 24 and 40), whose current enters
* VS and VR as the detector's does. The longest branches settle in tens of ns,
* so a stepped transient would read them before they settle.
setplot new
set results = $curplot
let gain_v = vector(64)
let rise_v = vector(3)
let code = 0
while code < 64
  let d0 = supply * (code - 2 * floor(code / 2))
  let d1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let d2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let d3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let d4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let d5 = supply * floor(code / 32)
  alter vg0 dc = $&d0
  alter vg1 dc = $&d1
  alter vg2 dc = $&d2
  alter vg3 dc = $&d3
  alter vg4 dc = $&d4
  alter vg5 dc = $&d5

  * trim code 24, then 40
  alter vt3 dc = $&supply
  alter vt4 dc = $&supply
  alter vt5 dc = 0
  op
  let out_24 = v(out)
  set point = $curplot
  setplot $results
  let low = {$point}.out_24
  destroy $point
  alter vt4 dc = 0
  alter vt5 dc = $&supply
  op
  let out_40 = v(out)
  set point = $curplot
  setplot $results
  let gain_v[code] = low - {$point}.out_40
  destroy $point
  let code = code + 1
end
alter vt3 dc = 0

* rise at -20 dBm with RF at gain codes 0, 32 and 63, trim code 32: 60 ns to
* settle, then 95 carrier periods averaged, less the zero-input output
let ends = vector(3)
let ends[1] = 32
let ends[2] = 63
let k = 0
while k < 3
  let code = ends[k]
  let d0 = supply * (code - 2 * floor(code / 2))
  let d1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let d2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let d3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let d4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let d5 = supply * floor(code / 32)
  alter vg0 dc = $&d0
  alter vg1 dc = $&d1
  alter vg2 dc = $&d2
  alter vg3 dc = $&d3
  alter vg4 dc = $&d4
  alter vg5 dc = $&d5
  op
  let zero_out = v(out)
  set point = $curplot
  setplot $results
  let zero = {$point}.zero_out
  destroy $point
  save v(OUT)
  tran 25p 110n 0 25p
  unlet mout
  meas tran mout avg v(OUT) from=60n to=110n
  set point = $curplot
  setplot $results
  let rise_v[k] = {$point}.mout - zero
  destroy $point
  let k = k + 1
end

let steps_db = 10 * log10(gain_v[1,63] / gain_v[0,62])
let step_max_db = vecmax(steps_db)
let step_min_db = vecmin(steps_db)
let range_low_db = 10 * log10(rise_v[0] / rise_v[1])
let range_high_db = 10 * log10(rise_v[2] / rise_v[1])
let dc_low_db = 10 * log10(gain_v[0] / gain_v[32])
let dc_high_db = 10 * log10(gain_v[63] / gain_v[32])
let rise_mid_mv = 1e3 * rise_v[1]
print step_max_db step_min_db range_low_db range_high_db dc_low_db dc_high_db rise_mid_mv
.endc
.end
