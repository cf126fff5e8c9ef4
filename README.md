# SCORD

SCORD is a square-law RF power detector hard macro on IHP SG13G2 for a 1.9 GHz
radio microcontroller. A pseudo-differential pair of the kit's RF NMOS devices
(`rfnmos`, simulated on its non-quasi-static RF model), biased in moderate
inversion, sums its drain currents into an rppd load, so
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

The figures below are from the `.ci/run` on commit a59df86 in a clean clone,
on an 8-core machine, which runs `signoff run` on every configuration. The
termination, the detector core and the DAC are simulated from their extracted
netlists (Magic's, with parallel fingers joined and the RF fingers of M1 to M4
kept one device each, on the kit's RF model), and the bias, the OTA and the
amplifier from their schematics. The sign-off command marks such rows "met on
the schematic", since part of the circuit is still a schematic. The gate
routes between the termination and the detector carry the R and C estimates
of `spice/scord.spice`. `signoff/scord.toml` ended in SIGNOFF PASS, and
`signoff/scord_crossings.toml` in SIGNOFF OPEN, with one row of the pending
list missed (below). model_agreement is from the `.ci/run` on commit cf48e84,
where the model bench's detector run first takes the gate routes (design
notes, "Model bench without the gate routes"); on commit a59df86 it read
0.028, 0.015 and 0.035 dB. Every other row's worst figure and spread over the
corners, as the sign-off command prints them, are the same in both runs.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| range_typical: square-law range at 1.9 GHz, tt | ≥ 20 dB | 29.3 dB | | | met |
| range: square-law range at 1.9 GHz | ≥ 20 dB | 29.3 dB | 29.3 dB | 29.4 dB | met |
| range_25db (stretch) | ≥ 25 dB | 29.3 dB | 29.3 dB | 29.4 dB | met |
| sqlaw_error: law error, −30 to −10 dBm | ≤ 1 dB | 0.03 dB | 0.04 dB | 0.03 dB | met |
| envelope_bw: response at 15 MHz, −20 dBm | ≥ −3 dB | −1.30 dB | −1.72 dB | −0.92 dB | met |
| im4_rejection: 2fm over 4fm, two tones of −20 dBm | ≥ 25 dB | 70.0 dB | 75.3 dB | 77.7 dB | met |
| zero_trimmed: after trim, 20 samples, worst | ≤ 2 mV | 1.01 mV | | | met |
| zero_untrimmed_sigma: before trim, σ of 20 samples (reported) | none | 13.5 mV | | | reported |
| zero_trimmed_corners: trimmed at 27 °C and 1.2 V, read at the corner, worst of 20 (reported) | none | | 4.76 mV | 4.07 mV | reported |
| ota_phase_margin | ≥ 60° | 70.2° | 70.6° | 68.1° | met |
| startup: OUT, VR, VS and the four gates settled | ≤ 10 µs | 0.37 µs | 0.39 µs | 0.44 µs | met |
| supply_current, IREF excluded | ≤ 2.0 mA | 1.31 mA | | | met |
| response_10g5 (stretch): drop at 10.5 GHz | ≤ 3 dB | 2.51 dB | 2.66 dB | 2.43 dB | met |
| model_agreement: model against transistors at −20 dBm (`.ci/run` on commit cf48e84) | ≤ 0.5 dB | 0.059 dB | 0.048 dB | 0.067 dB | met |
| logic_bench: failed checks of the register bench (41,196 checks) | 0 | 0 | | | met |
| logic_reset: unknown or wrong output bits in the Icarus reset test | 0 | 0 | | | met |
| flow_setup_slack: routed register, slow and fast corners, 5 % derate | ≥ 0 ns | 11.21 ns | | | met |
| flow_hold_slack: the same | ≥ 0 ns | 0.18 ns | | | met |
| flow_violations: route and antenna | 0 | 0 | | | met |

