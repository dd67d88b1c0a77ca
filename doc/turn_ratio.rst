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
with an asterisk. The figures are from the schematic, run on 2026-12-22.

Stage 1
-------

Command: ``python tools/turn_ratio.py --stage 1 --jobs 2``. Lg + Ls + 2M is held at 13.996 nH.
The minimum is -45.97 dB at the design n = 17, 0.07 dB under its neighbours, and 8.64 dB deeper
than the same stage without Cds (-37.34 dB).

=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n        Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
12.00    12.46    0.0865   -42.99          -37.11            -5.63   7.03    -45.13    -2.14     -14.98
13.00    12.57    0.07436  -44.09          -37.18            -4.07   6.86    -45.94    -1.85     -17.25
14.00    12.67    0.06461  -44.95          -37.23            -2.70   6.73    -46.55    -1.60     -19.90
15.00    12.75    0.05666  -45.54          -37.27            -1.51   6.63    -46.93    -1.38     -22.95
16.00    12.82    0.05009  -45.87          -37.31            -0.44   6.55    -47.07    -1.20     -25.76
17.00 *  12.89    0.0446   -45.97          -37.34            0.50    6.49    -47.00    -1.03     -26.18
18.00    12.95    0.03996  -45.90          -37.36            1.35    6.44    -46.78    -0.89     -24.12
19.00    13       0.03602  -45.71          -37.38            2.12    6.39    -46.46    -0.76     -21.77
20.00    13.05    0.03262  -45.44          -37.39            2.82    6.36    -46.09    -0.64     -19.80
21.00    13.09    0.02969  -45.14          -37.41            3.45    6.33    -45.69    -0.54     -18.22
22.00    13.13    0.02713  -44.83          -37.42            4.03    6.31    -45.28    -0.45     -16.93
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Stage 2
-------

Command: ``python tools/turn_ratio.py --stage 2``. Lg + Ls + 2M is held at 4.001 nH. The minimum
is -43.94 dB at the design n = 2.5, 0.02 dB under its neighbours, and 2.72 dB deeper than the same
stage without Cds (-41.22 dB). The null is shallow because a resistor of about 170 Ω in series with
Cds damps the feedback path through the source winding, which otherwise drops the stage's K to 0.26
near 7 GHz. At this n, ω(Ls + M) is 15.7 Ω.

======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n       Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
0.50    0.5132   2.051    -41.62          -40.59            -9.08   16.02   -41.47    0.15      -1.09
1.00    1.177    1.176    -42.69          -40.90            -8.35   14.96   -42.25    0.44      -1.11
1.50    1.683    0.7476   -43.44          -41.06            -6.32   14.71   -42.85    0.59      -1.11
2.00    2.052    0.5128   -43.81          -41.16            -4.38   14.82   -43.14    0.68      -1.10
2.50 *  2.326    0.3721   -43.94          -41.22            -2.75   15.05   -43.20    0.74      -1.10
3.00    2.536    0.2817   -43.92          -41.25            -1.42   15.29   -43.14    0.78      -1.09
3.50    2.7      0.2204   -43.84          -41.28            -0.32   15.52   -43.03    0.81      -1.08
4.00    2.832    0.177    -43.72          -41.30            0.59    15.72   -42.89    0.83      -1.08
4.50    2.941    0.1452   -43.60          -41.31            1.35    15.91   -42.75    0.85      -1.07
5.00    3.031    0.1212   -43.48          -41.32            2.00    16.07   -42.61    0.87      -1.07
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Null check at the corners
-------------------------

The ``null`` testbench reads |Y12/Y21| of each stage at the design windings, one grid step either
side (same invariant and steps as the sweep), and with every drain-source MIM opened. It prints
``null1_db``, ``null1_margin_db`` and ``null1_depth_db``, and the same for stage 2. Its grid is
stated in the testbench, and ``lna.null`` fails when that grid is not centred on the windings of the
``lna`` subcircuit.
