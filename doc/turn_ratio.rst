Turn ratio of the stages
========================

Each stage's gate and source windings form one transformer with k = 0.7, and the turn ratio is
n = sqrt(Lg/Ls). A drain-source MIM (Cds) in each stage makes the device's Z12 capacitive, and the
source winding's reactance cancels that part at the design n. The null is the minimum over n of
|Y12/Y21| (equal to |Z12/Z21|) of the stage at 2.45 GHz, which shunt loads at its ports leave
unchanged.

``make turn-ratio`` runs ``python tools/turn_ratio.py --stage 1`` and
``python tools/turn_ratio.py --stage 2``. For each n the tool holds the gate loop Lg + Ls + 2M at its
design value, runs the stages bench on transistors at tt with the whole LNA between its source and
the mixer, and takes the stage's two-port from the probed cuts. Each point is also run with the
stage's two drain-source MIMs removed from the netlist, which gives the depth of the null. The grid
step is 1 in n for stage 1 and 0.5 for stage 2, five points on each side of the design n. A failed
ngspice run stops the tool with an error, and it exits non-zero when the design n is not at the
minimum within one step.

In the tables, S12 and S21 are power waves against the stage's real neighbours, and S11 is the stage
input against its source neighbour. Impedances are differential, in ohms. The design n is marked
with an asterisk. The figures are from the schematic with the tank rail and the bias in place, from
``make turn-ratio`` run on 2026-12-22.

Stage 1
-------

Command: ``python tools/turn_ratio.py --stage 1``. Lg + Ls + 2M is held at 13.996 nH. The
minimum is -45.21 dB at the design n = 18, 0.05 dB under its neighbours, and 7.58 dB deeper than the
same stage without Cds (-37.63 dB).

=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n        Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
13.00    12.57    0.07437  -43.20          -37.33            -6.96   10.44   -41.29    1.91      -14.38
14.00    12.66    0.06462  -43.99          -37.42            -5.10   10.34   -41.78    2.21      -16.18
15.00    12.75    0.05666  -44.57          -37.49            -3.45   10.27   -42.12    2.46      -17.51
16.00    12.82    0.05009  -44.96          -37.55            -1.99   10.23   -42.29    2.66      -17.88
17.00    12.89    0.0446   -45.16          -37.59            -0.68   10.20   -42.32    2.84      -17.26
18.00 *  12.95    0.03997  -45.21          -37.63            0.49    10.18   -42.22    2.99      -16.14
19.00    13       0.03602  -45.15          -37.67            1.55    10.18   -42.04    3.12      -14.92
20.00    13.05    0.03262  -45.02          -37.69            2.52    10.18   -41.79    3.23      -13.78
21.00    13.09    0.02969  -44.84          -37.72            3.40    10.18   -41.52    3.32      -12.78
22.00    13.13    0.02713  -44.63          -37.74            4.21    10.19   -41.23    3.40      -11.90
23.00    13.17    0.0249   -44.40          -37.76            4.95    10.20   -40.93    3.47      -11.14
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Stage 2
-------

Command: ``python tools/turn_ratio.py --stage 2``. Lg + Ls + 2M is held at 4.001 nH. The minimum is
-43.48 dB at the design n = 2.75, 0.05 dB under its neighbours, and 2.67 dB deeper than the same
stage without Cds (-40.81 dB). The null is shallow because a resistor of about 170 Ω in series with
Cds damps the feedback path through the source winding, which otherwise drops the stage's K to 0.26
near 7 GHz. At this n, ω(Ls + M) is 14.5 Ω.

======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n       Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
0.25    0.177    2.832    -40.68          -39.92            -0.76   12.35   -42.85    -2.17     -0.44
0.75    0.8614   1.531    -41.67          -40.33            -1.79   11.53   -43.42    -1.75     -0.48
1.25    1.449    0.9277   -42.62          -40.56            -0.74   10.61   -44.17    -1.55     -0.47
1.75    1.881    0.6143   -43.18          -40.69            0.54    10.01   -44.61    -1.43     -0.46
2.25    2.198    0.4343   -43.43          -40.76            1.68    9.62    -44.78    -1.36     -0.44
2.75 *  2.437    0.3223   -43.48          -40.81            2.62    9.35    -44.79    -1.31     -0.42
3.25    2.623    0.2483   -43.43          -40.85            3.40    9.15    -44.70    -1.27     -0.41
3.75    2.77     0.197    -43.34          -40.87            4.04    9.00    -44.58    -1.24     -0.40
4.25    2.889    0.1599   -43.23          -40.89            4.58    8.88    -44.44    -1.21     -0.39
4.75    2.988    0.1324   -43.11          -40.90            5.03    8.79    -44.30    -1.19     -0.38
5.25    3.07     0.1114   -42.99          -40.91            5.42    8.71    -44.17    -1.18     -0.37
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Null check at the corners
-------------------------

The ``null`` testbench reads |Y12/Y21| of each stage at the design windings, one grid step either
side (same invariant and steps as the sweep), and with every drain-source MIM opened. It prints
``null1_db``, ``null1_margin_db`` and ``null1_depth_db``, and the same for stage 2. Its grid is
stated in the testbench, and ``lna.null`` fails when that grid is not centred on the windings of the
``lna`` subcircuit.
