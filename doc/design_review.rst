Design review
=============

The findings below were raised against the architecture before any design work, against the plan a
second time by reading it, and a third time against the first build. Each row names the failing case,
its severity, the fix in this design, and the run or test that covers it now. Figures are from
``signoff run signoff/lna.toml`` on the extracted layout of the core (commit d811d17, 2026-12-22),
unless a row says otherwise.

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
     - Compact RF devices with a high gm/Cgd: stage 1 is 64 µm at 2.15 mA, stage 2 is 12 µm at
       1.70 mA. A drain-source MIM in each stage makes Z12 capacitive, so the turn ratio nulls its
       imaginary part (DR10). |Y12/Y21| of stage 1 is −44.5 dB at tt.
     - Rows s12_stage1 and s12_stage2 (−41.3 and −43.9 dB at tt, −39.4 dB worst at ff_cold).
       ``make turn-ratio`` records |Y12/Y21| against n for both stages (see the turn-ratio note).
       The model bench shows both embeddings: with lossless windings each stage's Mason U is
       unchanged over nine grid steps of n and k from 0.5 to 1 (row model_u_invariance, a relative
       change of at most 4e-16), and the Q = 10 windings lower stage 1's U from 28.3 to 17.4 dB at tt.
   * - DR2
     - Stage-2 drains at vdd drove the mixer's 100 Ω to vss directly and drew about 34 mA, with en
       low too.
     - serious
     - Output DC blocks in lna_coupling. Every bench loads the outputs with 100 Ω ‖ 30 fF to vss.
     - Rows power (15.7 mW at tt), startup_current and the project row disabled_current
       (0.29 µA with en low at tt).
   * - DR3
     - A diode-connected replica at Vds = Vgs under-predicts RF current by 27 to 42 %.
     - serious
     - The tanks return to a rail held a fixed drop below vdd, and each replica's drain is held at
       that rail by a pfet common-gate loop, so replica and RF device see the same Vds. The stage-1
       replica is two fingers of its RF device (one bin), the stage-2 replica one finger.
     - Project rows stage1_current and stage2_current, both sides of each stage (2.4 % and 1.7 % at
       tt, 6.0 % worst at ff_cold).
   * - DR4
     - gm follows 1/R of res_high_po, and with a stage 1 not set by a resistor the S21 span over
       the corners reaches 5.3 dB against the 4 dB window.
     - serious
     - Both drain loads are set by res_high_po, the reference's outputs fall at ss and rise at ff
       less than 1/R would, and the output DC blocks offset the MIM corner. S21 spans 10.87 dB
       (ss_hot) to 13.12 dB (ff_cold). See DR12.
     - Rows s21_low, s21_high and function at all four corners; the corner budget note and the
       crossings run.
   * - DR5
     - The beta multiplier has a zero-current state where Newton starts, and ngspice's transient
       fallback hides a failed operating point.
     - serious
     - The reference's start-up acts at DC. Every small-signal bench turns the fallback off
       (``optran 1 1 1 0 0 0``) and prints idd_op_ma. The startup bench runs three sequences and
       times each from the moment both its vdd and its enable reach 98 % of their final values.
     - Rows startup_time (1.59 µs at tt, 1.76 µs worst at ss_hot), startup_current, and the project
       row startup_state.
   * - DR6
     - signoff does not check the sign of a dB figure against a lone max, so a signed imbalance
       or model error passes when negative.
     - serious
     - Imbalance and error figures are absolute values.
     - Rows imbalance_gain and imbalance_phase; the lna.measure and lna.post tests feed each pair in
       both orders.
   * - DR7
     - A series-only coil model has the wrong Q away from the band and drops too much DC on the
       source coil.
     - minor
     - Coil models with series and parallel loss and a self-resonance at 15 GHz. The transformer
       solves each winding's loss with the other winding open. No replica carries a source
       resistor: the source windings drop under 1 mV of DC (0.03 Ω and 0.3 Ω of series loss),
       inside the measured errors of stage1_current and stage2_current.
     - tests/test_coils.py holds every winding to Q = 10 ± 0.5 and checks the Q peak and the
       self-resonance. Rows stability_k and stability_mu.
   * - DR8
     - A tone gain read as a voltage ratio is S21 + 3 dB with 50 Ω in and 100 Ω out.
     - minor
     - Every gain is a transducer gain, from the fitted tone amplitudes of source and load.
     - Row function_tt (12.13 dB at tt, against S21 of 11.98 to 12.15 dB).
   * - DR9
     - The whole LNA's S12 is not the product of the stage figures, and a picosecond start-up
       step would take millions of steps.
     - minor
     - S12 comes from the four-port of the whole LNA. The startup deck keeps the solver's own
       points (about 0.2 ns over the supply ring) and the two-tone bench runs at tt only. In the
       layout the inputs are on the bottom edge and the outputs on the top edge, and the bias block
       with a grounded metal4 shield under and over it lies between stage 2 and stage 1.
     - Row s12 on the extracted core in both configurations (−74.9 dB at tt, −74.3 dB worst at
       ss_hot). The extraction (``signoff extract signoff/lna_core.toml lna_core``) gives no
       capacitance between any stage-2 drain or output and any stage-1 gate, source or input: they
       are over 200 µm apart, beyond Magic's coupling halo. CI time is recorded in the README.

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
     - Fixed, as DR10. Each stage carries a drain-source MIM, and |Y12/Y21| has its minimum at the
       design n on the extracted core: −44.5 dB at n = 16.5 for stage 1 and −42.8 dB at n = 4.1 for
       stage 2. On the schematic the MIM makes the null 7.6 dB (stage 1) and 2.7 dB (stage 2)
       deeper than without it (the turn-ratio note).
     - ``make turn-ratio``; project rows null1_margin and null2_margin.
   * - 2
     - A start-up that settles in a wrong low-current state passes every row.
     - serious
     - Fixed. The startup bench compares the final supply current of each sequence with the
       operating point of the copy that starts on, and the project row startup_state bounds the
       largest difference to 5 %.
     - Row startup_state (below 0.001 % at every corner).
   * - 3
     - Common-mode K and mu are computed but no row judges them, and tuning MIMs between the drains
       would leave the common mode undamped.
     - serious
     - Fixed. The drain MIMs and shunts sit on each side. A common-mode instability through the
       supply bond wire was fixed with 20 pF of decoupling in each stage, now on the tank rail, and
       the vdd pin has its own 20 pF. The probed fixture holds the rail at AC ground so that each
       stage is a true two-port, as it already held vdd.
     - Project rows cm_stability_k, cm_stability_mu, stage_cm_stability_k and
       stage_cm_stability_mu (K of 4.85 and 1.22 at tt, 4.45 and 1.09 at ff_cold). On the
       extracted core the stages' common mode first failed through capacitance between the two
       stages' bias buses (the bias-bus note).

