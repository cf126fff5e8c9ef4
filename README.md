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
signoff/scord_crossings.toml` on this commit's circuit (RUN). CI runs the same
command on every landing.

RESULTS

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

CPU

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