The project's own rows, from the plan's budgets, in the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| range_bottom: P_lo, where the rise is 10 dB over the output noise | ≤ −30 dBm | −32.5 dBm | −34.8 dBm | −30.3 dBm |
| divider_balance: OUT − 0.2·VDD at code 32, no mismatch | ±4 mV | −0.02 mV | −0.46 mV | +0.83 mV |
| divider_supply_shift: 1.08 V against 1.32 V | ≤ 2 mV | 0.31 mV | 0.20 mV | 0.48 mV |
| trim_step at OUT | 1.5 to 2.5 mV | 2.10 mV | 2.40 mV | 1.86 mV |
| register_reset_code: code on T0 to T5 after reset, register in `d_cosim` | 32 | 32 | 32 | 32 |
| register_load_code: code on T0 to T5 after loading 31 | 31 | 31 | 31 | 31 |
| register_trim_step: OUT from code 32 to 31, register in `d_cosim` | 1.5 to 2.5 mV | 2.10 mV | 2.40 mV | 1.86 mV |
| output_pole: VS to OUT with 2 pF, model bench's amplifier run | ≥ 15 MHz | 21.0 MHz | 18.8 MHz | 23.4 MHz |
| saturation_margin: least Vds − vdss of the bias and the OTA | ≥ 50 mV | 65.3 mV | 57.6 mV | 56.7 mV |

The logic and flow rows are judged once, at tt, since no analog corner bears
on them. The flow times its own slow and fast Liberty corners.

### Before and after the RF device

