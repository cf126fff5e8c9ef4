scord trim register in d_cosim driving both trim codes of the whole circuit
.include spice/scord.spice

vdd VDD 0 {vdd}
xdut VDD 0 RFP RFN IREF T0 T1 T2 T3 T4 T5 G0 G1 G2 G3 G4 G5 OUT scord

* rf source at zero amplitude
rsp RFP 0 50
rsn RFN 0 50

* the mcu's reference, a cascoded pmos mirror: 10 Mohm of output impedance,
* 10 uA into the pin at its level of 0.745 V at tt
iiref 0 IREF {iref - 45.5n}
rref VDD IREF 10meg
cl OUT 0 2p

* tester bus: 20 ns clock rising at 10 ns + k 20 ns, reset pulse, then code 31
* into trim, code 40 into trim and code 33 into gain
* load, sel and code change 5 ns after a rising clock edge, so each load pulse
* spans exactly one rising edge and none of its edges races the clock
.param tload1 = 2.515u
.param tload2 = 3.515u
.param tload3 = 4.515u
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_n 0 pwl(0 {vdd} 50n {vdd} 51n 0 120n 0 121n {vdd})
vload load 0 pwl(0 0
+ {tload1} 0 {tload1 + 1n} {vdd} {tload1 + 20n} {vdd} {tload1 + 21n} 0
+ {tload2} 0 {tload2 + 1n} {vdd} {tload2 + 20n} {vdd} {tload2 + 21n} 0
+ {tload3} 0 {tload3 + 1n} {vdd} {tload3 + 20n} {vdd} {tload3 + 21n} 0)
vsel sel 0 pwl(0 0 {tload3} 0 {tload3 + 1n} {vdd})
vc5 c5 0 pwl(0 0 {tload2} 0 {tload2 + 1n} {vdd})
vc4 c4 0 pwl(0 {vdd} {tload2} {vdd} {tload2 + 1n} 0)
vc3 c3 0 pwl(0 {vdd} {tload3} {vdd} {tload3 + 1n} 0)
vc2 c2 0 pwl(0 {vdd} {tload2} {vdd} {tload2 + 1n} 0)
vc1 c1 0 pwl(0 {vdd} {tload2} {vdd} {tload2 + 1n} 0)
vc0 c0 0 pwl(0 {vdd} {tload2} {vdd} {tload2 + 1n} 0 {tload3} 0 {tload3 + 1n} {vdd})
abus [clk rst_n load sel c5 c4 c3 c2 c1 c0] [dclk drst dload dsel dc5 dc4 dc3 dc2 dc1 dc0] bus_in
.model bus_in adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd})

* register, compiled by iverilog in this run's folder
aregister [dclk drst dload dsel dc5 dc4 dc3 dc2 dc1 dc0]
+ [dg5 dg4 dg3 dg2 dg1 dg0 dt5 dt4 dt3 dt2 dt1 dt0] trim_register
.model trim_register d_cosim simulation = "ivlng" sim_args = ["scord_trim_cosim.vvp"]

* trim pins through 1 ns bridges and the 1 k source
aout [dt5 dt4 dt3 dt2 dt1 dt0 dg5 dg4 dg3 dg2 dg1 dg0]
+ [drive5 drive4 drive3 drive2 drive1 drive0 gdrive5 gdrive4 gdrive3 gdrive2 gdrive1 gdrive0] pins_out
.model pins_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {0.5 * vdd} t_rise = 1n t_fall = 1n)
rt0 T0 drive0 1k
rt1 T1 drive1 1k
rt2 T2 drive2 1k
rt3 T3 drive3 1k
rt4 T4 drive4 1k
rt5 T5 drive5 1k
rg0 G0 gdrive0 1k
rg1 G1 gdrive1 1k
rg2 G2 gdrive2 1k
rg3 G3 gdrive3 1k
rg4 G4 gdrive4 1k
rg5 G5 gdrive5 1k

.control
shell iverilog -g2012 -s scord_trim_cosim -o scord_trim_cosim.vvp $ROOT/tb/scord_trim_cosim.sv $ROOT/rtl/scord_trim.sv
save v(VDD) v(OUT) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(G0) v(G1) v(G2) v(G3) v(G4) v(G5)
tran 1n 5.5u 0 5n

* codes on the pins from the pin voltages
let half = 0.5 * v(VDD)[0]
let trim_pins = 32 * (v(T5) gt half) + 16 * (v(T4) gt half) + 8 * (v(T3) gt half) + 4 * (v(T2) gt half) + 2 * (v(T1) gt half) + (v(T0) gt half)
let gain_pins = 32 * (v(G5) gt half) + 16 * (v(G4) gt half) + 8 * (v(G3) gt half) + 4 * (v(G2) gt half) + 2 * (v(G1) gt half) + (v(G0) gt half)
meas tran code_reset find trim_pins at=2.4u
meas tran gain_reset find gain_pins at=2.4u
meas tran code_load find trim_pins at=3.4u
meas tran code_offset find trim_pins at=5.4u
meas tran gain_load find gain_pins at=5.4u

* output at each code once settled
meas tran out_reset avg v(OUT) from=2.0u to=2.5u
meas tran out_load avg v(OUT) from=3.3u to=3.5u
meas tran out_offset avg v(OUT) from=4.3u to=4.5u
meas tran out_gain avg v(OUT) from=5.3u to=5.5u

* gain step as the ratio of the offsets from code 32 that the two gain codes give
let step_mv = 1e3 * abs(out_load - out_reset) / abs(code_load - code_reset)
let offset_mv = 1e3 * abs(out_offset - out_reset)
let gain_step_db = 10 * log10((out_gain - out_reset) / (out_offset - out_reset)) / (gain_load - gain_reset)
print code_reset
print code_load
print step_mv
print gain_reset
print gain_load
print code_offset
print offset_mv
print gain_step_db
.endc
.end