Findings of the review of the first build
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - Gate and source coils add jω(Ls + M) to Z12 and Z21, so n moves only Im Z12, and the first
       build's plain device kept Im Z12 positive for n from 1.5 to 7: there was no null.
     - serious
     - A drain-source MIM in each stage (0.3 pF on stage 1; 0.2 pF with about 170 Ω of damping on
       stage 2, which without it fell to K = 0.26 near 7 GHz) and a 0.2 pF gate-source MIM on
       stage 1, so the match needs little Ls + M. On the extracted core stage 1 has n = 16.5 with
       12.6 nH of gate loop, and stage 2 n = 4.1 with 4.0 nH.
     - ``make turn-ratio`` on transistors at tt for both stages, recorded in the turn-ratio note;
       the project rows null1_margin and null2_margin (0.060 and 0.009 dB at tt, both at least 0)
       from the null bench on the extracted core. The depth against the stage without its MIM is a
       schematic figure of the sweep, since the extracted core has no MIM to remove. The model
       predicts the null from each stage's fitted parameters with its drain-source MIM: 16.39 and
       4.27 at tt against 16.56 and 4.29 from the transistor sweep of the model bench, within 0.18
       of a grid step at every corner (rows model_null1 and model_null2).
   * - DR11
     - A stage's Im Z12 with its tank and loads in place never crosses zero, so the sweep and the
       model would disagree on what the null is.
     - serious
     - The null is the minimum over n of |Y12/Y21| at 2.45 GHz, which shunt loads at the ports leave
       unchanged, taken with the stage's real neighbours in place. The sweep and the null bench use
       this one definition and one grid (1 in n for stage 1, 0.5 for stage 2).
     - ``make turn-ratio``; the null bench (lna.null fails when its grid is not centred on the
       windings of the lna subcircuit). The model bench takes the same minimum of |Y12/Y21| on a
       fine grid of the model and on nine transistor points, and rows model_null1 and model_null2
       hold the two within one grid step at every corner.
   * - DR12
     - Neither gain lever of the first revision exists, and at ss_hot and 2.5 GHz S21 comes to
       about 9 dB.
     - serious
     - A sensitivity table and line-by-line budget came first (the corner budget note). Then: the
       stage-2 load set by res_high_po so that its gain holds as gm falls with 1/R; a reference
       whose outputs rise with temperature faster than PTAT and fall at ss less than 1/R would;
       0.45 pF output DC blocks that offset the MIM corner. The first try of this design reached
       9.32 dB at ss_hot; the extracted core reaches 10.87 dB (ss_hot) to 13.12 dB (ff_cold).
     - Rows s21_low, s21_high, function at every corner; ``make sensitivity``; ``make crossings``
       (10.56 to 12.99 dB over the four crossings, on the schematic).
   * - DR13
     - The first build's bias followed vdd through triode output pfets, its reference mirror ran its
       sides at 1.14 and 0.50 V, and a rail made by I·R would leave the current sources in triode
       at ff_cold.
     - serious
     - Long-L pfet outputs that stay saturated; a native cascode that holds the reference pair's
       drains near each other; a tank rail set by a pfet diode and two unit segments from the
       reference current, followed by a native pair at one current density, so its drop does not
       depend on the RF current (0.62 V at tt, 0.60 to 0.76 V over the corners).
     - Project rows bias_headroom (least Vds − Vdsat 78 mV, at ss_cold; 86.6 mV at the worst
       crossing on the schematic) and supply_spread (0.15 % from 1.62 to 1.98 V at tt).
   * - DR14
     - Drains or a rail that follow the RF current sit at vdd while that current is zero, so the
       stage stays off whatever the reference's start-up does.
     - serious
     - The rail's drop comes from the reference's current: the follower's gate sits one native Vgs
       above the tap that the reference pulls below vdd, so the rail is below vdd before any RF
       current flows, and the follower then carries the RF current at the density of its replica.
       The startup bench runs from vdd = 0 and from en low with the rail included.
     - Rows startup_state, startup_current and startup_time at every corner and at the crossings.

