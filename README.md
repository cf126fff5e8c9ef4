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

Written by make tables (scord/publish.py) from the whole run on commit dfa0445.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| range_typical | ≥ 20 dB | 29.69 |  |  | schematic | met |
| range | ≥ 20 dB | 29.69 | 29.56 | 29.77 | schematic | met |
| range_25db | ≥ 25 dB | 29.69 | 29.56 | 29.77 | schematic | met (stretch) |
| sqlaw_error | ≤ 1 dB | 0.027 | 0.045 | 0.031 | schematic | met |
| envelope_bw | ≥ −3 dB | −1.67 | −2.01 | −1.35 | schematic | met |
| im4_rejection | ≥ 25 dB | 76.06 | 73.27 | 73.33 | schematic | met |
| zero_trimmed | ≤ 2 mV | 0.981 |  |  | schematic | met |
| zero_untrimmed_sigma | reported | 14.69 |  |  | schematic | reported |
| zero_trimmed_corners | reported |  | 0.044 to 6.23 | 0.031 to 3.76 | schematic | reported |
| ota_phase_margin | ≥ 60 ° | 87.47 | 92.74 | 82.34 | schematic | met |
| startup | ≤ 10 µs | 1.45 | 1.41 | 1.54 | schematic | met |
| supply_current | ≤ 2 mA | 1.35 |  |  | schematic | met |
| model_agreement | ≤ 0.5 dB | 0.068 | 0.054 | 0.074 | schematic | met |
| response_10g5 | ≤ 3 dB | 2.48 | 2.54 | 2.47 | schematic | met (stretch) |
| logic_bench | ≤ 0 | 0 |  |  | configured | met |
| logic_reset | ≤ 0 | 0 |  |  | configured | met |
| flow_setup_slack | ≥ 0 ns | 11.21 |  |  | configured | met |
| flow_hold_slack | ≥ 0 ns | 0.176 |  |  | configured | met |
| flow_violations | ≤ 0 | 0 |  |  | configured | met |

<!-- end of table -->

The project's own rows, from the plan's budgets:

<!-- table project_rows -->

Written by make tables (scord/publish.py) from the whole run on commit dfa0445.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| range_bottom | ≤ −30 dBm | −32.86 | −35.12 | −30.74 | schematic | met |
| divider_balance | −4 to 4 mV | −0.396 | −0.147 | −0.940 | schematic | met |
| divider_supply_shift | ≤ 2 mV | 1.10 | 0.969 | 1.20 | schematic | met |
| trim_step | 1.5 to 2.5 mV | 1.98 | 1.82 | 2.04 | schematic | met |
| register_reset_code | 32 to 32 | 32 | 32 | 32 | schematic | met |
| register_load_code | 31 to 31 | 31 | 31 | 31 | schematic | met |
| register_trim_step | 1.5 to 2.5 mV | 1.98 | 1.82 | 2.04 | schematic | met |
| output_pole | ≥ 15 MHz | 17.78 | 16.67 | 19.25 | schematic | met |
| saturation_margin | ≥ 50 mV | 98.29 | 78.57 | 64.37 | schematic | met |

<!-- end of table -->

The logic and flow rows are judged once, at tt, since no analog corner bears
on them. The flow times its own slow and fast Liberty corners.

### Rows that moved

The rows whose figure changed against the whole run of the circuit that the
last review read (the pair on the RF device, the cascoded OTA and the DAC
sinks at their old density):

<!-- table moved -->

Written by make tables (scord/publish.py) from the whole runs on commit 5ee616b (before) and dfa0445 (after).

