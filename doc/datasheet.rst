SCORD square-law RF power detector
==================================

SCORD is a square-law RF power detector hard macro on IHP SG13G2 for a 1.9 GHz
radio microcontroller. Its output rises in proportion to the input power over
more than the specification's 20 dB at every corner (see Electrical
characteristics), so firmware can level the transmitter and run built-in tests
from one ADC reading. Two 6-bit trims, loaded through the trim register
``scord_trim``, set the responsivity and the zero-input output in
production.

The RF pins are AC-coupled to the gates of a pseudo-differential pair of the
PDK's RF NMOS devices, simulated on the PDK's non-quasi-static RF model with
gate resistance. The two 50 Ω halves of the termination run from each
gate to the decoupled bias node Vp, so the source sees 100 Ω differential and
each gate sits at Vp. The drains of the pair are joined, so the odd-order
currents cancel and the even-order current, mainly α2·v², lowers the detector
node VS across an rppd load. An identical replica with the same gate network
and no RF sets the reference VR. A difference amplifier built around a
two-stage Miller OTA, whose first stage is an NMOS-input folded cascode, gives
OUT = 0.2·VDD + G·(VR − VS) with G near 6.8 at gain code 32, and
its RC output pole sets the envelope bandwidth and removes the carrier ripple.
The gain code G switches a floating shunt between the two halves of the
amplifier's feedback networks. At zero input the two halves sit at the same
voltage, so the shunt changes the gain and leaves the zero, the amplifier's
common mode and the detector's load as they are.

Vp comes from a diode-connected copy of the detector device, fed from IREF
through a cascoded mirror, so the pair runs at the same current density at
every corner. That bias lies in moderate inversion, where the fourth
derivative of the drain current is small, which keeps α4/α2 small and the law
accurate up to the top of the range.

Block diagram
-------------

::

                 scord_term                 scord_det                     scord_amp + scord_ota
  RFP ──┤├── gp ─┬─ 50Ω ─┐              VDD ─ RL ─┬─ vs ── R1 ──┬── inn ─(−)
        Cc       │       vp ─ Cvp        M1,M2 ────┘              R2           ├─ otaout ── Ro ──┬── OUT
  RFN ──┤├── gn ─┴─ 50Ω ─┘               M3,M4 ────┐  vr ── R1 ──┬── inp ─(+)                   Co
  VSS ──┤├── grp,grn ─ 50Ω ─ vp         VDD ─ RL ─┴─ vr          R2 = divider to 0.2·VDD
        Cc (replica)                              ▲ code × ILSB  ▲ 32 × ILSB into vs
  IREF ─▶ scord_bias ─▶ vp, vbn, vbnc         T[5:0] ─▶ scord_dac
                                              G[5:0] ─▶ shunt between the midpoints of the two R2 (gain)
  tester bus ─▶ clk, rst_n, load, sel, code[5:0] ─▶ scord_trim (MCU logic) ─▶ T[5:0], G[5:0]

The termination, the detector core and the DAC are drawn cells. The bias, the
OTA and the amplifier are schematics. ``scord_trim`` is placed in the MCU's
standard-cell logic and drives T0 to T5 and G0 to G5.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - RFP, RFN
     - input
     - RF input, 100 Ω differential, AC-coupled with no DC path
   * - IREF
     - input
     - reference current of 10 µA into the pin, from a source of 10 MΩ or more
       that holds it up to the pin's highest level (Reference)
   * - T0 to T5
     - input
     - trim code from ``scord_trim``, T5 the MSB. Code 32 is the untrimmed
       midpoint, and a higher code lowers OUT
   * - G0 to G5
     - input
     - responsivity trim code from ``scord_trim``, G5 the MSB. Code 32 is the
       untrimmed responsivity, and a higher code raises it
   * - OUT
     - output
     - 0.2·VDD at zero input, rising with input power, for a load of 2 pF

Trim register
-------------

