# SCORD

SCORD is a square-law RF power detector hard macro on IHP SG13G2 for a 1.9 GHz
radio microcontroller. A pseudo-differential pair of sg13_lv NMOS devices,
biased in moderate inversion and AC-coupled to a 100 Ω termination, sums its
drain currents into an rppd load, so the even-order current, and with it the
voltage at the detector node VS, falls in proportion to the input power. An
identical replica with no RF sets the reference VR. A difference amplifier with
a two-stage Miller OTA gives OUT = 0.2·VDD + G·(VR − VS) through an output pole
that sets the envelope bandwidth, and a 6-bit current DAC trims the zero-input
output in production. Firmware reads OUT with an ADC for transmit-power
levelling and built-in test.

```
            scord_term                scord_det                    scord_amp + scord_ota
 RFP ──┬──┤├── gp ──┐               VDD ─ RL ─┬─ vs ── R1 ──┬── inn ─(−)
      50Ω Cc        Rb              M1,M2 ────┘              R2           ├─ otaout ── Ro ──┬── OUT
       ├─ VSS      vp ─ Rb ─ grp,grn  M3,M4 ────┐  vr ── R1 ──┬── inp ─(+)                   Co   (2 pF load)
      50Ω Cc        Rb              VDD ─ RL ─┴─ vr          R2 = divider to 0.2·VDD
 RFN ──┴──┤├── gn ──┘                           ▲ code × ILSB  ▲ 32 × ILSB into vs
 IREF ─▶ scord_bias ─▶ vp, vbn, vbnc         T[5:0] ─▶ scord_dac
```

## Results

Figures are from the schematic (no block is drawn yet) and come from one whole
run of `signoff run signoff/scord.toml` and `signoff run
signoff/scord_crossings.toml` in `.ci/run` on commit 7f7ccc2, in a clean clone on an 8-core machine. The
circuit has not changed since. CI runs the same commands on every landing.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| range_typical: square-law range at 1.9 GHz, tt | ≥ 20 dB | 27.7 dB | | | met |
| range: square-law range at 1.9 GHz | ≥ 20 dB | 27.7 dB | 27.7 dB | 27.9 dB | met |
| range_25db (stretch) | ≥ 25 dB | 27.7 dB | 27.7 dB | 27.9 dB | met |
| sqlaw_error: law error, −30 to −10 dBm | ≤ 1 dB | 0.08 dB | 0.12 dB | 0.07 dB | met |
| envelope_bw: response at 15 MHz, −20 dBm | ≥ −3 dB | −0.84 dB | −1.11 dB | −0.59 dB | met |
| im4_rejection: 2fm over 4fm, two tones of −20 dBm | ≥ 25 dB | 73.2 dB | 57.7 dB | 75.2 dB | met |
| zero_trimmed: after trim, 20 samples, worst | ≤ 2 mV | 0.97 mV | | | met |
| zero_untrimmed_sigma: before trim, σ of 20 samples (reported) | none | 11.9 mV | | | reported |
| zero_trimmed_corners: trimmed at 27 °C and 1.2 V, read at the corner, worst of 20 (reported) | none | | 4.28 mV | 3.25 mV | reported |
| ota_phase_margin | ≥ 60° | 76.1° | 73.9° | 73.2° | met |
| startup: OUT, VR, VS and the four gates settled | ≤ 10 µs | 0.48 µs | 0.63 µs | 0.38 µs | met |
| supply_current, IREF excluded | ≤ 2.0 mA | 1.20 mA | | | met |
| model_agreement: model against transistors at −20 dBm | ≤ 0.5 dB | | | | pending: no model yet |
| response_10g5 (stretch) | ≤ 3 dB | | | | pending: no bench yet |
| logic_bench, logic_reset, flow_setup_slack, flow_hold_slack, flow_violations | as locked | | | | pending: no trim register yet |

