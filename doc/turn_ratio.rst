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
minimum is -45.17 dB at the design n = 17, 0.02 dB under its neighbours, and 8.25 dB deeper than the
same stage without Cds (-36.93 dB).

=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n        Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
12.00    12.46    0.0865   -42.20          -36.65            -9.41   9.61    -40.80    1.40      -12.74
13.00    12.57    0.07436  -43.25          -36.73            -7.18   9.60    -41.50    1.75      -14.55
14.00    12.67    0.06461  -44.09          -36.80            -5.24   9.62    -42.05    2.04      -16.23
15.00    12.75    0.05666  -44.68          -36.85            -3.53   9.66    -42.39    2.28      -17.35
16.00    12.82    0.05009  -45.03          -36.89            -2.01   9.72    -42.54    2.49      -17.55
17.00 *  12.89    0.0446   -45.17          -36.93            -0.65   9.77    -42.50    2.67      -16.90
18.00    12.95    0.03996  -45.15          -36.95            0.57    9.84    -42.33    2.82      -15.83
19.00    13       0.03602  -45.01          -36.98            1.68    9.90    -42.06    2.95      -14.68
20.00    13.05    0.03262  -44.80          -37.00            2.68    9.97    -41.74    3.06      -13.61
21.00    13.09    0.02969  -44.54          -37.01            3.59    10.03   -41.39    3.15      -12.65
22.00    13.13    0.02713  -44.26          -37.03            4.43    10.09   -41.03    3.24      -11.81
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Stage 2
-------

Command: ``python tools/turn_ratio.py --stage 2``. Lg + Ls + 2M is held at 4.001 nH. The minimum
is -43.52 dB at the design n = 2.5, 0.01 dB under its neighbours, and 2.68 dB deeper than the same
stage without Cds (-40.84 dB). The null is shallow because a resistor of about 170 Ω in series with
Cds damps the feedback path through the source winding, which otherwise drops the stage's K to 0.26
near 7 GHz. At this n, ω(Ls + M) is 15.7 Ω.

======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n       Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
0.50    0.5132   2.051    -41.18          -40.20            -1.76   12.04   -42.99    -1.81     -0.27
1.00    1.177    1.176    -42.25          -40.51            -1.34   11.01   -43.77    -1.52     -0.28
1.50    1.683    0.7476   -43.00          -40.68            -0.09   10.26   -44.37    -1.37     -0.26
2.00    2.052    0.5128   -43.39          -40.78            1.14    9.78    -44.67    -1.28     -0.24
2.50 *  2.326    0.3721   -43.52          -40.84            2.17    9.46    -44.74    -1.21     -0.22
3.00    2.536    0.2817   -43.52          -40.88            3.03    9.23    -44.68    -1.17     -0.21
3.50    2.7      0.2204   -43.44          -40.91            3.74    9.06    -44.57    -1.13     -0.19
4.00    2.832    0.177    -43.33          -40.93            4.32    8.93    -44.44    -1.10     -0.18
4.50    2.941    0.1452   -43.22          -40.94            4.82    8.83    -44.30    -1.08     -0.17
5.00    3.031    0.1212   -43.10          -40.95            5.24    8.74    -44.16    -1.06     -0.16
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Null check at the corners
-------------------------

The ``null`` testbench reads |Y12/Y21| of each stage at the design windings, one grid step either
side (same invariant and steps as the sweep), and with every drain-source MIM opened. It prints
``null1_db``, ``null1_margin_db`` and ``null1_depth_db``, and the same for stage 2. Its grid is
stated in the testbench, and ``lna.null`` fails when that grid is not centred on the windings of the
``lna`` subcircuit.