Findings of the review of the drawn core
----------------------------------------

The drawn core met every row on its capacitance-only extraction, but that extraction and the kit's
MOS models leave out the devices' gate resistance, the RF lines' resistance and inductance, and the
ground return. The figures below are from the extracted core with all three in every bench, from
``signoff run signoff/lna.toml`` in CI on a clean clone of commit 8a0d2aa (2026-12-22), unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - The kit's generator contacts each finger at one end when L < 0.26 µm, so stage 1's 16 fingers
       of 4 µm held about 36 Ω a side of gate resistance and stage 2's 6 fingers of 2 µm about 61 Ω,
       and no bench saw it (the models have rgatemod = 0). Placed at each finger it costs 0.36 dB of
       S21 and 0.35 dB of NF at tt.
     - serious
     - Each RF device is a drawn cell of its own (lna_rf1, lna_rf2), joined to the body by the level
       above through its gate resistance, so the resistance sits between the device and its gate
       line, behind the gate-source MIM and the bias feed. Stage 1 is 48 fingers of 1.5 µm
       (6.4 Ω a side), its replica six of the same fingers. The noise bench at tt gives 3.013 dB
       with stage 1's gate resistance and 2.940 dB without it (commit 8a0d2aa), so it costs 0.07 dB. Each resistance is
       built from the kit's res_generic_po and mrcp1 models with the drawn fingers and contacts.
     - tests/test_parasitics.py (each value against the GDS, within 5 %); rows nf and s21 at every
       corner; the gate resistances in ``spice/lna_parasitics.spice``.
   * - DR16
     - The RF lines to the core's edge were long and narrow (the stage-1 drain and interstage lines
       about 9 Ω and 250 pH each, stage 2's gate and source lines 2.5 Ω and 185 pH), and no bench saw
       them. With DR15 S21 fell to about 10.7 dB at tt.
     - serious
     - Stage 1's pins moved to the bottom edge within 40 µm of its devices, and each half of stage 2
       moved to its side of the core beside its windings' pins. The lines are 2 to 8 µm wide on
       metal3 to metal5; the longest, the interstage line, is 191 µm of 4 µm metal5 (1.3 Ω, 163 pH).
       Each segment's resistance and partial inductance, split at its taps, and the mutuals of 2 pH
       and more are elements of every bench. Both turn ratios were centred again (n = 14.5 and 3.6).
     - tests/test_parasitics.py; the null bench and ``make turn-ratio`` (the turn-ratio note); rows
       s21_low, s21_high, s11, nf at every corner.
   * - DR17
     - vdd came through 1 nH but vss returned ideally; with the whole LNA's vss through 0.5 nH its
       common-mode K fell to 0.40 at tt and mu to −0.96 at ff_cold near 0.9 GHz.
     - serious
     - Every bench of the whole LNA returns vss through 0.5 nH and 0.1 Ω. Stage 1's source windings
       return to a pin of their own, vss1, with its own bond, so the common-mode current of stage 2
       and the tanks no longer flows under stage 1's sources.
     - Project rows cm_stability_k and cm_stability_mu at every corner (least K 3.45 and mu 1.0005, at
       ff_cold), with vdd through 1 nH; the ground inductance limit is DR29's.
   * - DR18
     - Resistances written as fixed values at 27 °C would miss the metal's +27 % at 105 °C and −23 %
       at −40 °C.
     - serious
     - Every line and gate resistance is an element of the kit's wire models (res_generic_m3 to _m5,
       res_generic_po, mrcp1) with the drawn W and L, so temperature and the resistor corner move it.
     - tests/test_parasitics.py compares them at the models' tnom; rows s21_low and s21_high at
       ss_hot and ff_cold.
   * - DR19
     - With 0.5 nH under the LNA's vss, mixer loads and output ports returned to the board's ground
       would feed the output current back through the bond.
     - serious
     - The mixer's loads and the output ports return to the LNA's vss after the bond; only the 50 Ω
       sources, the supply and the enable driver return to the board. The stage two-ports keep an
       ideal vss.
     - ``benches/supply.spice`` and the whole-LNA benches; the common-mode rows.
   * - DR20
     - mu near 0.1 GHz measures the DC blocks' port loss, not the margin.
     - moderate
     - No target on mu near 0.1 GHz; the margin is the largest stable ground inductance.
     - ``make ground`` (the ground-return note).
   * - DR21
     - A check that sums only the segments' self-inductances misses the mutual of collinear segments.
     - serious
     - The subcircuit and the test both sum partial self and mutual inductances, collinear and
       parallel, and compare at 5 %; a planted narrowed stage-1 drain line shows that the test fails.
     - tests/test_parasitics.py and the fault drain_line_narrow of ``signoff/lna_core.toml``.
   * - DR22
     - The README quoted figures from earlier runs and said the model was not built.
     - minor
     - Every figure in the README and the datasheet comes from the final run and names it.
     - The README and the datasheet.
   * - DR23
     - Nothing stated the start-up overshoot or the input compression.
     - minor
     - The startup bench prints the peak supply current and each stage's overshoot; ``make p1db``
       records the input P1dB at tt and ss_hot.
     - The datasheet; the input-compression note.

