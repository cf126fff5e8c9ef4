Design notes
============

Each entry is a failure met while designing SCORD, with its cause and the fix.
Figures name the run that showed them: ``signoff sim signoff/scord.toml BENCH
--corner CORNER`` on the schematic unless stated otherwise.

Slow gate bias read as law error
--------------------------------

The first gate network had 20 kOhm bias resistors, so the gates of the pair and
the replica settled with Rb·(Cc + Cg) = 0.15 us. The gate capacitance is
nonlinear, so each step of RF amplitude pumps charge onto the AC-coupled gate,
and Vp moves by some tens of microvolts through the common-mode second
harmonic. With 110 ns steps the output was still drifting when it was averaged
(0.12 mV of drift against 0.72 mV of rise at -36 dBm, in a plain ngspice run
of the whole schematic at tt held 1.5 us at that one level), and the law error read up to +0.75 dB at -38 dBm. The bias
resistors are now 2 kOhm (15 ns). The gate noise is unchanged, because it is
kT/(Cc + Cg) in band either way, and 2 kOhm beside the 50 Ohm termination costs
nothing at 1.9 GHz.

Transient tolerance rectifies the carrier
-----------------------------------------

With ``reltol=1e-4`` the rise at -40 dBm read 0.257 mV, 0.037 mV above the
square law through -30 dBm, which gave +0.7 dB of law error at the bottom of
the sweep. Plain ngspice runs of the whole schematic at tt, 400 ns at -40 dBm, gave 0.2567 mV at 25 ps and 1e-4, 0.2548 mV
at 10 ps and 1e-4, and 0.2206 mV at 25 ps and 1e-5, which is the square law to
within 0.3 %. The error is the integration's, not the circuit's. Every
configuration now runs with ``reltol=1e-5``, which cost 7 % more CPU time in
that run.

Zero-current state in the bias
------------------------------

The cascode gate VBNC was made from a PMOS mirror fed by a cascoded NMOS whose
own cascode gate was VBNC. That loop has a state with no current, and at
ss_cold the transient's operating point found it: VS sat at 1.00 V with 1.08 V
supply and OUT at 13 mV, so the sqlaw post script stopped with no rise above
the noise. The mirror into the PMOS diode is now a plain NMOS, so VBNC follows
IREF with no loop. The start-up bench then settled in 0.44 to 0.67 us at the
three corners.

Mirror gate tied to the pin
---------------------------

The first bias cell used the IREF pin itself as the mirror gate and left the
VBN port floating, so every sink in the macro carried 50 nA. VBN is now taken
from IREF through an rppd and cmim filter (2 MHz), which also keeps pin noise
off the mirrors.

Start-up judged on OUT alone
----------------------------

At zero input OUT sits at V0 whether or not the gates have reached Vp, because
the pair and the replica have identical gate networks. A start-up figure taken
from OUT alone passes while the detector is still unbiased. The start-up bench
now takes the latest time at which OUT, VR, VS or any of the four gates is more
than 2 mV from its DC operating point, and reads the supply current from 15 to
20 us, after all of them have settled. A planted fault with 1 MOhm gate bias
resistors read 19 us (the whole run) and a supply current of 0.66 mA against
0.89 mA in the same run at tt. That fault went with the bias resistors when
the gates were moved onto the termination (below), and its place is taken by a
Vp generator source drawn a twentieth of its width.

Noise contributors of OSDI devices
----------------------------------

In ngspice's integrated noise listing, the per-device total of an OSDI device
(PSP and r3_cmc) is far above the circuit total (1.35 mV for one resistor whose
body noise is 63 uV in a kT/C test, and 11 mV summed over the macro against a
total of 0.51 mV). The components of each device do add up to the total
(506.0 uV against 505.8 uV at tt), so the sqlaw bench lists contributors from
their components only.

OTA gain at low output voltage
------------------------------

A plain two-stage Miller OTA (NMOS pair, PMOS mirror, PMOS second stage) gave
about 44 dB of open-loop gain, because at the low drain voltages it runs at the
NMOS pair and the second-stage sink each give an intrinsic gain of only 15 to
25. The pair now has NMOS cascodes whose gate rides one Vgs above the tail, so
they follow the input common mode, and the tail and the second-stage sink run
from a local low-overdrive mirror, since a sink gated from VBN needs about
0.25 V and OTAOUT sits at 0.216 V at zero input at ss_cold. The open-loop gain
is then 59.3 dB at 0.22 V output at tt and 54 to 56 dB at ff_hot and at ss
with bcs passives, 85 °C and 1.08 V (plain ngspice runs of the OTA loaded with
R2 and Ro), short of the plan's 60 dB. The closed-loop error this leaves is a
gain error common to every input level, so it moves the responsivity and not
the law error. After the headroom work below (wider mirror and second stage,
nb at a quarter of its density) the open-loop gain at OUT = 0.2·VDD is
62.4 dB at tt, 59.8 dB at ff_hot, 59.5 dB with ff, bcs, 85 °C and 1.08 V and
62.0 dB with tt and bcs (plain ngspice runs of the stability deck's circuit,
OTAOUT over INP − INN at 1 Hz).

Phase margin read through a wrapped phase
-----------------------------------------

The stability bench first took the margin as 180° plus the loop phase. With the
phase unwrapped from 1 Hz, the planted compensation fault read +362° and
passed. The margin is now 180° less the magnitude of the unwrapped phase at the
crossing; the fault reads −2.5° at tt.

Operating point of the whole circuit at ss_cold
-----------------------------------------------

With minimum-length pin inverters in the DAC and ``reltol=1e-5``, the operating
point of the whole circuit failed at ss_cold, and ngspice falls back to a
transient operating point without saying so in any figure. The inverters are
now longer, and the trim decks switch the fallback off (``optran``), so a
failed operating point stops the run. All 64 codes converge at tt, ss_cold and
ff_hot, and on three ss_cold mismatch samples.

Output noise over its budget
----------------------------

The plan budgets 0.6 mV rms at OUT at tt, by contributor. The sqlaw bench at
tt (``make cputime`` run, schematic) reads 606 uV: gate networks 373 uV
(budget 300), the pair's channels 300 uV (250), R1 and R2 250 uV (250), and the
OTA, loads and DAC together 270 uV (200). The pair now carries more current
than the first cut, after the bias change above, so the gate-to-output gain is
higher and every gate-side contributor grows with it. The rows still hold: P_lo
is −30.9 dBm at tt and the range 27.7 dB. The ways back into the budget are
larger couplers (kT/C on each gate), a lower gate-to-output gain at the same
rise, and a lower-noise OTA input pair; they are left for the corner work.

Rise and DAC current against the plan
-------------------------------------

The plan asks for 0.26 to 0.30 V of rise at −10 dBm at tt, and the first cut
gives 0.23 V (sqlaw at tt, ``.ci/run`` on commit 7f7ccc2). The spread to
ss_cold is ×1.56 (0.36 V), not the ×2.0 the plan allowed for, so OUT at
−10 dBm stays at 0.57 V at ss_cold, and the range holds at every corner. The
gain can be raised once the corners are closed.

The DAC dumps every cleared bit to VDD so that each bit draws its current at
every code, which keeps the bias steady as the code changes. It draws
95 × ILSB, about 54 uA, and with the V0 divider (about 16 uA) that is 70 uA
against the plan's 60 uA. The supply current is 1.20 mA at tt against the
2.0 mA limit.

Gate noise and the bottom of the range
--------------------------------------

The first landing read 606 uV rms at OUT at tt and 632 uV at ff_hot, so P_lo
was −28.8 dBm at ff_hot, above the −30 dBm bottom of the law-error window. The
largest share was the four gate networks (365 uV at ff_hot): with 2 kOhm bias
resistors each gate carried kT/(Cc + Cg) in band. Three attempts were made,
each a ``signoff sim signoff/scord.toml sqlaw`` run on the schematic in a
scratch copy of the project:

1. The two 50 Ohm halves of the termination moved behind the couplers, with
   their centre tap on the decoupled Vp, and the bias resistors removed. Each
   gate then sees 50 Ohm in band. The replica's gates got the same network,
   with their couplers to VSS. Noise 526 uV and P_lo −29.8 dBm at ff_hot.
2. R1 halved (2.3 to 1.2 kOhm) and R2 and the V0 divider cut with it, so
   G = R2/(R1 + RL) stays at 3.55 while R1's noise, which G multiplies,
   falls. Noise 464, 428 and 493 uV and P_lo −32.3, −34.7 and −30.2 dBm at
   tt, ss_cold and ff_hot.
3. Ro lengthened from 5.5 to 6.6 um, which moves the output pole from 35 to
   29 MHz at tt and narrows the noise bandwidth. Noise 437 and 465 uV and P_lo
   −32.6 and −30.4 dBm at tt and ff_hot. The envelope response at 15 MHz went
   from −1.11 to −1.35 dB at ss_cold.

