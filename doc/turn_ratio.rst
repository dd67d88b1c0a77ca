Turn ratio of the stages
========================

Each stage's gate and source windings form one transformer with k = 0.7, and the turn ratio is
n = sqrt(Lg/Ls). A drain-source MIM (Cds) in each stage makes the device's Z12 capacitive, and the
source winding's reactance cancels that part at the design n. The null is the minimum over n of
|Y12/Y21| (equal to |Z12/Z21|) of the stage at 2.45 GHz, which shunt loads at its ports leave
unchanged.

``make turn-ratio`` runs ``python tools/turn_ratio.py --stage N`` for both stages on the schematic
and, with ``--extracted``, on the extracted core. For each n the tool holds the gate loop
Lg + Ls + 2M at its design value, runs the stages bench on transistors at tt with the whole LNA
between its source and the mixer, and takes the stage's two-port from the probed cuts. On the
schematic each point is also run with the stage's two drain-source MIMs removed from the netlist,
which gives the depth of the null; the extracted core has no MIM instance to remove, so its tables
say "not run" there. The grid step is 1 in n for stage 1 and 0.5 for stage 2, five points on each
side of the design n. A failed ngspice run stops the tool with an error. The windings are centred on
the extracted core, so the tool exits non-zero when the design n is not at the minimum within one
step there, and only reports it on the schematic.

In the tables, S12 and S21 are power waves against the stage's real neighbours, and S11 is the stage
input against its source neighbour. Impedances are differential, in ohms. The design n is marked
with an asterisk. The tables are the tool's output from ``make turn-ratio`` on 2026-12-22, with the
tank rail, the bias, the gate resistances and the RF lines in place.

Stage 1 on the extracted core
-----------------------------

Command: ``python tools/turn_ratio.py --stage 1 --extracted``, at commit c91e3c5. Lg + Ls + 2M is held at
11.900 nH. The minimum is −41.34 dB at the design n = 14.5, 0.004 dB under its neighbours: the null
is very flat, from −41.04 to −41.34 dB between n = 12.5 and 16.5.

=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n        Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
9.50     10.27    0.1138   -39.03          not run           -5.87   11.05   -40.89    -1.86     -12.47  
10.50    10.42    0.09448  -40.04          not run           -3.71   10.61   -41.55    -1.52     -14.07  
11.50    10.54    0.07968  -40.74          not run           -1.86   10.26   -41.98    -1.24     -15.27  
12.50    10.64    0.0681   -41.16          not run           -0.27   9.99    -42.17    -1.01     -15.79  
13.50    10.73    0.05887  -41.34          not run           1.11    9.77    -42.17    -0.83     -15.63  
14.50 *  10.8     0.05139  -41.34          not run           2.32    9.59    -42.02    -0.67     -15.01  
15.50    10.87    0.04526  -41.23          not run           3.39    9.44    -41.78    -0.55     -14.20  
16.50    10.93    0.04016  -41.04          not run           4.35    9.31    -41.48    -0.44     -13.38  
17.50    10.98    0.03587  -40.82          not run           5.21    9.20    -41.17    -0.35     -12.60  
18.50    11.03    0.03224  -40.58          not run           5.98    9.11    -40.85    -0.28     -11.90  
19.50    11.08    0.02913  -40.33          not run           6.67    9.03    -40.55    -0.21     -11.28  
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Stage 2 on the extracted core
-----------------------------

Command: ``python tools/turn_ratio.py --stage 2 --extracted``, at commit c91e3c5. Lg + Ls + 2M is held at
4.001 nH. The minimum is −42.61 dB at the design n = 3.6, 0.01 dB under its neighbours.

======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n       Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
1.10    1.291    1.067    -40.62          not run           -7.20   12.61   -40.19    0.43      -1.33   
1.60    1.766    0.6898   -41.57          not run           -5.41   12.08   -40.94    0.64      -1.34   
2.10    2.113    0.4791   -42.17          not run           -3.68   11.89   -41.41    0.76      -1.34   
2.60    2.372    0.3509   -42.48          not run           -2.21   11.85   -41.64    0.84      -1.34   
3.10    2.572    0.2676   -42.60          not run           -0.99   11.86   -41.70    0.90      -1.33   
3.60 *  2.729    0.2106   -42.61          not run           0.02    11.91   -41.66    0.95      -1.33   
4.10    2.856    0.1699   -42.55          not run           0.86    11.96   -41.57    0.98      -1.33   
4.60    2.96     0.1399   -42.46          not run           1.58    12.01   -41.45    1.01      -1.32   
5.10    3.047    0.1171   -42.36          not run           2.19    12.06   -41.33    1.04      -1.32   
5.60    3.121    0.09952  -42.26          not run           2.72    12.10   -41.20    1.06      -1.32   
6.10    3.184    0.08557  -42.15          not run           3.17    12.14   -41.08    1.07      -1.32   
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Depth of the null on the schematic
----------------------------------