Findings of the review beyond the specification
-----------------------------------------------

The low-gain mode and the gain held at the corners were reviewed together, because the mode's switch
loads tank 1. Figures are from ``signoff run signoff/lna.toml`` in CI on a clean clone of commit
f94f29d (2026-12-23), on the extracted core with the gate resistances, RF lines and ground bonds in
place, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - A shunt on tank 1 alone lifts the IIP3 only to stage 1's own intercept: a trial with 100 Ω
       across the tank reached −0.9 dBm against −5.2 dBm in the high-gain mode, and a figure taken
       near stage 1's compression is no intercept.
     - serious
     - A second switch from each input pin to vss (8 µm, about 95 Ω) lowers stage 1's drive in the
       low-gain mode. Each mode's IIP3 is taken at a fixed level at least 10 dB under its P1dB
       (2 × −30 dBm in high gain, 2 × −25 dBm in low gain) and again 5 dB lower, and the slope of
       the third-order products is held within 3 ± 0.3 dB/dB. The low-gain IIP3 is +1.1 dBm against
       −5.1 dBm, 6.2 dB higher, with slopes of 3.23 and 3.11 dB/dB.
     - Rows iip3_slope, low_gain_iip3_slope and low_gain_iip3_rise of the twotone bench at tt; rows
       s11 and low_gain_s11 at every corner.
   * - DR25
     - A switch at the tank's DC (0.6 to 0.76 V under vdd) has little drive, and a pfet big enough
       for a few tens of ohms at ss_cold adds 0.13 to 0.35 pF to a tank of 0.62 pF; closing the gain
       window before the switch is drawn would close it twice.
     - serious
     - Each side of tank 1 reaches its nfet switch (60 µm, 13 Ω at tt) through a 2.5 pF MIM and
       25 Ω of res_high_po, and a 20 kΩ bleed holds the switch's channel at vss, so its gate at vdd
       has full drive at every corner. The off switch is drawn into the core before tank 1 is
       retuned (5.7 nH), and the two were closed together. S21 in the high-gain mode spans 10.22
       (ss_hot) to 13.76 dB (ff_cold); the corner budget's window of 10.5 to 13.5 dB is missed
       and stands in ``signoff/pending`` after three recorded attempts. The output settles within
       5.1 ns of each edge of lg and the supply current moves by 0.19 µA.
     - Rows s21_low, s21_high, gain_held_low and gain_held_high at every corner with the switch
       drawn; rows low_gain_settle and low_gain_supply_step of the modechange bench at tt.
   * - DR26
     - A step centred on the 15 dB floor falls under it at ss_hot, where the resistors are 14 %
       high and the switch's on-resistance rises.
     - moderate
     - The shunt is mostly res_high_po, like the stage-1 shunt that sets the tank's load, so the two
       move together with the resistor corner, and the switch is wide enough to be a third of the
       shunt at tt, and the input switches add about 2 dB of step. The step is 16.99 to 17.49 dB at
       tt, 16.18 dB at worst (ss_hot) and 19.12 dB at most (ff_cold), and ``make crossings`` gives
       15.12 dB fast, hot and at 1.62 V with the resistors low.
     - Rows low_gain_step_min and low_gain_step_max at every corner; the planted fault
       switch_gate_tied_off, which the step row catches.