The change of the gate network was reviewed before it was built (see the
design review). On the extracted core, with the termination matched to 100 Ohm
(below), the rise fell by 0.4 dB, and P_lo read −30.1 dBm at ff_hot in the
whole ``signoff run signoff/scord.toml``. The first ``make crossings`` run, on
the extracted core, then found P_lo at −29.85 dBm with ss transistors, bcs
passives, 85 °C and 1.08 V, and −30.12 dBm with ff, bcs, 85 °C and 1.08 V.

4. Ro lengthened again to 8 um, which moves the output pole to 24 MHz at tt.
   P_lo −30.11 and −30.39 dBm at those two crossings and −30.39 dBm at
   ff_hot, and the envelope response at 15 MHz −1.83 dB at ss_cold (plain
   ``signoff sim`` runs of the extracted core in a scratch copy).

The project's own rows range_bottom and range_bottom_crossings now hold P_lo
at or below −30 dBm at every corner and crossing, with about 0.1 dB to spare
at the hot, low-supply crossing. The pair's channels (about 290 uV) and the
OTA (about 260 uV at the hot corners) are the largest contributors left. The
output pole sits below the plan's 30 to 40 MHz, which the envelope row
allows.

Input match with one coupler a side
-----------------------------------

Behind one 6.9 pF coupler the termination read 108 − j40 Ohm differential at
1.9 GHz at tt, a return loss of 14 dB against the 22 dB of the first landing.
The coupler's reactance (about 12 Ohm a side) and the gate's shunt capacitance
are in series with the termination now. Each coupler is now two cmim in
parallel (13.8 pF), and the 50 Ohm halves are 1.3 um long, because the heads
add about 5 Ohm to the 1.45 um body. The extracted termination then reads 16.5
to 17.0 dB over the three corners (``signoff run signoff/scord_term.toml`` in
the ``.ci/run`` on commit 074cc03).
The replica's couplers were first drawn with their top plates on the gates,
which left GRP and GRN with 29 fF to VSS against 96 fF on GP and GN. Their
plates are now turned as in the pair.

Extracted cells simulated finger by finger
------------------------------------------

Magic writes every finger of a drawn cell as a device of its own: 46 in the
detector core and 408 in the DAC, against 8 and 39 in the schematics. With
those netlists a sqlaw run at tt had not finished after 13 minutes of CPU,
against 3.5 minutes with the fingers joined (plain ``signoff sim`` runs in a
scratch copy). ``scord.netlist`` joins parallel fingers into one device with
its widths, junction areas and perimeters summed, as LVS does, and drops the
shorted dummies; every extracted capacitor is kept. The configurations of the
drawn cells sign off that joined netlist, so LVS and the capacitance check
run on it, and the whole circuit simulates the same file. RF fingers
(``rfmode=1``) are the exception and stay one device each (see "Pair on the RF
device").

Layout
------

``Sheet.wire`` first drew a box shortened by the wire's width when its end
points were given from high to low, which left via pads unconnected in the
DAC (LVS opens and M2.b, M3.b, M2.d and M3.d markers). It now orders the end
points. The kit's extra rules include the minimum areas M2.d and M3.d, which
flagged the small pads that a via stack leaves on the metals it passes
through, single-strip terminals and short straps. Intermediate metals are now
padded and straps are at least 0.5 um long.

In the detector core the first drawing had 14.4 fF from VS to VSS against
13.3 fF from VR, from the load lines rather than the drain straps; the two
lines now have the same length and the totals are 21.6 and 21.7 fF (Magic's
extraction in ``signoff run signoff/scord_det.toml``, on the layout of commit
d956c9b; the detector has been redrawn on the RF device since). The first
gate-bus order (GP, GN, GRP, GRN) coupled only GN to a replica gate. The bus
now runs GP, GRP, GRN, GN, the order of the termination's top edge, so each
pair gate lies beside one replica gate.

The detector core's balance row first read 0.014 mV against its 1 mV limit,
and the sign-off command refused it as a figure that seems to lack its unit's
prefix. The figure is in mV, so the bench lists it in ``as_printed``; the limit
is unchanged.

The drawn cells are extracted for capacitance only, as the configurations
sign them off. A trial extraction of the termination with wire resistance
("rc", in a scratch configuration) cost about 0.1 dB of return loss at ss_cold
(15.2 dB, with the 1.45 um halves of that time); it is not part of the
signed-off netlist.

``signoff extract`` refused to write Magic's netlist of a cell whose
configuration already named the joined netlist as ``extracted``, before that
file existed. The path is now a variable of each configuration, which ``make
extracted`` sets empty for the extraction.

The first version of the planted start-up fault drew the Vp generator's
source a tenth of its width. Start-up then took 4.4 to 9.5 us over the three
corners (``signoff sim signoff/scord.toml startup`` in a scratch copy), within
the 10 us limit, so the fault was not caught. At a twentieth of its width it
reads 11.7 us at tt and 18.0 us at ss_cold, and 6.9 us at ff_hot, where it
passes (the faults check of the ``.ci/run`` on commit 074cc03).

The first drawn core put M1 to M4 in one row of eleven drain-sharing fingers
each, where an exact common centroid is not possible: the pair's centroid sat
0.16 um from the replica's and the second moments were 128.25 and 121.49 um².
The core is now two mirrored columns (see "Pair on the RF device" below).

Crossings
---------

``make crossings`` ran the sqlaw, zero, stability and start-up benches once at
each crossing of ``signoff/scord_crossings.toml``, on the extracted core, on
commit c26c2bf. The crossings were run after the core was drawn, not before.
Every row held; the first run, before attempt 4 above, missed P_lo at the
first crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - P_lo (dBm)
     - law error (dB)
     - range (dB)
     - OUT at −10 dBm (V)
     - trim step (mV)
     - divider balance (mV)
     - phase margin (°)
     - start-up (us)
   * - ss, bcs, 85 °C, 1.08 V
     - −30.11
     - 0.05
     - 28.8
     - 0.351
     - 1.76
     - +0.37
     - 78.8
     - 1.16
   * - ff, wcs, −40 °C, 1.32 V
     - −35.10
     - 0.10
     - 30.0
     - 0.662
     - 2.30
     - +0.02
     - 72.1
     - 1.06
   * - ss, wcs, 85 °C, 1.08 V
     - −31.61
     - 0.06
     - 28.7
     - 0.406
     - 2.12
     - −0.21
     - 86.3
     - 1.52
   * - ff, bcs, −40 °C, 1.32 V
     - −33.74
     - 0.07
     - 30.2
     - 0.549
     - 1.92
     - +0.24
     - 72.9
     - 0.79
   * - ff, bcs, 85 °C, 1.08 V
     - −30.39
     - 0.05
     - 28.9
     - 0.361
     - 1.81
     - +0.50
     - 78.6
     - 0.90
   * - tt, wcs, 27 °C, 1.2 V
     - −33.21
     - 0.07
     - 29.5
     - 0.508
     - 2.19
     - −0.08
     - 82.2
     - 1.28
   * - tt, bcs, 27 °C, 1.2 V
     - −31.76
     - 0.06
     - 29.4
     - 0.430
     - 1.82
     - +0.25
     - 78.1
     - 0.97

The loop, start-up and P_lo at the crossings are rows of
``signoff/scord_crossings.toml``, which CI runs whole. The law error, the
trim step and the divider balance at the crossings are recorded here only.


Model output without a swing limit
----------------------------------

The first model held the α2 and α4 terms and nothing else, so its linearity
record rose to about 6 V at +5 dBm, five times the supply, and its law error
at ss_cold passed 1 dB only near +1 dBm against −5.4 dBm on the transistors
(``python3 -m scord.records`` on the model of that time, a scratch run). The
amplifier's block run now also reads the top of the output swing with VS held
0.3 V below its zero-input level, and the model limits OUT smoothly at VDD less
that headroom (20 to 29 mV over the corners). The top of the model's range is
then within 0.7 dB of the transistors' at every corner (``make records`` on
commit 15a3d2d).

The first swing measurement swept VS with a DC analysis. At the sweep's first
point ngspice reported a singular matrix at the OTA's compensation node
before gmin stepping recovered it, and the model bench refuses any run with a
singular-matrix warning. The bench now takes one operating point with VS held
low, which converges directly.

Output pole against its comment
-------------------------------

The amplifier's netlist gave 24 MHz for the output pole, which is
Ro·(Co + 2 pF) alone. The model bench's amplifier run reads 18.5 to 22.9 MHz
from VS to OUT, because the OTA's closed loop adds its own roll-off. The
comment now says which pole it gives, and the model's fitted Co (1.48 to
1.68 pF) stands above the drawn cmim's for the same reason.

