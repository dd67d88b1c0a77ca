Turn ratio of stage 1
=====================

The gate and source windings of stage 1 form one transformer with k = 0.7, and the turn ratio is
n = sqrt(Lg/Ls). ``make turn-ratio`` sweeps n on transistors at tt while it holds the input loop's
inductance Lg + Ls + 2M at its design value (9.38 nH). It runs the stages bench for each n and takes
the stage-1 two-port between the LNA input and the stage-2 gate coil, with its tank, its shunts and
its real neighbours. Z12 and Z21 below are of that two-port at 2.45 GHz. S12 and S21 are power waves
against the real neighbours, and S11 is the stage input against the 100 Ω differential source.

The figures are from ``make turn-ratio`` on the schematic, run on 2026-12-22 with the ratios
1.5 to 7 and the design ratio 3.759 added (``tools/turn_ratio.py --ratios ...``). All impedances are
differential.

Tuning MIMs from drain to vss (the design)
------------------------------------------

.. list-table::
   :header-rows: 1

   * - n
     - Lg (nH)
     - Ls (nH)
     - Z12 (Ω)
     - Z12/Z21 (dB)
     - S12 (dB)
     - S21 (dB)
     - S11 (dB)
   * - 1.5
     - 3.95
     - 1.75
     - −9.0 + j16.3
     - −30.6
     - −30.4
     - 0.2
     - −6.9
   * - 2.5
     - 5.45
     - 0.87
     - −6.1 + j12.8
     - −33.2
     - −30.8
     - 2.4
     - −11.9
   * - 3.5
     - 6.33
     - 0.52
     - −4.0 + j11.2
     - −34.8
     - −31.1
     - 3.7
     - −19.5
   * - 3.759
     - 6.50
     - 0.46
     - −3.6 + j11.0
     - −35.1
     - −31.1
     - 4.0
     - −22.6
   * - 4.5
     - 6.90
     - 0.34
     - −2.6 + j10.4
     - −35.7
     - −31.1
     - 4.6
     - −32.7
   * - 5
     - 7.11
     - 0.28
     - −2.1 + j10.1
     - −36.1
     - −31.1
     - 5.0
     - −24.0
   * - 7
     - 7.69
     - 0.16
     - −0.6 + j9.4
     - −36.8
     - −30.9
     - 5.9
     - −13.6

Tuning MIMs from drain to source
--------------------------------

.. list-table::
   :header-rows: 1

   * - n
     - Z12 (Ω)
     - Z12/Z21 (dB)
     - S12 (dB)
     - S21 (dB)
     - S11 (dB)
   * - 1.5
     - −19.4 + j7.2
     - −29.6
     - −30.4
     - −0.8
     - −5.5
   * - 2.5
     - −12.7 + j5.2
     - −33.5
     - −31.9
     - 1.6
     - −9.2
   * - 3.759
     - −7.9 + j5.1
     - −36.8
     - −33.5
     - 3.4
     - −15.7
   * - 5
     - −5.3 + j5.4
     - −38.8
     - −34.3
     - 4.4
     - −30.1
   * - 7
     - −2.9 + j5.8
     - −40.1
     - −34.6
     - 5.5
     - −17.7

Reading
-------

The imaginary part of Z12 stays positive over the whole sweep in both placements, so the turn ratio
does not null it with the coupling sign that gives the input its real part. The null needs a mutual
inductance larger than Ls and of the opposite sign, which would leave no real input resistance. Z12/Z21
improves steadily with n, while the stage S12 between the real neighbours stays near −31 dB because
the stage gain rises at the same rate. The design ratio of 3.76 sits near the best stage match
(S11 is lowest near n = 4.5), and the isolation of the stage rests on Z12/Z21 of the device, as the
architecture expects. The model will compare these points with its own prediction of the null.