| configuration | row | limit | before → after |
|---|---|---|---|
| scord | range_typical | ≥ 20 dB | tt 29.34 → 29.69 |
| scord | range | ≥ 20 dB | tt 29.34 → 29.69; ss_cold 29.27 → 29.56; ff_hot 29.40 → 29.77 |
| scord | range_25db | ≥ 25 dB | tt 29.34 → 29.69; ss_cold 29.27 → 29.56; ff_hot 29.40 → 29.77 |
| scord | sqlaw_error | ≤ 1 dB | tt 0.026 → 0.027 |
| scord | envelope_bw | ≥ −3 dB | tt −1.30 → −1.67; ss_cold −1.72 → −2.01; ff_hot −0.923 → −1.35 |
| scord | im4_rejection | ≥ 25 dB | tt 70.04 → 76.06; ss_cold 75.33 → 73.27; ff_hot 77.73 → 73.33 |
| scord | zero_trimmed | ≤ 2 mV | tt 1.01 → 0.981 |
| scord | zero_untrimmed_sigma | reported | tt 13.45 → 14.69 |
| scord | zero_trimmed_corners | reported | ss_cold 0.078 to 4.76 → 0.044 to 6.23; ff_hot 0.104 to 4.07 → 0.031 to 3.76 |
| scord | ota_phase_margin | ≥ 60 ° | tt 70.24 → 87.47; ss_cold 70.59 → 92.74; ff_hot 68.06 → 82.34 |
| scord | startup | ≤ 10 µs | tt 0.374 → 1.45; ss_cold 0.387 → 1.41; ff_hot 0.437 → 1.54 |
| scord | supply_current | ≤ 2 mA | tt 1.31 → 1.35 |
| scord | model_agreement | ≤ 0.5 dB | tt 0.059 → 0.068; ss_cold 0.048 → 0.054; ff_hot 0.067 → 0.074 |
| scord | response_10g5 | ≤ 3 dB | tt 2.51 → 2.48; ss_cold 2.66 → 2.54; ff_hot 2.43 → 2.47 |
| scord | range_bottom | ≤ −30 dBm | tt −32.47 → −32.86; ss_cold −34.78 → −35.12; ff_hot −30.32 → −30.74 |
| scord | divider_balance | −4 to 4 mV | tt −0.019 → −0.396; ss_cold −0.463 → −0.147; ff_hot 0.831 → −0.940 |
| scord | divider_supply_shift | ≤ 2 mV | tt 0.314 → 1.10; ss_cold 0.201 → 0.969; ff_hot 0.476 → 1.20 |
| scord | trim_step | 1.5 to 2.5 mV | tt 2.10 → 1.98; ss_cold 2.40 → 1.82; ff_hot 1.86 → 2.04 |
| scord | register_trim_step | 1.5 to 2.5 mV | tt 2.10 → 1.98; ss_cold 2.40 → 1.82; ff_hot 1.86 → 2.04 |
| scord | output_pole | ≥ 15 MHz | tt 20.97 → 17.78; ss_cold 18.83 → 16.67; ff_hot 23.42 → 19.25 |
| scord | saturation_margin | ≥ 50 mV | tt 65.33 → 98.29; ss_cold 57.62 → 78.57; ff_hot 56.68 → 64.37 |
| scord_crossings | ota_phase_margin_crossings | ≥ 60 ° | ss_bcs_hot_low 69.42 → 81.12; ff_wcs_cold_high 64.75 → 92.36; ss_hot_low 75.02 → 88.93; ff_cold_high 63.86 → 83.80; ff_hot_low 68.78 → 81.10; tt_wcs 71.88 → 91.61; tt_bcs 67.91 → 83.01 |
| scord_crossings | startup_crossings | ≤ 10 µs | ss_bcs_hot_low 0.439 → 1.69; ff_wcs_cold_high 0.325 → 1.22; ss_hot_low 0.515 → 1.81; ff_cold_high 0.267 → 1.13; ff_hot_low 0.435 → 1.54; tt_wcs 0.412 → 1.51; tt_bcs 0.344 → 1.40 |
| scord_crossings | range_bottom_crossings | ≤ −30 dBm | ss_bcs_hot_low −30.07 → −30.52; ff_wcs_cold_high −35.00 → −35.33; ss_hot_low −31.55 → −31.99; ff_cold_high −33.65 → −34.00; ff_hot_low −30.31 → −30.76; tt_wcs −33.14 → −33.51; tt_bcs −31.71 → −32.11 |
| scord_crossings | dac_compliance | ≤ 0.46 V | ss_bcs_hot_low not run → 0.314; ff_wcs_cold_high not run → 0.224; ss_hot_low not run → 0.314; ff_cold_high not run → 0.224; ff_hot_low not run → 0.311; tt_wcs not run → 0.269; tt_bcs not run → 0.269 |
| scord_crossings | saturation_margin_crossings | ≥ 50 mV | ss_bcs_hot_low −40.54 → 56.14; ff_wcs_cold_high 52.06 → 99.99; ss_hot_low −2.41 → 57.31; ff_cold_high 47.29 → 100.00; ff_hot_low −20.46 → 53.37; tt_wcs 68.04 → 98.82; tt_bcs 62.47 → 91.83 |
| scord_det | det_balance | −12.1 to 12.1 mV | tt −5.95 to 6.30 → −6.02 to 6.89; ss_cold −7.09 to 7.42 → −7.18 to 8.10; ff_hot −5.16 to 5.64 → −5.27 to 6.03 |
| scord_dac | dac_dnl | ≤ 0.5 LSB | tt 0.188 → 0.154; ss_cold 0.220 → 0.203; ff_hot 0.160 → 0.124 |
| scord_dac | dac_monotonic | ≥ 0 LSB | tt 0.812 → 0.860; ss_cold 0.780 → 0.819; ff_hot 0.840 → 0.885 |
| scord_dac | lub_distance | ≤ 20 µm | tt 14.36 → 13.50 |
| scord_dac | dac_compliance | ≤ 0.46 V | tt not run → 0.269; ss_cold not run → 0.216; ff_hot not run → 0.322 |

