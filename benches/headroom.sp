scord saturation margins of the bias, the OTA and the DAC at zero input and at the top of the range
.include spice/scord.spice

* 1 turns on the DAC's probes, whose names exist in its schematic only
.param dac_probes = 0
.csparam dac_flag = {dac_probes}

* supply, trim code 32
vdd VDD 0 {vdd}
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

* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg

* rf source at zero amplitude
rsp RFP 0 50
rsn RFN 0 50

xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord
cload OUT 0 2p

* The pair's rectified current is a DC current into the load, so a DC sink at
* the detector node moves VS, and with it the amplifier and the OTA, exactly as
* a rise from RF does. The 2fc ripple stays on the detector's cmim.
isink xdut.xloop.vs 0 dc 0

.control
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0

* Every current source, cascode, mirror and amplifying device of the bias and
* the OTA. Diode-connected devices are left out, because they cannot leave
* saturation.
set nmos = ( xbias.xmn0 xbias.xmn1 xbias.xmnc1
+ xota.xmbn xota.xmbc xota.xmsf xota.xmt xota.xm1 xota.xm2 xota.xm4 xota.xm6 )
set pmos = ( xbias.xmp2 xota.xmpm xota.xmf1 xota.xmf2 xota.xmc1 xota.xmc2 xota.xm5 )
set dac_nmos = ( xmr xmrc xs0 xs1 xs2 xs3 xs4 xs5 xsm xc0 xc1 xc2 xc3 xc4 xc5 xcm )
set dac_pmos = ( xps xpc )

* nodes that a true operating point keeps between the rails
set rails = ( out iref xdut.xloop.vs xdut.xloop.vr xdut.xloop.inp xdut.xloop.inn
+ xdut.otaout xdut.xloop.vp xdut.xloop.vbn xdut.xloop.vbnc
+ xdut.xloop.xbias.nref0 xdut.xloop.xbias.n1 xdut.xloop.xbias.pb
+ xdut.xloop.xota.nbs xdut.xloop.xota.pb xdut.xloop.xota.nb xdut.xloop.xota.vbp xdut.xloop.xota.vcp
+ xdut.xloop.xota.tail xdut.xloop.xota.f1 xdut.xloop.xota.f2
+ xdut.xloop.xota.o1 xdut.xloop.xota.o2 xdut.xloop.xota.nz )

setplot new
set bench = $curplot
let sink = 0
let false_points = 0
let least = vector(2)
let dac_least = vector(2)

* zero input, with the reference pin's level and the room it leaves the source
op
let outside = 0
foreach node $rails
  let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
end
let out_now = v(out)
let iref_now = v(iref)
let room_now = v(vdd) - v(iref)
set point = $curplot
setplot $bench
let false_points = false_points + {$point}.outside
let out_zero = {$point}.out_now
let iref_zero = {$point}.iref_now
let room_zero = {$point}.room_now
destroy $point

* The swing limit is the output at which the OTA's output device xm5 leaves
* saturation (its Vds down to PSP's vdss). Above it the loop gain collapses and
* OUT no longer follows VS. The top point lies 0.1 V below it, so xm5 itself
* never sets the top margin.
let low = 0
let high = 1m
let step = 0
while step < 20
  let sink = (low + high) / 2
  alter isink dc = sink
  op
  let outside = 0
  foreach node $rails
    let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
  end
  let out_now = v(out)
  let output_margin = abs(@n.xdut.xloop.xota.xm5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xloop.xota.xm5.nsg13_lv_pmos[vdss])
  set point = $curplot
  setplot $bench
  let false_points = false_points + {$point}.outside
  let margin_read = {$point}.output_margin
  if margin_read > 0
    let low = sink
  else
    let high = sink
  end
  let out_limit = {$point}.out_now
  destroy $point
  let step = step + 1
end

let target = out_limit - 0.1
let low = 0
let high = sink
let step = 0
while step < 20
  let sink = (low + high) / 2
  alter isink dc = sink
  op
  let outside = 0
  foreach node $rails
    let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
  end
  let out_now = v(out)
  set point = $curplot
  setplot $bench
  let false_points = false_points + {$point}.outside
  let out_read = {$point}.out_now
  if out_read < target
    let low = sink
  else
    let high = sink
  end
  destroy $point
  let step = step + 1
end
let sink_top = (low + high) / 2

* least margin of every listed device at both points
let pass = 0
while pass < 2
  let sink = 0
  if pass > 0
    let sink = sink_top
  end
  alter isink dc = sink
  op
  let outside = 0
  foreach node $rails
    let outside = outside + (v($node) lt -0.001) + (v($node) gt (v(vdd) + 0.001))
  end
  let vs_now = v(xdut.xloop.vs)
  let out_now = v(out)
  set point = $curplot
  setplot $bench
  let false_points = false_points + {$point}.outside
  let out_read = {$point}.out_now
  let vs_read = {$point}.vs_now
  destroy $point
  if pass > 0
    let out_top = out_read
    let vs_top = vs_read
  end

  let worst = 1
  set name = none
  foreach device $nmos
    let margin = abs(@n.xdut.xloop.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xloop.{$device}.nsg13_lv_nmos[vdss])
    if margin < worst
      let worst = margin
      set name = $device
    end
  end
  foreach device $pmos
    let margin = abs(@n.xdut.xloop.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xloop.{$device}.nsg13_lv_pmos[vdss])
    if margin < worst
      let worst = margin
      set name = $device
    end
  end
  let least[pass] = worst
  if pass > 0
    set top_device = $name
  else
    set zero_device = $name
  end

  if dac_flag > 0.5
    let worst = 1
    set name = none
    foreach device $dac_nmos
      let margin = abs(@n.xdut.xloop.xdac.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xloop.xdac.{$device}.nsg13_lv_nmos[vdss])
      if margin < worst
        let worst = margin
        set name = xdac.$device
      end
    end
    foreach device $dac_pmos
      let margin = abs(@n.xdut.xloop.xdac.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xloop.xdac.{$device}.nsg13_lv_pmos[vdss])
      if margin < worst
        let worst = margin
        set name = xdac.$device
      end
    end
    let dac_least[pass] = worst
    if pass > 0
      set dac_top_device = $name
    else
      set dac_zero_device = $name
    end
  end
  let pass = pass + 1
end

* a node outside the rails marks a false solution, so no figure is printed
if false_points > 0
  echo "error: $&false_points operating points put a node outside the rails"
else
  let out_zero_v = out_zero
  let out_limit_v = out_limit
  let out_top_v = out_top
  let vs_top_v = vs_top
  let sink_top_ua = 1e6 * sink_top
  let sat_margin_zero_mv = 1e3 * least[0]
  let sat_margin_top_mv = 1e3 * least[1]
  let sat_margin_mv = 1e3 * vecmin(least)
  let iref_pin_v = iref_zero
  let iref_room_v = room_zero
  print out_zero_v out_limit_v out_top_v vs_top_v sink_top_ua
  print iref_pin_v iref_room_v
  print sat_margin_zero_mv sat_margin_top_mv sat_margin_mv
  echo "least margin at zero input: $zero_device"
  echo "least margin at the top: $top_device"

  if dac_flag > 0.5
    let dac_margin_zero_mv = 1e3 * dac_least[0]
    let dac_margin_top_mv = 1e3 * dac_least[1]
    let dac_margin_mv = 1e3 * vecmin(dac_least)
    print dac_margin_zero_mv dac_margin_top_mv dac_margin_mv
    echo "least DAC margin at zero input: $dac_zero_device"
    echo "least DAC margin at the top: $dac_top_device"
  end
end
.endc
.end
