Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second time, by reading only, after the first plan fixes. Each finding
below was worked as a concrete failing case. The table keeps the case, its
severity, the fix and the test or run that covers it. Runs are on the
schematic unless stated, and named as the sign-off command that made them.
Figures quoted from the whole run are from ``.ci/run`` on commit 7f7ccc2 in a
clean clone, which runs ``signoff run`` on both configurations.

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
     - Rise of 0.23 V at −10 dBm at tt (below the plan's 0.26 V) and G about
       3.4, so the ×1.6 spread to ss_cold stays inside the swing.
     - Bench sqlaw at every corner prints out_m10_v, vs_zero_v and e_m10_db.
       At ss_cold OUT(−10 dBm) is 0.574 V, VS at zero input 0.658 V and
       e(−10 dBm) −0.12 dB. Met.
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
       ff_hot, over the plan's budget (see the notes).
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
     - The sqlaw bench fits against EMF/2 already. The model and the row
       model_agreement are not built yet (pending).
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
     - Not built yet: the core is not drawn. Listed in the pending list.
   * - S2
     - The start-up figure passes while the detector is still unbiased: OUT
       sits at V0 whether or not the gates have reached Vp, so a 1 MOhm gate
       bias resistor (7 us) passes, and the supply current reads low.
     - serious
     - settle_us is the latest settling time of OUT, VR, VS and the four gates
       against the DC operating point; the supply current is read from 15 to
       20 us, after they settle.
     - Planted fault with 1 MOhm gate bias resistors, caught by the row
       startup (19 us, supply current 0.66 mA against 0.89 mA). Fixed.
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
