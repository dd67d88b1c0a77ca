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
tank rail and the bias in place.

Stage 1 on the extracted core
-----------------------------

Command: ``python tools/turn_ratio.py --stage 1 --extracted``. Lg + Ls + 2M is held at 12.596 nH.
The minimum is −44.45 dB at the design n = 16.5, 0.06 dB under its neighbours.

=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n        Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
11.50    11.15    0.08434  -41.94          not run           -6.89   11.06   -39.74    2.20      -10.82  
12.50    11.26    0.07208  -42.91          not run           -4.79   10.74   -40.43    2.48      -12.01  
13.50    11.36    0.06231  -43.63          not run           -2.95   10.48   -40.93    2.71      -12.97  
14.50    11.44    0.0544   -44.12          not run           -1.32   10.28   -41.23    2.89      -13.58  
15.50    11.51    0.0479   -44.38          not run           0.11    10.11   -41.34    3.03      -13.81  
16.50 *  11.57    0.0425   -44.45          not run           1.40    9.97    -41.30    3.15      -13.68  
17.50    11.63    0.03797  -44.39          not run           2.55    9.85    -41.14    3.25      -13.32  
18.50    11.68    0.03412  -44.24          not run           3.60    9.75    -40.91    3.33      -12.82  
19.50    11.72    0.03083  -44.03          not run           4.54    9.67    -40.64    3.39      -12.28  
20.50    11.76    0.028    -43.79          not run           5.40    9.59    -40.35    3.44      -11.74  
21.50    11.8     0.02553  -43.54          not run           6.19    9.53    -40.06    3.49      -11.23  
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Stage 2 on the extracted core
-----------------------------

Command: ``python tools/turn_ratio.py --stage 2 --extracted``. Lg + Ls + 2M is held at 4.001 nH. The
minimum is −42.80 dB at the design n = 4.1, 0.01 dB under its neighbours. The null is shallow because
a resistor of about 170 Ω in series with Cds damps the feedback path through the source winding,
which otherwise drops the stage's K to 0.26 near 7 GHz.

======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n       Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
1.60    1.766    0.6898   -40.76          not run           -2.63   7.51    -42.40    -1.65     -1.14   
2.10    2.113    0.4791   -41.63          not run           -1.60   7.04    -43.17    -1.54     -1.12   
2.60    2.372    0.3509   -42.22          not run           -0.70   6.71    -43.69    -1.47     -1.10   
3.10    2.572    0.2676   -42.56          not run           0.07    6.48    -43.99    -1.42     -1.09   
3.60    2.729    0.2106   -42.74          not run           0.71    6.31    -44.13    -1.39     -1.07   
4.10 *  2.856    0.1699   -42.80          not run           1.25    6.17    -44.16    -1.36     -1.06   
4.60    2.96     0.1399   -42.79          not run           1.70    6.07    -44.13    -1.33     -1.05   
5.10    3.047    0.1171   -42.74          not run           2.10    5.98    -44.05    -1.31     -1.04   
5.60    3.121    0.09952  -42.67          not run           2.44    5.90    -43.96    -1.29     -1.03   
6.10    3.184    0.08558  -42.58          not run           2.74    5.84    -43.86    -1.28     -1.02   
6.60    3.239    0.07436  -42.48          not run           3.00    5.79    -43.75    -1.27     -1.01   
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Depth of the null on the schematic
----------------------------------

On the schematic, with the same windings, the stage-1 minimum lies at n = 15.5 (−45.14 dB, 0.01 dB
under the design n) and the MIM makes it 7.48 dB deeper than the same stage without Cds (−37.64 dB at
n = 16.5). The stage-2 minimum lies at n = 2.6 (−43.36 dB), and at n = 4.1 the MIM makes the ratio
2.19 dB deeper than without it. The extraction moves both minima (the null-shift note), which is why
the windings are chosen on the extracted core.

Command: ``python tools/turn_ratio.py --stage 1``.

=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n        Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
11.50    11.15    0.08434  -43.13          -37.31            -8.31   7.42    -43.84    -0.72     -7.65   
12.50    11.26    0.07208  -44.00          -37.41            -6.45   7.76    -44.25    -0.25     -8.20   
13.50    11.36    0.06231  -44.61          -37.49            -4.86   8.06    -44.45    0.16      -8.68   
14.50    11.44    0.0544   -44.98          -37.55            -3.48   8.33    -44.45    0.53      -9.05   
15.50    11.51    0.0479   -45.14          -37.60            -2.27   8.58    -44.28    0.85      -9.31   
16.50 *  11.57    0.0425   -45.13          -37.64            -1.20   8.80    -43.98    1.15      -9.47   
17.50    11.63    0.03797  -45.01          -37.68            -0.25   9.01    -43.59    1.42      -9.52   
18.50    11.68    0.03412  -44.82          -37.71            0.60    9.20    -43.16    1.66      -9.48   
19.50    11.72    0.03083  -44.59          -37.73            1.37    9.37    -42.70    1.88      -9.37   
20.50    11.76    0.028    -44.34          -37.75            2.06    9.53    -42.25    2.08      -9.19   
21.50    11.8     0.02553  -44.08          -37.77            2.69    9.67    -41.81    2.27      -8.98   
=======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Command: ``python tools/turn_ratio.py --stage 2``.

======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
n       Lg (nH)  Ls (nH)  |Y12/Y21| (dB)  without Cds (dB)  Re Z12  Im Z12  S12 (dB)  S21 (dB)  S11 (dB)
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========
1.60    1.766    0.6898   -43.08          -40.67            0.61    10.87   -45.97    -2.88     0.09    
2.10    2.113    0.4791   -43.32          -40.75            1.84    10.46   -46.12    -2.80     0.11    
2.60    2.372    0.3509   -43.36          -40.81            2.86    10.19   -46.10    -2.74     0.12    
3.10    2.572    0.2676   -43.30          -40.84            3.69    10.00   -46.00    -2.70     0.13    
3.60    2.729    0.2106   -43.20          -40.87            4.37    9.86    -45.86    -2.66     0.14    
4.10 *  2.856    0.1699   -43.08          -40.89            4.94    9.75    -45.72    -2.64     0.15    
4.60    2.96     0.1399   -42.96          -40.90            5.42    9.66    -45.58    -2.62     0.16    
5.10    3.047    0.1171   -42.85          -40.91            5.83    9.59    -45.45    -2.60     0.16    
5.60    3.121    0.09952  -42.74          -40.92            6.17    9.53    -45.33    -2.59     0.17    
6.10    3.184    0.08558  -42.64          -40.93            6.48    9.47    -45.22    -2.58     0.17    
6.60    3.239    0.07436  -42.55          -40.93            6.74    9.43    -45.12    -2.57     0.18    
======  =======  =======  ==============  ================  ======  ======  ========  ========  ========

Null check
----------

The ``null`` testbench reads |Y12/Y21| of each stage at the design windings and one grid step either
side (same invariant and steps as the sweep), on the extracted core. It prints ``null1_db`` and
``null1_margin_db``, and the same for stage 2. Its grid is stated in the testbench, and ``lna.null``
fails when that grid is not centred on the windings of the ``lna`` subcircuit.