On the schematic, with the same windings and the same gate resistances and lines, the stage-1
minimum lies at the design n = 14.5 (−43.20 dB), and the MIM makes it 6.84 dB deeper than the same
stage without Cds. The stage-2 minimum lies at n = 2.6 (−43.34 dB, 0.17 dB under the design n), and
at n = 3.6 the MIM makes the ratio 2.36 dB deeper than without it. The extraction moves both minima
(the null-shift note), which is why the windings are chosen on the extracted core. The gate
resistances and lines moved the extracted minima from n = 16.5 and 4.1 to 14.5 and 3.6, with the
gate loop of stage 1 shortened from 12.6 to 11.9 nH.

Command: ``python tools/turn_ratio.py --stage 1``.

=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n        Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
9.50     10.27    0.1138   -40.78          -35.95            -8.16   8.09    -44.13    -3.35     -6.96   
10.50    10.42    0.09448  -41.81          -36.08            -6.07   8.22    -44.65    -2.85     -7.51   
11.50    10.54    0.07968  -42.53          -36.17            -4.32   8.35    -44.95    -2.41     -7.99   
12.50    10.64    0.0681   -42.98          -36.25            -2.84   8.48    -45.01    -2.03     -8.38   
13.50    10.73    0.05887  -43.18          -36.31            -1.57   8.60    -44.88    -1.70     -8.69   
14.50 *  10.8     0.05139  -43.20          -36.36            -0.46   8.71    -44.60    -1.40     -8.91   
15.50    10.87    0.04526  -43.10          -36.40            0.50    8.81    -44.23    -1.14     -9.06   
16.50    10.93    0.04016  -42.92          -36.43            1.36    8.91    -43.82    -0.90     -9.12   
17.50    10.98    0.03587  -42.70          -36.45            2.12    9.00    -43.39    -0.69     -9.13   
18.50    11.03    0.03224  -42.46          -36.48            2.80    9.08    -42.95    -0.49     -9.09   
19.50    11.08    0.02913  -42.22          -36.49            3.41    9.16    -42.54    -0.31     -9.01   
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Command: ``python tools/turn_ratio.py --stage 2``.

======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n       Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
1.10    1.291    1.067    -42.51          -40.47            -5.60   15.38   -42.65    -0.14     -0.38   
1.60    1.766    0.6898   -43.08          -40.61            -3.59   15.11   -43.03    0.05      -0.37   
2.10    2.113    0.4791   -43.31          -40.70            -1.79   15.11   -43.14    0.16      -0.37   
2.60    2.372    0.3509   -43.34          -40.75            -0.32   15.19   -43.10    0.24      -0.36   
3.10    2.572    0.2676   -43.27          -40.78            0.89    15.31   -42.98    0.30      -0.35   
3.60 *  2.729    0.2106   -43.17          -40.81            1.87    15.42   -42.83    0.34      -0.35   
4.10    2.856    0.1699   -43.05          -40.82            2.69    15.52   -42.67    0.37      -0.34   
4.60    2.96     0.1399   -42.92          -40.84            3.38    15.62   -42.52    0.40      -0.34   
5.10    3.047    0.1171   -42.81          -40.85            3.97    15.70   -42.38    0.42      -0.34   
5.60    3.121    0.09952  -42.70          -40.85            4.47    15.78   -42.26    0.44      -0.33   
6.10    3.184    0.08557  -42.60          -40.86            4.91    15.85   -42.14    0.46      -0.33   
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Null check
----------

The ``null`` testbench reads |Y12/Y21| of each stage at the design windings and one grid step either
side (same invariant and steps as the sweep), on the extracted core. It prints ``null1_db`` and
``null1_margin_db``, and the same for stage 2. Its grid is stated in the testbench, and ``lna.null``
fails when that grid is not centred on the windings of the ``lna`` subcircuit.

Final design with the low-gain switch
-------------------------------------

``make turn-ratio`` was run again on the final design (commit 8010a1b plus the tool's own cell list,
which gained lna_gainstep; the input shunt switches and the stage-2 gate follower were resized after it), with the low-gain switch drawn and off, the steeper bias slope, the 4.5 µm
stage-1 shunt segments and tank 1 at 5.7 nH. On the extracted core both nulls stay at their design
ratios, so the windings were not changed:

========  ===================  ===================  =========================
Stage     minimum (extracted)  design n             margin to the neighbours
========  ===================  ===================  =========================
1         −41.01 dB at 14.5    14.5                 +0.04 dB
2         −42.61 dB at 3.6     3.6                  +0.01 dB
========  ===================  ===================  =========================

On the schematic, which has no extracted wiring, stage 1's minimum is −43.18 dB at 14.5 (+0.02 dB)
and stage 2's lies between 2.6 and 3.1 (3.6 is 0.11 dB above its lower neighbour); the schematic's
stage-2 null has sat half a step below the extracted one since the core was redrawn.