``scord_trim`` (``rtl/scord_trim.sv``) holds the two trim codes of the macro,
the zero trim on T0 to T5 and the responsivity trim on G0 to G5. It is
synthesisable SystemVerilog for the MCU's peripheral clock of 20 ns.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - peripheral clock, 20 ns
   * - rst_n
     - input
     - asynchronous reset, active low. Sets ``trim`` and ``gain`` to 32
   * - load
     - input
     - when high at a rising edge of ``clk``, ``code`` is loaded into the
       register that ``sel`` selects
   * - sel
     - input
     - selects the register for the load: low for ``trim``, high for ``gain``
   * - code[5:0]
     - input
     - new code from the tester's bus
   * - trim[5:0]
     - output
     - zero trim code, drives T0 to T5, ``trim[5]`` to T5
   * - gain[5:0]
     - output
     - responsivity trim code, drives G0 to G5, ``gain[5]`` to G5

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 14 40

   * - Register
     - ``sel``
     - Drives
     - Reset
     - Trim
   * - ``trim``
     - low
     - T0 to T5
     - 32
     - zero-input output
   * - ``gain``
     - high
     - G0 to G5
     - 32
     - responsivity

The tester writes one register at a time. It sets ``code`` and ``sel``, and
holds ``load`` high over exactly one rising edge of ``clk``. At that edge the
selected register takes ``code`` and the other keeps its own code. While
``load`` is low both registers hold. ``load``, ``sel`` and ``code`` are timed
as inputs on ``clk`` and must not change at a rising edge.

After reset the macro runs untrimmed, at code 32 in both registers. Each code
is held until the next load into its register or the next reset. The register
is checked in three ways. A self-checking testbench compares both registers
with a reference model after random loads into each, holds and resets over
20,000 cycles, and fails if any of these never occurred. A reset test in
Icarus starts with every input unknown and counts any output bit that is
unknown or differs from its expected code, both after power-up and after a
reset between clock edges over loaded codes with ``load`` held high. A
mixed-signal bench runs the register in ngspice through ``d_cosim`` and drives
T0 to T5 and G0 to G5 of the whole circuit through bridges with 1 ns edges.
The register is taken through the stock OpenROAD flow on ihp-sg13g2
(``flow/``) with the slow and fast Liberty corners and a 5 % derate, in a core
of 100 µm, the least that the kit's power ring takes.

Electrical characteristics
--------------------------

VDD = 1.08 to 1.32 V, −40 to 85 °C, IREF = 10 µA, 100 Ω differential source
at 1.9 GHz, 2 pF on OUT. Minimum and maximum are over the three corners tt
(1.2 V, 27 °C), ss_cold (ss, wcs resistors and capacitors, 1.08 V, −40 °C) and
ff_hot (ff, bcs, 1.32 V, 85 °C), and typical is tt. Input power is the
available power of the source. Both trim codes are 32 unless stated.

Every figure below is written by ``make tables`` (``scord/publish.py``) from
the report files of one whole run of every configuration, named above each
table by its commit. In that run the termination, the detector core and the
DAC are simulated from their extracted netlists (Magic's, with parallel fingers
joined and the RF fingers of M1 to M4 kept one device each), and the bias, the
OTA and the amplifier from their schematics. The source column reads
"schematic" for such rows, as the sign-off command reports them, "extracted"
for a drawn cell's own rows, and "configured" for the register's own benches.
Where a row has mismatch samples, the worst sample at each corner is shown,
or the span of the samples for a row with limits on both sides.

.. table characteristics_detector

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

