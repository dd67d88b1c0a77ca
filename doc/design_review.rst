Design review
=============

The findings below were raised against the architecture before any design work, and against the
plan a second time by reading it. Each row names the failing case, its severity, the fix in this
design, and the run or test that covers it now. Figures are from ``signoff sim signoff/lna.toml
BENCH --corner C`` on the schematic (2026-12-22), unless a row says otherwise.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Lossless gate and source coils only add a reactance to Z12, so the isolation of a stage rests
       on ωCgd/gm of its device; a 500 µm device at 8 dB of gain gave −16 dB of stage S12.
     - serious
     - Compact RF devices with a high gm/Cgd: stage 1 is 64 µm at 1.75 mA, stage 2 is 16 µm at
       2.25 mA. A gate-source MIM gives the input capacitance. Z12/Z21 of stage 1 is −34.8 dB at tt.
     - Rows s12_stage1 and s12_stage2 (−30.4 and −32.3 dB at tt, met at every corner).
       ``make turn-ratio`` records Z12 and Z21 against n (see the turn-ratio note).
   * - DR2
     - Stage-2 drains at vdd drove the mixer's 100 Ω to vss directly and drew about 34 mA, with en
       low too.
     - serious
     - Output DC blocks in lna_coupling. Every bench loads the outputs with 100 Ω ‖ 30 fF to vss.
     - Rows power (14.7 mW at tt), startup_current and the project row disabled_current
       (2 nA with en low at tt).
   * - DR3
     - A diode-connected replica at Vds = Vgs under-predicts RF current by 27 to 42 %.
     - serious
     - Each replica is one finger of its RF device. A pfet follower loop holds its drain about
       0.1 V below vdd, close to the RF drain voltage.
     - Project rows stage1_current and stage2_current (2.7 % and 0.5 % at tt, 7.2 % and 4.6 %
       at ss_cold).
   * - DR4
     - gm follows 1/R of res_high_po, and with a stage 1 not set by a resistor the S21 span over
       the corners reaches 5.3 dB against the 4 dB window.
     - serious
     - Stage 1 carries a res_high_po drain shunt of about 1.2 kΩ. The span is still 5.8 dB
       (9.70 dB at ss_hot to 15.46 dB at ff_cold), because the reference current falls at ss_hot
       and rises at ff_cold where a constant RF gm needs the opposite.
     - Rows s21_low, s21_high and function print at all four corners. They are open and listed,
       with two recorded attempts in the gain-spread note.
   * - DR5
     - The beta multiplier has a zero-current state where Newton starts, and ngspice's transient
       fallback hides a failed operating point.
     - serious
     - The reference's start-up acts at DC. Every small-signal bench turns the fallback off
       (``optran 1 1 1 0 0 0``) and prints idd_op_ma. The startup bench runs three sequences.
     - Rows startup_time (4.74 µs at tt), startup_current, and the project row startup_state.
   * - DR6
     - signoff does not check the sign of a dB figure against a lone max, so a signed imbalance
       or model error passes when negative.
     - serious
     - Imbalance and error figures are absolute values.
     - Rows imbalance_gain and imbalance_phase; the lna.measure tests feed each pair in both
       orders.
   * - DR7
     - A series-only coil model has the wrong Q away from the band and drops too much DC on the
       source coil.
     - minor
     - Coil models with series and parallel loss and a self-resonance at 15 GHz. The transformer
       solves each winding's loss with the other winding open. The replica source resistor
       (5.6 Ω and 12.3 Ω) is left out, because a res_high_po head alone is 59 Ω. The coil drop it
       would match lowers the RF current by about 0.6 % and 2.8 %, inside the measured errors of
       stage1_current and stage2_current.
     - tests/test_coils.py holds every winding to Q = 10 ± 0.5 and checks the Q peak and the
       self-resonance. Rows stability_k and stability_mu.
   * - DR8
     - A tone gain read as a voltage ratio is S21 + 3 dB with 50 Ω in and 100 Ω out.
     - minor
     - Every gain is a transducer gain, from the fitted tone amplitudes of source and load.
     - Row function_tt (12.66 dB at tt, against S21 of 12.45 to 12.79 dB).
   * - DR9
     - The whole LNA's S12 is not the product of the stage figures, and a picosecond start-up
       step would take millions of steps.
     - minor
     - S12 comes from the four-port of the whole LNA. The startup deck steps at 2 ns and the
       two-tone bench runs at tt only.
     - Row s12 (−58.5 dB at tt). The layout part of this finding waits for the drawn core.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 1
     - The coils leave Z12 almost unchanged. A drain-source capacitor would make Z12 mostly
       reactive, so that the source coil could null it.
     - serious
     - Still open, and listed. In this design Z12 of stage 1 is −3.6 + j11.0 Ω at the design
       ratio, so its real part is already small, but the imaginary part does not cross zero for
       any n from 1.5 to 7 with the coupling sign that gives the match. Moving the 67 fF tuning
       MIMs from drain-to-vss to drain-to-source gains 1.8 dB of Z12/Z21 and 2.4 dB of stage S12,
       and costs 6.9 dB of stage S11. A 0.32 pF drain-source MIM collapsed the gain to 6 dB
       without a retune. The tuning MIMs stay to vss.
     - ``make turn-ratio`` (both placements); the model item in signoff/pending.
   * - 2
     - A start-up that settles in a wrong low-current state passes every row.
     - serious
     - Fixed. The startup bench compares the final supply current of each sequence with the
       operating point of a copy held on, and the project row startup_state bounds the largest
       difference to 5 %.
     - Row startup_state (below 0.001 % at every corner).
   * - 3
     - Common-mode K and mu are computed but no row judges them, and tuning MIMs between the drains
       would leave the common mode undamped.
     - serious
     - Fixed. The drain tuning MIMs and shunts sit on each side to vss and vdd. A common-mode
       instability of the whole LNA through the supply bond wire was found this way and fixed with
       20 pF of decoupling in each stage.
     - Project rows cm_stability_k, cm_stability_mu, stage_cm_stability_k and
       stage_cm_stability_mu (K of 3.6 and 3.3 at tt).
