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
amplifier with a two-stage Miller OTA (an NMOS-input folded cascode, then an
NMOS output device) gives OUT = 0.2·VDD + G·(VR − VS)
through an output pole that sets the envelope bandwidth. Two 6-bit trims are
set in production: a switched floating shunt between the two halves of the
amplifier's feedback sets the responsivity (gain code G), and a current DAC
sets the zero-input output (trim code T). Firmware reads OUT with an ADC
for transmit-power levelling and built-in test.

```
            scord_term                   scord_det                    scord_amp + scord_ota
 RFP ──┤├── gp ─┬─ 50Ω ─┐              VDD ─ RL ─┬─ vs ── R1 ──┬── inn ─(−)
       Cc       │       vp ─ Cvp        M1,M2 ────┘              R2           ├─ otaout ── Ro ──┬── OUT
 RFN ──┤├── gn ─┴─ 50Ω ─┘               M3,M4 ────┐  vr ── R1 ──┬── inp ─(+)                   Co   (2 pF load)
 VSS ──┤├── grp,grn ─ 50Ω ─ vp         VDD ─ RL ─┴─ vr          R2 = divider to 0.2·VDD
       Cc (replica)                              ▲ code × ILSB  ▲ 32 × ILSB into vs
 IREF ─▶ scord_bias ─▶ vp, vbn, vbnc         T[5:0] ─▶ scord_dac
                                             G[5:0] ─▶ shunt between the midpoints of the two R2 (gain)
 tester bus ─▶ clk, rst_n, load, sel, code[5:0] ─▶ scord_trim (MCU logic) ─▶ T[5:0], G[5:0]
```

The termination, the detector core and the DAC are drawn (`layout/scord_core.py`,
one klayout.db script); the bias, the OTA and the amplifier are schematics. The
trim register `scord_trim` (`rtl/scord_trim.sv`) sits in the MCU's standard-cell
logic between the tester's bus and the trim pins. The Verilog-A model
`model/scord.va` stands for the macro in system simulations.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