.. list-table:: Detector
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Square-law input range
     - 29.35
     - 29.46
     - 29.47
     - dB
     - ≥ 20
     - schematic
   * - Bottom of the range, rise 10 dB over the output noise
     - −34.95
     - −32.65
     - −30.51
     - dBm
     - ≤ −30
     - schematic
   * - Top of the range, law error passes 1 dB
     - −5.60
     - −3.19
     - −1.04
     - dBm
     -
     - configured, schematic
   * - Law error, −30 to −10 dBm
     - 0.026
     - 0.026
     - 0.045
     - dB
     - ≤ 1
     - schematic
   * - Output rise at −20 dBm
     - 15.19
     - 23.75
     - 38.04
     - mV
     -
     - configured, schematic
   * - Output rise at −10 dBm
     - 152.1
     - 237.4
     - 377.3
     - mV
     -
     - configured, schematic
   * - Output noise, zero input, 1 kHz to 1 GHz
     - 387.9
     - 410.8
     - 430.0
     - µV rms
     -
     - configured, schematic
   * - Envelope response at 15 MHz, −20 dBm
     - −1.95
     - −1.62
     - −1.29
     - dB
     - ≥ −3
     - schematic
   * - 2fm over 4fm, two tones of −20 dBm, fm = 1 MHz
     - 55.44
     - 60.99
     - 65.97
     - dB
     - ≥ 25
     - schematic
   * - Response drop at 10.5 GHz against 1.9 GHz, −20 dBm
     - 2.47
     - 2.48
     - 2.54
     - dB
     - ≤ 3
     - schematic
   * - Output pole with 2 pF, from VS to OUT
     - 16.78
     - 17.83
     - 19.22
     - MHz
     - ≥ 15
     - schematic
   * - Return loss at 1.9 GHz against 100 Ω
     - 16.31
     - 16.85
     - 16.85
     - dB
     - ≥ 15
     - extracted
   * - VS − VR at zero input, detector core alone, mean ± 3σ of 20 samples
     - −7.10
     -
     - 7.56
     - mV
     - −12.1 to 12.1
     - extracted

.. end of table

.. table characteristics_zero_trim

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

.. list-table:: Zero-input output and trim
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Zero-input output less 0.2·VDD, code 32, no mismatch
     - −0.590
     - 0.342
     - 1.03
     - mV
     - −4 to 4
     - schematic
   * - Change of that from 1.08 to 1.32 V
     - 1.03
     - 1.11
     - 1.11
     - mV
     - ≤ 2
     - schematic
   * - Zero-input output before trim, σ of 20 samples
     -
     - 15.80
     -
     - mV
     - reported
     - schematic
   * - Zero-input output after trim, 20 samples, worst
     -
     - 1.03
     -
     - mV
     - ≤ 2
     - schematic
   * - After trim at 27 °C and 1.2 V, read at ss_cold and ff_hot, 20 samples
     - 0.151
     -
     - 7.70
     - mV
     - reported
     - schematic
   * - Trim step at OUT around code 32
     - 1.81
     - 1.98
     - 2.03
     - mV
     - 1.5 to 2.5
     - schematic
   * - Largest |DNL| of the trim DAC, worst of 20 mismatch samples
     - 0.124
     - 0.154
     - 0.203
     - LSB
     - ≤ 0.5
     - extracted
   * - Smallest step of the trim DAC, worst of 20 mismatch samples
     - 0.819
     - 0.860
     - 0.885
     - LSB
     - ≥ 0
     - extracted
   * - Lowest VS and VR for the DAC's full-scale current within 1 %
     - 0.216
     - 0.269
     - 0.322
     - V
     - ≤ 0.46
     - extracted
   * - Trim step with the register in d_cosim, code 32 to 31
     - 1.81
     - 1.98
     - 2.03
     - mV
     - 1.5 to 2.5
     - schematic
   * - Code on T0 to T5 after reset, register in d_cosim
     - 32
     - 32
     - 32
     -
     - 32 to 32
     - schematic
   * - Code on T0 to T5 after loading 31, register in d_cosim
     - 31
     - 31
     - 31
     -
     - 31 to 31
     - schematic

.. end of table

.. table characteristics_gain_trim

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