<!-- end of table -->

### Detector figures

Other figures that the sqlaw bench prints:

<!-- table sqlaw -->

Written by make tables (scord/publish.py) from the whole run on commit dfa0445.

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| top of the range P_hi, law error passes 1 dB | dBm | −3.16 | −5.56 | −0.973 |
| bottom of the range P_lo, rise 10 dB over the output noise | dBm | −32.86 | −35.12 | −30.74 |
| output rise at −10 dBm | mV | 238.7 | 379.6 | 152.9 |
| OUT at −10 dBm | V | 0.478 | 0.595 | 0.416 |
| VS at zero input | V | 0.732 | 0.617 | 0.853 |
| rms output noise, 1 kHz to 1 GHz | µV | 394.1 | 374.8 | 409.8 |
| of which the pair's channels | µV | 277.1 | 280.2 | 269.8 |
| of which the OTA | µV | 171.7 | 140.0 | 201.8 |
| of which the gate networks and routes | µV | 106.1 | 110.1 | 100.6 |
| of which R1, R2 and the divider | µV | 152.4 | 137.6 | 163.5 |
| of which the loads | µV | 101.3 | 88.03 | 112.4 |
| α4/α2, referred to EMF/2 of the source | V⁻² | −0.108 | −0.640 | 0.027 |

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

Written by make tables (scord/publish.py) from the whole run on commit dfa0445.

| corner or crossing | zero input (mV) | top point (mV) | device (zero / top) | OUT at the top (V) | VS at the top (V) | DAC compliance (V) |
|---|---|---|---|---|---|---|
| tt | 98.29 | 100.00 | xota.xm6 / xota.xm5 | 0.969 | 0.625 | 0.269 |
| ss_cold | 78.84 | 78.57 | xota.xmt / xota.xmt | 0.872 | 0.521 | 0.216 |
| ff_hot | 75.42 | 64.37 | xota.xm1 / xota.xm4 | 1.07 | 0.734 | 0.322 |
| ss_bcs_hot_low | 56.14 | 69.43 | xota.xm6 / xota.xmbn | 0.828 | 0.584 | 0.314 |
| ff_wcs_cold_high | 144.2 | 99.99 | xota.xm6 / xota.xm5 | 1.11 | 0.660 | 0.224 |
| ss_hot_low | 57.31 | 75.80 | xota.xm6 / xota.xmbc | 0.828 | 0.526 | 0.314 |
| ff_cold_high | 113.7 | 100.00 | xbias.xmn0 / xota.xm5 | 1.11 | 0.725 | 0.224 |
| ff_hot_low | 53.37 | 75.16 | xota.xm6 / xbias.xmn0 | 0.830 | 0.573 | 0.311 |
| tt_wcs | 98.82 | 99.99 | xota.xm6 / xota.xm5 | 0.969 | 0.595 | 0.269 |
| tt_bcs | 91.83 | 91.83 | xbias.xmn0 / xbias.xmn0 | 0.969 | 0.656 | 0.269 |

<!-- end of table -->

### Crossings

The crossings of process, passives, supply and temperature that the corners
leave out are in `signoff/scord_crossings.toml`, which CI runs whole on the
same extracted core.

<!-- table crossings -->

Written by make tables (scord/publish.py) from the whole run on commit dfa0445.