The tables in this section are written by `make tables` (`scord/publish.py`)
from the report files of one whole `make test` run, which runs `signoff run`
on every configuration, and each table names the commit of its run. The
termination, the detector core and the DAC are simulated from their extracted
netlists (Magic's, with parallel fingers joined and the RF fingers of M1 to M4
kept one device each, on the kit's RF model), and the bias, the OTA and the
amplifier from their schematics. The sign-off command reports such rows "on
the schematic", since part of the circuit is still a schematic, and the
netlist column says so. The gate routes between the termination and the
detector carry the R and C estimates of `scord_route` in `spice/scord.spice`.

<!-- table results -->

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| range_typical | ≥ 20 dB | 29.46 |  |  | schematic | met |
| range | ≥ 20 dB | 29.46 | 29.35 | 29.47 | schematic | met |
| range_25db | ≥ 25 dB | 29.46 | 29.35 | 29.47 | schematic | met (stretch) |
| sqlaw_error | ≤ 1 dB | 0.026 | 0.045 | 0.031 | schematic | met |
| envelope_bw | ≥ −3 dB | −1.62 | −1.95 | −1.29 | schematic | met |
| im4_rejection | ≥ 25 dB | 60.99 | 55.44 | 65.97 | schematic | met |
| zero_trimmed | ≤ 2 mV | 1.03 |  |  | schematic | met |
| zero_untrimmed_sigma | reported | 15.80 |  |  | schematic | reported |
| zero_trimmed_corners | reported |  | 0.218 to 7.70 | 0.151 to 5.87 | schematic | reported |
| ota_phase_margin | ≥ 60 ° | 83.96 | 88.71 | 79.75 | schematic | met |
| startup | ≤ 10 µs | 1.44 | 1.40 | 1.52 | schematic | met |
| supply_current | ≤ 2 mA | 1.41 |  |  | schematic | met |
| model_agreement | ≤ 0.5 dB | 0.037 | 0.013 | 0.050 | schematic | met |
| response_10g5 | ≤ 3 dB | 2.48 | 2.54 | 2.47 | schematic | met (stretch) |
| logic_bench | ≤ 0 | 0 |  |  | configured | met |
| logic_reset | ≤ 0 | 0 |  |  | configured | met |
| flow_setup_slack | ≥ 0 ns | 11.05 |  |  | configured | met |
| flow_hold_slack | ≥ 0 ns | 0.166 |  |  | configured | met |
| flow_violations | ≤ 0 | 0 |  |  | configured | met |

<!-- end of table -->

The project's own rows, from the plan's budgets:

<!-- table project_rows -->

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| range_bottom | ≤ −30 dBm | −32.65 | −34.95 | −30.51 | schematic | met |
| im4_step | ≤ 1 dB | 0.002 | 0.012 | 0.002 | schematic | met |
| divider_balance | −4 to 4 mV | 0.342 | −0.590 | 1.03 | schematic | met |
| divider_supply_shift | ≤ 2 mV | 1.11 | 1.03 | 1.09 | schematic | met |
| trim_step | 1.5 to 2.5 mV | 1.98 | 1.81 | 2.03 | schematic | met |
| gain_step | ≤ 0.2 dB | 0.048 |  |  | schematic | met |
| gain_monotonic | ≥ 0 dB | 0.028 |  |  | schematic | met |
| gain_range_low | ≤ −0.9 dB | −1.30 |  |  | schematic | met |
| gain_range_high | ≥ 0.94 dB | 0.970 |  |  | schematic | met |
| responsivity_trimmed | −0.2 to 0.2 dB | −0.015 to 0.022 |  |  | schematic | met |
| responsivity_untrimmed | reported | −0.061 to 0.079 |  |  | schematic | reported |
| responsivity_trimmed_corners | −0.2 to 0.2 dB |  | 1.43 to 1.47 | −1.32 to −1.29 | schematic | missed (stretch) |
| responsivity_trimmed_supply | −0.2 to 0.2 dB | −0.066 to 0.084 |  |  | schematic | met (stretch) |
| register_reset_code | 32 to 32 | 32 | 32 | 32 | schematic | met |
| register_load_code | 31 to 31 | 31 | 31 | 31 | schematic | met |
| register_trim_step | 1.5 to 2.5 mV | 1.98 | 1.81 | 2.03 | schematic | met |
| register_gain_reset_code | 32 to 32 | 32 | 32 | 32 | schematic | met |
| register_gain_load_code | 33 to 33 | 33 | 33 | 33 | schematic | met |
| register_gain_step | 0 to 0.2 dB | 0.034 | 0.037 | 0.033 | schematic | met |
| output_pole | ≥ 15 MHz | 17.83 | 16.78 | 19.22 | schematic | met |
| model_rise_m10 | ≤ 0.5 dB | 0.043 | 0.025 | 0.052 | schematic | met |
| model_envelope | ≤ 0.5 dB | 0.196 | 0.147 | 0.226 | schematic | met |
| model_v1db | ≤ 1.6 dB | 6.50 | 1.57 | 17.21 | schematic | missed, in the pending list |
| saturation_margin | ≥ 50 mV | 97.70 | 58.58 | 60.98 | schematic | met |

<!-- end of table -->

The logic and flow rows are judged once, at tt, since no analog corner bears
on them. The flow times its own slow and fast Liberty corners.

### Detector figures

Other figures that the sqlaw bench prints:

<!-- table sqlaw -->

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| top of the range P_hi, law error passes 1 dB | dBm | −3.19 | −5.60 | −1.04 |
| bottom of the range P_lo, rise 10 dB over the output noise | dBm | −32.65 | −34.95 | −30.51 |
| output rise at −10 dBm | mV | 237.4 | 377.3 | 152.1 |
| OUT at −10 dBm | V | 0.478 | 0.593 | 0.417 |
| VS at zero input | V | 0.719 | 0.607 | 0.837 |
| rms output noise, 1 kHz to 1 GHz | µV | 410.8 | 387.9 | 430.0 |
| of which the pair's channels | µV | 275.5 | 279.2 | 267.5 |
| of which the OTA | µV | 197.4 | 161.2 | 231.5 |
| of which the gate networks and routes | µV | 105.5 | 109.9 | 99.67 |
| of which R1, R2 and the divider | µV | 131.2 | 119.6 | 139.6 |
| of which the loads | µV | 101.1 | 88.15 | 111.7 |
| α4/α2, referred to EMF/2 of the source | V⁻² | −0.086 | −0.640 | 0.038 |

<!-- end of table -->

![Output rise and law error against input power at tt](doc/img/sqlaw_tt.png)

The plot is drawn by `make` (`scord/plots.py`) from the sqlaw bench's table.

### Headroom

The headroom bench prints the least Vds − vdss over every device of the bias
and the OTA that can leave saturation (diode-connected devices are left out),
at zero input and at the top point, where OUT stands 0.1 V below the level at
which the OTA's output device leaves saturation, with the device that sets
each. VS at the top point is the lowest level that the DAC's outputs see, and
the DAC's compliance row (the lowest VS and VR at which its full-scale current
holds within 1 %) must lie 50 mV or more below it.