.. list-table:: Responsivity trim
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Largest step of the rise for one gain code, −20 dBm
     -
     - 0.048
     -
     - dB
     - ≤ 0.2
     - schematic
   * - Smallest step of the rise for one gain code, −20 dBm
     -
     - 0.028
     -
     - dB
     - ≥ 0
     - schematic
   * - Rise at gain code 0 against code 32
     -
     - −1.30
     -
     - dB
     - ≤ −0.9
     - schematic
   * - Rise at gain code 63 against code 32
     -
     - 0.970
     -
     - dB
     - ≥ 0.94
     - schematic
   * - Responsivity after both trims against 2.39 V/mW, 27 °C, 1.2 V, 20 samples
     - −0.015
     -
     - 0.022
     - dB
     - −0.2 to 0.2
     - schematic
   * - Responsivity before the trim against 2.39 V/mW, 27 °C, 1.2 V, 20 samples
     - −0.061
     -
     - 0.079
     - dB
     - reported
     - schematic
   * - Gain step with the register in d_cosim, code 32 to 33, trim code 40
     - 0.033
     - 0.034
     - 0.037
     - dB
     - 0 to 0.2
     - schematic
   * - Code on G0 to G5 after reset, register in d_cosim
     - 32
     - 32
     - 32
     -
     - 32 to 32
     - schematic
   * - Code on G0 to G5 after loading 33, register in d_cosim
     - 33
     - 33
     - 33
     -
     - 33 to 33
     - schematic

.. end of table

The trim's range and steps are ratios of rppd resistors, so they are held at
tt. The responsivity after both trims moves with temperature and supply, and
firmware that levels the transmitter should take it from the table below,
made from the trimmed parts of the trim bench read at each condition.

.. table firmware

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

.. list-table::
   :header-rows: 1

   * - conditions
     - against the target (dB)
     - responsivity (V/mW)
     - parts
   * - tt, 27 °C, 1.2 V, 20 samples
     - −0.015 to 0.022
     - 2.382 to 2.402
     - 20
   * - ss transistors, wcs passives, 27 °C, 1.2 V
     - 0.013
     - 2.397
     - 1
   * - ff transistors, bcs passives, 27 °C, 1.2 V
     - −0.005
     - 2.387
     - 1
   * - ss_cold: ss, wcs, −40 °C, 1.08 V, 20 samples
     - 1.43 to 1.47
     - 3.319 to 3.353
     - 20
   * - ff_hot: ff, bcs, 85 °C, 1.32 V, 20 samples
     - −1.32 to −1.29
     - 1.763 to 1.777
     - 20
   * - tt, 27 °C, 1.08 V
     - −0.066
     - 2.354
     - 1
   * - tt, 27 °C, 1.32 V
     - 0.084
     - 2.437
     - 1

.. end of table

.. table characteristics_supply

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

.. list-table:: Supply, stability and start-up
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Supply current, zero input, IREF excluded
     -
     - 1.41
     -
     - mA
     - ≤ 2
     - schematic
   * - Phase margin of the amplifier loop, 2 pF
     - 79.75
     - 83.96
     - 88.71
     - °
     - ≥ 60
     - schematic
   * - Start-up from a 1 µs supply ramp to a settled output
     - 1.40
     - 1.44
     - 1.52
     - µs
     - ≤ 10
     - schematic
   * - Least Vds − vdss of the bias and the OTA, diodes excluded
     - 58.58
     - 97.70
     - 97.70
     - mV
     - ≥ 50
     - schematic

.. end of table

.. table characteristics_model_register

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

.. list-table:: Model and register
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Model rise against transistors at −20 dBm
     - 0.013
     - 0.037
     - 0.050
     - dB
     - ≤ 0.5
     - schematic
   * - Register bench, failed checks
     -
     - 0
     -
     -
     - ≤ 0
     - configured
   * - Reset test, unknown or wrong output bits
     -
     - 0
     -
     -
     - ≤ 0
     - configured
   * - Setup slack, slow and fast corners, 5 % derate
     -
     - 11.05
     -
     - ns
     - ≥ 0
     - configured
   * - Hold slack, slow and fast corners, 5 % derate
     -
     - 0.166
     -
     - ns
     - ≥ 0
     - configured
   * - Route and antenna violations
     -
     - 0
     -
     -
     - ≤ 0
     - configured

.. end of table

Notes:

1. Return loss, areas, DRC and LVS come from the drawn cells' own
   configurations (``signoff/scord_term.toml``, ``scord_det.toml`` and
   ``scord_dac.toml``) in the same whole run, with each cell extracted on
   its own.