Model rise against the transistors
----------------------------------

The model's rise at −20 dBm reads 1.5 to 2 % below the whole circuit's. About
0.65 % of that is the integration, since the gear method at 25 ps steps reads
the model alone 0.7 % low at 1.9 GHz, and trapezoidal integration at 5 ps
reads it nearly exact (scratch ngspice runs of the model alone). The rest is
between the block fit and the whole circuit. The bench checks that the model
follows its own law within 1 % before it compares.

Planted fault on a model figure
-------------------------------

The first candidate for the circuit fault that moves a model figure was a bias
slip that pushes the magnitude of α4/α2 past the plan's 9 V⁻². Detector block runs with the
Vp diode at 1/5.5, 1/10 and 1/20 of its current density, at twice it, and
with the Vp source's gate on VBN gave at most 3.4 V⁻² (scratch ``signoff sim``
runs of the model bench in a copy of the project), so no such slip is caught
by that budget. The planted fault draws the output capacitor ten times too
long instead, which moves the model bench's output pole to 5.2 to 7.3 MHz
against the row's 15 MHz.

Register floorplan
------------------

The first floorplan of ``scord_trim`` put the core's lower edge at 20.16 um,
off the rows' grid, and the flow moved it to 22.68 um with a warning
(IFP-0028). The core area now starts at 22.68 um.

Pair on the RF device
---------------------

M1 to M4 were the kit's plain MOS model, which is quasi-static and has no gate
resistance. They are now the kit's RF device: ``rfmode=1`` in the schematic,
and ``rfnmos`` PCells in the drawing. Magic's own netlist of the drawn core
carries no ``rfmode``. The sign-off command adds ``rfmode=1`` to every
extracted MOS whose gate is an RF gate in the schematic, so the drawing is
checked apart: a layout test places each recorded gate finger of M1 to M4
inside an ``rfnmos`` PCell and inside no other transistor. Each PCell draws one
finger (``ng=1``), its gate contacted at both ends through its gate ring, and
``scord.netlist`` keeps RF fingers one device each, so the simulated netlist
holds exactly the drawn PCells.

The kit's RF model depends on ``ng`` beyond scaling (the charge length gains
40 nm below three fingers, and the gate resistance is divided by ``ng``), so
joined and single fingers are not the same device. With the first drawn core
(eleven 5 um fingers a device) and ``rfmode=1``, the 10.5 GHz drop at tt was
2.10 dB with each device joined into ``ng=11``, 1.44 dB with the fingers joined
in twos and 1.34 dB with 44 single fingers (``signoff sim signoff/scord.toml
highband --corner tt`` on scratch copies of the extracted netlist).

Fingers, CPU time and the Vp generator
--------------------------------------

Each RF finger is its own non-quasi-static PSP device in ngspice. With 44
single fingers the sqlaw bench at tt took 873 s of analysis time over 268,192
time points, against 218 s before and the plan's 6 min. At the same width and
length a device (55 um by 0.5 um) the core was redrawn twice, with these
figures from ``signoff sim`` of the whole circuit on the extracted core, each
with a bias of its time and before the gate-route estimates:

.. list-table::
   :header-rows: 1

   * - Fingers a device
     - sqlaw analysis time, tt
     - 10.5 GHz drop, tt / ss_cold / ff_hot
     - Gate wiring a gate
   * - eleven of 5 um
     - 873 s
     - 1.64 / 1.77 / 1.55 dB
     - 67 to 68 fF
   * - four of 13.75 um
     - 483 s
     - 1.70 / 1.82 / 1.61 dB
     - 46 fF
   * - two of 27.5 um
     - 385 s
     - 2.15 / 2.30 / 2.08 dB
     - 40 to 41 fF

The core keeps two fingers of 27.5 um. That is still 7 % over the plan's CPU
time for one RF bench run, which stays open in the pending list. The 10.5 GHz
drop grows with the finger width, most likely through the model's gate
resistance, and stays under 3 dB. About 290 s of the 385 s are the rest of the
circuit at the higher time-point count of the RF model (a two-point fit of the
runs above, not a measured breakdown).

At equal Vgs and Vds the kit's model gives a 27.5 um finger 2.19 times the
current per um of a 5 um finger, and a 5 um finger 37 % less than a 13.75 um
one (plain ngspice runs of single devices at tt, Vgs 0.294 V). With the Vp
generator still one 5 um finger pair, the wider fingers pulled VS at zero input
from 0.73 V down to 0.61 V (four fingers) and 0.51 V (two fingers) at tt. The
Vp generator is now one 27.5 um finger. Its diode sits at Vds = Vp, about
0.29 V, against the pair's 0.73 V, so it runs at 2.42 uA per um against the
pair's 3.17 uA per um at tt (pair over generator 1.17 to 1.43 over the corners
and crossings). Vp still tracks, since the pair's overdrive stays between 62 and
78 mV everywhere. The generator draws 66.5 uA at tt, inside the plan's budget
of one pair finger (70 uA).

Bias sinks in triode
--------------------

Every VBN sink ran 67 to 101 mV into triode at ss_cold, ff_hot and the hot
low-supply crossing, because VBNC came from a diode at half the unit's W/L,
and xmn1 carried 17 to 22 % more than the reference. The reference is now a
cascoded unit whose cascode is diode-connected from the IREF pin, and the pin
is lifted 0.27 V above VBN by 4 uA through an rppd into a second diode. The pin,
filtered, is VBNC, so there is no loop and no zero-current state. xmn1 has its
own cascode and carries 12.5 uA against 12 expected at tt (13.2 at ss_cold).
Three failures were met on the way:

- With the reference cascode's drain at VBN, the unit's Vgs less its vdss left
  0.17 V at ff_hot against the cascode's own 0.22 V of vdss, so no VBNC worked.
  The lift through the resistor fixed this.
- The 4 um PMOS diodes that turn the unit around dropped 0.63 to 0.67 V, so at
  1.08 V the cascodes under them had no room. They are eight times wider and
  run in weak inversion.
- The lift follows the rppd corner by about ±15 %. At 150 um the cascode of
  xmn1 kept 18.7 mV at ss, wcs, 85 °C and 1.08 V. At 129 um every bias sink and
  cascode keeps at least 70 mV at 1.08 V and 85 °C at both resistor corners.

Headroom at 1.08 V and 85 C
---------------------------

The headroom bench prints the least Vds less vdss over the bias and the OTA,
at zero input and at the top point, where OUT is 0.1 V below the level at
which the OTA's output device xm5 leaves saturation. The bench finds that
level by bisecting a DC current drawn from VS, which stands for the rectified
current of the pair. The row ``saturation_margin`` holds 50 mV at the three
corners. Four recorded attempts, each run with ``signoff sim
signoff/scord.toml headroom`` and ``signoff/scord_crossings.toml``, gave these
least margins (mV, at the corner or crossing named):

.. list-table::
   :header-rows: 1

   * - Case
     - 1 and 2: bias rebuilt, nb at a quarter of its density, mirror and xm5 twice as wide
     - 3: input cascodes removed
     - 4: cascodes kept, vc raised, mirror and xm5 wider again
   * - tt
     - 29.5
     - 104.7
     - 65.4
   * - ss_cold
     - 25.7
     - 65.6
     - 57.6
   * - ff_hot
     - 36.5
     - 56.7
     - 56.7
   * - ss, bcs, 85 °C, 1.08 V
     - −19.4
     - 60.3
     - −40.4
   * - ss, wcs, 85 °C, 1.08 V
     - 18.7
     - 57.9
     - −2.2
   * - ff, bcs, 85 °C, 1.08 V
     - −0.9
     - 56.2
     - −20.3
   * - ff, bcs, −40 °C, 1.32 V
     - 18.2
     - 105.2
     - 47.3