<!-- table headroom -->

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

| corner or crossing | zero input (mV) | top point (mV) | device (zero / top) | OUT at the top (V) | VS at the top (V) | DAC compliance (V) |
|---|---|---|---|---|---|---|
| tt | 97.70 | 100.00 | xota.xm6 / xota.xm5 | 0.969 | 0.623 | 0.269 |
| ss_cold | 58.58 | 76.91 | xota.xmt / xota.xmt | 0.872 | 0.520 | 0.216 |
| ff_hot | 75.58 | 60.98 | xbias.xmn0 / xota.xm4 | 1.07 | 0.730 | 0.322 |
| ss_bcs_hot_low | 56.47 | 69.43 | xota.xm6 / xota.xmbn | 0.828 | 0.581 | 0.314 |
| ff_wcs_cold_high | 142.7 | 99.99 | xota.xm6 / xota.xm5 | 1.11 | 0.658 | 0.224 |
| ss_hot_low | 57.36 | 75.80 | xota.xm6 / xota.xmbc | 0.828 | 0.524 | 0.314 |
| ff_cold_high | 113.7 | 100.00 | xbias.xmn0 / xota.xm5 | 1.11 | 0.722 | 0.224 |
| ff_hot_low | 53.85 | 75.16 | xota.xm6 / xbias.xmn0 | 0.830 | 0.570 | 0.311 |
| tt_wcs | 98.04 | 99.99 | xota.xm6 / xota.xm5 | 0.969 | 0.593 | 0.269 |
| tt_bcs | 91.83 | 91.83 | xbias.xmn0 / xbias.xmn0 | 0.969 | 0.653 | 0.269 |

<!-- end of table -->

### Crossings

The crossings of process, passives, supply and temperature that the corners
leave out are in `signoff/scord_crossings.toml`, which CI runs whole on the
same extracted core.

<!-- table crossings -->

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

| row | limit | ss_bcs_hot_low | ff_wcs_cold_high | ss_hot_low | ff_cold_high | ff_hot_low | tt_wcs | tt_bcs | netlist | status |
|---|---|---|---|---|---|---|---|---|---|---|
| ota_phase_margin_crossings | ≥ 60 ° | 78.73 | 88.82 | 85.53 | 80.68 | 78.73 | 87.63 | 80.06 | schematic | met |
| startup_crossings | ≤ 10 µs | 1.67 | 1.21 | 1.79 | 1.12 | 1.52 | 1.49 | 1.39 | schematic | met |
| range_bottom_crossings | ≤ −30 dBm | −30.28 | −35.17 | −31.78 | −33.80 | −30.52 | −33.32 | −31.88 | schematic | met |
| dac_compliance | ≤ 0.46 V | 0.314 | 0.224 | 0.314 | 0.224 | 0.311 | 0.269 | 0.269 | schematic | met |
| saturation_margin_crossings | ≥ 50 mV | 56.47 | 99.99 | 57.36 | 100.00 | 53.85 | 98.04 | 91.83 | schematic | met |

<!-- end of table -->

### Trim corners

The production trim runs at 27 °C and 1.2 V. `signoff/scord_trim.toml` holds
both trims at those conditions with ss transistors and wcs passives and with ff
transistors and bcs passives; CI runs it whole.

<!-- table trim_corners -->

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

| row | limit | ss_wcs_trim | ff_bcs_trim | netlist | status |
|---|---|---|---|---|---|
| responsivity_trimmed_process | −0.2 to 0.2 dB | 0.013 | −0.005 | schematic | met |
| zero_trimmed_process | ≤ 2 mV | 0.042 | 0.654 | schematic | met |
| responsivity_untrimmed_process | reported | 0.575 | −0.657 | schematic | reported |

<!-- end of table -->

The responsivity of the trimmed parts, read at other conditions, for the
firmware that levels the transmitter:

<!-- table firmware -->

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

| conditions | against the target (dB) | responsivity (V/mW) | parts |
|---|---|---|---|
| tt, 27 °C, 1.2 V, 20 samples | −0.015 to 0.022 | 2.382 to 2.402 | 20 |
| ss transistors, wcs passives, 27 °C, 1.2 V | 0.013 | 2.397 | 1 |
| ff transistors, bcs passives, 27 °C, 1.2 V | −0.005 | 2.387 | 1 |
| ss_cold: ss, wcs, −40 °C, 1.08 V, 20 samples | 1.43 to 1.47 | 3.319 to 3.353 | 20 |
| ff_hot: ff, bcs, 85 °C, 1.32 V, 20 samples | −1.32 to −1.29 | 1.763 to 1.777 | 20 |
| tt, 27 °C, 1.08 V | −0.066 | 2.354 | 1 |
| tt, 27 °C, 1.32 V | 0.084 | 2.437 | 1 |

