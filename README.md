# SCORD

SCORD is a square-law RF power detector hard macro on IHP SG13G2 for a 1.9 GHz
radio microcontroller. A pseudo-differential pair of sg13_lv NMOS devices,
biased in moderate inversion, sums its drain currents into an rppd load, so
the even-order current, and with it the voltage at the detector node VS, falls
in proportion to the input power. The RF pins are AC-coupled to the gates, and
the two 50 Ω halves of the 100 Ω termination run from each gate to the
decoupled bias node Vp, so each gate sees 50 Ω in band. An identical replica
with the same gate network and no RF sets the reference VR. A difference
amplifier with a two-stage Miller OTA gives OUT = 0.2·VDD + G·(VR − VS)
through an output pole that sets the envelope bandwidth, and a 6-bit current
DAC trims the zero-input output in production. Firmware reads OUT with an ADC
for transmit-power levelling and built-in test.

```
            scord_term                   scord_det                    scord_amp + scord_ota
 RFP ──┤├── gp ─┬─ 50Ω ─┐              VDD ─ RL ─┬─ vs ── R1 ──┬── inn ─(−)
       Cc       │       vp ─ Cvp        M1,M2 ────┘              R2           ├─ otaout ── Ro ──┬── OUT
 RFN ──┤├── gn ─┴─ 50Ω ─┘               M3,M4 ────┐  vr ── R1 ──┬── inp ─(+)                   Co   (2 pF load)
 VSS ──┤├── grp,grn ─ 50Ω ─ vp         VDD ─ RL ─┴─ vr          R2 = divider to 0.2·VDD
       Cc (replica)                              ▲ code × ILSB  ▲ 32 × ILSB into vs
 IREF ─▶ scord_bias ─▶ vp, vbn, vbnc         T[5:0] ─▶ scord_dac
                                                ▲
 tester bus ─▶ clk, rst_n, load, code[5:0] ─▶ scord_trim (MCU logic)
```

The termination, the detector core and the DAC are drawn (`layout/scord_core.py`,
one klayout.db script); the bias, the OTA and the amplifier are schematics. The
trim register `scord_trim` (`rtl/scord_trim.sv`) sits in the MCU's standard-cell
logic between the tester's bus and the trim pins. The Verilog-A model
`model/scord.va` stands for the macro in system simulations.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

The figures below are from one whole `signoff run signoff/scord.toml` on commit
73d25bf, on an 8-core machine, with the termination, the detector core and the
DAC simulated from their extracted netlists (Magic's, with parallel fingers
joined) and the bias, the OTA and the amplifier from their schematics. The
sign-off command marks such rows "met on the schematic", since part of the
circuit is still a schematic. CI runs the same command on every landing. The
run ended in SIGNOFF PASS.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| range_typical: square-law range at 1.9 GHz, tt | ≥ 20 dB | 29.4 dB | | | met |
| range: square-law range at 1.9 GHz | ≥ 20 dB | 29.4 dB | 29.5 dB | 29.5 dB | met |
| range_25db (stretch) | ≥ 25 dB | 29.4 dB | 29.5 dB | 29.5 dB | met |
| sqlaw_error: law error, −30 to −10 dBm | ≤ 1 dB | 0.07 dB | 0.11 dB | 0.05 dB | met |
| envelope_bw: response at 15 MHz, −20 dBm | ≥ −3 dB | −1.44 dB | −1.83 dB | −1.08 dB | met |
| im4_rejection: 2fm over 4fm, two tones of −20 dBm | ≥ 25 dB | 79.2 dB | 63.0 dB | 77.1 dB | met |
| zero_trimmed: after trim, 20 samples, worst | ≤ 2 mV | 0.97 mV | | | met |
| zero_untrimmed_sigma: before trim, σ of 20 samples (reported) | none | 16.1 mV | | | reported |
| zero_trimmed_corners: trimmed at 27 °C and 1.2 V, read at the corner, worst of 20 (reported) | none | | 3.60 mV | 2.96 mV | reported |
| ota_phase_margin | ≥ 60° | 80.8° | 78.1° | 78.3° | met |
| startup: OUT, VR, VS and the four gates settled | ≤ 10 µs | 1.13 µs | 1.40 µs | 0.89 µs | met |
| supply_current, IREF excluded | ≤ 2.0 mA | 1.21 mA | | | met |
| response_10g5 (stretch): drop at 10.5 GHz | ≤ 3 dB | 0.85 dB | 0.93 dB | 0.80 dB | met |
| model_agreement: model against transistors at −20 dBm | ≤ 0.5 dB | 0.076 dB | 0.066 dB | 0.086 dB | met |
| logic_bench: failed checks of the register bench (41,196 checks) | 0 | 0 | | | met |
| logic_reset: unknown or wrong output bits in the Icarus reset test | 0 | 0 | | | met |
| flow_setup_slack: routed register, slow and fast corners, 5 % derate | ≥ 0 ns | 11.21 ns | | | met |
| flow_hold_slack: the same | ≥ 0 ns | 0.18 ns | | | met |
| flow_violations: route and antenna | 0 | 0 | | | met |