The rows that moved, against the whole run on commit 73d25bf (the pair on the
kit's quasi-static model, the old bias and OTA, no gate-route estimates), with
the new figures from the run above:

| row | tt before → after | ss_cold before → after | ff_hot before → after |
|---|---|---|---|
| range | 29.4 → 29.3 dB | 29.5 → 29.3 dB | 29.5 → 29.4 dB |
| range_bottom (P_lo) | −32.5 → −32.5 dBm | −34.9 → −34.8 dBm | −30.4 → −30.3 dBm |
| sqlaw_error | 0.07 → 0.03 dB | 0.11 → 0.04 dB | 0.05 → 0.03 dB |
| envelope_bw | −1.44 → −1.30 dB | −1.83 → −1.72 dB | −1.08 → −0.92 dB |
| im4_rejection (4fm) | 79.2 → 70.0 dB | 63.0 → 75.3 dB | 77.1 → 77.7 dB |
| ota_phase_margin | 80.8 → 70.2° | 78.1 → 70.6° | 78.3 → 68.1° |
| supply_current | 1.21 → 1.31 mA | | |
| zero_trimmed (worst of 20) | 0.97 → 1.01 mV | | |
| trim_step | 2.00 → 2.10 mV | 2.20 → 2.40 mV | 1.84 → 1.86 mV |
| response_10g5 | 0.85 → 2.51 dB | 0.93 → 2.66 dB | 0.80 → 2.43 dB |

The 10.5 GHz drop is the RF model's: its gate resistance and non-quasi-static
channel, the wider fingers that keep the RF benches' CPU time down, and the
gate routes' 9 Ohm (design notes, "Gate routes and the 10.5 GHz drop"). The
phase margin fell with the wider mirror and second stage of the OTA, and the
supply current rose with the Vp generator, which now copies one 27.5 um
detector finger.

Other figures that the sqlaw bench prints in the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| top of the range P_hi (law error passes 1 dB) | −3.1 dBm | −5.5 dBm | −0.9 dBm |
| output rise at −10 dBm | 239 mV | 379 mV | 153 mV |
| OUT at −10 dBm | 0.479 V | 0.594 V | 0.418 V |
| VS at zero input | 0.731 V | 0.612 V | 0.854 V |
| rms output noise, 1 kHz to 1 GHz | 430 µV | 404 µV | 452 µV |
| of which the pair's channels | 292 µV | 292 µV | 287 µV |
| of which the OTA | 212 µV | 177 µV | 246 µV |
| of which the gate networks, routes included | 130 µV | 136 µV | 121 µV |
| α4/α2, referred to EMF/2 of the source | −0.07 V⁻² | −0.64 V⁻² | +0.05 V⁻² |

![Output rise and law error against input power at tt](doc/img/sqlaw_tt.png)

The plot is drawn by `make` (`scord/plots.py`) from the sqlaw bench's table;
the one committed is from the run named above.

The trim codes chosen at tt run from 21 to 43 over the 20 samples, so no
sample needs code 0 or 63.

### Headroom

The headroom bench prints the least Vds − vdss over every current source,
cascode, mirror and amplifying device of the bias and the OTA, at zero input
and at the top point, where OUT stands 0.1 V below the level at which the
OTA's output device leaves saturation. The run above gave:

| corner or crossing | zero input | top point | device (zero / top) | OUT at the top point |
|---|---|---|---|---|
| tt | 67.8 mV | 65.3 mV | xm1 / xm2 | 0.951 V |
| ss_cold | 59.7 mV | 57.6 mV | xm2 / xm2 | 0.856 V |
| ff_hot | 56.7 mV | 56.7 mV | xbias.xmnvp / xmc2 | 1.050 V |
| ss, bcs, 85 °C, 1.08 V | −2.5 mV | −40.5 mV | xmc1 / xmc2 | 0.813 V |
| ff, wcs, −40 °C, 1.32 V | 53.9 mV | 52.1 mV | xm1 / xm2 | 1.091 V |
| ss, wcs, 85 °C, 1.08 V | 38.6 mV | −2.4 mV | xmc1 / xmc2 | 0.813 V |
| ff, bcs, −40 °C, 1.32 V | 49.1 mV | 47.3 mV | xm1 / xm2 | 1.091 V |
| ff, bcs, 85 °C, 1.08 V | 13.0 mV | −20.5 mV | xmc1 / xmc2 | 0.813 V |
| tt, wcs | 70.5 mV | 68.0 mV | xm1 / xm2 | 0.951 V |
| tt, bcs | 64.9 mV | 62.5 mV | xm1 / xm2 | 0.951 V |

The devices are the OTA's unless named. The four crossings under 50 mV keep
saturation_margin_crossings in the pending list. The DAC's sinks and cascodes
are probed in a schematic run of the same bench, in the design notes.

### Crossings

The crossings of process, passives, supply and temperature that the corners
leave out are in `signoff/scord_crossings.toml`, which CI runs whole on the
same extracted core: phase margin 63.9° to 75.0°, start-up 0.27 to 0.52 µs
and P_lo −30.07 to −35.00 dBm over the seven crossings in the run above. The
hot crossings at 1.08 V hold P_lo with 0.07 and 0.31 dB to spare.

### Drawn cells

Each drawn cell has a configuration of its own (`signoff/scord_term.toml`,
`scord_det.toml`, `scord_dac.toml`), of kind analog, whose `signoff run`
checks DRC with the kit's KLayout deck, LVS, extraction, one row on the block
alone at the three corners, and the project's own measure of LU.b and the
wide-line spacing (`scord/rules.py`). Each ended in SIGNOFF PASS in the
`.ci/run` named under Run time.

| cell | area | DRC errors | LVS | rows on the extracted block | own rule measure |
|---|---|---|---|---|---|
| scord_term | 41,567 µm² | 0 | match | return loss against 100 Ω at 1.9 GHz ≥ 15 dB: 16.3 to 16.9 dB | no N+ area; 0 places under the spacing rule |
| scord_det | 6,267 µm² | 0 | match | VS − VR at zero input, mean ± 3σ of 20 mismatch samples within ±12.1 mV: −7.09 to +7.42 mV | N+ at most 1.5 µm from a tie; 0 places |
| scord_dac | 11,369 µm² | 0 | match | largest \|DNL\| over the 64 codes, 20 mismatch samples, ≤ 0.5 LSB: at most 0.220 LSB; smallest step > 0: at least 0.780 LSB | N+ at most 14.4 µm from a tie; 0 places |

The detector's balance limit is the Pelgrom estimate of the pair, the loads
and the amplifier behind them (σ of 2.74 mV at ss_cold), widened for a
20-sample estimate; the arithmetic stands beside the row. The DAC's largest
|DNL| lies at 0.189, 0.220 and 0.160 LSB at tt, ss_cold and ff_hot, against a
Pelgrom σ of 0.090 LSB at the worst carry.

The layout tests (`tests/test_layout.py`) read the gate fingers that the
script places. The pair and the replica share their centroid exactly and their
second moments (395.6 µm² in x and 13.6 µm² in y about the array's centre)
exactly. Each DAC bit shares its centroid with the 32 fixed units within
0.001 µm. A bit's second moment cannot match the fixed units' for the small
bits, so the test bounds the error that a quadratic gradient of 1 % at the
array's edge gives each bit against the fixed units: 0.025 LSB summed over
the six bits at the worst carry, against a bound of 0.05 LSB. Every finger of
M1 to M4 must sit in an `rfnmos` PCell.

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

`signoff/pending`, which CI prints, holds six rows, each with its reason and,
where it has one, its best figure:

| row | best figure | against |
|---|---|---|
| saturation_margin_crossings, bias and OTA at the crossings | −40.5 mV at ss, bcs, 85 °C, 1.08 V | the plan's 50 mV |
| dac_saturation, the DAC's sinks and cascodes | −61.9 mV at ss, wcs, 85 °C, 1.08 V (schematic run) | the plan's 50 mV |
| rf_bench_cpu, one sqlaw run | 370 s of analysis time at ss_cold in the `.ci/run` on commit cf48e84 | the plan's 6 min |
| vp_generator_current | 66.5 µA at tt | the plan's 50 µA |
| rf_device_drawn (tool) | the sign-off command cannot see a pair drawn with the plain MOS device; a layout test stands in | |
| dc_bench_false_solution | the DC decks other than the DAC's have no check against a false operating point | |

None is a limit of the specification. The first holds four recorded attempts
(design notes, "Headroom at 1.08 V and 85 C").

Five planted faults are caught in every run, each a patch under
`tests/faults/` that the sign-off command applies to a copy, and two more are
applied to a copy of the layout script by the layout tests:

| fault | caught by | figure |
|---|---|---|
| the OTA's compensation returned to the mirror's diode side | scord, ota_phase_margin | below 0° |
| the Vp generator's source drawn a fortieth of its width | scord, startup | over 10 µs at tt and ss_cold |
| the output pole's capacitor ten times too long (a model figure) | scord, output_pole | below 15 MHz |
| the register's reset code written as 6'h32 (code 50) | scord, logic_bench | failed checks |
| one DAC unit strapped to the wrong bit line in the layout | scord_dac, LVS | mismatch |
| the detector's right column not swapped with the left | layout test | pair's second moment in y nine times the replica's |
| five bit-5 DAC units traded with fixed units | layout test | bit 5's centroid 1.55 µm off, 0.067 LSB of gradient error |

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
parameter file and coefficients, the rule measure, the netlist join and the
layout's matching (pytest), the model's compilation, the layout and its extraction, then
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

Whole `.ci/run`s in a clean clone with an empty HOME and a copy of the shared
folder beside it, on 8 cores: the short tests, the model's compilation, the
layout and its extraction, and the five configurations with their planted
faults, one configuration after another. Each ended green, with scord,
scord_term, scord_det and scord_dac in SIGNOFF PASS and scord_crossings in
SIGNOFF OPEN on its one pending row, and the lock compared.

| commit | wall time |
|---|---|
| a59df86 | 22 min 22 s (1342 s) |
| cf48e84 | 16 min 42 s (1002 s) |

The two commits simulate the same circuit; what else ran on the machine during
the first run was not recorded. The run on
commit 1af3e79, with the pair on the quasi-static model, took 9 min 57 s; the
RF model needs finer time steps (273,619 time points in sqlaw at tt against
170,965 on commit 074cc03, by `make cputime`) and more time a step. CI's limit
is 30 minutes.

ngspice's analysis time for each RF bench, one thread, with the extracted
core: at tt on an otherwise idle machine (`make cputime`, on commit a59df86's
circuit with the gate routes as a subcircuit of their own), and at the three
corners in the `.ci/run` on commit cf48e84, with the other runs sharing the
cores:

| bench | tt, idle | tt, CI | ss_cold, CI | ff_hot, CI | time points at tt |
|---|---|---|---|---|---|
| sqlaw (21 levels and the zero step, 2.42 µs) | 283 s | 313 s | 370 s | 267 s | 273,619 |
| twotone (1.25 µs) | 103 s | 119 s | 126 s | 107 s | 100,864 |
| envelope (0.58 µs) | 39 s | 41 s | 45 s | 41 s | 38,056 |
| highband | | 64 s | 66 s | 59 s | 65,913 |

sqlaw at ss_cold is over the plan's 6 minutes for one RF bench run, which
stays in the pending list. The trim bench runs one operating point for each
code it tries, about eight per sample. The analysis time is ngspice's own
figure for the transient analysis (`rusage trantime`).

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