Findings of the review of the views
-----------------------------------

The views that an integrator takes (the coils' window, the Touchstone files, the LEF and the
symbols) were reviewed with the layout split into one script a cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - A coil sweep at one gain corner, one coil at a time, misses the case that breaks. Coils made
       in one process move together, so Q = 12 on every coil lifts the gain where ff_cold is already
       highest, and Q = 8 on both tanks lowers it where ss_hot is lowest.
     - moderate
     - ``make coils`` moves all coils together to Q = 8 and 12 and to ±5 % of inductance, then each
       coil alone, at ss_hot and ff_cold in both modes on the extracted core; it closes in on each
       side that breaks, draws the window in until its corners hold with all coils together, and
       simulates the coils moving apart at the combination that the sum of the single moves takes as
       worst for each row. Q = 12 on every coil breaks s21_high at ff_cold (14.56 dB) and Q = 8 breaks
       s21_low at ss_hot (9.03 dB). The datasheet states only the window in which every row of the
       specification and every low-gain row holds at both corners: Q 9.87 to 10.18 and −1.46 to
       +1.35 % of inductance for each coil on its own (run at dd1f22d).
     - ``make coils`` and its record, the coil window note.
   * - DR28
     - The bench's ports are 50, 50, 100 and 100 Ω, and a Touchstone 1 file carries one reference. A
       reader takes ports 3 and 4 at the header's R, so a 100 Ω output would read as a poor S33 and
       about 0.5 dB less gain. A test that reads only files from ``make touchstone`` finds none in a
       clean clone.
     - moderate
     - Every file is renormalised to 50 Ω on all four ports, with the mixer's 30 fF inside the
       network, and its header and the datasheet say so. The test runs the sparam bench at tt
       itself, writes the file with the converter, renormalises it back with its own algebra and
       compares Sdd21 and Sdd11 in both modes with the bench's record: the good file agrees within
       2e-12 dB. A header that claims 100 Ω is off by 3.24 dB and 174.5°, and exchanged output pins
       by 180°, so both planted cases fail it.
     - ``tests/test_touchstone.py`` with its two planted cases in ``tests/cases/``.
   * - DR29
     - The datasheet's 1.6 nH ground limit came from an earlier core's sweep with its 1 nH vdd
       bond unnamed; ff_cold fails there, and 0.75 nH fails with stiff vdd.
     - moderate
     - 0.5 nH a pin, mutual included; vdd feed named.
     - The datasheet.