The project's own rows, from the plan's budgets, in the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| range_bottom: P_lo, where the rise is 10 dB over the output noise | ≤ −30 dBm | −32.5 dBm | −34.9 dBm | −30.4 dBm |
| divider_balance: OUT − 0.2·VDD at code 32, no mismatch | ±4 mV | +0.06 mV | −0.39 mV | +0.93 mV |
| divider_supply_shift: 1.08 V against 1.32 V | ≤ 2 mV | 0.34 mV | 0.22 mV | 0.42 mV |
| trim_step at OUT | 1.5 to 2.5 mV | 2.00 mV | 2.20 mV | 1.84 mV |
| register_reset_code: code on T0 to T5 after reset, register in `d_cosim` | 32 | 32 | 32 | 32 |
| register_load_code: code on T0 to T5 after loading 31 | 31 | 31 | 31 | 31 |
| register_trim_step: OUT from code 32 to 31, register in `d_cosim` | 1.5 to 2.5 mV | 2.00 mV | 2.20 mV | 1.84 mV |
| output_pole: VS to OUT with 2 pF, model bench's amplifier run | ≥ 15 MHz | 20.5 MHz | 18.5 MHz | 22.9 MHz |

The logic and flow rows are judged once, at tt, since no analog corner bears
on them. The flow times its own slow and fast Liberty corners.

The same benches on the schematic of the same circuit (`signoff sim
signoff/scord.toml BENCHES --schematic` at the three corners, commit c26c2bf,
whose circuit is the one of 73d25bf,
trim bench not run) differ most in these rows, since the couplers' bottom
plates load the gates at 10.5 GHz:

| row | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| response_10g5 | extracted | 0.85 dB | 0.93 dB | 0.80 dB |
| | schematic | 0.34 dB | 0.38 dB | 0.32 dB |
| im4_rejection | extracted | 79.2 dB | 63.0 dB | 77.1 dB |
| | schematic | 81.0 dB | 59.9 dB | 77.0 dB |
| range_bottom (P_lo) | extracted | −32.5 dBm | −34.9 dBm | −30.4 dBm |
| | schematic | −32.6 dBm | −34.9 dBm | −30.4 dBm |
| output rise at −10 dBm | extracted | 228 mV | 358 mV | 149 mV |
| | schematic | 230 mV | 361 mV | 150 mV |

Every other row moved by less than 0.5° of phase margin, 0.03 dB, 0.03 µs or
0.01 mV.

Other figures that the sqlaw bench prints in the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| top of the range P_hi (law error passes 1 dB) | −3.1 dBm | −5.4 dBm | −0.9 dBm |
| output rise at −10 dBm | 228 mV | 358 mV | 149 mV |
| OUT at −10 dBm | 0.468 V | 0.573 V | 0.414 V |
| VS at zero input | 0.744 V | 0.644 V | 0.853 V |
| rms output noise, 1 kHz to 1 GHz | 409 µV | 376 µV | 436 µV |
| of which the pair's channels | 273 µV | 267 µV | 274 µV |
| of which the OTA | 209 µV | 172 µV | 244 µV |
| of which the gate networks | 90 µV | 94 µV | 85 µV |
| α4/α2, referred to EMF/2 of the source | −0.22 V⁻² | −0.71 V⁻² | +0.01 V⁻² |