The project's own rows, from the plan's budgets, in the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| divider_balance: OUT − 0.2·VDD at code 32, no mismatch | ±4 mV | +0.03 mV | −0.30 mV | +0.61 mV |
| divider_supply_shift: 1.08 V against 1.32 V | ≤ 2 mV | 0.34 mV | 0.26 mV | 0.40 mV |
| trim_step at OUT | 1.5 to 2.5 mV | 1.97 mV | 2.14 mV | 1.81 mV |
| ota_phase_margin_crossings (seven crossings) | ≥ 60° | 67.5° worst, at ff with wcs passives, −40 °C, 1.32 V | | |
| startup_crossings (seven crossings) | ≤ 10 µs | 0.70 µs worst, at ss with wcs passives, 85 °C, 1.08 V | | |

Other figures that the sqlaw bench prints in that run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bottom of the range P_lo (10 dB over noise) | −30.9 dBm | −33.1 dBm | −28.8 dBm |
| top of the range P_hi (law error passes 1 dB) | −3.2 dBm | −5.4 dBm | −1.0 dBm |
| output rise at −10 dBm | 230 mV | 359 mV | 150 mV |
| OUT at −10 dBm | 0.470 V | 0.574 V | 0.415 V |
| VS at zero input | 0.760 V | 0.658 V | 0.873 V |
| rms output noise, 1 kHz to 1 GHz | 606 µV | 573 µV | 632 µV |
| α4/α2, referred to EMF/2 of the source | −0.22 V⁻² | −0.95 V⁻² | −0.14 V⁻² |

![Output rise and law error against input power at tt](doc/img/sqlaw_tt.png)

The plot is drawn by `make` (`scord/plots.py`) from the sqlaw bench's table;
the one committed is from the run named above.

The trim codes chosen at tt run from 24 to 44 over the 20 samples, so no
sample needs code 0 or 63.

Rows that are not built yet stand in `signoff/pending`, which CI prints: the
model agreement, the trim register's bench, reset test and flow, the 10.5 GHz
stretch row, the drawn core with its DRC, LVS and extracted runs, and the
remaining planted faults. The run therefore ends in SIGNOFF OPEN, not PASS.

Two planted circuit faults are caught in every run: the OTA's compensation
returned to the mirror's diode side (phase margin below 0°) and 1 MΩ gate bias
resistors (start-up not settled within the 20 µs run).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | RF, 100 Ω differential termination to VSS, 1.9 GHz |
| IREF | input | 10 µA reference current into the pin |
| T0 to T5 | input | trim code, T5 the MSB; code 32 is the untrimmed midpoint, a higher code lowers OUT |
| OUT | output | 0.2·VDD at zero input, rising with input power; drives 2 pF |

## Building and testing

`make` runs the detector at the typical corner, prints its response and law
error against input power, and draws `doc/img/sqlaw_tt.png` from that run.

`make test` is the project's test command, which CI runs through `.ci/run`: the
short tests of the Python measurements and the trim procedure (pytest), then
`signoff run` on each configuration in `signoff/`, whole.

`make cputime` prints ngspice's analysis time and time points of each RF bench
at tt.

## Run time

One whole `.ci/run` (short tests and both configurations, with the two
planted faults) took 187 s of wall time on 8 cores. ngspice's analysis time
for each RF bench at tt, one thread, from its log (`make cputime`, on the
circuit of commit 7f7ccc2):

| bench | analysis time | time points |
|---|---|---|
| sqlaw (21 levels and the zero step, 2.42 us) | 160 s | 169,702 |
| twotone (1.25 us) | 77 s | 76,700 |
| envelope (0.58 us) | 25 s | 30,001 |

The trim bench runs one operating point for each code it tries, about eight
per sample. The analysis time is ngspice's own figure for the transient analysis
(`rusage trantime`); `rusage totcputime` printed nothing in these runs.

## Tools

The project needs:

- ngspice 45 (one thread a run);
- the IHP SG13G2 process kit under `PDK_ROOT`;
- `signoff`, the sign-off command, whose last line is the verdict. Only SIGNOFF
  PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
  pending list;
- Python 3 with numpy, matplotlib and pytest, which `.ci/run` installs.

## Documents

- `doc/design_review.rst`: the plan's review findings, their fixes and the
  runs that cover them.
- `doc/design_notes.rst`: each design failure met so far, with its cause and
  fix.

The design follows the square-law detector of "CMOS Integration of Control
Circuits for Reconfigurable Antennas" (E. Millet, master's thesis, in French),
chapters 2 and 3.