<!-- end of table -->

### Drawn cells

Each drawn cell has a configuration of its own (`signoff/scord_term.toml`,
`scord_det.toml`, `scord_dac.toml`), of kind analog, whose `signoff run`
checks DRC with the kit's KLayout deck, LVS, extraction, its rows on the
block alone at the three corners, and the project's own measure of LU.b and
the wide-line spacing (`scord/rules.py`).

<!-- table cells -->

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

| cell | area (µm²) | DRC | LVS | rows, all corners and samples | verdict |
|---|---|---|---|---|---|
| scord_term | 41,567 | no violation | 12 devices and 8 ports match | term_match 16.31 to 16.85 (≥ 15 dB); wide_space_places 0 (≤ 0) | PASS |
| scord_det | 6,267 | no violation | 8 devices and 8 ports match | det_balance −7.10 to 7.56 (−12.1 to 12.1 mV); lub_distance 1.49 (≤ 20 µm); wide_space_places 0 (≤ 0) | PASS |
| scord_dac | 17,376 | no violation | 46 devices and 12 ports match | dac_dnl 0.021 to 0.203 (≤ 0.5 LSB); dac_monotonic 0.819 to 0.994 (≥ 0 LSB); lub_distance 13.50 (≤ 20 µm); wide_space_places 0 (≤ 0); dac_compliance 0.216 to 0.322 (≤ 0.46 V) | PASS |

<!-- end of table -->

The detector's balance limit is the Pelgrom estimate of the pair, the loads
and the amplifier behind them, widened for a 20-sample estimate, and the DAC's
DNL limit sits several Pelgrom σ above the worst carry; the arithmetic stands
beside each row.

The layout tests (`tests/test_layout.py`) build the GDS and read the detector
back from it. KLayout's netlist extraction gives every gate shape its net, so
the pair (GP, GN) and the replica (GRP, GRN) are found by net, and their
centroids and second moments are taken from gate area: the centroids must
agree within 0.01 µm and the second moments within 1 %. Every gate of M1 to
M4 must lie in an `rfnmos` PCell of the GDS, since the sign-off command's LVS
does not tell `rfnmos` from `nmos`. The loads VS and VR must share their
centroid, and the error that a quadratic gradient of 1 % at 30 µm gives
between them must stay under a tenth of their share of the balance budget.
The termination's and the detector's gate pins must sit at the same x on the
facing edges. The DAC's tests still read the fingers that the drawing script
records: each bit must share its centroid with the fixed units, and the error
that a quadratic gradient of 1 % at the array's edge gives each bit against
the fixed units, summed over the six bits at the worst carry, must stay under
0.05 LSB.

| termination | detector core | DAC |
|---|---|---|
| ![scord_term](doc/img/layout_scord_term.png) | ![scord_det](doc/img/layout_scord_det.png) | ![scord_dac](doc/img/layout_scord_dac.png) |

The pictures are drawn from the built GDS by `make layout-plots`
(`layout/plot.py`).

### Model

The model bench (`benches/model.py`) fits α2, α4, the zero-input output, the
detector's roll-off from its own rise at 10.5 against 1.9 GHz, the carrier
pole, the output resistance and pole, and the top of the swing from block runs
at each corner, writes them into its run folder, and runs the compiled model
against the whole transistor circuit at −20 dBm. The parameters and the
records made with the model (`make records`) are in the datasheet.

### Open items and planted faults

`signoff/pending`, which CI prints, holds the rows that are not met yet, each
with its reason and its best figure and the run that gave it. None is a limit
of the specification.

Planted faults are patches under `tests/faults/`, each applied to a copy. The
sign-off command applies those listed in the configurations and reruns the
row that must fail, and the layout tests apply the layout faults themselves.