![Output rise and law error against input power at tt](doc/img/sqlaw_tt.png)

The plot is drawn by `make` (`scord/plots.py`) from the sqlaw bench's table;
the one committed is from the run named above.

The trim codes chosen at tt run from 19 to 54 over the 20 samples, so no
sample needs code 0 or 63.

The crossings of process, passives, supply and temperature that the corners
leave out are in `signoff/scord_crossings.toml`, which CI runs whole on the
same extracted core: phase margin 72.1° to 86.3°, start-up 0.79 to 1.52 µs
and P_lo −30.1 to −35.1 dBm over the seven crossings (`make crossings` on
commit c26c2bf, whose other figures are in the design notes).

### Drawn cells

Each drawn cell has a configuration of its own (`signoff/scord_term.toml`,
`scord_det.toml`, `scord_dac.toml`), of kind analog, whose `signoff run`
checks DRC with the kit's KLayout deck, LVS, extraction, one row on the block
alone at the three corners, and the project's own measure of LU.b and the
wide-line spacing (`scord/rules.py`). Each ended in SIGNOFF PASS in the
`.ci/run` named under Run time.

| cell | area | DRC errors | LVS | row on the extracted block | own rule measure |
|---|---|---|---|---|---|
| scord_term | 41,567 µm² | 0 | match | return loss against 100 Ω at 1.9 GHz ≥ 15 dB: 16.5 to 17.0 dB | no N+ area; 0 places under the spacing rule |
| scord_det | 2,345 µm² | 0 | match | VS − VR at zero input ≤ 1 mV: 0.009 to 0.168 mV | N+ at most 5.1 µm from a tie; 0 places |
| scord_dac | 11,369 µm² | 0 | match | largest step error ≤ 0.5 LSB: at most 1.3e-5 LSB, LSB 0.56 to 0.57 µA | N+ at most 14.4 µm from a tie; 0 places |

| termination | detector core | DAC |
|---|---|---|
| ![scord_term](doc/img/layout_scord_term.png) | ![scord_det](doc/img/layout_scord_det.png) | ![scord_dac](doc/img/layout_scord_dac.png) |

The pictures are drawn from the built GDS by `make layout-plots`
(`layout/plot.py`).

### Model

The model bench (`benches/model.py`) fits α2, α4, the zero-input output, the
gate roll-off, the carrier pole, the output resistance and pole, and the top
of the swing from block runs at each corner, writes them into its run folder,
and runs the compiled model against the whole transistor circuit at −20 dBm.
The parameters and the records made with the model (`make records`) are in
the datasheet.

### Open items and planted faults

`signoff/pending`, which CI prints, holds no row: every part of the
specification is built and every row is met.

Five planted faults are caught in every run, each a patch under
`tests/faults/` that the sign-off command applies to a copy:

| fault | configuration | caught by |
|---|---|---|
| the OTA's compensation returned to the mirror's diode side | scord | ota_phase_margin, below 0° |
| the Vp generator's source drawn a twentieth of its width | scord | startup, over 10 µs at tt and ss_cold |
| the output pole's capacitor ten times too long (a model figure) | scord | output_pole, 5.2 to 7.3 MHz |
| the register's reset code written as 6'h32 (code 50) | scord | logic_bench |
| one DAC unit strapped to the wrong bit line in the layout | scord_dac | LVS |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | RF at 1.9 GHz, AC-coupled, no DC path; 100 Ω differential termination behind the couplers, return loss 16.5 dB or more at 1.9 GHz (extracted, `.ci/run` on 074cc03) |
| IREF | input | 10 µA reference current into the pin |
| T0 to T5 | input | trim code from `scord_trim`, T5 the MSB; code 32 is the untrimmed midpoint, a higher code lowers OUT |
| OUT | output | 0.2·VDD at zero input, rising with input power; drives 2 pF |

The trim register `scord_trim`, in the MCU's logic:

