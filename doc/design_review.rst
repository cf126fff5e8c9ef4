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
     - CPU time of each bench at tt and the wall time of one whole run, in
       the README. Met.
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
     - The whole-circuit rows, which simulate the estimates. In the extracted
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
     - Rows saturation_margin and saturation_margin_crossings (headroom bench).
       Every bias sink and cascode keeps at least 70 mV at 1.08 V and 85 °C
       (scratch runs of the headroom deck).
       The DAC's sinks and cascodes do not (design notes, pending list).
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
     - DRC, LVS and the detector's row in ``signoff run
       signoff/scord_det.toml``. Fixed.
   * - D8
     - Every bench drew 1 MOhm across IREF, which took 0.44 to 0.54 uA of the
       10 uA reference.
     - minor
     - IREF comes from an ideal current source alone.
     - Every bench. Fixed.