2. Supply current is specified at tt only. The trim rows are at 27 °C and
   1.2 V, where production trim is taken.

Typical curves
--------------

The transistor curves are drawn by ``make plots`` from the whole run of the
tables above, and the model curves by ``make records`` on the tree named in the
table of records below.

.. figure:: img/sqlaw_corners.png

   Output rise and law error against input power at the three corners
   (extracted core). The law error is 10·log10 of the rise over its value at
   −30 dBm, less the change of power.

.. figure:: img/envelope.png

   Output over one analysis window for two tones 15 MHz apart at −20 dBm in
   all (extracted core).

.. figure:: img/twotone.png

   Output lines at 2, 4, 6, 8 and 10 MHz for two tones of −20 dBm each at
   1.9 GHz ± 1 MHz, over one envelope period of 500 ns (extracted core).

.. figure:: img/trim_samples.png

   Trim codes and the zero-input output before and after trim for the 20
   mismatch samples at tt (extracted core).

.. figure:: img/model_linearity.png

   Output rise and law error from −40 to +5 dBm in 0.5 dB steps (model).

.. figure:: img/model_twotone.png

   Output spectrum to 10·fm for two tones of −20 dBm each (model).

.. figure:: img/model_frequency.png

   Response at −20 dBm against carrier frequency from 0.5 to 12 GHz, relative
   to 1.9 GHz (model).

Layout
------

The termination, the detector core and the DAC are drawn by one klayout.db
script (``layout/scord_core.py``) from the PDK's PCells. M1 to M4 are the
PDK's RF MOS device (``rfnmos``), two 27.5 um fingers each, in two mirrored
columns with pair and replica swapped, a dummy at each end and a guard ring
around every finger. Their sources run on a bus of their own, strapped at both
ends. The loads RL are interdigitated with a dummy at each end, and the DAC's
units form a common-centroid array with the 32 fixed units among them. The
gate pins of the termination's top edge and the detector's bottom edge face
each other in the same order (GP, GRP, GRN, GN). Each cell has zero DRC errors with the PDK's KLayout
deck and matches its schematic in LVS, and the areas and tie distances below
are from the run of note 1 under Electrical characteristics.

.. table cells

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

.. list-table::
   :header-rows: 1

   * - cell
     - area (µm²)
     - DRC
     - LVS
     - rows, all corners and samples
     - verdict
   * - scord_term
     - 41,567
     - no violation
     - 12 devices and 8 ports match
     - term_match 16.31 to 16.85 (≥ 15 dB); wide_space_places 0 (≤ 0)
     - PASS
   * - scord_det
     - 6,267
     - no violation
     - 8 devices and 8 ports match
     - det_balance −7.10 to 7.56 (−12.1 to 12.1 mV); lub_distance 1.49 (≤ 20 µm); wide_space_places 0 (≤ 0)
     - PASS
   * - scord_dac
     - 17,376
     - no violation
     - 46 devices and 12 ports match
     - dac_dnl 0.021 to 0.203 (≤ 0.5 LSB); dac_monotonic 0.819 to 0.994 (≥ 0 LSB); lub_distance 13.50 (≤ 20 µm); wide_space_places 0 (≤ 0); dac_compliance 0.216 to 0.322 (≤ 0.46 V)
     - PASS

.. end of table

.. figure:: img/layout_scord_term.png

   scord_term

.. figure:: img/layout_scord_det.png

   scord_det

.. figure:: img/layout_scord_dac.png

   scord_dac

Production trim
---------------

Both trims are taken once, at 27 °C and 1.2 V, with the RF source connected.
The procedure (``scord/trim.py``, ``trim_part``) sets the responsivity first
and the zero second. The responsivity is read as the difference of two OUT
readings over the difference of the two input powers in mW, so the zero and
its residual cancel, and the zero is trimmed at the chosen gain code, since
the gain code scales the DAC's offset at OUT. The zero trim moves VS and VR by
a few mV, which leaves the responsivity within a small part of a gain step, so
neither trim is repeated.