Only the state after attempt 2 was recorded for the first two. Attempt 1
(wider PMOS diodes, a quarter of nb's density) brought xm6, the tail and the
bias copies out of triode, and attempt 2 took the input cascode at ss, bcs,
85 °C and 1.08 V from −19 to +25 mV at zero input.

Attempt 3 met the row everywhere, but the OTA's open-loop gain fell to 46 to
51.5 dB, and divider_balance (7.38 mV at ff_hot) and divider_supply_shift
(2.86 mV with ss, bcs, 85 °C and 1.08 V) were missed. A longer or wider input
pair did not win back enough gain without losing phase margin (36° with a
256 um by 2 um pair). Attempt 4 is the design. At 1.08 V and 85 °C about
0.35 V is left between d1 and the tail, against 0.39 V that the pair and its
cascode need for 50 mV each, so the crossing row stayed in the pending list.
The first stage is now a folded cascode (see "Folded-cascode first stage"). In attempt 4 xmc2 lost 60 mV
between zero input and the top point before xm5 was widened, because d2 falls
as xm5 nears its knee.

The DAC's sinks and cascodes are probed by name in a schematic run of the same
bench, ``signoff sim signoff/scord.toml headroom --corner CORNER --schematic
--at dac_probes=1`` and the same with ``signoff/scord_crossings.toml``, after
attempt 4:

.. list-table::
   :header-rows: 1

   * - Case
     - Least margin (mV)
     - Device
   * - tt
     - 44.8
     - xs5, xsm
   * - ss_cold
     - 24.3
     - xsm, xcm
   * - ff_hot
     - 5.5
     - xs5, xsm
   * - ss, bcs, 85 °C, 1.08 V
     - −13.6
     - xs5, xsm
   * - ff, wcs, −40 °C, 1.32 V
     - 104.0
     - xs5, xsm
   * - ss, wcs, 85 °C, 1.08 V
     - −61.9
     - xc5, xcm
   * - ff, bcs, −40 °C, 1.32 V
     - 60.5
     - xs5, xsm
   * - ff, bcs, 85 °C, 1.08 V
     - 1.9
     - xs5, xsm
   * - tt, wcs
     - 59.0
     - xs5, xcm
   * - tt, bcs
     - 23.3
     - xs5, xsm

The cause was not VS falling at the top point. The sinks ran at an overdrive
of about 0.33 V (vdss 0.29 to 0.30 V) and the cascodes at 2.5 times the
reference cascode's density, so the stack needed about 0.66 V on nodes that
sit near VDD − 0.47 V. The DAC has since been resized (see "DAC sinks at a
quarter density").

The planted start-up fault drew the Vp generator's source a twentieth of its
width. With the wider source that settles in 3.8 us at tt and 7.3 us at
ss_cold, within the 10 us limit. A thirtieth read 6.57 us, and a sixtieth or a
hundredth leave Vp so low that the start-up figure settles at once. The fault
then drew a fortieth, which read 19 us at tt and ss_cold. It was caught only
over a narrow band of widths, and at 0.1 um a finger it was under the kit's
least active width, so it was replaced (see "A starved bias read as settled").

Mismatch rows at one corner
---------------------------

A row with ``samples`` and no ``corners`` list is simulated at tt only, and
``signoff sim --corner`` hid this while the rows were written. The DAC's and
the detector's sample rows list their three corners.

The first version of the DAC bench took its operating points with gmin
stepping first (``optran 1 1 1``). At ff_hot, sample 1, that settled on a
false solution at code 1 with VBN at 4e14 V, which read as a zero step and a
DNL of 1 LSB. The bench now tries a plain Newton step first and prints no
figure when VBN or VBNC leaves the supply range. The other DC decks still
start with gmin stepping and have no such check.

The detector's balance limit was first worked out as ±11.5 mV, without the
mismatch of R1 and with the gain of an earlier bias. The arithmetic beside the
row now gives ±12.1 mV. The figures passed under both.

Drawing the core
----------------

The detector's 1×1 Metal1-to-Metal3 via stacks left Metal2 pads of
0.058 um², under the M2.d minimum, 94 times. Each stack now has a Metal2
pad of its own. The dummy loads' head vias landed on the VDD bar's via arrays
(12 V1.b errors), and the bar now has vias over the active loads only. In the
termination the stacks that tie the Metal5 shield to the VSS straps broke
M3.d and M4.d and were padded, and widening the replica's gate lines to
0.9 um put them 0.15 um from the shield stack's Metal2 (M2.b), so they are
0.7 um wide. After each redraw the sign-off command refuses the old joined
netlist (108 against 396 fF of Magic's capacitance), so the netlist is
rebuilt with ``make extracted`` first.

In ngspice's control language, ``{$point}.v(node)`` inside an ``if`` inside
a ``while`` loop kept the first pass's plot name and stopped the headroom
bench with an error. The value is read into a plain vector first.

Gate routes and the 10.5 GHz drop
---------------------------------

The gate routes between the termination and the detector are estimated in
``spice/scord.spice`` until the macro is drawn, with the cells' own lines and
vias added in, since both cells are extracted for capacitance only. The first
estimate was 19 Ohm on GP and GN: the pair's gate line ran 69 um on Metal2
from the middle of the termination's row, and each detector finger reached its
trunk through two vias a level. With it, response_10g5 read 2.98, 3.14 and
2.89 dB at tt, ss_cold and ff_hot in a whole ``signoff run
signoff/scord.toml`` on the uncommitted tree, over the 3 dB of the stretch row
at ss_cold. At ss_cold the drop was 2.65 dB with 8 Ohm and 2.87 dB with
13 Ohm (``signoff sim`` of the highband deck with those values, scratch
copies).

The pins now come straight off the top corner of each coupler's bottom plate
through a via stack, each detector finger reaches its stub through four vias a
level, and the detector's trunks are 0.8 um wide. The estimate is 9 Ohm on GP
and GN and 29 Ohm on the replica's gates, and response_10g5 reads 2.51, 2.66
and 2.43 dB (``signoff sim signoff/scord.toml highband`` at each corner, on
commit a59df86's circuit).

Model bench without the gate routes
-----------------------------------

The model bench's termination and detector run (``benches/model_det.sp``)
wired the termination's gate pins straight to the detector's, so the gate
routes that ``spice/scord.spice`` adds for the whole circuit were missing from
the model's fit. The fitted input pole read 17.2 GHz at tt and the model's
10.5 GHz drop 1.33, 1.44 and 1.24 dB at tt, ss_cold and ff_hot, against 2.51,
2.66 and 2.43 dB on the transistors (``make records`` on commit a59df86). The
routes are now a subcircuit of their own, ``scord_route`` in
``spice/scord.spice``, which the whole circuit and the model bench both
instantiate. The input pole reads 14.9 GHz at tt, and the model's drop 1.69,
1.81 and 1.60 dB (``make records`` on the tree with the change). The rest,
about 0.8 dB, is the RF device's own gate resistance and non-quasi-static
charge, which lie inside the device beyond the pins where the bench reads the
gate drive; the model's frequency response is left as it is here, and the
datasheet says to read the high band from the transistors.

Configurations side by side
---------------------------

Running the five configurations of ``make test`` side by side (make's own
``-j`` and output sync) cut one ``.ci/run`` from 22 min 22 s to 20 min 8 s,
since the whole-circuit configuration is the long pole. The register's flow,
started by the sign-off command under the parent make's jobserver, then
stopped with no rule for its floorplan's SDC file, and the flow rows gave no
value. The configurations run one after another again.

Noise breakdown with built-in resistors
---------------------------------------

For a plain ``r`` element, ngspice's integrated noise listing gives a device
total beside its thermal part, as it does for OSDI devices, but the sqlaw
bench's breakdown skipped totals only for OSDI devices. The gate networks,
whose 50 Ohm halves are plain resistors, read 129.65 uV against 114.59 uV, and
the parts summed to 434.8 uV against ngspice's total of 430.41 uV at tt. The
rows were not affected, since P_lo takes ngspice's total. ``scord/noise.py``
now skips every listed total that has parts, and stops with an error when the
parts miss the listed total by more than 0.5 %. On the sqlaw bench's tt
listing of the whole run on commit 5ee616b the gate networks now read
114.59 uV and the parts add up to 430.41 uV.

A starved bias read as settled
------------------------------

The planted start-up fault drew the Vp generator's source 8.2 um wide in 82
fingers, 0.1 um a finger, under the kit's least active width. The source then
carried 0.555 uA, the detector was off at DC (VS 1.072 V, supply 0.613 mA), and
the start-up bench read a settled state, because it only asked that every node
reach its own operating point. The bench now also asks that VDD − VS and Vp
reach their working windows, 0.30 to 0.65 V and 0.12 to 0.48 V, which are the
spread over the corners and crossings (0.41 to 0.54 V and 0.22 to 0.38 V)
widened by about 0.1 V. The planted fault is now a dropped digit in the
source's width (38 um for 328 um). It settles with VDD − VS at 0.19, 0.17 and
0.21 V at tt, ss_cold and ff_hot, and the start-up figure reads 19 us, the
whole run (``signoff sim signoff/scord.toml startup`` on a patched copy of
commit 8eab26e's circuit). The figures of the old fault are the review's.

Model's high band read at the gate pins
---------------------------------------

The model bench fitted the input pole from the gate voltages at the
detector's pins. The RF device's gate resistance and non-quasi-static charge
lie inside the device, so the model's 10.5 GHz drop was 1.69 dB against
2.51 dB on the transistors at tt. The bench now runs the detector block at
−20 dBm at 1.9 and at 10.5 GHz (``benches/model_high.sp``) and solves the one
pole that gives the ratio of the two rectified rises. In the model bench runs
of ``make records`` on commit aef629c the block's drop reads 2.48, 2.54 and
2.47 dB at tt, ss_cold and ff_hot, and the pole 11.5, 11.4 and 11.5 GHz
(14.9 GHz at tt from the gate pins before).

DC decks and false solutions
----------------------------

Every DC deck started its operating point with gmin stepping and no transient
fallback, but none except the DAC's checked the point it found, and the
termination's match deck was missing from the list of such decks. A false
solution of the kind met in the DAC bench (a node at 1e14 V) would have given
figures. Each DC deck now lists the nodes that must lie between the rails,
checks them after every operating point, and prints an error and no figures
when one lies more than 1 mV outside, so the row fails as not run.

Reference source impedance
--------------------------

The benches drove IREF from an ideal current source. The MCU's reference is a
cascoded PMOS mirror, and every bench now drives the pin through 10 MOhm to
VDD, set for 10 uA into the pin at its level of 0.745 V at tt. The pin sits at
0.745, 0.814 and 0.677 V at tt, ss_cold and ff_hot, so with the supply at
1.08 and 1.32 V the reference gives 9.981 and 10.019 uA there (operating
points of the whole circuit, a scratch deck run through ``signoff sim`` on
commit 8eab26e's circuit, outside CI). The datasheet asks for an output impedance of
10 MOhm or more.

Source return of the pair's fingers
-----------------------------------

Each pair finger's source left on a 0.2 um Metal2 exit through a 1x2 Via2
onto the source line, 8.8 Ohm a finger by hand (1.9 Ohm along the finger,
2.4 Ohm in the exit, 4.5 Ohm in the vias). The extraction is for capacitance
only, so no row saw it. A side run with Magic's RC extraction of the detector
moved the detector's current by −3.1 % and the rise at −10 dBm by −0.43 dB at
tt. Each source strip now has a 0.5 um Metal3 strap along the finger with a
Via2 every 0.5 um, and leaves on a 1.33 um Metal2 exit through 3x3 Via2, the
most that the 1.4 um source line holds: 2.2 Ohm a finger by hand (0.87, 0.30
and 1.0 Ohm), 3.6 Ohm at the kit's highest sheet and via resistances.

.. list-table:: Side run at tt, capacitance-only against RC extraction of the detector
   :header-rows: 1

   * - Drawing
     - Detector current, C to RC
     - Rise at −10 dBm, C to RC
   * - Before (commit 5ee616b)
     - 696.53 to 674.90 uA (−3.1 %)
     - 238.66 to 227.13 mV (−0.43 dB)
   * - After
     - 695.19 to 678.71 uA (−2.4 %)
     - 238.71 to 233.75 mV (−0.18 dB)

The side run is a scratch copy of ``signoff/scord.toml`` with
``parasitics = "rc"`` on ``scord_det`` and no joined netlist, and a deck that
reads the detector's current and the rise at −10 dBm, run as ``signoff sim
side_rc.toml side --corner tt`` and, for the C column, the same configuration
with ``parasitics = "c"``, in a copy of each tree. It is outside CI. Magic's
RC netlist still gives 4.2 to 7.3 Ohm from a finger's source to the VSS port,
since it takes each finger's source terminal at one point and joins the four
VSS pins into one port, so one column pays about 3 Ohm across the Metal4
straps. The macro feeds VSS at all four pins.

The same RC netlist gives the detector's part of the GP route about 7.7 Ohm
against 5.2 Ohm by hand (8.9 against 6.3 Ohm before the 2x2 trunk vias),
and the replica's gates show the same gap. Where the difference lies in the
RC netlist was not traced. The estimate in ``scord_route`` keeps the
hand figures. At ss_cold the 10.5 GHz drop grew by about 0.044 dB an Ohm of
route (design notes, "Gate routes and the 10.5 GHz drop"), so the gap is
worth about 0.1 dB there.

The trunk taps are now 2x2 vias (1x2 before), and each route's R carries the
metal's temperature coefficient of 3500 ppm/K (SG13G2 Process
Specification, sections 2.13 and 2.14, which give none for vias, so the whole
R takes the metal's). response_10g5 moved from 2.657 to 2.542 dB at ss_cold,
2.509 to 2.476 dB at tt and 2.428 to 2.468 dB at ff_hot, where the
coefficient adds about 20 % to the routes at 85 °C (``signoff sim
signoff/scord.toml highband`` at each corner).

DAC sinks at a quarter density
------------------------------

The DAC's sinks now run at a quarter of the bias unit's density, one 2 um by
11 um unit a least significant bit, and take their gate from a diode of four
sink units of their own (vbs), placed in the array's corners. A copy of the
bias unit on VBN and VBNC, turned around by a PMOS mirror, feeds that diode
and, at half the current, a long diode (0.5 um by 9.2 um) whose gate sets the
cascodes, which run at half the sinks' density. The generator draws 5.6 uA at
tt. Every sink and cascode now keeps 62 mV or more at zero input and at the
top point at the three corners and seven crossings, against −61.6 mV before
(``signoff sim signoff/scord.toml headroom --corner CORNER --schematic --at
dac_probes=1``, and the same on ``signoff/scord_crossings.toml``). Start-up
now takes about 1.1 to 1.8 us, set by VR, which the DAC's current holds; the
sink gates on vbs charging from 2.25 uA would explain it, but no run has
traced it. The DAC's share of the output noise rose from 43 to 61 uV at tt.

Four failures were met on the way:

- The first drawing of the generator band was 6.5 um high, so the PMOS well
  overlapped the new top tie ring, and LVS found VDD shorted to VSS. The band
  is 9.0 um high.
- The taller array put its centre units 22 um from a substrate tie, over the
  20 um of LU.b. A tie strip under every row's VSS rail brought the project's
  own measure to 13.5 um.
- The VBN and VBNC gate contacts broke the Metal1 minimum area, and each has a
  Metal1 pad.
- The compliance deck first read a plot's vector inside an ``if``, which
  ngspice does not resolve. The value is assigned with ``let`` first.

The row ``dac_compliance`` runs the bias block and the DAC alone at code 63,
with VS and VR held together and stepped down from VDD − 0.3 V by a bisection
of 16 steps, and gives the lowest level at which the full-scale current stays
within 1 %. Its limit, 0.46 V, lies 61 mV under the lowest VS at the top
point over the corners and crossings (0.520 V at ss_cold in the .ci/run on
commit 7ae1903), and the rows read 0.216 to 0.322 V there.

Folded-cascode first stage
--------------------------

The telescopic first stage failed at the hot low-supply crossings through two
mechanisms. The difference amplifier holds the OTA's input common mode near VR,
about VDD − 0.47 V, which left 0.368 V between the mirror and the tail at ss,
bcs, 85 °C and 1.08 V, and from zero input to the top point xm5's current swung
from 190 to 360 uA as xm6 took more current and R2's current reversed, so d2
drooped by 44 mV.

The first stage is now an NMOS-input folded cascode. The input common mode
rules out a PMOS pair, which needs about 0.62 V below VDD. The pair's drains
sit at the PMOS fold sources xmf1 and xmf2, which run in strong inversion so
that their noise stays below the pair's. PMOS cascodes fold the difference
current down into the NMOS mirror xm3 and xm4, and the stage output o2 drives
the NMOS output device xm6 against the PMOS source xm5, a weak-inversion copy
of pb. The cascode gate sits near 0.15 V at 1.08 V and 85 °C, too low for a
transistor sink, so its PMOS diode is loaded with a resistor, switched off
with the bias. Every internal net carries 20 fF of wire estimate until the
OTA is drawn. The change was reviewed before it was built (design review,
"Review of the folded-cascode OTA").

Failures met on the way, each in ``signoff sim`` runs of the stability,
zero, headroom and envelope benches at the corners and crossings:

- A PMOS output device was tried first. Its gate must sit within about
  0.42 V of VDD at ff, 85 °C and 1.08 V, while the fold source and cascode
  above o2 need about 0.47 V for 50 mV each. With the output device 32 um wide
  the phase margin was 56° at tt and the swing limit fell by 0.16 V, and at
  96 um xmc2 read −43 mV at ff, bcs, 85 °C, 1.08 V. The output device is NMOS.
- The cascode gate's diode at 1 um by 6 um put vcp at 0.06 V and the pair in
  triode (−44 mV), and a 5 uA sink as its load read −21 mV at the ss crossings
  at 85 °C and 1.08 V. The diode is 1 um by 2.6 um on a resistor.
- From zero input to the top point xm6's current falls as R2's current
  reverses, and o2 falls with it. xm4 lost saturation at the top (−16.5 mV at
  ff, bcs, 85 °C, 1.08 V with xm4 at 8 um by 1 um, 30.3 mV at ff_hot after the
  output current was cut). xm6 is drawn at 0.3 um, where the kit's halo
  implant gives the highest threshold, so its Vgs holds o2 above xm4's vdss.
- o2 sitting above o1 gave a systematic offset of +2.5 to +3.0 mV at OUT at
  the corners and +4.08 mV at ss, bcs and ss, wcs, 85 °C, 1.08 V, over the
  ±4 mV of divider_balance. Longer mirror devices changed nothing. xm4 is
  3 % narrower than xm3.
- The first Miller capacitor (0.66 pF) with 7.3 kOhm put the crossing on the
  resistor's shelf: 60.1° at ff, wcs, −40 °C, 1.32 V with no wire load and
  57.4° with 20 fF on each internal net, and the loop had 7.2 dB at 15 MHz,
  so the envelope response fell to −2.83 dB at ss, wcs, 85 °C, 1.08 V. The
  mirror is now short (8 um by 0.5 um), so its pole is far above the
  crossing, with 3.7 kOhm and 0.54 pF. A 0.40 pF capacitor gave a better
  envelope response but 5 % more output noise (P_lo −30.30 against −30.54 dBm
  at ss, bcs, 85 °C, 1.08 V), since the closed-loop band widened.
- With IREF at zero, o2 floated up and xm6 drew about 65 uA from VDD through
  the load and the amplifier's resistors. A small NMOS now holds o2 at VSS
  when the bias is off, gated from the node below the cascode gate's switch,
  since a clamp gated from vcp leaked up to 478 nA into o2 when biased.
- The OTA first drew 471.5 uA at tt against the plan's 450 uA, and the macro
  1.423 mA against 1.35 mA. The output source is now 18 units (191 uA), the
  tail 12 units and the fold sources 37 um wide: the OTA draws 394.6 uA at tt.

Singular matrix in the model bench at tt
----------------------------------------

In the whole run of commit 49edc69 the model bench's termination and detector
deck stopped at tt (not at ss_cold or ff_hot): gmin stepping from zero met a
singular matrix at an internal node of the amplifier's output resistor
(``n.xamp.xro.nr1#i2``) before it recovered, and the model bench refuses any
run with that warning. The same deck had run clean at tt on the tree before
the detector, DAC and OTA changes; which change moved it was not traced (the
deck holds the drawn cells, not the OTA). Starting with the plain Newton step
cleared that deck, but the 10.5 GHz deck met the same warning at the operating
point after its ``reset``. Both decks now also start the amplifier's network
at 0.2·VDD with ``.nodeset``, and the model bench ran clean at the three
corners in the .ci/run on commit 7ae1903.

Fourth-order term of the model
------------------------------

The model bench fitted α2 and α4 over five levels from −30 to −10 dBm, and the
fit did not resolve α4: at tt it gave α4/α2 = −0.112 V⁻² (``signoff sim``
of the model bench on commit 1c3423f), the sqlaw bench's own fit −0.22 V⁻², and
the 4fm line of the whole circuit implies about 0.055 V⁻². Three attempts are
recorded here.

1. The landed fit, five levels from −30 to −10 dBm against EMF/2 at the
   detector node. The fit's residual is about 2 uV a level, while α4 adds
   only about 50 uV to the 35 mV rise at −10 dBm, so α4 rests almost wholly on
   the top level. Adding −12 dBm to the same data moves α4/α2 from −0.112 to
   −0.150 V⁻².
2. Levels above −10 dBm, where α4 would stand out more (a plain ngspice run of
   the detector deck at tt with nine levels up to −5 dBm). The rise over A²
   stays within 0.05 % from −30 to −12 dBm, then falls by 0.15, 0.75, 2.0 and
   2.9 % at −10, −8, −6 and −5 dBm. That fall grows faster than A², so a fit
   of α2 and α4 gives −0.15, −0.40, −0.58 and −0.63 V⁻² as its top level goes
   from −10 to −5 dBm. The two-term law holds only up to −10 dBm, and levels
   above it cannot be used to resolve α4.
3. The bench now fits six levels from −30 to −10 dBm (−12 dBm added), and
   prints α4's standard error from the fit's residual. A two-tone run of the
   same detector block (−20 dBm a tone, fm = 1 MHz, 500 ns window after
   150 ns) gives α4/α2 from the 2fm and 4fm lines of VR − VS. The 4fm line is
   2.2 uV on a 2fm line of 7.0 mV at tt, and moving the window by 100 ns moves
   the ratio by 0.7 %. At tt the fit gives −0.150 V⁻² with a standard error
   of 19 % and the tones −0.156 V⁻², so V1dB (EMF/2) is 1.350 against
   1.327 V, 0.15 dB apart. At ss_cold the fit gives −0.726 V⁻² (13 %) and
   the tones −0.089 V⁻², 9.14 dB apart. There the rise over A² stays within
   0.05 % only up to −15 dBm and falls by 0.16 and 0.85 % at −12 and
   −10 dBm, so the two-term law ends below −10 dBm. A fit up to −15 dBm
   gives −0.106 V⁻², but with a standard error of 39 %. At ff_hot the fit
   does not resolve α4 at all (0.0044 V⁻² against the tones' 0.035 V⁻², with
   a standard error of 364 %), 9.08 dB apart. These figures are
   from ``signoff sim signoff/scord.toml model`` at each corner on the
   branch that brought the two-tone run.

The two-tone figures of these attempts were read at a 25 ps step, which
under-reads the 4fm line. "Two-tone lines and the time step" gives them at
10 ps.

Gain code in the model
----------------------

The model takes the responsivity trim's gain code as its parameter
``gain_code`` (0 to 63, 32 by default). α2 and α4 are now the law of the
detector node, the fall of VS − VR against EMF/2, and the model scales it by
gain·(1 + gain_slope·code). The amplifier deck runs at codes 0, 32 and 63,
and the bench fits the gain law to the three gains by least squares and
prints its largest residual. Ro moves by about 1 % over the codes and is taken
as their mean. The output time constant and the headroom follow the code and
are fitted as lines, so Co and the headroom each have a value at code 0 and a
slope. The rows model_agreement, model_rise_m10 and model_envelope run the
transistors and the model at gain code 48, which none of the fitted runs
uses, and the bench prints that code as ``compare_gain_code``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gain at code 0 (V/V)
     - 5.033
     - 5.055
     - 5.009
   * - gain_slope (per code)
     - 0.01073
     - 0.01077
     - 0.01066
   * - largest residual of the gain law (%)
     - 0.050
     - 0.023
     - 0.078
   * - Ro (Ω), spread over the codes (%)
     - 2173, 1.2
     - 2349, 0.9
     - 1995, 1.6
   * - Co at code 0 (pF), slope (fF a code)
     - 1.153, 22.5
     - 1.227, 18.3
     - 1.293, 30.4
   * - largest residual of the time constant (%)
     - 1.78
     - 1.79
     - 1.77
   * - headroom at code 0 (mV), slope (mV a code), residual (mV)
     - 85.1, 1.46, 5.3
     - 52.5, 0.80, 0.5
     - 144.2, 1.89, 11.5
   * - output pole behind the detector at codes 0, 32, 63 (MHz)
     - 23.03, 19.19, 15.93
     - 20.81, 18.04, 15.36
     - 24.02, 18.96, 15.23
   * - output pole from an ideal source at code 32 (MHz)
     - 14.33
     - 13.92
     - 15.05
   * - model_agreement at code 48 (dB)
     - 0.056
     - 0.025
     - 0.075
   * - model_rise_m10 at code 48 (dB)
     - 0.062
     - 0.037
     - 0.078
   * - model_envelope at code 48 (dB)
     - 0.676 (2.44 against 1.76)
     - 0.540 (2.62 against 2.08)
     - 1.118 (2.55 against 1.43)
   * - model_v1db (dB)
     - 0.22
     - 12.72
     - 9.17

The figures are from ``make -j2 records`` on commit 7e0407d, which runs the
model bench at each corner. Each amplifier run takes 5 to 7 s at tt, so the
three add about 20 s a corner, and the detector deck about 10 s more than
before the trim circuit.

The output pole read from an ideal source at VS at code 32 is the figure of
the row output_pole (at least 15 MHz). It is 14.33, 13.92 and 15.05 MHz at
tt, ss_cold and ff_hot after the trim circuit, against 17.8 MHz at tt before
it, so that row misses at tt and ss_cold. The bench's reading of it has not changed.

Top of the swing
~~~~~~~~~~~~~~~~

The amplifier deck read the top of the swing at one point, with VS held
0.3 V below its zero. With the gain shunt that point lies past a fold-back:
at tt and code 32, OUT read 0.915, 1.030 and 0.966 V with VS 0.1, 0.2 and
0.3 V below its zero (scratch runs of the deck). The deck now takes the
highest OUT over VS stepped down by 20 mV to 0.3 V and then by 2 mV around
the best point.

Output pole behind the detector node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

model_envelope (within 0.5 dB) missed when the model's output pole was read
from the amplifier driven at VS by an ideal source. The attempts are
recorded here.

1. Ideal source at VS, gain code 32, before the trim circuit: 0.68, 0.58 and
   0.76 dB at tt, ss_cold and ff_hot (design review, "Review of the model",
   D9).
2. The amplifier deck also holds the termination, routes, detector and DAC
   ahead of a second copy of the amplifier and OTA, and drives an AC current
   into the detector node, so the node's own impedance (about 500 Ω) and the
   amplifier's input act as in the circuit. The model's carrier pole is
   divided out of that response, and the output pole is its −3 dB point. At
   code 48 the row reads 0.68, 0.54 and 1.12 dB at tt, ss_cold and ff_hot
   (drop at 15 MHz in the table). The pole behind the detector node is 4 to
   5 MHz above the one from an ideal source, yet the model's drop stays 0.5
   to 1.1 dB over the transistors'. The small-signal response from the node to
   OUT therefore does not account for the whole circuit's two-tone
   response. Where the rest arises was not traced.
3. The cause was the bench. The second copy's bias block shared IREF with
   the first, so each took half the reference and both OTAs ran at about
   half their current, with the loop's bandwidth to match. With a reference
   of its own the row reads 0.196 dB at tt at code 48, and output_pole
   (read from the ideal source at code 32) 17.83 MHz against 14.28 MHz
   before (``signoff sim signoff/scord.toml model --corner tt``).

Ideal amplifier with the gain shunt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector decks of the model bench load VS and VR through the amplifier's
own resistors into an ideal amplifier. After the trim circuit landed, the
770 ns detector transient did not finish in ten minutes, because the ideal
amplifier, with no pole, closes a loop with the gain shunt's node
capacitance. One pole at 1 MHz (100 GHz of gain-bandwidth) ran it in 235 s
against 69 s before, and a gain of 10⁴ with a pole at 100 kHz (1 GHz) in
80 s, with the rise at −30 dBm within 0.1 uV of 350 uV. The finite
gain-bandwidth raises the carrier pole read from the node's impedance from
290 to 436 MHz at tt, which moves the model's drop at 15 MHz by under
0.01 dB. The operating point after the 10.5 GHz deck's ``reset`` then met a
singular matrix at inp, which 1 GΩ from each input to ground removes without
moving the rise (3.4814 against 3.4813 mV). The two-tone deck had left the G
pins open since the trim circuit was merged and now ties them to code 32.

With the gain shunt, VR no longer stays put under RF: in a scratch run of the
detector deck at tt it rose by 3.7 mV at −10 dBm while VS fell by 31 mV,
since the shunt moves the amplifier's inputs with the signal. The fit takes
VS − VR, as before, and the amplifier's gain is read from VS alone.

Responsivity trim
-----------------

The rise at 27 °C and 1.2 V spreads with process more than with mismatch. In
design runs of a two-level deck (−25 and −15 dBm, 60 ns settling and 50 ns
averaging at each level) on the extracted core of commit 1c3423f, the
responsivity, the difference of the two OUT readings over the difference of
the two input powers, was 2.392 V/mW at tt, 2.746 V/mW at ss with wcs passives
(+0.60 dB) and 2.061 V/mW at ff with bcs passives (−0.65 dB). Twenty tt
mismatch samples gave 2.371 to 2.443 V/mW. Here and below a ratio of rises is
given in dB as 10·log10, since the rise follows power. With the trim built,
the trim bench (``signoff sim`` at tt over 20 samples and at the two trim
corners on the tree of commit 119abad, extracted core) put the spread at +0.72 dB (ss with wcs passives, +0.62 dB,
plus the highest tt sample, +0.10 dB) and −0.75 dB (ff with bcs passives,
−0.68 dB, plus the lowest, −0.08 dB), so with 25 % to spare the trim must
reach −0.90 and +0.94 dB around code 32. Rows gain_range_low and
gain_range_high hold those two figures.

Where the trim acts
~~~~~~~~~~~~~~~~~~~

The pair's current and the load RL were ruled out first. Either one moves VS
and VR with the code, by about 0.15 V over a ±1 dB range, which the detector's
headroom and the DAC's compliance cannot take, and both sit in drawn cells.

A switched parallel resistor across part of R2 at the OTA's input end keeps
every switch at a steady voltage, but that voltage is the OTA's input common
mode, about VDD − 0.53 V. A 2 um PMOS switch with its gate at VSS reads
4.9 kOhm there at tt and 167 kOhm at ss, wcs, −40 °C and 1.08 V, and a
transmission gate 70 kOhm, so the trim would stop working at the cold corner.

A T network in each feedback path, with a switched shunt from its middle to
VSS, gives strong switches, but the shunt carries DC current. It lowers the
OTA's input common mode and loads VS and VR by a different amount at each
code.

The trim is a floating shunt between the two halves of the difference
amplifier. R2 on the inverting side is split into Ra (from OTAOUT to mn) and
Rb (from mn to INN), and the non-inverting side has the same arms, with the
V0 divider's Thevenin resistance as Ra (node mp). A switched conductance g
joins mn and mp. With the OTA's inputs at one voltage, the output is::

    OUT = V0 + (VR − VS) · (Ra + Rb + 2·g·Ra·Rb) / R1

so the gain is linear in g. At zero input mn and mp sit at the same voltage
at every code, apart from the OTA's offset, and the shunt carries no current,
so the zero, the OTA's input common mode and the detector's DC load do not
move with the code.

.. list-table::
   :header-rows: 1

   * - element
     - value
     - reason
   * - Ra, Rb
     - 2.98 kOhm each (11.25 um)
     - equal arms give the most gain for a given g; Ra + Rb with g at code 32 is the old R2
   * - V0 divider
     - 14.9 kOhm over 3.72 kOhm
     - Thevenin resistance equal to Ra at 0.2·VDD
   * - gain shunt
     - branch k holds 2^(5−k) units of 32.28 um in series and an NMOS of 2^k × 2 um
     - g(code) = code × 3.7 uS, so the rise follows 1 + 0.011·code

Each switch sits at mp, the non-inverting side's node, which carries only a
small part of the signal (0.440 V at zero input and 0.452 V at the top at
tt, code 63). A branch's switch is scaled with its conductance, so the ratio
of Ron to the branch resistance is the same for every bit and the weights stay
binary. A set bit (G high) closes its branch, so the gain rises with the code.

The first proposal also split R1 and joined the midpoints of the two R1 with
a fixed shunt, which took the gain down by the factor that g adds back at
code 32, so that Ra + Rb could stay the old R2 and the DC state stay exactly
as before. Its review (design review, "Review of the responsivity trim")
found that the input shunt lowered the loop's feedback factor: the loop gain
fell from 44.2 to 35.8 dB at code 32, the envelope response at 15 MHz failed
at code 63, the output noise rose by a third, and divider_supply_shift failed.
The input shunt is gone, and Ra + Rb is 5.95 kOhm so that code 32 gives the
old gain. The price is a lower DC gain from VR to the OTA's inputs: the input
common mode sits 29 mV lower (0.6404 against 0.6697 V at tt), and VS and VR
carry about 12 uA more. The least saturation margin at zero input fell from
78.8 to 58.7 mV at ss_cold and from 56.1 to 55.5 mV at ss, bcs, 85 °C,
1.08 V (headroom bench, code 32).

Figures of the design runs, ``signoff sim`` of scratch copies of the benches
with the G pins driven from the code, on the extracted core with the bias, OTA
and amplifier from their schematics, on the tree later committed as 119abad
(before the OTA's mirror was widened):

- Responsivity at tt: 1.766, 2.383 and 2.982 V/mW at codes 0, 32 and 63
  (−1.32, −0.02 and +0.95 dB against 2.392 V/mW before the trim).
- Loop gain and unity frequency at tt: 45.5 dB and 69.3 MHz at code 0,
  41.6 dB and 46.7 MHz at code 32, 39.0 dB and 36.1 MHz at code 63; phase
  margin 76.7, 85.1 and 89.9°.
- Zero bench at tt at codes 0, 32 and 63: offset 0.14, 0.19 and 0.24 mV,
  supply shift 0.69, 1.00 and 1.30 mV, trim step 1.47, 1.98 and 2.48 mV.
- Envelope response at 15 MHz at code 63: −2.07 dB at tt, −2.37 dB at
  ss_cold, and −3.01 dB at ss, wcs, 85 °C, 1.08 V, a crossing that no row
  holds. An ss part trims to a code near 17, since its rise is 0.62 dB over
  the target, so that case is not met in use.

The trim step at OUT follows the gain, since the DAC's current enters VS and
VR, so it is 1.47 mV at code 0 and 2.48 mV at code 63. The rows trim_step
and register_trim_step hold it at code 32, where the plan's budget is set.
In the same way the top point of the headroom bench, 0.1 V under the swing
limit, lies beyond the top of the range at code 0, where the detector must
fall 1.35 times as far for the same OUT. VS at −10 dBm does not depend on the
code, so the DAC's compliance over the specified range is that of code 32.

The law of the code is held by the gain_step bench at DC: at each code it
reads OUT at trim codes 24 and 40, since the DAC's current enters VS and VR as
the detector's does, and it reads the rise with RF at codes 0, 32 and 63 to
tie the two. A transient that stepped the code with RF on, 20 ns to settle
and 10.5 ns averaged at each code, read steps of −0.49 to +0.58 dB, large at
every carry and small between, while the DC reading gives 0.028 to 0.048 dB.
The likely cause, not shown by a run, is the longest branches (up to 1 mm of
rppd, about 270 kOhm with its own capacitance) settling in tens of
nanoseconds; a longer dwell was not tried, since 64 codes would then take
several microseconds of RF.

The divider's current rises from 24 to 65 uA (worked from its resistors),
since its Thevenin resistance falls from 8.05 to 2.98 kOhm, over the plan's
60 uA for the DAC and the divider. The supply current is 1.41 mA at tt in the
whole run on commit 7ae1903, over the plan's 1.35 mA and within the
specification's 2.0 mA. Unequal arms (Ra above Rb) would draw less, at a
larger g and a lower feedback factor; not tried.

Bench failures on the way
~~~~~~~~~~~~~~~~~~~~~~~~~

- The first gain_step deck stopped with a segmentation fault after printing
  its figures, at its last line, a ``wrdata`` of a vector copied from another
  plot. Which part of that line faulted was not traced; the deck now writes
  no file.
- At ss with wcs passives, a part without mismatch trims to a residual of
  24 uV, and the sign-off command refused 0.0239 mV against a 2 mV limit as
  possibly printed without its prefix. The trim bench declares residual_mv as
  printed in mV (``as_printed``), which it is.

Both end codes
~~~~~~~~~~~~~~

``make gain-ends`` on commit 2985064 ran the sqlaw, envelope, zero, stability
and headroom benches at gain codes 0 and 63 at tt, ss_cold and ff_hot. Every
row of the specification held at both codes: range 28.37 dB at the least
(ss_cold, code 63), law error 0.054 dB at the most, envelope response −2.39 dB
at the least (ss_cold, code 63), phase margin 71.4° at the least (ff_hot,
code 0). Of the project's rows, trim_step missed at the end codes, as it must
(1.34 to 2.54 mV), and saturation_margin read 43.4 mV at ff_hot at code 63,
and 47.4 mV at code 32 in a side run.

The headroom bench names xota.xm4, the mirror's output, as the device that
limits at the top point at ff_hot, and prints xm6's current there falling with
the code: 331, 246 and 197 uA at codes 0, 32 and 63. The T network loads
OTAOUT with Ra + Rb ∥ 1/g, 5.2 kOhm at code 32 against the old R2 of
8.05 kOhm (worked from the resistors), so the OTA sources more current at the
top, xm6 carries less, o2 falls with its Vgs, and xm4 loses its Vds. The mirror is now twice as wide, xm3 at
16 um and xm4 at 15.04 um (6 % under xm3, since the wider pair needs a
larger step against o2's offset from o1), so its vdss is lower. In side runs
(``signoff sim`` of the headroom, zero and stability benches on the tree of
commit c73b30a, extracted core, bias, OTA and amplifier from their schematics)
the margin at
ff_hot is 61.0 mV at code 32 and 56.8 mV at code 63, 58.6 mV at ss_cold, and
53.9, 56.5 and 57.4 mV at ff, bcs and ss, bcs and ss, wcs at 85 °C and 1.08 V;
the zero reads 0.34 mV from 0.2·VDD at tt and at most 3.03 mV at those
crossings, and the phase margin at ff_hot is 71.6° at code 0. A first try at
9 % under xm3 put the zero 1.1 to 2.5 mV low at the crossings and the margin
at ff, bcs, 85 °C, 1.08 V at 49.6 mV, since xm6's drain is OUT itself.

At the crossing ss, bcs, 85 °C and 1.08 V the bottom of the range at code 0
read −29.98 dBm, 0.02 dB short of the plan's −30 dBm (``signoff sim`` of the
sqlaw bench with the gain code at 0 on the tree of commit 119abad; the
crossing's row holds code 32). The output noise there was 332 uV; that the
OTA's and the resistors' noise, which do not fall with the gain, set the
miss is reasoned, not shown by a run of the noise by contributor at code 32
at that crossing. No fix was tried. An ss part
trims to a code near 17, where the rise is 0.6 dB higher.

After the trim
~~~~~~~~~~~~~~

In the whole run on commit 7ae1903 the trimmed parts read within −0.015 to
+0.022 dB of the target at 27 °C and 1.2 V, but read at their own corner they
move by +1.43 to +1.47 dB at ss_cold and −1.32 to −1.29 dB at ff_hot (row
responsivity_trimmed_corners, reported), and by −0.07 and +0.08 dB at 1.08
and 1.32 V at tt. The trim takes out the process spread at one temperature;
the pair's law changes with temperature in moderate inversion, and that drift
is left to firmware, which the datasheet's responsivity table serves.

Trim order
~~~~~~~~~~

The responsivity trim comes first. It reads the difference of two OUT
readings, so the zero and its residual cancel, and the G code is found with
the T code at 32. The zero trim follows with the chosen G code, because the
G code scales the DAC's offset and changes the noise gain that multiplies the
OTA's offset. The zero trim does not move the gain: the DAC's currents shift
VS and VR by a few mV, which changes the pair's responsivity by far less than
a G step, so no second pass is made.

The trim bench reads the two RF levels at gain code 32 only, and takes each
trial code's responsivity from that reading scaled by the amplifier's gain at
the trial code (the DAC's step at zero input, as in gain_step). After both
trims it reads the responsivity with RF again; over 20 tt samples the scaled
figure lay within 0.006 dB of that reading. Each level settles 50 ns and is
averaged over 30 ns (57 carrier periods), which reads the rise 0.005 dB under
the 60 ns and 50 ns of the first runs and saves a quarter of each RF run.

Two-tone lines and the time step
--------------------------------

Every run in this section simulates the termination, the detector and the DAC
from their extracted netlists, and the bias, the OTA and the amplifier from
their schematics, except that the model bench's detector-node run puts the
amplifier's resistors around an ideal amplifier in place of the OTA. The twotone bench ran its two tones over 1.25 µs at a
maximum step of 25 ps,
and read 2fm over 4fm as 75.14 dB at tt. The same deck at half that step,
over the same window, read 58.04 dB: the 4fm line grew from 8.3 to 59.8 µV,
while the 2fm line moved from 47.42 to 47.71 mV (``signoff sim signoff/scord.toml twotone
--corner tt`` on commit 3a3db7d, the run that brought the row im4_step). The
4fm line is some 60 dB under the 2fm line, so the integration's error shows
there long before it shows in the rise. The bench now runs at 10 ps, one
envelope period (300 to 800 ns) after 300 ns of settling, and again at 5 ps
over the same window. The row im4_step holds the two within 1 dB.

.. list-table::
   :header-rows: 1

   * - twotone bench, 2fm over 4fm (dB)
     - tt
     - ss_cold
     - ff_hot
   * - 10 ps
     - 60.99
     - 55.44
     - 65.97
   * - 5 ps
     - 60.99
     - 55.45
     - 65.97

These are ``signoff sim signoff/scord.toml twotone`` at each corner on the
tree of commit 41105a3. The two transients took 148 and 423 s of analysis
time at tt there, with up to nine runs sharing the eight cores, against
158 s for the one 25 ps transient with two runs sharing them.

The model bench's two-tone run at the detector node had the same step. At
10 ps its 4fm line is 7.73 µV at tt against 1.64 µV at 25 ps, and a scratch
copy of the bench at 5 ps moved 2fm over 4fm by 0.0005, 0.0022 and 0.0005 dB
at tt, ss_cold and ff_hot (``signoff sim signoff/scord.toml model`` at each
corner on commit b36434b and on that copy). With the lines resolved, the
node's 2fm over 4fm (59.15 dB at tt) lies 1.8 dB from OUT's. The tones now
give α4/α2 of 0.549, 0.961 and 0.320 V⁻², against the fit's 0.123, 0.670
and 0.006 V⁻², so model_v1db reads 6.50, 1.57 and 17.21 dB, and misses at
tt as well as at ff_hot. The fit's levels deck, like the sqlaw bench, still
runs at 25 ps, and the model's records run their two tones at 40 points a
carrier period (13.2 ps). None of the three was run at half its step.
