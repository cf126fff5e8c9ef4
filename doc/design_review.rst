Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second time, by reading only, after the first plan fixes. Each finding
below was worked as a concrete failing case. The table keeps the case, its
severity, the fix and the test or run that covers it. Runs are on the
schematic unless stated, and named as the sign-off command that made them.
Figures quoted from the whole run in the first two tables are from ``.ci/run``
on commit 7f7ccc2 in a clean clone, except in R3, R7 and S1, which quote the
``.ci/run`` on commit a59df86 on the extracted core with the pair on the RF
device.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The pair's offset at OUT is 2·(gate-to-OUT gain)·σ(Vt). With
       W·L = 6.8 um² the pairs alone give σ ≈ 26 mV against a ±62 mV trim
       reach, so zero_trimmed fails over 20 seeds with 15 to 40 % probability.
     - serious
     - M1 to M4 at W·L = 27.5 um² (σ(Vt) 0.74 mV), OTA pair at 32 um².
     - Rows zero_untrimmed_sigma and zero_trimmed, trim bench, 20 seeds at tt.
       σ before trim 11.9 mV, worst residual 0.97 mV, chosen codes 24 to 44.
       Met.
   * - R2
     - The V0 divider's Thevenin resistance in series with the + side R2
       unbalanced the difference amplifier by +45 to +100 mV, beyond the trim
       reach, and OUT moved 18 mV across the supply range.
     - serious
     - The divider is the + side R2: 5·R2 to VDD and 1.25·R2 to VSS, of the
       same rppd width.
     - Bench zero (no mismatch): OUT − 0.2·VDD at code 32 is +0.03 mV at tt,
       and moves 0.34 mV between 1.08 V and 1.32 V. Met.
   * - R3
     - With 0.35 V of rise at −10 dBm at tt, OUT reached 0.91 to 0.94 V at
       ss_cold, above VDD − 0.25 V, and VS fell below its 0.4 V floor.
     - serious
     - Rise of about 0.23 V at −10 dBm at tt (below the plan's 0.26 V) and
       G = R2/R1 near 6.8, or R2/(R1 + RL) = 3.55 from the unloaded detector
       node, so the ×1.6 spread to ss_cold stays inside the swing.
     - Bench sqlaw at every corner prints out_m10_v, vs_zero_v and e_m10_db.
       At ss_cold OUT(−10 dBm) is 0.594 V, VS at zero input 0.612 V and
       e(−10 dBm) −0.04 dB. Met.
   * - R4
     - Noise lifts the bottom of the range above −30 dBm at ff_hot when the
       gate networks and R1, R2 are left out of the budget.
     - serious
     - Cc + Cg above 7 pF on every gate, bias resistors fast enough to settle
       within a step, pair current 4 × 150 uA.
     - Bench sqlaw: ``.noise`` from 1 kHz to 1 GHz with noise by block
       (noise_*_uv) and the six largest contributors, rppd noise shown non-zero
       (noise_rppd_uv), P_lo printed. P_lo −30.9 dBm at tt and −28.8 dBm at
       ff_hot. The rows are met; the noise is 606 uV at tt and 632 uV at
       ff_hot, over the plan's budget (see the notes). Reopened as C1 below.
   * - R5
     - |α4/α2| ≤ 13.8 V⁻² gave exactly 1 dB at −10 dBm with no room for the
       wcs termination.
     - moderate
     - Bias in moderate inversion, where the device's fourth derivative is
       small.
     - alpha_ratio printed by sqlaw at every corner: −0.22 V⁻² at tt,
       −0.95 V⁻² at ss_cold, −0.14 V⁻² at ff_hot. Met.
   * - R6
     - At ff_hot |e| may stay under 1 dB to the sweep top, and the range would
       be printed as if measured.
     - moderate
     - Sweep to 0 dBm; a sweep with no crossing prints the top as a lower
       bound with a note.
     - Short test of a sweep that never crosses 1 dB; sqlaw at ff_hot crosses
       at −1.0 dBm. Met.
   * - R7
     - A model fitted against the pin voltage loses 0.35 to 0.40 dB of the
       0.5 dB agreement limit to the termination's corners.
     - moderate
     - α2 and α4 are fitted against EMF/2 of the real source.
     - The sqlaw bench and the model bench fit against EMF/2. Row
       model_agreement (model against transistors at −20 dBm, at most
       0.5 dB): 0.059, 0.048 and 0.067 dB at tt, ss_cold and ff_hot
       (``.ci/run`` on commit cf48e84, with the gate routes in the model
       bench). Met.
   * - R8
     - CPU: the RF benches at 6 to 8 us per PSP evaluation could take 125 to
       240 core-minutes per CI run.
     - moderate
     - DAC as one instance per bit; faults aimed at short benches.
     - CPU time of each RF bench at the three corners and the wall time of
       one whole run, in the README. Open while an RF bench run takes more
       than the plan's 6 minutes (pending row rf_bench_cpu).
   * - R9
     - Checks that held: input levels, polarity, the MSB-first search on a
       non-monotonic DAC, whole-period DFT windows, supply current, the
       phase-margin break point, start-up of the identical gate networks, the
       OTA's input common mode.
     - none
     - none
     - The rows themselves, and short tests of the search and the DFT.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - No acceptance row is measured on the extracted core, and nothing gates
       DRC or LVS of the drawn leaves. A drawn core that loses RF at the gates
       or loads VS would pass every row.
     - serious
     - Configurations of kind analog for scord_term, scord_det and scord_dac,
       with DRC and LVS, and every transistor bench run with their extracted
       netlists.
     - Configurations ``scord_term``, ``scord_det`` and ``scord_dac`` sign off
       DRC, LVS, extraction and a row on each drawn cell, and every whole-circuit
       bench simulates their extracted netlists. Met.
   * - S2
     - The start-up figure passes while the detector is still unbiased: OUT
       sits at V0 whether or not the gates have reached Vp, so a 1 MOhm gate
       bias resistor (7 us) passes, and the supply current reads low.
     - serious
     - settle_us is the latest settling time of OUT, VR, VS and the four gates
       against the DC operating point; the supply current is read from 15 to
       20 us, after they settle.
     - Planted fault with 1 MOhm gate bias resistors, caught by the row
       startup (19 us, supply current 0.66 mA against 0.89 mA). Fixed. The
       bias resistors went with C1, and the fault is now a Vp generator
       source a twentieth of its width (Q1).
   * - S3
     - Passives are never crossed against transistors. Slow transistors with
       fast passives cut the OTA's phase margin, and the plan leaves only 5°
       above the limit.
     - moderate
     - Crossings kept as rows in their own configuration,
       ``signoff/scord_crossings.toml``: ss with bcs at 85 °C and 1.08 V, ff
       with wcs at −40 °C and 1.32 V, the temperature and supply extremes of
       the locked pairings, and typical transistors with both passive
       extremes, each with phase margin and start-up.
     - Phase margin 67.5° to 81.8° and start-up 0.29 to 0.70 us at the seven
       crossings. Met.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - C1
     - P_lo was −28.8 dBm at ff_hot, so the lowest 1.2 dB of the −30 to
       −10 dBm window lay less than 10 dB above the output noise. The noise
       was 606 uV at tt and 632 uV at ff_hot against the plan's 600 and
       500 uV, with the four gate networks the largest share. sqlaw_error
       reads a noiseless transient and cannot see this.
     - moderate
     - Each gate driven from the termination (50 Ohm behind the coupler, to a
       decoupled Vp) in place of a 2 kOhm bias resistor, R1 halved at the same
       G, output pole from 35 to 24 MHz. Four recorded attempts, in the
       design notes.
     - Row range_bottom (sqlaw.p_lo_dbm at most −30 dBm) at every corner on
       the extracted core. Met; figures in the README.
   * - C2
     - ``benches/stability.sp`` repeated the top's instances and wire
       estimates, so an edit missed in one copy would leave the phase margin
       judged on another circuit.
     - moderate
     - One wiring, ``scord_loop`` in ``spice/scord.spice``, brings the OTA's
       output and the amplifier's side of it out apart. ``scord`` ties them,
       and the stability bench opens them through its probe.
     - Row ota_phase_margin at every corner: 76.148, 73.896 and 73.216° at
       tt, ss_cold and ff_hot before and after the change, on the schematic
       (``signoff sim signoff/scord.toml stability``). Fixed.
   * - C3
     - The crossings configuration ran only the loop and start-up. The
       termination, the detector and the DAC had not been run at the
       crossings.
     - moderate
     - ``make crossings`` runs the sqlaw, zero, stability and start-up benches
       once at each of the seven crossings, outside CI, into
       ``build/crossings.txt``.
     - The crossings run quoted in the design notes. Its one miss, P_lo at
       −29.85 dBm with ss, bcs, 85 °C and 1.08 V, was mended (attempt 4 of
       C1) and kept as the row range_bottom_crossings. Fixed.

Review of the gate-drive change
-------------------------------

The change of C1 (gates driven from the termination, R1 and R2, the output
pole) was reviewed before it was built, from the requirements, the plan and
the proposed netlists, by a reader who had no part in it. Its figures are from
plain ``signoff sim`` runs of the proposed schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - Q1
     - The planted start-up fault patched the 2 kOhm gate bias resistors,
       which the change removes, so the patch could not apply and the faults
       check would fail.
     - moderate
     - The fault now draws the Vp generator's source a twentieth of its
       width, which leaves VP, the gates and VR unsettled after 10 us.
     - Row startup under the planted fault bias_vp_source_narrow, in the
       scord run. Fixed.
   * - Q2
     - The gate networks' noise was filed under "termination", and the figure
       that the plan's budget line names was no longer printed.
     - minor
     - The noise groups are by block and device kind (gate_networks, pair,
       load), which also holds on extracted netlists with renumbered devices.
     - noise_gate_networks_uv printed by sqlaw. Fixed.
   * - Q3
     - With the couplers in series, the input was 108 − j40 Ohm differential
       at 1.9 GHz at tt, a return loss of 14 dB against the first landing's
       22 dB.
     - minor
     - Two cmim a coupler and the 50 Ohm halves shortened to 1.3 um.
     - Row term_match (return loss at least 15 dB) in
       ``signoff/scord_term.toml`` on the extracted termination: 16.5 to
       17.0 dB. Fixed.
   * - Q4
     - The −30 dBm aim for P_lo is met by only 0.1 to 0.4 dB at ff_hot and at
       the hot crossings (estimates from two-level runs).
     - minor
     - None for the rows. The crossings run the full sqlaw bench.
     - Row range_bottom; the crossings run in the design notes.
   * - Q5
     - Comments and the plan no longer describe the circuit: the termination
       is no longer at the pins, the output pole is 29 MHz, below the plan's
       30 to 40 MHz, and the OTA's comment gave 40 uA from R2 where the
       operating point gives 54 uA.
     - minor
     - Comments mended; the README and the design notes describe the new
       network and the pole.
     - Reading. Fixed in the project's documents.
   * - Q6
     - zero_untrimmed_sigma moves from 11.9 to about 17 mV over the same 20
       seeds. With four resistors fewer each seed draws another sample; over
       200 seeds the σ is 15.6 mV before and 14.0 mV after.
     - none
     - None.
     - Row zero_untrimmed_sigma (reported) and zero_trimmed at tt.
   * - Q7
     - Checks that held: noise and P_lo as claimed, headroom at ss_cold (OUT
       0.60 V at −10 dBm), phase margin 76.9 to 80.1° at the corners and at
       least 72.1° at the crossings, start-up 0.24 to 0.62 us, envelope
       −0.74 to −1.43 dB, IM4 rejection 60.4 dB or more, the zero bench, the
       2fc ripple on Vp (the replica gate sees 54 uV p-p at −10 dBm) and the
       10.5 GHz gate transfer.
     - none
     - None.
     - The rows themselves.


Review of the landed specification
----------------------------------

Every row of the specification had signed off on the extracted core (commit
3e5a007) when the netlists, the layout and the operating points were read
again, by a reader who had no part in them. The runs named below are from the
``.ci/run`` on commit a59df86 unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - D1
     - The pair and the replica ran on the kit's quasi-static MOS model, with no
       gate resistance, at 0.55 fT at 1.9 GHz and 3 fT at 10.5 GHz. ``signoff
       sim signoff/scord.toml highband --corner tt --schematic`` gave 0.34 dB;
       with ``rfmode=1`` on M1 to M4, 2.00 dB, and the rise at 1.9 GHz fell
       from 23.13 to 22.63 mV.
     - serious
     - M1 to M4 carry ``rfmode=1`` in the schematic and are ``rfnmos`` PCells
       in the drawing, two fingers of 27.5 um a device, each finger its own
       device in the simulated netlist. A layout test checks that every finger
       of M1 to M4 is an ``rfnmos`` PCell.
     - Every RF row on the extracted RF core: response_10g5 2.51, 2.66 and 2.43 dB at tt, ss_cold and ff_hot (0.85, 0.93 and 0.80 dB on the quasi-static model), range 29.3 to 29.4 dB, law error at most 0.045 dB. Met.
   * - D2
     - The gate routes between the termination and the detector were in
       neither extraction, and the wiring file said they were. The
       termination's gate pins sat 140 um apart in a 12 um channel, the
       detector's 0.7 um apart at one edge.
     - serious
     - The termination brings GP, GRP, GRN and GN to its top edge at −3.95,
       −2.0, +2.0 and +3.95 um, and the detector takes them on its bottom edge
       at the same places. ``spice/scord.spice`` holds R and C for each route,
       with the length, width and layer of each part (9 Ohm on GP and GN,
       29 Ohm on GRP and GRN, after a first estimate of 19 and 43 Ohm; design
       notes, "Gate routes and the 10.5 GHz drop"), as a subcircuit
       ``scord_route`` that the model bench's detector run takes too.
     - The whole-circuit rows, which simulate the estimates, and the layout
       test that the termination's and the detector's gate pins sit at the
       same x on the facing edges, read from the GDS. In the extracted
       termination GRP couples 0.71 fF to GP and 0.54 fF to RFP (2.02 fF to GP
       before the Metal5 shield), so the replica gate, 5.8 Ohm to ground
       through its couplers at 1.9 GHz, picks up about −81 dB of the pair's
       gate signal. Fixed.
   * - D3
     - Every VBN sink ran 67 to 101 mV into triode at ss_cold, ff_hot and the
       ss, wcs, 85 °C, 1.08 V crossing. VBNC came from a diode at half the
       unit's W/L, and xmn1 carried 17 to 22 % more than the reference.
     - moderate
     - Reference cascode diode-connected from the pin, VBNC the pin lifted by
       4 uA through an rppd, xmn1 cascoded. xmn1 now carries 12.5 uA against
       12 expected.
     - Rows saturation_margin and saturation_margin_crossings, whose headroom
       bench lists every bias sink and cascode and prints the device that sets
       the least margin at each corner and crossing (README, Headroom). The
       DAC's sinks and cascodes are in E2 below.
   * - D4
     - The OTA sat at the edge of triode at zero input: +1.9 mV on the output
       sink, +6 and +9 mV on the input cascodes at ss, wcs, 85 °C, 1.08 V, and
       +15 mV on the input pair at ss_cold.
     - moderate
     - nb at a quarter of its density, vc raised, mirror and xm5 wider. Four
       recorded attempts, in the design notes.
     - Row saturation_margin: 65.3, 57.6 and 56.7 mV at tt, ss_cold and ff_hot. Met. Row
       saturation_margin_crossings: missed at four crossings, least
       −40.5 mV with ss, bcs, 85 °C and 1.08 V; in the pending list with its best figures.
   * - D5
     - ``dac_step`` and ``det_balance`` were DC operating points with no
       mismatch on a capacitance-only netlist, so a scrambled DAC array or a
       one-sided pair passed (largest step error 1.3e-5 LSB).
     - serious
     - The DAC's rows are the largest |DNL| over the 64 codes and the smallest
       step, over 20 mismatch samples of the extracted block, and the
       detector's row is VS − VR as mean and 3σ over 20 samples, against a
       Pelgrom limit of ±12.1 mV stated beside it. Layout tests check the
       centroid and second moment of the pair against the replica and of each
       DAC bit against the fixed units, and planted layout faults (an
       unswapped detector column, five scrambled DAC units) must fail them.
     - Rows dac_dnl (at most 0.220 LSB), dac_monotonic (smallest step
       0.780 LSB) and det_balance (−7.09 to +7.42 mV) at the three corners,
       in ``signoff run`` of the cells' configurations. Met.
   * - D6
     - Second moments of 128.25 um² for the pair against 121.49 um² for the
       replica, M1 fingers at both row ends beside one dummy each, and loads
       VS VR VR VS with no dummies.
     - moderate
     - Two mirrored columns with pair and replica swapped and a dummy at each
       end, and loads with a dummy at each end.
     - Layout test: the same centroid and second moments (395.6 and
       13.6 um²) for the pair and the replica. Fixed.
   * - D7
     - All source strips dropped onto the 0.60 um Metal1 guard ring, whose
       VSS left through one corner pin, for 0.8 to 0.94 mA, and the VDD bar
       over the loads was 0.47 um.
     - moderate
     - A source bus of its own (two Metal3 lines 1.4 um wide, strapped at both
       ends on Metal4, VSS pins at all four corners), the ring a tie, the VDD
       bar 1.5 um. Every width is within the current densities of the SG13G2
       Process Specification, section 2.15. The bus's resistance is estimated
       in the wiring file.
     - DRC and LVS cannot see a resistance. The side run with RC extraction
       of the detector (design notes, "Source return of the pair's
       fingers", E6 below) measures what the capacitance-only netlist leaves
       out. Fixed.
   * - D8
     - Every bench drew 1 MOhm across IREF, which took 0.44 to 0.54 uA of the
       10 uA reference.
     - minor
     - IREF comes from a current source with the MCU reference's output
       impedance, 10 MOhm to VDD, set for 10 uA into the pin at tt, and the
       datasheet asks for 10 MOhm or more.
     - Every bench. Fixed.

Review of the RF-device landing
-------------------------------

The operating points, the GDS and the documents of the landing with the pair
on the RF device (commit 5ee616b) were read again by a reader who had no part
in them. Figures in the last column that come from the whole run are in the
README's generated tables, which name their commit; other runs are named in
the entry.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - E1
     - The OTA left saturation at the hot low-supply crossings and inside the
       used range: −2.5 mV at zero input (xmc1) and −40.5 mV at the top
       (xmc2) at ss, bcs, 85 °C, 1.08 V. The cascoded stack between the
       mirror and the tail had 0.368 V, and xm5's current swung from 190 to
       360 uA from zero input to the top, so d2 drooped by 44 mV.
     - serious
     - An NMOS-input folded cascode with PMOS fold sources and cascodes, an
       NMOS mirror, an NMOS output device and a PMOS output source (design
       notes, "Folded-cascode first stage"). The change was reviewed before it
       was built (below).
     - Rows saturation_margin and saturation_margin_crossings (headroom
       bench), divider_balance, divider_supply_shift, range_bottom and
       range_bottom_crossings, ota_phase_margin and
       ota_phase_margin_crossings, envelope_bw, startup and
       startup_crossings, in the whole run. Met.
   * - E2
     - The DAC's sinks and cascodes lost saturation at zero input: 7.4 mV at
       ff_hot, 9.9 mV at ss, wcs, 85 °C, 1.08 V and −61.6 mV at its top point.
       The sinks ran at about 0.33 V of overdrive and the cascodes at 2.5
       times the reference cascode's density.
     - serious
     - Sinks at a quarter of the density from a diode of their own, cascodes
       at half the sinks' density with a gate of their own, the DAC redrawn
       (design notes, "DAC sinks at a quarter density").
     - Row dac_compliance on the extracted DAC at the three corners and seven
       crossings, beside the headroom table in the README; dac_dnl,
       dac_monotonic and trim_step in the whole run; the DAC's probes of the
       headroom bench in a schematic run (design notes). Met.
   * - E3
     - The headroom bench counted eight diode-connected devices, which cannot
       leave saturation. ff_hot's 56.7 mV was xmnvp's Vgs − vdss.
     - moderate
     - Diodes dropped, every other device of the bias and the OTA listed, the
       limiting device printed at each corner and crossing, and the
       operating point checked against the rails.
     - The headroom table of the README, which names the device. Fixed.
   * - E4
     - The Vp generator's comments gave a 27.5 um finger 1.8 times the
       current per um of a 5 um finger (2.19 in the kit's model) and a 5 um
       finger 30 % less than a 13.75 um one (37 %).
     - moderate
     - Comments and design notes corrected from single-device runs. The
       generator runs at 2.42 uA per um against the pair's 3.17, and Vp
       still tracks.
     - Plain ngspice runs of single devices at tt (design notes, "Fingers,
       CPU time and the Vp generator"). The generator's 66.5 uA is inside the
       plan's 70 uA. Fixed.
   * - E5
     - The matching tests read the drawing script's labels: with the pair
       relabelled onto units A and C the centroids lay 3.30 um apart in the
       GDS, and DRC, LVS and all three matching tests passed.
     - moderate
     - The tests build the GDS and read it back: gates grouped by the nets
       that KLayout's netlist extraction gives them, moments from gate area,
       the RF device from the PCell that each gate lies in. The relabel is a
       planted patch.
     - Layout tests, with ``det_pair_relabelled.patch`` caught (centroids
       3.30 um apart). Fixed. The DAC's tests still read the script's records.
   * - E6
     - Each pair finger's source return was 10 to 13 Ohm in Magic's RC
       extraction, in no simulation. A side run moved the detector current by
       −3.1 % and the rise at −10 dBm by −0.43 dB at tt.
     - moderate
     - A 1.33 um Metal2 exit, a Metal3 strap along each source strip and 3x3
       Via2: 2.2 Ohm a finger by hand.
     - The side RC run before and after (design notes, "Source return of the
       pair's fingers"): −2.4 % and −0.18 dB after. Fixed.
   * - E9
     - The gate-route estimate was fixed at typical, and the trunk tap was
       1x2 vias (4.5 Ohm a finger).
     - minor
     - 2x2 vias at the trunk, the routes recomputed from the drawing, and
       each route's R carries the metal's temperature coefficient.
     - Row response_10g5 in the whole run. Fixed.
   * - E10
     - The loads' second moments (VS 20.25 um² against VR 2.25 um² in x) were
       not recorded.
     - minor
     - A layout test that the loads share their centroid and that a 1 %
       quadratic gradient at 30 um moves VS − VR by less than a tenth of the
       loads' share of the balance budget.
     - Layout tests. Fixed.
   * - E11
     - Published figures from runs on other circuits: the datasheet's model
       parameters from the quasi-static commit, "29.4 dB or more" against a
       table with 29.27 dB, a return loss of 16.5 dB against 16.31 dB, and
       older start-up and offset figures.
     - serious
     - ``make tables`` writes the README's and the datasheet's tables of
       figures from the report files of one whole run, stamped with its
       commit. The prose quotes no figure of the run.
     - The generated tables. Fixed.
   * - E12
     - The noise breakdown counted each built-in resistor twice: the gate
       networks read 129.65 against 114.59 uV.
     - serious
     - Every listed total that has parts is skipped, and the breakdown stops
       when the parts miss the total by 0.5 %.
     - Short test with a real resistor's lines, and the sqlaw table of the
       README. Fixed.
   * - E13
     - The planted start-up fault drew a source 0.1 um a finger, under the
       kit's minimum, and left the detector dead at DC, which the start-up
       bench read as settled.
     - serious
     - The bench checks that VDD − VS and Vp reach their working windows. The
       fault is now a dropped digit in the width (38 for 328 um).
     - Planted fault on the startup row, caught (19 us, the whole run). Fixed.
   * - E14
     - Review entries that did not cover their case: D7 named DRC and LVS for
       an IR drop, D2's facing pins were checked by nothing, D3 named scratch
       runs, D8 left IREF with no source impedance, and R8 read met while an
       RF bench took more than the plan's CPU time.
     - moderate
     - Entries D2, D3, D7, D8 and R8 above rewritten, a layout test of the
       facing pins, IREF driven through 10 MOhm in every bench.
     - The entries above. R8 stays open.
   * - E15
     - The termination's match deck was missing from the list of DC decks
       with no check against a false solution, and a comment in the crossings
       configuration said that headroom and zero run outside CI.
     - moderate
     - Every DC deck checks its operating point against the rails and prints
       no figures from a false one. The comment is corrected.
     - Every DC row. Fixed, and the pending row is closed.
   * - E16
     - The model's 10.5 GHz drop was 1.69 dB against 2.51 dB on the
       transistors, since the input pole was fitted at the gate pins.
     - moderate
     - The input pole is solved from the detector block's own rise at 10.5
       against 1.9 GHz.
     - ``make records`` against the transistors' response_10g5, in the
       datasheet's table of records.
   * - E17, E18
     - Comments: "vs near vdd − 0.3 v" (0.47 V), ``rwdvss`` over 36 um
       (24.4 um), the design notes' gate-bus order and "unchanged since", and
       the scrambled-DAC fault's header (four units, not five).
     - minor
     - Corrected.
     - Reading. Fixed.

Review of the folded-cascode OTA
--------------------------------

The folded-cascode first stage (E1) was reviewed before it was built, by a
reader who had no part in it, from the requirements, the plan and the changed
netlist. Runs are ``signoff sim`` of the benches named, on scratch copies of
the changed tree with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - O1
     - No OTA-internal net had a wire estimate. The stability bench gave
       60.09° at ff, wcs, −40 °C, 1.32 V with none, and 57.36° with 20 fF on
       f1, f2, o1, o2, nz and tail; ss_cold fell to 64.1°, under the plan's
       65°. The crossing sat where the 7.3 kOhm zero resistor had flattened
       the gain, so a larger capacitor did not help.
     - serious
     - 20 fF on every internal net of the OTA, a short mirror (pole far above
       the crossing), 3.7 kOhm and 0.54 pF.
     - Rows ota_phase_margin and ota_phase_margin_crossings in the whole run.
       Met.
   * - O2
     - The envelope response lost 0.65 to 1.05 dB against the old OTA, to
       −2.83 dB at ss, wcs, 85 °C, 1.08 V, because the larger Miller
       capacitor left 7.2 dB of loop gain at 15 MHz against 10.0 dB. No row
       runs the envelope bench at the crossings.
     - moderate
     - The same compensation as O1, with more loop gain at 15 MHz.
     - Row envelope_bw in the whole run, and the envelope bench at ss, bcs and
       ss, wcs, 85 °C, 1.08 V in a scratch crossings configuration: −1.36 and
       −2.31 dB. Met.
   * - O3
     - divider_balance read +4.081 and +4.086 mV at ss, bcs and ss, wcs,
       85 °C, 1.08 V (``signoff sim signoff/scord_crossings.toml zero``),
       over ±4 mV, from a systematic input offset: o2 sat 72 mV above o1, so
       xm4 carried 4 % more than xm3.
     - moderate
     - xm4 3 % narrower than xm3.
     - divider_balance in the whole run, and the zero bench at the seven
       crossings: 1.23 and 0.73 mV there. Met.
   * - O4
     - The OTA drew 471.5 uA at tt against the plan's 450 uA, and the macro
       1.423 mA against 1.35 mA.
     - moderate
     - Output source 18 units, tail 12 units, fold sources narrower.
     - Start-up bench's supply current at tt, row supply_current in the whole
       run. Met, with little to spare against the plan's 1.35 mA.
   * - O5
     - With IREF at zero the cascode gate's resistor branch drew 5.9 uA at
       tt, against the plan's statement that only the V0 divider stays on.
     - minor
     - A switch gated from VBNC in series with the resistor, and a device
       that holds o2 at VSS when the bias is off (o2 floated up and xm6 drew
       65 uA). The macro still draws about 0.1 mA at tt with IREF at zero,
       through the replica's load and the amplifier's resistors, which the
       datasheet states.
     - A transient with IREF at zero at tt, outside CI: 171.8 uA before,
       99.3 uA after. Fixed in the OTA.
   * - O6
     - Checks that held: headroom of every device (least 53.3 mV), no zero-
       current state in the new bias branches, start-up with slow ramps and
       with IREF late, large steps at OUT (settled to 1 mV within 50 ns),
       output noise at ff_hot, random offset by hand (about 1.0 mV σ at the
       input against 1.5 mV), supply shift.
     - none
     - none
     - The rows named. Not checked by the review: sqlaw, twotone, the model,
       the trim over 20 samples and the OTA after drawing.

Review of the model and the register bench
------------------------------------------

The Verilog-A model, its fit and its records, the register's mixed-signal
bench and the application information were read again when the responsivity
trim was planned. Runs of D9 to D11 and D14 are ``signoff sim
signoff/scord.toml model`` at the corner named, on the extracted core, unless
stated. D12 and D13 name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - D9
     - model_agreement could not fail for a broken model. Three slips in the
       Verilog-A (the α4 term's 8/3 written 3/8, the swing limit at VDD plus
       the headroom, the output capacitor's ``ddt`` deleted) each still gave
       0.0779 dB at tt, because the row reads α2·G at −20 dBm after full
       settling, and the one unit test of the law checked a Python copy of it.
     - serious
     - A short test compiles ``model/scord.va`` with OpenVAF and simulates it
       in ngspice with synthetic parameters (α4 a tenth of the mean at 0.1 V,
       50 mV of headroom, Ro·(Co + 2 pF) = 5 ns) and checks the mean, the
       clip level and the step's 50 to 80 % time against values worked by
       hand. Each slip is a patch under ``tests/faults`` that the test applies
       to a copy. Two rows against the transistors at every corner:
       model_rise_m10 (rise at −10 dBm) and model_envelope (response at
       15 MHz), each within 0.5 dB.
     - ``tests/test_model_compiled.py``: the model passes, and all three
       slips are caught (mean 8.6 % low, clip at 1.25 V for 1.15 V, step
       4.54 ns falling to 1.82 ns). Row model_rise_m10: 0.027, 0.020 and
       0.033 dB at tt, ss_cold and ff_hot, met. Row model_envelope: 0.68,
       0.58 and 0.76 dB, not met. The model's output pole is read from the amplifier
       driven at VS by an ideal source, which gives 2.34 and 2.59 dB of drop at
       15 MHz against 1.66 and 2.01 dB on the transistors. A scratch AC run of
       the amplifier at tt with 520 Ohm (the detector node) in series with VS
       gives 1.86 dB, so the pole must be read with the detector's own source
       impedance. The rows run at gain code 32, because the trim circuit had
       not landed on this branch, and must move to another code with it.
       After the trim circuit, with both circuits at gain code 48 and the
       pole read behind the detector node (design notes, "Gain code in the
       model", ``make -j2 records`` on commit 7e0407d): model_rise_m10
       0.062, 0.037 and 0.078 dB, met. model_envelope 0.68, 0.54 and
       1.12 dB, not met. Open after two recorded attempts.
   * - D10
     - α4 was not resolved and the two-tone test did not confirm V1dB.
       Dropping one level of the fit moved α4/α2 from −0.10 to −0.92 V⁻², and
       the 4fm line of the whole circuit (79 dB below 2fm at tt) implies
       |α4/α2| near 0.055 V⁻² against 0.22 from the sqlaw fit.
     - serious
     - The fit stays at the detector node, over six levels from −30 to
       −10 dBm, where the two-term law holds (design notes, "Fourth-order
       term of the model"), and prints α4's standard error from its residual.
       A two-tone run of the same detector block (−20 dBm a tone,
       fm = 1 MHz) gives α4/α2 from its 2fm and 4fm lines. V1dB from both is
       printed and held by the row model_v1db.
     - Row model_v1db, at most 1.6 dB (argument beside the row): 0.15 dB at
       tt (fit −0.150 V⁻² with a standard error of 19 %, two tones
       −0.156 V⁻²), met. 9.14 dB at ss_cold (fit −0.726 V⁻², 13 %, two tones
       −0.089 V⁻²), not met, because the two-term law ends below −10 dBm
       there. 9.08 dB at ff_hot, not met: the fit's α4 is not resolved there
       (standard error 364 %, and of the other sign from the tones'
       −0.035 V⁻²). Open after three recorded attempts. After the trim
       circuit (``make -j2 records`` on commit 7e0407d): 0.22 dB at tt, met,
       12.72 dB at ss_cold and 9.17 dB at ff_hot, not met.
   * - D11
     - The model records ran every corner at 1.2 V while the model's swing
       limit follows VDD, so the top of the law at ss_cold was published from
       the wrong supply.
     - moderate
     - The model bench writes the corner's supply into the model's parameters,
       and the records run the model from it.
     - ``make -j2 records`` on commit 7e0407d, at each corner's supply from
       the model bench. Fixed.
   * - D14
     - The model had a 50 Ω DC path from each RF pin and squared any DC on
       them, and its zero was a fixed voltage, not 0.2·V(VDD).
     - minor
     - Couplers in series with the 50 Ω halves, their capacitance read from
       the pin's impedance at 100 MHz in the model bench's detector run, and
       the zero taken as out_zero + 0.2·(V(VDD) − supply).
     - ``tests/test_model_compiled.py``: ±0.1 V of DC across the pins leaves
       the output at its zero, and the zero follows a 1.32 V supply. Fixed.
   * - D13
     - In the ``d_cosim`` bench the load pulse rose at 2.51 µs and fell at
       2.53 µs, each on a rising edge of the 20 ns clock (rising at
       10 ns + k·20 ns). Load and clock went through the same bridge with
       the same 1 ns ramps, so the edge at which the register took the code
       was set by the order of simultaneous events in the simulator and not
       by the bus timing. The rows register_load_code and register_trim_step
       rested on that race.
     - moderate
     - Load, sel and code change 5 ns after a rising edge (loads at 2.515,
       3.515 and 4.515 µs), so each 20 ns load pulse spans exactly one
       rising edge. The bench now drives G0 to G5 from the register as well,
       loads 31 and then 40 into ``trim`` and 33 into ``gain``, and prints the
       gain step as 10·log10 of the ratio of the output's offsets from trim
       code 32 at gain codes 33 and 32, with the trim code at 40.
     - ``signoff sim signoff/scord.toml cosim`` at tt, ss_cold and ff_hot on
       commit ded3646 (extracted core, bias, OTA and amplifier from their
       schematics): ``trim`` 32 after reset and 31 after its load, ``gain``
       32 after reset and 33 after its load, at every corner. Trim step 1.98,
       1.81 and 2.04 mV, gain step 0.0347, 0.0345 and 0.0354 dB. Rows
       register_reset_code, register_load_code, register_trim_step,
       register_gain_reset_code, register_gain_load_code and
       register_gain_step. Fixed.
   * - D12
     - The application information told firmware to read OUT
       ratiometrically, but only the zero follows the supply: the rise is
       in volts (+1.5 % from 1.2 to 1.32 V at tt in the review's reading),
       so an ADC referred to VDD reads the rise 7.7 % low at 1.32 V. The
       datasheet gave no coupling for a transmitter tap and no absolute
       maximum ratings.
     - moderate
     - The application information says what follows the supply and what
       does not, points firmware to the responsivity table of the trimmed
       parts at 1.08 and 1.32 V, gives the tap's coupling as the
       transmitter's highest level plus 10 dB, and gives the supply
       (1.32 V) and input (0 dBm) limits from the highest levels that the
       benches run, saying that no higher rating was taken from the kit's
       documents.
     - Datasheet, "Application information"; the responsivity at the supply
       ends is the row responsivity_trimmed_supply in the whole run. Fixed.

Review of the responsivity trim
-------------------------------

The first proposal of the responsivity trim (design notes, "Responsivity
trim") was reviewed before it was built, by a reader who had no part in it,
from the requirement, the plan and the changed netlists on commit 1c3423f.
Runs are ``signoff sim`` of scratch copies of the benches with the G pins
driven from the code, on the extracted core, one corner and one thread a run;
the same benches on the netlists of commit 1c3423f reproduced the README's
figures. Codes are gain codes, with the trim code at 32. The status of each
finding after the change is given at the end of its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - G1
     - The fixed input shunt (1.95 kOhm between the midpoints of R1) lowers
       the impedance that the OTA's inputs see and so the feedback factor,
       and g raises the feedback resistance on top. Loop gain at DC and unity
       frequency at tt (``stab``): 44.2 dB and 56.1 MHz today, 39.8 dB and
       32.4 MHz at code 0, 35.8 dB and 21.6 MHz at code 32, 33.1 dB and
       16.6 MHz at code 63; 13.9 MHz at ss, bcs, 85 °C, 1.08 V at code 63.
       Envelope response at 15 MHz (``envelope``, limit −3 dB): −2.87 dB at
       tt code 32 (today −1.67 dB), −3.99 dB at tt code 63, −4.08 dB at
       ss_cold code 63 and −4.39 dB at ss, wcs, 85 °C, 1.08 V at code 32,
       where the folded-cascode review measured −2.31 dB. envelope_bw fails
       at the mid code at a crossing and at code 63 at tt.
     - serious
     - Drop the input shunt and the split of R1. Shorten Ra + Rb so that
       code 32 gives today's feedback resistance (Ra + Rb + 2·g·Ra·Rb at
       code 32 equal to the old R2), and narrow the range to what the
       requirement asks: with rise ∝ 1 + k·code, k near 0.0095 reaches
       −1.15 to +0.88 dB around code 32 with steps of 0.04 dB at most.
       The loop gain is then today's at code 32 and 1.8 dB less at code 63
       (reasoned, not run).
     - Row envelope_bw at codes 0, 32 and 63 at the three corners, and the
       envelope bench at the hot low-supply crossings at code 63; the loop's
       unity frequency printed by the stability bench. Status: Taken: no input shunt, Ra + Rb of 5.95 kOhm. Loop gain at tt 45.5, 41.6 and 39.0 dB at codes 0, 32 and 63; envelope at code 63 −2.07 dB at tt and −2.37 dB at ss_cold (design runs in the design notes). Row envelope_bw in the whole run at code 32.
   * - G2
     - Output noise rises faster than the gain. ``noise`` (1 kHz to 1 GHz,
       zero input) at tt: 394.1 uV today against 395.9, 523.9 and 630.5 uV
       at codes 0, 32 and 63, while the proposal's rise is 1.661, 2.388 and
       3.085 V/mW against 2.392 V/mW. Noise over responsivity is worse by
       1.60, 1.24 and 0.93 dB. At code 32 the OTA's share doubles (171.7 to
       347.2 uV), the input shunt adds 146.9 uV and each R1 half next to the
       OTA 132 uV. ``sqlaw`` at ff_hot, code 32: P_lo −29.32 dBm against
       −30.74 dBm today, so range_bottom fails at the mid code. At ss, bcs,
       85 °C, 1.08 V the noise is 555.0 uV at code 32 against 397.0 uV, which
       puts P_lo near −29.1 dBm (estimate from the noise ratio, not a sqlaw
       run); code 0 is worse by about 0.4 dB more.
     - serious
     - The fix of G1 removes the shunt and most of the rise in noise gain.
       A narrower range also lifts code 0, which sets the worst
       noise-to-responsivity ratio.
     - Rows range_bottom and range_bottom_crossings at codes 0, 32 and 63,
       with the noise by contributor printed by sqlaw. Status: Taken with G1. Output noise and range_bottom at codes 0 and 63 in the design notes' runs; row range_bottom in the whole run at code 32.
   * - G3
     - divider_supply_shift (at most 2 mV) fails at the mid code: 2.17 mV at
       tt, 1.89 mV at ss_cold and 2.33 mV at ff_hot at code 32 (today 1.10,
       0.97 and 1.20 mV); 2.85, 2.49 and 3.07 mV at code 63, 3.76 mV at ss,
       wcs, 85 °C, 1.08 V. The supply dependence of the OTA's systematic
       offset reaches OUT through the noise gain, which G1 raises by 8.4 dB
       at code 32 and 11.1 dB at code 63.
     - serious
     - The fix of G1.
     - Row divider_supply_shift at codes 0, 32 and 63 (``zero`` bench). Status: Taken with G1: supply shift 0.69, 1.00 and 1.30 mV at tt at codes 0, 32 and 63 (zero bench, design run). Row divider_supply_shift in the whole run at code 32.
   * - G4
     - divider_balance (±4 mV) at the hot low-supply crossings: +4.23 mV at
       code 32 and +5.57 mV at code 63 with ss, bcs, 85 °C, 1.08 V (today
       +1.23 mV), +2.44 and +3.27 mV with ss, wcs (today +0.73 mV). The
       proposal's statement that mn and mp sit at one voltage at zero input
       holds only without offset: mn − mp reads 0.13 mV at tt and 0.97 mV at
       ss, wcs, 85 °C, 1.08 V at code 63, so the zero moves with the code.
     - moderate
     - The fix of G1; the crossings' zero bench run at the three codes.
     - divider_balance at codes 0, 32 and 63 and the zero bench at the seven
       crossings. Status: Taken with G1; the zero bench at ss, bcs, 85 °C, 1.08 V at codes 0, 32 and 63 is in the design notes. Row divider_balance in the whole run at code 32.
   * - G5
     - trim_step (1.5 to 2.5 mV at OUT) fails at both end codes at every
       corner run: 1.38 and 2.56 mV at tt, 1.27 and 2.36 mV at ss_cold, 1.41
       and 2.61 mV at ff_hot, 1.48 and 2.73 mV at ss, wcs, 85 °C, 1.08 V
       (codes 0 and 63). The DAC acts on VS and VR, so its step at OUT follows
       the gain. Even the least range that the requirement allows (−0.94 dB)
       takes ss_cold's 1.82 mV to 1.47 mV, so no gain trim after the detector
       node keeps this row at the end codes.
     - moderate
     - A conflict for the lead, not a circuit fix: the requirement asks every
       row at both end codes, and trim_step is a plan budget (2 mV ± 25 %),
       not a limit of the specification. Its scope (code 32, or the chosen G
       code) must be written down; no limit is eased.
     - trim_step and register_trim_step at code 32; the step at codes 0 and
       63 reported. Status: The rows trim_step and register_trim_step hold the step at code 32, where the plan's budget is set, as the design notes say; the steps at the end codes are reported there. No limit changed.
   * - G6
     - Zero trim reach at the end codes, reasoned only. The reach at OUT
       scales with the gain (±32 steps: about ±44 mV at code 0, ±82 mV at
       code 63), but the OTA's offset (about 1.0 mV σ at its input, O6)
       scales with the noise gain, 1.7, 2.6 and 3.6 times today's at codes 0,
       32 and 63 by the loop gains of G1. With the pairs' part scaled by the
       gain, σ at OUT comes to about 12 mV at code 0 and 21 mV at code 63,
       3.7σ and 3.9σ of reach against the plan's 4σ.
     - moderate
     - The fix of G1 brings the OTA's part back near today's.
     - Rows zero_untrimmed_sigma and zero_trimmed over 20 samples at codes
       0, 32 and 63, printing the chosen T code; no seed may end at 0 or 63.
       Not run here. Status: Not run. The reach over 20 samples is held by zero_trimmed after both trims (every sample ends inside 1 to 62), at the gain code each sample chose.
   * - G7
     - At code 0 the same OUT at the top needs a 1.44 times larger fall of
       VS. VS at the headroom bench's top point is 0.472 V at ss_cold and
       0.480 V at ss, wcs, 85 °C, 1.08 V (today 0.520 and 0.525 V). The
       DAC's least margin there (headroom bench with the DAC's probes,
       schematic) is 25.4 mV on xdac.xcm at ss, wcs, 85 °C, 1.08 V, against
       61.6 mV today. dac_compliance's limit of 0.46 V was set 50 mV under
       the lowest top VS of 0.521 V, which no longer holds. The bias and OTA
       margins held (G13).
     - moderate
     - A narrower downward range (G1) takes back most of the extra fall. The
       basis of dac_compliance in ``signoff/scord_dac.toml`` must be
       recomputed from the lowest top VS over the codes.
     - dac_compliance and the headroom bench's DAC margins at code 0 at the
       corners and crossings. Status: The top point lies beyond the range's top at code 0; VS at −10 dBm does not depend on the gain code, so the DAC's compliance over the specified range is that of code 32 (design notes). dac_compliance keeps its limit and its basis at code 32.
   * - G8
     - The divider's Thevenin resistance equals Ra, so its current rises.
       Supply current at the operating point at tt: 1348.6 uA today, 1372.4 uA
       at codes 0, 32 and 63, over the plan's 1.35 mA (the specification's
       2.0 mA holds). A shorter Ra for G1 would raise it further.
     - minor
     - Unequal arms, Ra above Rb, keep the divider near today's current at the
       cost of a larger g.
     - Row supply_current (start-up bench) at tt; the operating-point figure
       here is not the row's transient. Status: Open against the plan's budget: the divider draws 65 uA with Ra + Rb shorter. Row supply_current (2.0 mA) in the whole run.
   * - G9
     - The law is linear in g: 0.060 dB a step at code 0 and 0.032 dB at
       code 63. The model takes the G code as a gain factor, but the loop's
       closed-loop bandwidth also moves with the code (G1), so a model with
       the output pole alone cannot meet the new 15 MHz agreement row at a
       code other than 32 while G1 stands. gain_step as 64 two-level RF runs
       costs 64 transients a corner (the 577 ns envelope deck took 68 to
       77 s here, so the 330 ns two-level deck near 40 s),
       against the CPU budget that R8 keeps open.
     - moderate
     - The fix of G1 leaves the loop far above 15 MHz at every code. Take the
       code-to-gain curve from DC operating points with a sink on VS, as the
       headroom bench does (64 points in seconds), tied to the rise by
       two-level runs at codes 0, 32 and 63.
     - Rows gain_step and the model's agreement rows. Status: Taken: gain_step reads the gain at DC at every code and the rise with RF at codes 0, 32 and 63 (rows gain_step, gain_monotonic, gain_range_low, gain_range_high).
   * - G10
     - Monotonicity under mismatch, reasoned only. The MSB branch is one
       34.68 um unit of 1 um rppd against 63 units in the others. The kit's
       rppd mismatch is 1.5 % on the sheet and 0.01 um on the width; if it
       is not scaled by area, the MSB branch errs by about 0.6 LSB σ and the
       step from 31 to 32 goes backwards in several percent of samples. Such
       a step is at most 0.06 dB, so the 0.2 dB limit holds.
     - minor
     - None needed for the step size. The binary search ends between
       adjacent codes on a non-monotonic curve (R9).
     - gain_step over 20 samples by the DC method of G9. Not run here. Status: gain_monotonic holds the nominal curve at tt; mismatch of the branches over samples is not run.
   * - G11
     - Claims against the netlist and the runs. "Gate drive near 0.75 V at
       1.08 V": at ss_cold Vgs is 0.689 V and Vth 0.558 V with the body
       effect, 0.13 V of overdrive. The switches still hold (G13). The
       netlist's "2 um a branch unit" and the notes' "six branches of 2^k
       units" are wrong: branch k has 2^(5−k) units and a switch of
       2^k × 2 um. "The shunt carries no current at zero input" (G4).
       "Current rises from 24 to 48 uA": 23.8 uA more in the operating point.
     - minor
     - Comments and notes corrected.
     - Reading. Status: Comments and notes rewritten with the built design.
   * - G12
     - The new nets (ns, nr, mn, mp, sg0 to sg5) have no wire estimates,
       while scord_amp stays schematic. The gain shunt is about 2185 um² of
       rppd body plus 126 um of NMOS on mp, and it joins the two halves of
       the amplifier, so mn, mp and six switch nets cross between them and
       the G lines run over mp, the + input's divider node. The rppd's own
       area and edge capacitance is in the kit's model and was simulated.
     - minor
     - Wire estimates on every new net, the shunt placed between the halves
       with its switches beside mp, and the G lines shielded from mp.
     - ota_phase_margin and envelope_bw with the estimates. Status: 20 fF on mn, mp and each switch net until the amplifier is drawn. The shunt's placement goes to the amplifier's drawing.
   * - G13
     - Checks that held: the OUT formula, worked by hand; phase margin 85.8,
       89.0 and 92.1° at tt at codes 0, 32 and 63 (today 87.5°), and at
       least 81.2° at codes 0 and 63 at ff_hot, ff, bcs, −40 °C, 1.32 V and
       ss, bcs, 85 °C, 1.08 V; bias and OTA saturation margin 54.4 to 60.7 mV
       at the three hot low-supply crossings at codes 0, 32 and 63 (today
       53.4 to 57.3 mV); switch Ron of bit 0 1.31 kOhm at tt and 3.16 kOhm at
       ss_cold, about 1 % of its 317 kOhm branch, with mp moving about 12 mV
       at the top; the OTA's input common mode 0.66973 to 0.66976 V at tt
       against 0.66967 V today. Not checked: the proposal's responsivity
       figures at the three codes and at the trim corners (taken as given),
       sqlaw other than at ff_hot code 32, twotone, start-up, the trim over
       mismatch samples, the model, and any layout.
     - none
     - none
     - The rows named above.

Findings on the landed design
-----------------------------

D15 quotes ``signoff sim signoff/scord.toml twotone --corner tt`` on commit
3a3db7d, on the extracted core with the bias, the OTA and the amplifier from
their schematics. D16 names no run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - D15
     - The twotone bench's 25 ps step under-read the 4fm line: 2fm over 4fm
       75.14 dB, against 58.04 dB at 12.5 ps (tt).
     - moderate
     - A 10 ps step in both two-tone decks.
     - Row im4_step, halving within 1 dB. Fixed.
   * - D16
     - The datasheet gave the IREF pin's level at tt only, and 0.1 mA with
       IREF at zero from no named run.
     - minor
     - Level and room at every corner and crossing, current withdrawn.
     - Datasheet, "Reference". Fixed.