1. With T at 32, apply −25 and −15 dBm and read OUT at each, at gain code 32
   and then at each trial code. The responsivity is
   (OUT(−15 dBm) − OUT(−25 dBm)) / (31.62 µW − 3.16 µW).
2. Search the gain code bit by bit from the MSB against the target
   2.39 V/mW. A bit is kept set while the responsivity at the trial code is
   at or below the target, since a higher gain code raises it.
3. Read the code found and its two neighbours, and keep the one nearest the
   target in dB. Reject the part if it lies more than 0.2 dB from the target.
4. With the RF input at zero and the gain code loaded, search the zero trim
   code T as follows. Read OUT at code 32 and keep it as the untrimmed output.
   Search the code bit by bit from the MSB, keeping a bit set while OUT at the
   trial code is at or above 0.2·VDD, since a higher code lowers OUT.
5. Read OUT at the code found and at the next code up, and keep the one
   nearer the target. Reject the part if the chosen code is 0 or 63, where
   the offset is beyond the trim's reach.
6. Load both codes into ``scord_trim`` and append a line to the record file.

A part takes at most ten readings of the responsivity and nine of OUT at zero
input, fewer where a code repeats. The record file holds one line for each
part, after a header line.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - part
     - the part's identifier, one word
   * - gain_code
     - chosen gain code G, 0 to 63
   * - responsivity_v_per_mw
     - responsivity at the chosen gain code, in V/mW
   * - code
     - chosen zero trim code T, 1 to 62
   * - out_before_v
     - OUT at zero input with T at 32, at the chosen gain code, in V
   * - out_after_v
     - OUT at zero input at the chosen codes, in V
   * - residual_mv
     - OUT at the chosen codes less 0.2·VDD, in mV

An example line is ``tt_sample_3 29 2.38324 22 0.222057 0.240867 0.867``. A
record that is missing, has another header or holds a line that does not
parse is refused by ``read_records``.

In the trim bench (``benches/trim.py``) each part's two RF levels are read at
gain code 32 only. The responsivity at each trial gain code is taken from that
reading, scaled by the amplifier's gain at the trial code, which the bench
reads from the DAC's offset step at zero input (T at 24 and at 40): the DAC's
current enters VS and VR as the detector's does, so it sees the same gain. The
responsivity after both trims is then read with RF, and the bench prints how
far the scaled figure lay from it.

Verilog-A model
---------------

``model/scord.va`` is compiled by OpenVAF (``make model``) and loads into
ngspice through ``pre_osdi``. It has the pins RFP, RFN, OUT, VDD and VSS. Each
RF pin reaches a 50 Ω resistor through a coupler of capacitance cc, so DC on
the pins is blocked as in the circuit. A sine of amplitude A at a matched
source, which is A on V(RFP, RFN), lowers the detector node by α2·A² + α4·A⁴
in the mean, so the instantaneous law is 2·α2·v² + (8/3)·α4·v⁴. The input's
roll-off is a first-order pole with unit gain at 1.9 GHz, and the detector
node is a first-order carrier filter. The amplifier multiplies that fall by
gain·(1 + gain_slope·gain_code), where gain_code is the responsivity trim's
code, and adds it to a zero of out_zero + 0.2·(V(VDD) − supply), so the zero
follows the supply as in the circuit. OUT is driven through Ro with Co (a
value at code 0 plus a slope per code) at the pin, so the 2 pF load sets the
output pole, and the output saturates smoothly at VDD less the headroom.

The model bench (``benches/model.py``) fits the parameters from block runs at
each corner. The termination and detector run with the real source, the bias
and the DAC at code 32, and with VS and VR loaded by the amplifier's resistors
into a virtual ground; their levels give α2 and α4 of VS − VR against EMF/2,
and a two-tone run at the detector node gives α4/α2 from the 2fm and 4fm
products. The detector block's rise at −20 dBm at 10.5 GHz against 1.9 GHz
gives the input pole, and an AC run the carrier pole. The difference amplifier
runs with VS and VR at their zero-input levels at gain codes 0, 32 and 63,
which give the gain law, the zero-input output, the output resistance, the top
of the swing and the output capacitance, the last read behind the detector
node's own impedance. The bench then runs the model and the whole transistor
circuit at gain code 48 and prints the difference of their rises at −20 and
−10 dBm and of their envelope responses at 15 MHz.