| row | limit | ss_bcs_hot_low | ff_wcs_cold_high | ss_hot_low | ff_cold_high | ff_hot_low | tt_wcs | tt_bcs | netlist | status |
|---|---|---|---|---|---|---|---|---|---|---|
| ota_phase_margin_crossings | ≥ 60 ° | 81.12 | 92.36 | 88.93 | 83.80 | 81.10 | 91.61 | 83.01 | schematic | met |
| startup_crossings | ≤ 10 µs | 1.69 | 1.22 | 1.81 | 1.13 | 1.54 | 1.51 | 1.40 | schematic | met |
| range_bottom_crossings | ≤ −30 dBm | −30.52 | −35.33 | −31.99 | −34.00 | −30.76 | −33.51 | −32.11 | schematic | met |
| dac_compliance | ≤ 0.46 V | 0.314 | 0.224 | 0.314 | 0.224 | 0.311 | 0.269 | 0.269 | schematic | met |
| saturation_margin_crossings | ≥ 50 mV | 56.14 | 99.99 | 57.31 | 100.00 | 53.37 | 98.82 | 91.83 | schematic | met |

<!-- end of table -->

### Trim corners

The production trim runs at 27 °C and 1.2 V. `signoff/scord_trim.toml` holds
both trims at those conditions with ss transistors and wcs passives and with ff
transistors and bcs passives; CI runs it whole.

<!-- table trim_corners -->

<!-- end of table -->

The responsivity of the trimmed parts, read at other conditions, for the
firmware that levels the transmitter:

<!-- table firmware -->

<!-- end of table -->

### Drawn cells

Each drawn cell has a configuration of its own (`signoff/scord_term.toml`,
`scord_det.toml`, `scord_dac.toml`), of kind analog, whose `signoff run`
checks DRC with the kit's KLayout deck, LVS, extraction, its rows on the
block alone at the three corners, and the project's own measure of LU.b and
the wide-line spacing (`scord/rules.py`).

<!-- table cells -->

Written by make tables (scord/publish.py) from the whole run on commit dfa0445.

| cell | area (µm²) | DRC | LVS | rows, all corners and samples | verdict |
|---|---|---|---|---|---|
| scord_term | 41,567 | no violation | 12 devices and 8 ports match | term_match 16.31 to 16.85 (≥ 15 dB); wide_space_places 0 (≤ 0) | PASS |
| scord_det | 6,267 | no violation | 8 devices and 8 ports match | det_balance −7.18 to 8.10 (−12.1 to 12.1 mV); lub_distance 1.49 (≤ 20 µm); wide_space_places 0 (≤ 0) | PASS |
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
| the register's reset code written as 6'h32 (code 50) | scord, logic_bench |
| one DAC unit strapped to the wrong bit line in the layout | scord_dac, LVS |
| the detector's right column not swapped with the left | layout test, second moments |
| the pair relabelled onto units A and C | layout tests, centroids from the GDS |
| bit-5 DAC units traded with fixed units | layout test, centroid and gradient error |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | RF at 1.9 GHz, AC-coupled, no DC path; 100 Ω differential termination behind the couplers (return loss in the cells table) |
| IREF | input | 10 µA reference current into the pin, from a source of 10 MΩ or more |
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

`make tables` rewrites the generated tables of this file and the datasheet
from the report files of a whole run (`RUN`, by default `build/signoff` of the
last `make test`), the model's records (`RECORDS`, by default `build/records`)
and, for the table of rows that moved, an earlier whole run (`BEFORE`). Each
table names the commit of its run. It stops with an error when a report,
a figure or a commit stamp is missing.

## Run time

A whole `.ci/run` in a clean clone with an empty HOME, on 8 cores, runs the
short tests, the model's compilation, the layout and its extraction, and the
five configurations with their planted faults, one configuration after
another. CI's limit is 30 minutes. The run on commit dfa0445, the run of the
tables in this file, took 20 min 0 s (1200 s) with a copy of the shared folder
beside it, while `make records` ran at low priority on the same machine.

ngspice's analysis time for each RF bench (one thread, its own figure for the
transient analysis) and its time points, in the whole run of the tables above,
with the other runs sharing the cores:

<!-- table cputime -->

Written by make tables (scord/publish.py) from the whole run on commit dfa0445.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sqlaw | 363 s, 273,077 points | 425 s, 329,530 points | 311 s, 234,222 points |
| twotone | 138 s, 100,890 points | 146 s, 105,599 points | 131 s, 94,789 points |
| envelope | 49 s, 38,096 points | 55 s, 40,272 points | 47 s, 36,041 points |
| highband | 77 s, 65,767 points | 77 s, 67,280 points | 67 s, 59,067 points |

<!-- end of table -->

The plan allows 6 minutes for one RF bench run, and a bench over it stays in
the pending list. The trim bench runs one operating point for each code it
tries, about eight per sample.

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