| port | direction | function |
|---|---|---|
| clk | input | peripheral clock, 20 ns |
| rst_n | input | asynchronous reset, active low, to code 32 |
| load | input | loads `code` at a rising edge of `clk` |
| code[5:0] | input | new trim code from the tester's bus |
| trim[5:0] | output | drives T0 to T5 |

## Building and testing

`make` draws the core and runs the detector at the typical corner, prints its
response and law error against input power, and draws `doc/img/sqlaw_tt.png`
from that run.

`make layout` draws `build/gds/scord_term.gds`, `scord_det.gds` and
`scord_dac.gds` with `layout/scord_core.py` in `$PYTHON_EXE`, and `make
extracted` writes Magic's netlist of each cell through `signoff extract` and
joins its parallel fingers (`scord/netlist.py`) into the netlist that every
configuration simulates.

`make test` is the project's test command, which CI runs through `.ci/run`: the
short tests of the Python measurements, the trim procedure, the model's
parameter file and coefficients, the rule measure and the netlist join
(pytest), the model's compilation, the layout and its extraction, then
`signoff run` on each configuration in `signoff/`, whole.

`make model` compiles the Verilog-A model with OpenVAF into
`build/model/scord.osdi`, which the model bench loads.

`make crossings` runs the sqlaw, zero, stability and start-up benches once at
each crossing, outside CI, and gathers their figures in
`build/crossings.txt`. `make layout-plots` draws the layout pictures.

`make plots` draws the datasheet's curves from the last whole run of
`signoff/scord.toml` in `build/signoff/scord`. `make records` runs the model
bench at the three corners and then the long records with the model (the law
from −40 to +5 dBm in 0.5 dB steps, the two-tone spectrum to 10·fm and the
response from 0.5 to 12 GHz), writes them under `build/records` with a summary
of their figures, and draws their curves. It takes about 5 minutes.

## Run time

One whole `.ci/run` on commit 1af3e79, in a clean clone with an empty HOME and
a copy of the shared folder beside it, took 9 min 57 s of wall time on 8 cores
(50 min of CPU): the short tests, the model's compilation, the layout and its
extraction, and the five configurations with their five planted faults. It
ended green, with every configuration in SIGNOFF PASS and the lock compared,
and gave the figures of the run on 73d25bf to the last digit.

ngspice's analysis time for each RF bench at tt, one thread, with the extracted
core (`make cputime` on commit 074cc03):

| bench | analysis time | time points |
|---|---|---|
| sqlaw (21 levels and the zero step, 2.42 µs) | 218 s | 170,965 |
| twotone (1.25 µs) | 96 s | 79,373 |
| envelope (0.58 µs) | 40 s | 30,732 |

With Magic's finger-by-finger netlists in place of the joined ones, a sqlaw
run at tt had not finished after 13 minutes of CPU. The trim bench runs one
operating point for each code it tries, about eight per sample. The analysis
time is ngspice's own figure for the transient analysis (`rusage trantime`).

## Tools

The project needs:

- ngspice 45 (one thread a run), with its `d_cosim` model and Icarus's
  `ivlng` library;
- OpenVAF, for the Verilog-A model;
- Icarus Verilog 13, for the register's benches;
- OpenROAD-flow-scripts in `FLOW_HOME`, with Yosys (its `read_slang`) and
  OpenROAD, for the register's flow;
- the IHP SG13G2 process kit under `PDK_ROOT`, with its KLayout PCells;
- a Python with the `klayout` module for the drawing script (`$PYTHON_EXE`,
  by default `/opt/eda/bin/python3`);
- `signoff`, the sign-off command, whose last line is the verdict. Only SIGNOFF
  PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
  pending list;
- Python 3 with numpy, matplotlib, pytest and klayout, which `.ci/run`
  installs.

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/design_review.rst`: the plan's review findings, their fixes and the
  runs that cover them.
- `doc/design_notes.rst`: each design failure met so far, with its cause and
  fix.

The design follows the square-law detector of "CMOS Integration of Control
Circuits for Reconfigurable Antennas" (E. Millet, master's thesis, in French),
chapters 2 and 3.