Model parameters from the model bench in the whole run of the tables above
(input_pole and carrier_pole in Hz, co in F, headroom in V):

.. table model_parameters

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt
     - ss_cold
     - ff_hot
   * - alpha2
     - fall of VS − VR over A², V/V²
     - 1.744
     - 2.797
     - 1.118
   * - alpha4
     - fall of VS − VR over A⁴, V/V⁴
     - −0.2142
     - −1.873
     - 0.006796
   * - gain
     - amplifier gain at gain code 0, V/V
     - 5.04
     - 5.059
     - 5.017
   * - gain_slope
     - share of that gain added per code
     - 0.01078
     - 0.0108
     - 0.01071
   * - out_zero
     - zero-input output, V
     - 0.2406
     - 0.2152
     - 0.2656
   * - supply
     - supply of the fit, V
     - 1.2
     - 1.08
     - 1.32
   * - cc
     - coupler each side, F
     - 1.059e−11
     - 1.164e−11
     - 9.554e−12
   * - input_pole
     - gate network roll-off, Hz
     - 1.153e+10
     - 1.135e+10
     - 1.154e+10
   * - carrier_pole
     - detector node, Hz
     - 4.364e+08
     - 4.008e+08
     - 4.976e+08
   * - ro
     - output resistance, Ω
     - 2160
     - 2339
     - 1981
   * - co
     - on-chip output capacitance at gain code 0, F
     - 9.845e−13
     - 1.12e−12
     - 8.208e−13
   * - co_slope
     - output capacitance added per code, F
     - 1.475e−14
     - 1.255e−14
     - 1.695e−14
   * - headroom
     - top of the swing below VDD at gain code 0, V
     - 0.03182
     - 0.02334
     - 0.0431
   * - headroom_slope
     - headroom added per code, V
     - 0.000198
     - 0.0001251
     - 0.0003086

.. end of table

Co lumps the OTA's closed-loop roll-off with the drawn capacitor, so it reads
above the cmim's own value.

Records made with the model
---------------------------

Sweeps too long for CI run on the model, with the parameters that the model
bench fits at each corner (``make records``). The transistor figures in the
last column are the sqlaw, twotone and highband benches of the whole run of
the tables above.

.. table records

Written by make tables (scord/publish.py) from make records on commit 89aae68 and the whole run on commit a65ef6e.

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - ff_hot
     - transistors (tt, ss_cold, ff_hot)
   * - Top of the range, −40 to +5 dBm in 0.5 dB steps
     - −3.09 dBm
     - −5.58 dBm
     - −0.775 dBm
     - −3.19, −5.60, −1.04 dBm
   * - 2fm over 4fm, spectrum to 10·fm
     - 72.44 dB
     - 57.58 dB
     - 95.67 dB
     - 60.99, 55.44, 65.97 dB
   * - Response drop at 10.5 GHz, sweep from 0.5 to 12 GHz
     - 2.48 dB
     - 2.54 dB
     - 2.47 dB
     - 2.48, 2.54, 2.47 dB

.. end of table

The model holds only the α2 and α4 terms and a smooth swing limit. Use it for
the law, not for the spectrum's small products, which the table compares with
the transistors. Its input pole is fitted from the detector block's own
rectified rise at 10.5 GHz against 1.9 GHz, so the RF device's gate
resistance and non-quasi-static charge are in it. The model does not hold the
couplers' high-pass below 0.5 GHz, the output noise or the offset.

Application information
-----------------------

**Reading the output.** Only the zero follows the supply. OUT is 0.2·VDD at
zero input, from a divider of matched resistors, and the rise is added to it.
The rise is the pair's current change across RL times the amplifier's gain,
set by IREF, the devices and resistor ratios, so it is in volts and does not
scale with VDD: the responsivity of trimmed parts at 1.08 and 1.32 V is in the
responsivity table under Electrical characteristics. An ADC whose reference is
VDD reads the zero as a fixed fraction of full scale but scales the rise by
1.2 V/VDD, which is −9.1 % at 1.32 V on top of the change in that table.
Firmware should read OUT against a fixed reference, subtract the zero read
with the transmitter off, and take the responsivity from the table.