| fault | caught by |
|---|---|
| the OTA's compensation taken from the wrong node | scord, ota_phase_margin |
| the Vp generator's source width with a dropped digit | scord, startup |
| the output pole's capacitor ten times too long (a model figure) | scord, output_pole |
| the registers' reset code written as 6'h32 (code 50) | scord, logic_bench |
| one DAC unit strapped to the wrong bit line in the layout | scord_dac, LVS |
| the detector's right column not swapped with the left | layout test, second moments |
| the pair relabelled onto units A and C | layout tests, centroids from the GDS |
| bit-5 DAC units traded with fixed units | layout test, centroid and gradient error |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | RF at 1.9 GHz, AC-coupled, no DC path; 100 Ω differential termination behind the couplers (return loss in the cells table) |
| IREF | input | 10 µA reference current into the pin, from a source of 10 MΩ or more that holds it up to the pin's highest level (datasheet, Reference) |
| T0 to T5 | input | trim code from `scord_trim`, T5 the MSB; code 32 is the untrimmed midpoint, a higher code lowers OUT |
| G0 to G5 | input | responsivity trim code from `scord_trim`, G5 the MSB; code 32 is the untrimmed responsivity, a higher code raises it |
| OUT | output | 0.2·VDD at zero input, rising with input power; drives 2 pF |

The trim register `scord_trim`, in the MCU's logic:

| port | direction | function |
|---|---|---|
| clk | input | peripheral clock, 20 ns |
| rst_n | input | asynchronous reset, active low, both codes to 32 |
| load | input | loads `code` at a rising edge of `clk` into the register that `sel` selects |
| sel | input | low for `trim`, high for `gain` |
| code[5:0] | input | new code from the tester's bus |
| trim[5:0] | output | zero trim code, drives T0 to T5 |
| gain[5:0] | output | responsivity trim code, drives G0 to G5 |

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
`build/crossings.txt`. `make gain-ends` runs the sqlaw, envelope, zero,
stability and headroom benches at gain codes 0 and 63 at the three corners,
outside CI, judges every row there as at code 32, and gathers the output in
`build/gain_ends.txt`. `make layout-plots` draws the layout pictures.

`make plots` draws the datasheet's curves from the last whole run of
`signoff/scord.toml` in `build/signoff/scord`. `make records` runs the model
bench at the three corners and then the long records with the model (the law
from −40 to +5 dBm in 0.5 dB steps, the two-tone spectrum to 10·fm and the
response from 0.5 to 12 GHz), writes them under `build/records` with a summary
of their figures, and draws their curves. With `make -j2` it took 14 min
27 s on commit 89aae68.

`make tables` rewrites the generated tables of this file and the datasheet
from the report files of a whole run (`RUN`, by default `build/signoff` of the
last `make test`), the model's records (`RECORDS`, by default `build/records`)
and, for the table of rows that moved, an earlier whole run (`BEFORE`). Each
table names the commit of its run. It stops with an error when a report,
a figure or a commit stamp is missing.

## Run time

A whole `.ci/run` in a clean clone with an empty HOME, on 8 cores, runs the
short tests, the model's compilation, the layout and its extraction, and the
six configurations with their planted faults, side by side, so that the
short configurations fill the cores that the long RF runs leave idle. CI's
aim is 30 minutes. The run on commit a65ef6e, the run of the tables in this
file, took 43 min 33 s (2613 s) with a copy of the shared folder beside it and
an empty HOME, over that aim: in `signoff/scord.toml` the spec check took
1802 s and the planted faults 795 s after it, most of the latter the model
bench rerun at the three corners for the output pole's fault. The twotone
bench runs two transients at each corner, at its 10 ps step and at half of
it, which took 1,179 s of analysis time at tt in that run against 352 s for
its one 25 ps transient in the run on commit 7ae1903. The item is in the
pending list.

ngspice's analysis time for each RF bench (one thread, its own figure for the
transient analysis) and its time points, in the whole run of the tables above,
with the other runs and configurations sharing the cores:

<!-- table cputime -->

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sqlaw | 1,031 s, 273,068 points | 1,140 s, 329,351 points | 886 s, 234,220 points |
| twotone | 303 + 876 s, 80,164 + 240,317 points | 294 + 872 s, 80,151 + 240,291 points | 282 + 854 s, 80,161 + 240,322 points |
| envelope | 165 s, 38,143 points | 169 s, 40,278 points | 157 s, 36,090 points |
| highband | 128 s, 65,495 points | 126 s, 67,298 points | 105 s, 59,306 points |

<!-- end of table -->

The plan allows 6 minutes for one RF bench run, and a bench over it stays in
the pending list. The trim bench runs one operating point for each code it
tries, about eight per sample for the zero and two for each trial gain code,
and two RF runs of two levels (160 ns each) per sample. The gain_step bench
runs 128 operating points and three RF runs of 110 ns.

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
