scord trim register in d_cosim driving the trim pins of the whole circuit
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

* tester bus: 20 ns clock, reset pulse, one load of code 31
.param tload = 2.51u
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_n 0 pwl(0 {vdd} 50n {vdd} 51n 0 120n 0 121n {vdd})
vload load 0 pwl(0 0 {tload} 0 {tload + 1n} {vdd} {tload + 20n} {vdd} {tload + 21n} 0)
vc5 c5 0 0
vc4 c4 0 {vdd}
vc3 c3 0 {vdd}
vc2 c2 0 {vdd}
vc1 c1 0 {vdd}
vc0 c0 0 {vdd}
abus [clk rst_n load c5 c4 c3 c2 c1 c0] [dclk drst dload dc5 dc4 dc3 dc2 dc1 dc0] bus_in
.model bus_in adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd})

* register, compiled by iverilog in this run's folder
aregister [dclk drst dload dc5 dc4 dc3 dc2 dc1 dc0] [dt5 dt4 dt3 dt2 dt1 dt0] trim_register
.model trim_register d_cosim simulation = "ivlng" sim_args = ["scord_trim_cosim.vvp"]

* trim pins through 1 ns bridges and the 1 k source
aout [dt5 dt4 dt3 dt2 dt1 dt0] [drive5 drive4 drive3 drive2 drive1 drive0] pins_out
.model pins_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {0.5 * vdd} t_rise = 1n t_fall = 1n)
rt0 T0 drive0 1k
rt1 T1 drive1 1k
rt2 T2 drive2 1k
rt3 T3 drive3 1k
rt4 T4 drive4 1k
rt5 T5 drive5 1k

* gain pins at code 32
vghi ghi 0 {vdd}
rg0 G0 0 1k
rg1 G1 0 1k
rg2 G2 0 1k
rg3 G3 0 1k
rg4 G4 0 1k
rg5 G5 ghi 1k

.control
shell iverilog -g2012 -s scord_trim_cosim -o scord_trim_cosim.vvp $ROOT/tb/scord_trim_cosim.sv $ROOT/rtl/scord_trim.sv
save v(VDD) v(OUT) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)
tran 1n 4.8u 0 5n

* code on the pins from the pin voltages
let half = 0.5 * v(VDD)[0]
meas tran reset_t0 find v(T0) at=2.4u
meas tran reset_t1 find v(T1) at=2.4u
meas tran reset_t2 find v(T2) at=2.4u
meas tran reset_t3 find v(T3) at=2.4u
meas tran reset_t4 find v(T4) at=2.4u
meas tran reset_t5 find v(T5) at=2.4u
meas tran load_t0 find v(T0) at=4.7u
meas tran load_t1 find v(T1) at=4.7u
meas tran load_t2 find v(T2) at=4.7u
meas tran load_t3 find v(T3) at=4.7u
meas tran load_t4 find v(T4) at=4.7u
meas tran load_t5 find v(T5) at=4.7u
meas tran out_reset avg v(OUT) from=2.0u to=2.5u
meas tran out_load avg v(OUT) from=4.3u to=4.8u

let code_reset = 32 * (reset_t5 gt half) + 16 * (reset_t4 gt half) + 8 * (reset_t3 gt half) + 4 * (reset_t2 gt half) + 2 * (reset_t1 gt half) + (reset_t0 gt half)
let code_load = 32 * (load_t5 gt half) + 16 * (load_t4 gt half) + 8 * (load_t3 gt half) + 4 * (load_t2 gt half) + 2 * (load_t1 gt half) + (load_t0 gt half)
let step_mv = 1e3 * abs(out_load - out_reset) / abs(code_load - code_reset)
print code_reset
print code_load
print step_mv
.endc
.end