**Coupling from the transmitter.** The law holds within ±1 dB from −30 to
−10 dBm at the pins, with the top of the range given per corner in the
characteristics. A tap whose coupling is the transmitter's highest output
level plus 10 dB puts that level at −10 dBm, and the range then spans the
20 dB below it: a +10 dBm transmitter wants a 20 dB tap. The tap's own
coupling error adds to the responsivity's.

**Absolute maximum ratings.** The supply must not exceed 1.32 V, the highest
supply at which the macro was simulated (ff_hot and the crossings); the
kit's low-voltage devices are 1.2 V devices, and no higher rating was taken
from the kit's documents. The input must not exceed 0 dBm at the pins, the
highest level that the benches run (the sqlaw bench's sweep ends at 0 dBm at
every corner). At 0 dBm each gate swings 0.22 V peak about Vp (0.294 V at tt in the start-up
bench of the whole run on commit 7ae1903, schematic bias).

**Zero subtraction.** The trim leaves the zero within ±2 mV at 27 °C and
1.2 V, but read at ss_cold or ff_hot the trimmed zero moves by more than the
rise at −30 dBm at ff_hot (see the characteristics). Firmware should read OUT
with the transmitter off at the operating temperature and subtract it from
each reading.

**Input match.** The termination is 100 Ω differential behind the couplers,
with the return loss given in the characteristics. Feed RFP and RFN from a
balanced tap of the transmitter's output. The pins have no DC path, so no
DC block is needed.

**Output.** OUT drives 2 pF through the output resistance Ro of the model's
parameters. A larger load lowers the output pole and with it the envelope
response at 15 MHz.

**Reference.** IREF takes 10 µA from a reference current source whose output
impedance must be 10 MΩ or more (a cascoded PMOS mirror, for example), and
every bench drives it through 10 MΩ. The source must hold its current with
the pin at its highest level and VDD at 1.08 V. The table gives the pin's
level at zero input, from the headroom bench's operating point (extracted
core, bias, OTA and amplifier from their schematics), and the room
that it leaves the source below VDD at each corner and crossing. The pin
stands highest with ss transistors and wcs passives, and at 1.08 V that leaves
the least room, in which a cascoded PMOS mirror must fit two saturation
voltages.

.. table reference

Written by make tables (scord/publish.py) from the whole run on commit a65ef6e.

.. list-table::
   :header-rows: 1

   * - corner or crossing
     - VDD (V)
     - IREF pin (V)
     - room below VDD (V)
   * - tt
     - 1.20
     - 0.745
     - 0.455
   * - ss_cold
     - 1.08
     - 0.814
     - 0.266
   * - ff_hot
     - 1.32
     - 0.677
     - 0.643
   * - ss_bcs_hot_low
     - 1.08
     - 0.771
     - 0.309
   * - ff_wcs_cold_high
     - 1.32
     - 0.725
     - 0.595
   * - ss_hot_low
     - 1.08
     - 0.821
     - 0.259
   * - ff_cold_high
     - 1.32
     - 0.675
     - 0.645
   * - ff_hot_low
     - 1.08
     - 0.676
     - 0.404
   * - tt_wcs
     - 1.20
     - 0.770
     - 0.430
   * - tt_bcs
     - 1.20
     - 0.720
     - 0.480

.. end of table

Removing IREF does not power the macro down.

**Power-up.** OUT, VR, VS and the four gates settle within the start-up time
of the characteristics after a 1 µs supply ramp, and the start-up bench also
checks that VDD − VS and Vp reach their working windows. The register resets
both codes to 32, and both trimmed codes must be loaded again after every
reset.

**Simulating the macro.** The model, compiled from ``model/scord.va``, stands
for the macro in system simulations. Its parameters must be taken from the
model bench at the corner of interest.
