Coil window
===========

The transformers and tank coils sit outside the core. ``spice/lna.spice`` gives each a Q at
2.45 GHz and an inductance scale, for all coils at once (``coil_q``, ``coil_scale``) and for each
coil alone (``tank1_*``, ``tank2_*``, ``transformer1_*``, ``transformer2_*``); the two windings of a
transformer move together and keep k = 0.7, and every winding keeps its self-resonance at 15 GHz. A
winding's series resistor takes a Q of 2q at 2.45 GHz and its parallel resistor the rest, so both
losses move with q.

``make coils`` runs ``tools/coils.py`` at ss_hot and ff_cold, the two corners at the ends of the gain
window, on the extracted core with its gate resistances, RF lines and ground bonds. At each point it
runs the sparam, stages, noise and stability benches, which cover both modes (the step, S11 and S22,
K and mu of the low-gain mode), and judges every small-signal row of the specification and every
low-gain row at that corner by its bounds in ``signoff/lna.limits.toml`` and ``signoff/lna.toml``. The
project's gain-held rows are printed in their own column and do not bound the window, since they are
missed at both corners with the nominal coils. The steps:

1. All coils together to Q = 8 and 12 and to −5 and +5 % of inductance, then each coil alone to the
   same four values.
2. On each side that breaks, four steps of bisection between the last value that held and the
   nearest that broke, for the coils that broke there.
3. The window's four corners, all coils together with Q and inductance both at an edge, drawn in
   toward nominal by a common factor (four bisection steps) until every corner holds at both corners.
4. The coils moving apart: for each row and bound, the tool sums each coil's move alone, scaled
   linearly to the window's edge on the side that moves the row toward its bound, and draws the
   window in until that estimate holds; then it simulates each of those worst combinations and draws
   the window in again (four steps) until every one holds.

Before the search, the tool runs ``signoff sim signoff/lna.toml sparam`` at both corners and stops
unless its own nominal figures equal the sign-off's to six digits.

The run
-------

``make coils`` (``JOBS=7``) at commit dd1f22d on 2026-12-23, 05:51 to 06:22 UTC, 31 minutes on this
8-core machine, seven ngspice runs at a time. The extracted cells were lna_body, lna_rf1 and lna_rf2
from Magic, as ``signoff sim`` prepared them at tt. The nominal points equalled ``signoff sim sparam``
at both corners. The IIP3 rows (model and transistors), the transients (start-up, mode change,
supply) and the mismatch samples were not run with the coils moved.

Window
------

- Each quantity alone, the other nominal: Q at 2.45 GHz from 9.625 to 10.5, inductance from -4.063 % to +3.75 % of nominal.
- Window at ss_hot and ff_cold, all coils together anywhere inside it (drawn in by 0.5625): Q at 2.45 GHz from 9.789 to 10.28, inductance from -2.285 % to +2.109 % of nominal.
- Coils moving apart inside the window at ss_hot, estimated from each coil alone: s21_low 9.877 dB.
- Coils moving apart inside the window at ff_cold, estimated from each coil alone: s21_high 14.086 dB.
- Estimated window for coils moving apart (drawn in by 0.359375): Q at 2.45 GHz from 9.865 to 10.18, inductance from -1.46 % to +1.348 % of nominal.
- Window for coils moving apart, the estimate's worst combination for each row and bound simulated at both corners (drawn in by 0.359375): Q at 2.45 GHz from 9.865 to 10.18, inductance from -1.46 % to +1.348 % of nominal.

Every row of the specification and every low-gain row holds at both corners with every coil
anywhere in Q 9.87 to 10.18 at 2.45 GHz and −1.46 to +1.35 % of its inductance, each coil on its
own. The simulated combinations are, for each row and bound, the one that the sum of the single
moves takes as worst, not every combination. With all coils moving together, as coils of one
process and lot do, the window is Q 9.79 to 10.28 and −2.29 to +2.11 %, each of its four corners
simulated at both corners. The datasheet states the first window as the integration limit.

The gain rows bound the window at both ends: s21_low at ss_hot (Q low, inductance high) and
s21_high at ff_cold (Q high, or tank 1's inductance high). The only other row that a move breaks is
s11 at ff_cold, with every coil's inductance 4.4 % low or more, or 4.1 % low with Q 10.5. No move
breaks a low-gain row. Why the window is this narrow is in the note Narrow coil window.

Tables
------

The tables below are the tool's output (``build/coils/report.rst``, written by ``tools/coils.py``
from ``build/coils/record.json``), with the corner headings made into section titles. S21 and the
step are the least and greatest over 2.4 to 2.5 GHz; "Rows broken" names each row of the
specification or low-gain row outside its bound, with its figure; "Project rows missed" names the
gain-held rows, which do not bound the window. ``python tools/coils.py --report
build/coils/record.json`` prints them again from the record.

ss_hot, the moves
~~~~~~~~~~~~~~~~~

===========================  ==============  ========  =======  ==============  =======  ================  =======================
Move                         S21 (dB)        S11 (dB)  NF (dB)  Step (dB)       Stage K  Rows broken       Project rows missed
===========================  ==============  ========  =======  ==============  =======  ================  =======================
nominal                      10.22 to 10.55  -11.75    4.02     16.18 to 16.55  1.737    none              gain_held_low 10.222 dB
all coils, Q 8               9.03 to 9.33    -14.04    4.51     15.75 to 16.10  2.067    s21_low 9.027 dB  gain_held_low 9.027 dB
all coils, Q 12              11.06 to 11.40  -10.33    3.68     16.48 to 16.86  1.527    none              none
tank 1, Q 8                  9.63 to 9.96    -12.14    4.13     15.70 to 16.06  1.949    s21_low 9.632 dB  gain_held_low 9.632 dB
tank 1, Q 12                 10.64 to 10.97  -11.46    3.95     16.52 to 16.89  1.594    none              none
tank 2, Q 8                  10.00 to 10.31  -11.75    4.03     16.18 to 16.55  1.737    none              gain_held_low 10.002 dB
tank 2, Q 12                 10.37 to 10.71  -11.75    4.01     16.18 to 16.55  1.737    none              gain_held_low 10.371 dB
stage-1 transformer, Q 8     9.85 to 10.17   -13.59    4.39     16.23 to 16.59  1.844    s21_low 9.848 dB  gain_held_low 9.848 dB
stage-1 transformer, Q 12    10.48 to 10.81  -10.60    3.76     16.14 to 16.51  1.665    none              gain_held_low 10.483 dB
stage-2 transformer, Q 8     10.21 to 10.54  -11.75    4.02     16.18 to 16.54  1.737    none              gain_held_low 10.210 dB
stage-2 transformer, Q 12    10.23 to 10.56  -11.75    4.02     16.18 to 16.55  1.737    none              gain_held_low 10.229 dB
all coils, L -5 %            10.16 to 10.29  -11.37    3.92     15.70 to 16.28  1.725    none              gain_held_low 10.159 dB
all coils, L +5 %            9.95 to 10.66   -9.94     4.19     16.51 to 16.66  1.753    s21_low 9.946 dB  gain_held_low 9.946 dB
tank 1, L -5 %               10.09 to 10.19  -12.31    4.05     15.72 to 16.36  1.816    none              gain_held_low 10.086 dB
tank 1, L +5 %               10.18 to 10.78  -11.40    4.02     16.45 to 16.56  1.668    none              gain_held_low 10.181 dB
tank 2, L -5 %               10.16 to 10.46  -11.75    4.02     16.18 to 16.55  1.737    none              gain_held_low 10.162 dB
tank 2, L +5 %               10.25 to 10.61  -11.75    4.02     16.18 to 16.54  1.737    none              gain_held_low 10.254 dB
stage-1 transformer, L -5 %  10.45 to 10.69  -11.55    3.89     16.15 to 16.45  1.650    none              gain_held_low 10.454 dB
stage-1 transformer, L +5 %  9.93 to 10.35   -10.40    4.19     16.23 to 16.66  1.826    s21_low 9.932 dB  gain_held_low 9.932 dB
stage-2 transformer, L -5 %  10.20 to 10.53  -11.74    4.02     16.18 to 16.55  1.737    none              gain_held_low 10.204 dB
stage-2 transformer, L +5 %  10.24 to 10.56  -11.75    4.02     16.17 to 16.54  1.737    none              gain_held_low 10.239 dB
===========================  ==============  ========  =======  ==============  =======  ================  =======================

ss_hot, the search for the edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===================================  ==============  ========  =======  ==============  =======  ================  =======================
Move                                 S21 (dB)        S11 (dB)  NF (dB)  Step (dB)       Stage K  Rows broken       Project rows missed
===================================  ==============  ========  =======  ==============  =======  ================  =======================
all coils, Q 9                       9.68 to 10.00   -12.74    4.24     15.98 to 16.34  1.882    s21_low 9.682 dB  gain_held_low 9.682 dB
all coils, Q 9.5                     9.96 to 10.29   -12.21    4.13     16.08 to 16.45  1.805    s21_low 9.964 dB  gain_held_low 9.964 dB
all coils, Q 9.625                   10.03 to 10.35  -12.09    4.10     16.11 to 16.47  1.788    none              gain_held_low 10.031 dB
all coils, Q 9.75                    10.10 to 10.42  -11.97    4.07     16.13 to 16.50  1.770    none              gain_held_low 10.096 dB
all coils, Q 10.5                    10.46 to 10.79  -11.33    3.93     16.26 to 16.63  1.677    none              gain_held_low 10.457 dB
all coils, Q 10.625                  10.51 to 10.84  -11.24    3.90     16.28 to 16.65  1.662    none              none
all coils, Q 10.75                   10.57 to 10.90  -11.14    3.88     16.30 to 16.68  1.649    none              none
all coils, Q 11                      10.67 to 11.01  -10.96    3.84     16.34 to 16.72  1.622    none              none
tank 1, Q 9                          9.95 to 10.28   -11.93    4.07     15.96 to 16.33  1.832    s21_low 9.954 dB  gain_held_low 9.954 dB
tank 1, Q 9.5                        10.09 to 10.42  -11.83    4.04     16.07 to 16.44  1.782    none              gain_held_low 10.094 dB
tank 1, Q 11                         10.45 to 10.77  -11.59    3.98     16.36 to 16.73  1.659    none              gain_held_low 10.447 dB
stage-1 transformer, Q 9             10.05 to 10.38  -12.55    4.19     16.20 to 16.57  1.785    none              gain_held_low 10.053 dB
stage-1 transformer, Q 11            10.36 to 10.69  -11.11    3.88     16.16 to 16.53  1.698    none              gain_held_low 10.363 dB
all coils, L -4.375 %                10.22 to 10.32  -11.66    3.93     15.77 to 16.32  1.726    none              gain_held_low 10.224 dB
all coils, L -4.0625 %               10.25 to 10.34  -11.80    3.93     15.80 to 16.34  1.727    none              gain_held_low 10.255 dB
all coils, L -3.75 %                 10.27 to 10.36  -11.94    3.94     15.83 to 16.36  1.728    none              gain_held_low 10.269 dB
all coils, L -2.5 %                  10.27 to 10.42  -12.42    3.96     15.96 to 16.43  1.731    none              gain_held_low 10.270 dB
all coils, L +2.5 %                  10.11 to 10.64  -10.87    4.10     16.36 to 16.62  1.745    none              gain_held_low 10.111 dB
all coils, L +3.75 %                 10.03 to 10.66  -10.40    4.14     16.44 to 16.65  1.749    none              gain_held_low 10.035 dB
all coils, L +4.0625 %               10.01 to 10.66  -10.29    4.15     16.46 to 16.65  1.750    none              gain_held_low 10.014 dB
all coils, L +4.375 %                9.99 to 10.66   -10.17    4.16     16.47 to 16.66  1.751    s21_low 9.992 dB  gain_held_low 9.992 dB
tank 1, L +2.5 %                     10.22 to 10.68  -11.55    4.02     16.34 to 16.57  1.702    none              gain_held_low 10.220 dB
tank 1, L +3.75 %                    10.21 to 10.74  -11.47    4.02     16.40 to 16.56  1.685    none              gain_held_low 10.205 dB
tank 1, L +4.375 %                   10.19 to 10.76  -11.43    4.02     16.43 to 16.56  1.676    none              gain_held_low 10.194 dB
stage-1 transformer, L +2.5 %        10.08 to 10.46  -11.10    4.10     16.20 to 16.60  1.782    none              gain_held_low 10.083 dB
stage-1 transformer, L +3.75 %       10.01 to 10.41  -10.76    4.15     16.22 to 16.63  1.804    none              gain_held_low 10.009 dB
stage-1 transformer, L +4.0625 %     9.99 to 10.39   -10.67    4.16     16.22 to 16.63  1.810    s21_low 9.990 dB  gain_held_low 9.990 dB
stage-1 transformer, L +4.375 %      9.97 to 10.38   -10.58    4.17     16.22 to 16.64  1.815    s21_low 9.971 dB  gain_held_low 9.971 dB
all coils, Q 9.625 and L -4.0625 %   10.06 to 10.15  -12.12    4.01     15.73 to 16.27  1.777    none              gain_held_low 10.063 dB
all coils, Q 9.625 and L +3.75 %     9.85 to 10.46   -10.67    4.22     16.37 to 16.58  1.800    s21_low 9.850 dB  gain_held_low 9.850 dB
all coils, Q 9.7188 and L -3.0469 %  10.13 to 10.25  -12.50    4.01     15.85 to 16.35  1.766    none              gain_held_low 10.128 dB
all coils, Q 9.7188 and L +2.8125 %  9.95 to 10.50   -10.96    4.17     16.33 to 16.58  1.783    s21_low 9.954 dB  gain_held_low 9.954 dB
all coils, Q 9.7656 and L -2.5391 %  10.15 to 10.30  -12.67    4.01     15.91 to 16.39  1.761    none              gain_held_low 10.151 dB
all coils, Q 9.7656 and L +2.3438 %  10.00 to 10.51  -11.11    4.14     16.31 to 16.57  1.776    none              gain_held_low 10.004 dB
all coils, Q 9.7891 and L -2.2852 %  10.16 to 10.33  -12.59    4.01     15.94 to 16.41  1.759    none              gain_held_low 10.162 dB
all coils, Q 9.7891 and L +2.1094 %  10.03 to 10.52  -11.18    4.13     16.30 to 16.57  1.772    none              gain_held_low 10.028 dB
all coils, Q 9.8125 and L -2.0312 %  10.17 to 10.35  -12.51    4.01     15.97 to 16.42  1.756    none              gain_held_low 10.171 dB
all coils, Q 9.8125 and L +1.875 %   10.05 to 10.53  -11.25    4.12     16.28 to 16.57  1.768    none              gain_held_low 10.052 dB
all coils, Q 10.25 and L -2.0312 %   10.39 to 10.57  -12.09    3.92     16.04 to 16.50  1.701    none              gain_held_low 10.388 dB
all coils, Q 10.25 and L +1.875 %    10.26 to 10.74  -10.91    4.03     16.36 to 16.65  1.712    none              gain_held_low 10.263 dB
all coils, Q 10.281 and L -2.2852 %  10.41 to 10.57  -12.11    3.91     16.02 to 16.50  1.696    none              gain_held_low 10.405 dB
all coils, Q 10.281 and L +2.1094 %  10.26 to 10.77  -10.80    4.03     16.38 to 16.66  1.709    none              gain_held_low 10.265 dB
all coils, Q 10.312 and L -2.5391 %  10.42 to 10.57  -12.13    3.90     16.01 to 16.49  1.692    none              gain_held_low 10.422 dB
all coils, Q 10.312 and L +2.3438 %  10.27 to 10.79  -10.70    4.03     16.41 to 16.67  1.706    none              gain_held_low 10.267 dB
all coils, Q 10.375 and L -3.0469 %  10.45 to 10.58  -11.92    3.88     15.97 to 16.47  1.683    none              gain_held_low 10.453 dB
all coils, Q 10.375 and L +2.8125 %  10.27 to 10.83  -10.49    4.04     16.45 to 16.69  1.700    none              gain_held_low 10.268 dB
all coils, Q 10.5 and L -4.0625 %    10.49 to 10.58  -11.41    3.84     15.88 to 16.43  1.666    none              gain_held_low 10.491 dB
all coils, Q 10.5 and L +3.75 %      10.26 to 10.90  -10.08    4.05     16.53 to 16.73  1.688    none              gain_held_low 10.263 dB
===================================  ==============  ========  =======  ==============  =======  ================  =======================

ss_hot, the coils moving apart, each coil at the edge that moves the named rows toward their bounds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

====================================================================================  ==============  ========  =======  ==============  =======  ===========  =======================
Move                                                                                  S21 (dB)        S11 (dB)  NF (dB)  Step (dB)       Stage K  Rows broken  Project rows missed
====================================================================================  ==============  ========  =======  ==============  =======  ===========  =======================
window x 0.359375, toward cm_stability_k                                              10.37 to 10.74  -11.81    3.94     16.29 to 16.57  1.670    none         gain_held_low 10.371 dB
window x 0.359375, toward low_gain_cm_k                                               10.23 to 10.65  -11.14    4.03     16.31 to 16.62  1.719    none         gain_held_low 10.230 dB
window x 0.359375, toward low_gain_k                                                  10.33 to 10.56  -12.25    3.99     16.09 to 16.52  1.724    none         gain_held_low 10.332 dB
window x 0.359375, toward low_gain_s11                                                10.34 to 10.57  -12.01    3.95     16.08 to 16.52  1.711    none         gain_held_low 10.343 dB
window x 0.359375, toward low_gain_s12_stage1                                         10.35 to 10.58  -12.01    3.95     16.08 to 16.52  1.711    none         gain_held_low 10.351 dB
window x 0.359375, toward low_gain_s12_stage2                                         10.23 to 10.51  -11.42    4.03     16.10 to 16.57  1.760    none         gain_held_low 10.230 dB
window x 0.359375, toward low_gain_s22                                                10.17 to 10.56  -11.66    4.03     16.24 to 16.54  1.729    none         gain_held_low 10.171 dB
window x 0.359375, toward low_gain_step_max                                           10.17 to 10.59  -11.35    4.08     16.32 to 16.63  1.732    none         gain_held_low 10.173 dB
window x 0.359375, toward low_gain_step_min                                           10.27 to 10.50  -12.07    3.96     16.02 to 16.45  1.737    none         gain_held_low 10.274 dB
window x 0.359375, toward s11                                                         10.22 to 10.64  -11.14    4.03     16.31 to 16.63  1.719    none         gain_held_low 10.221 dB
window x 0.359375, toward s12, s12_stage2                                             10.25 to 10.61  -11.27    4.03     16.22 to 16.61  1.738    none         gain_held_low 10.250 dB
window x 0.359375, toward s12_stage1                                                  10.22 to 10.58  -11.27    4.03     16.22 to 16.61  1.738    none         gain_held_low 10.222 dB
window x 0.359375, toward s21_high                                                    10.40 to 10.78  -11.81    3.94     16.29 to 16.56  1.670    none         gain_held_low 10.402 dB
window x 0.359375, toward s21_low, nf                                                 10.04 to 10.31  -11.68    4.10     16.05 to 16.52  1.802    none         gain_held_low 10.042 dB
window x 0.359375, toward stability_k                                                 10.23 to 10.51  -11.42    4.03     16.10 to 16.57  1.760    none         gain_held_low 10.232 dB
window x 0.359375, toward stability_mu, low_gain_mu, low_gain_cm_mu                   10.24 to 10.56  -11.75    4.02     16.18 to 16.55  1.737    none         gain_held_low 10.237 dB
window x 0.359375, toward stage_cm_stability_k                                        10.34 to 10.70  -11.81    3.94     16.29 to 16.57  1.670    none         gain_held_low 10.338 dB
window x 0.359375, toward stage_stability_k                                           10.37 to 10.74  -11.81    3.94     16.29 to 16.56  1.670    none         gain_held_low 10.370 dB
window x 0.359375, toward stage_stability_mu, cm_stability_mu, stage_cm_stability_mu  10.22 to 10.54  -11.75    4.02     16.18 to 16.55  1.737    none         gain_held_low 10.223 dB
====================================================================================  ==============  ========  =======  ==============  =======  ===========  =======================

- window x 0.359375, toward cm_stability_k: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L -1.46 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 9.8652
- window x 0.359375, toward low_gain_cm_k: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L -1.46 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward low_gain_k: tank 1 Q 10.18 L -1.46 %; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 9.8652 L -1.46 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward low_gain_s11: tank 1 Q 10.18 L -1.46 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer L -1.46 %
- window x 0.359375, toward low_gain_s12_stage1: tank 1 Q 10.18 L -1.46 %; tank 2 Q 9.8652 L +1.348 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 9.8652 L +1.348 %
- window x 0.359375, toward low_gain_s12_stage2: tank 1 Q 10.18 L -1.46 %; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 9.8652 L +1.348 %
- window x 0.359375, toward low_gain_s22: tank 1 Q 9.8652 L +1.348 %; tank 2 Q 9.8652 L -1.46 %; stage-2 transformer Q 9.8652 L +1.348 %
- window x 0.359375, toward low_gain_step_max: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L -1.46 %; stage-1 transformer Q 9.8652 L +1.348 %; stage-2 transformer Q 10.18 L -1.46 %
- window x 0.359375, toward low_gain_step_min: tank 1 Q 9.8652 L -1.46 %; tank 2 Q 9.8652 L +1.348 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 9.8652 L +1.348 %
- window x 0.359375, toward s11: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L -1.46 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 10.18 L -1.46 %
- window x 0.359375, toward s12, s12_stage2: tank 1 Q 10.18; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 9.8652 L +1.348 %
- window x 0.359375, toward s12_stage1: tank 1 Q 10.18; tank 2 Q 9.8652 L +1.348 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 9.8652 L +1.348 %
- window x 0.359375, toward s21_high: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward s21_low, nf: tank 1 Q 9.8652 L -1.46 %; tank 2 Q 9.8652 L -1.46 %; stage-1 transformer Q 9.8652 L +1.348 %; stage-2 transformer Q 9.8652 L -1.46 %
- window x 0.359375, toward stability_k: tank 1 Q 10.18 L -1.46 %; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward stability_mu, low_gain_mu, low_gain_cm_mu: tank 2 Q 10.18
- window x 0.359375, toward stage_cm_stability_k: tank 1 Q 10.18 L +1.348 %; tank 2 Q 9.8652 L -1.46 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 9.8652 L -1.46 %
- window x 0.359375, toward stage_stability_k: tank 1 Q 10.18 L +1.348 %; stage-1 transformer Q 10.18 L -1.46 %
- window x 0.359375, toward stage_stability_mu, cm_stability_mu, stage_cm_stability_mu: tank 2 Q 10.18 L -1.46 %

ff_cold, the moves
~~~~~~~~~~~~~~~~~~

===========================  ==============  ========  =======  ==============  =======  ==================  ========================
Move                         S21 (dB)        S11 (dB)  NF (dB)  Step (dB)       Stage K  Rows broken         Project rows missed
===========================  ==============  ========  =======  ==============  =======  ==================  ========================
nominal                      13.54 to 13.76  -10.31    2.27     18.56 to 19.12  1.320    none                gain_held_high 13.764 dB
all coils, Q 8               12.41 to 12.62  -11.38    2.60     18.23 to 18.78  1.543    none                none
all coils, Q 12              14.32 to 14.56  -9.43     2.04     18.80 to 19.36  1.176    s21_high 14.565 dB  gain_held_high 14.565 dB
tank 1, Q 8                  13.07 to 13.27  -10.67    2.31     18.18 to 18.70  1.475    none                none
tank 1, Q 12                 13.86 to 14.11  -10.04    2.23     18.83 to 19.41  1.214    s21_high 14.108 dB  gain_held_high 14.108 dB
tank 2, Q 8                  13.26 to 13.50  -10.31    2.27     18.56 to 19.12  1.320    none                gain_held_high 13.502 dB
tank 2, Q 12                 13.73 to 13.94  -10.31    2.26     18.57 to 19.12  1.320    none                gain_held_high 13.944 dB
stage-1 transformer, Q 8     13.16 to 13.38  -11.06    2.54     18.62 to 19.19  1.381    none                none
stage-1 transformer, Q 12    13.80 to 14.03  -9.70     2.08     18.53 to 19.06  1.279    s21_high 14.031 dB  gain_held_high 14.031 dB
stage-2 transformer, Q 8     13.52 to 13.75  -10.31    2.27     18.56 to 19.12  1.320    none                gain_held_high 13.751 dB
stage-2 transformer, Q 12    13.55 to 13.77  -10.31    2.26     18.56 to 19.12  1.320    none                gain_held_high 13.773 dB
all coils, L -5 %            12.88 to 13.46  -7.71     2.31     18.03 to 18.73  1.302    s11 -7.711 dB       none
all coils, L +5 %            13.81 to 13.96  -13.86    2.30     18.98 to 19.39  1.340    none                gain_held_high 13.960 dB
tank 1, L -5 %               13.02 to 13.41  -9.82     2.31     17.95 to 18.68  1.363    none                none
tank 1, L +5 %               13.93 to 14.03  -10.94    2.25     19.05 to 19.41  1.282    s21_high 14.028 dB  gain_held_high 14.028 dB
tank 2, L -5 %               13.39 to 13.67  -10.30    2.27     18.57 to 19.12  1.320    none                gain_held_high 13.669 dB
tank 2, L +5 %               13.64 to 13.82  -10.31    2.26     18.56 to 19.11  1.320    none                gain_held_high 13.823 dB
stage-1 transformer, L -5 %  13.56 to 13.92  -8.13     2.26     18.65 to 19.17  1.261    none                gain_held_high 13.917 dB
stage-1 transformer, L +5 %  13.44 to 13.57  -13.15    2.33     18.50 to 19.11  1.379    none                gain_held_high 13.569 dB
stage-2 transformer, L -5 %  13.53 to 13.76  -10.30    2.27     18.57 to 19.12  1.320    none                gain_held_high 13.755 dB
stage-2 transformer, L +5 %  13.54 to 13.77  -10.31    2.26     18.56 to 19.11  1.320    none                gain_held_high 13.773 dB
===========================  ==============  ========  =======  ==============  =======  ==================  ========================

ff_cold, the search for the edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===================================  ==============  ========  =======  ==============  =======  ==================  ========================
Move                                 S21 (dB)        S11 (dB)  NF (dB)  Step (dB)       Stage K  Rows broken         Project rows missed
===================================  ==============  ========  =======  ==============  =======  ==================  ========================
all coils, Q 9                       13.03 to 13.25  -10.83    2.42     18.41 to 18.96  1.418    none                none
all coils, Q 9.5                     13.29 to 13.52  -10.56    2.34     18.49 to 19.04  1.366    none                gain_held_high 13.518 dB
all coils, Q 9.625                   13.36 to 13.58  -10.50    2.32     18.51 to 19.06  1.354    none                gain_held_high 13.581 dB
all coils, Q 9.75                    13.42 to 13.64  -10.43    2.30     18.53 to 19.08  1.343    none                gain_held_high 13.644 dB
all coils, Q 10.5                    13.76 to 13.99  -10.07    2.20     18.63 to 19.18  1.279    none                gain_held_high 13.990 dB
all coils, Q 10.625                  13.81 to 14.04  -10.01    2.19     18.65 to 19.20  1.269    s21_high 14.043 dB  gain_held_high 14.043 dB
all coils, Q 10.75                   13.86 to 14.10  -9.95     2.17     18.66 to 19.22  1.259    s21_high 14.095 dB  gain_held_high 14.095 dB
all coils, Q 11                      13.96 to 14.20  -9.84     2.14     18.69 to 19.25  1.241    s21_high 14.197 dB  gain_held_high 14.197 dB
tank 1, Q 9                          13.33 to 13.54  -10.47    2.29     18.39 to 18.93  1.390    none                gain_held_high 13.542 dB
tank 1, Q 9.5                        13.44 to 13.66  -10.39    2.28     18.48 to 19.03  1.353    none                gain_held_high 13.658 dB
tank 1, Q 11                         13.71 to 13.95  -10.17    2.25     18.71 to 19.27  1.263    none                gain_held_high 13.950 dB
stage-1 transformer, Q 9             13.37 to 13.59  -10.67    2.39     18.59 to 19.15  1.347    none                gain_held_high 13.592 dB
stage-1 transformer, Q 11            13.68 to 13.91  -9.99     2.16     18.54 to 19.09  1.298    none                gain_held_high 13.908 dB
all coils, L -4.375 %                12.98 to 13.52  -7.99     2.30     18.11 to 18.79  1.304    s11 -7.992 dB       gain_held_high 13.516 dB
all coils, L -4.0625 %               13.02 to 13.54  -8.14     2.30     18.14 to 18.81  1.305    none                gain_held_high 13.540 dB
all coils, L -3.75 %                 13.07 to 13.56  -8.29     2.30     18.18 to 18.84  1.306    none                gain_held_high 13.564 dB
all coils, L -2.5 %                  13.24 to 13.65  -8.91     2.28     18.31 to 18.94  1.311    none                gain_held_high 13.646 dB
all coils, L +2.5 %                  13.77 to 13.86  -11.95    2.28     18.78 to 19.27  1.330    none                gain_held_high 13.864 dB
all coils, L +3.75 %                 13.82 to 13.91  -12.87    2.29     18.88 to 19.33  1.335    none                gain_held_high 13.913 dB
all coils, L +4.0625 %               13.82 to 13.92  -13.11    2.29     18.91 to 19.35  1.336    none                gain_held_high 13.925 dB
all coils, L +4.375 %                13.82 to 13.94  -13.36    2.30     18.93 to 19.36  1.337    none                gain_held_high 13.936 dB
tank 1, L +2.5 %                     13.75 to 13.90  -10.61    2.25     18.82 to 19.28  1.301    none                gain_held_high 13.904 dB
tank 1, L +3.75 %                    13.85 to 13.97  -10.77    2.25     18.94 to 19.35  1.291    none                gain_held_high 13.968 dB
tank 1, L +4.375 %                   13.89 to 14.00  -10.85    2.25     18.99 to 19.38  1.287    none                gain_held_high 13.999 dB
stage-1 transformer, L +2.5 %        13.50 to 13.67  -11.63    2.29     18.53 to 19.11  1.350    none                gain_held_high 13.671 dB
stage-1 transformer, L +3.75 %       13.47 to 13.62  -12.36    2.31     18.52 to 19.11  1.365    none                gain_held_high 13.621 dB
stage-1 transformer, L +4.0625 %     13.46 to 13.61  -12.55    2.31     18.51 to 19.11  1.368    none                gain_held_high 13.609 dB
stage-1 transformer, L +4.375 %      13.46 to 13.60  -12.75    2.32     18.51 to 19.11  1.372    none                gain_held_high 13.596 dB
all coils, Q 9.625 and L -4.0625 %   12.85 to 13.36  -8.28     2.35     18.09 to 18.76  1.339    none                none
all coils, Q 9.625 and L +3.75 %     13.64 to 13.73  -13.15    2.35     18.83 to 19.28  1.369    none                gain_held_high 13.730 dB
all coils, Q 9.7188 and L -3.0469 %  13.04 to 13.48  -8.74     2.33     18.22 to 18.86  1.334    none                none
all coils, Q 9.7188 and L +2.8125 %  13.66 to 13.74  -12.36    2.32     18.77 to 19.24  1.356    none                gain_held_high 13.741 dB
all coils, Q 9.7656 and L -2.5391 %  13.13 to 13.53  -8.98     2.32     18.28 to 18.90  1.332    none                gain_held_high 13.530 dB
all coils, Q 9.7656 and L +2.3438 %  13.64 to 13.75  -11.99    2.31     18.74 to 19.22  1.350    none                gain_held_high 13.746 dB
all coils, Q 9.7891 and L -2.2852 %  13.17 to 13.56  -9.11     2.31     18.31 to 18.93  1.331    none                gain_held_high 13.557 dB
all coils, Q 9.7891 and L +2.1094 %  13.64 to 13.75  -11.81    2.31     18.72 to 19.21  1.347    none                gain_held_high 13.748 dB
all coils, Q 9.8125 and L -2.0312 %  13.21 to 13.58  -9.23     2.30     18.34 to 18.95  1.329    none                gain_held_high 13.582 dB
all coils, Q 9.8125 and L +1.875 %   13.63 to 13.75  -11.63    2.30     18.71 to 19.20  1.344    none                gain_held_high 13.750 dB
all coils, Q 10.25 and L -2.0312 %   13.41 to 13.79  -9.05     2.25     18.40 to 19.01  1.291    none                gain_held_high 13.788 dB
all coils, Q 10.25 and L +1.875 %    13.83 to 13.95  -11.37    2.24     18.77 to 19.27  1.306    none                gain_held_high 13.954 dB
all coils, Q 10.281 and L -2.2852 %  13.40 to 13.79  -8.90     2.25     18.37 to 18.99  1.288    none                gain_held_high 13.788 dB
all coils, Q 10.281 and L +2.1094 %  13.86 to 13.98  -11.51    2.24     18.79 to 19.28  1.304    none                gain_held_high 13.978 dB
all coils, Q 10.312 and L -2.5391 %  13.38 to 13.79  -8.76     2.24     18.35 to 18.98  1.284    none                gain_held_high 13.787 dB
all coils, Q 10.312 and L +2.3438 %  13.90 to 14.00  -11.65    2.24     18.81 to 19.30  1.303    s21_high 14.002 dB  gain_held_high 14.002 dB
all coils, Q 10.375 and L -3.0469 %  13.33 to 13.78  -8.48     2.24     18.30 to 18.95  1.277    none                gain_held_high 13.783 dB
all coils, Q 10.375 and L +2.8125 %  13.96 to 14.05  -11.94    2.23     18.86 to 19.33  1.299    s21_high 14.047 dB  gain_held_high 14.047 dB
all coils, Q 10.5 and L -4.0625 %    13.24 to 13.77  -7.96     2.24     18.20 to 18.88  1.264    s11 -7.958 dB       gain_held_high 13.766 dB
all coils, Q 10.5 and L +3.75 %      14.04 to 14.14  -12.52    2.23     18.95 to 19.40  1.293    s21_high 14.138 dB  gain_held_high 14.138 dB
===================================  ==============  ========  =======  ==============  =======  ==================  ========================

ff_cold, the coils moving apart, each coil at the edge that moves the named rows toward their bounds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===================================================================  ==============  ========  =======  ==============  =======  ===========  ========================
Move                                                                 S21 (dB)        S11 (dB)  NF (dB)  Step (dB)       Stage K  Rows broken  Project rows missed
===================================================================  ==============  ========  =======  ==============  =======  ===========  ========================
window x 0.359375, toward cm_stability_k                             13.72 to 13.95  -9.68     2.23     18.76 to 19.24  1.277    none         gain_held_high 13.950 dB
window x 0.359375, toward cm_stability_mu                            13.56 to 13.78  -10.31    2.27     18.56 to 19.12  1.320    none         gain_held_high 13.783 dB
window x 0.359375, toward low_gain_cm_k                              13.68 to 13.86  -11.06    2.25     18.71 to 19.23  1.310    none         gain_held_high 13.855 dB
window x 0.359375, toward low_gain_k                                 13.48 to 13.78  -9.48     2.28     18.45 to 19.05  1.307    none         gain_held_high 13.780 dB
window x 0.359375, toward low_gain_s11                               13.36 to 13.69  -9.43     2.26     18.40 to 18.99  1.319    none         gain_held_high 13.686 dB
window x 0.359375, toward low_gain_s12_stage1                        13.49 to 13.79  -9.39     2.25     18.44 to 19.04  1.299    none         gain_held_high 13.795 dB
window x 0.359375, toward low_gain_s12_stage2                        13.47 to 13.77  -9.48     2.28     18.45 to 19.05  1.307    none         gain_held_high 13.774 dB
window x 0.359375, toward low_gain_s22                               13.61 to 13.79  -11.09    2.25     18.68 to 19.20  1.321    none         gain_held_high 13.786 dB
window x 0.359375, toward low_gain_step_max                          13.67 to 13.90  -9.78     2.26     18.76 to 19.26  1.285    none         gain_held_high 13.897 dB
window x 0.359375, toward low_gain_step_min                          13.40 to 13.63  -10.79    2.27     18.35 to 18.97  1.352    none         gain_held_high 13.629 dB
window x 0.359375, toward s11                                        13.42 to 13.75  -9.38     2.25     18.45 to 19.04  1.299    none         gain_held_high 13.749 dB
window x 0.359375, toward s12, s12_stage2                            13.78 to 13.99  -9.68     2.23     18.76 to 19.24  1.277    none         gain_held_high 13.987 dB
window x 0.359375, toward s12_stage1                                 13.75 to 13.96  -9.68     2.23     18.75 to 19.24  1.277    none         gain_held_high 13.958 dB
window x 0.359375, toward s21_high                                   13.79 to 13.99  -9.68     2.23     18.76 to 19.24  1.277    none         gain_held_high 13.993 dB
window x 0.359375, toward s21_low, nf                                13.28 to 13.53  -10.90    2.31     18.36 to 18.98  1.360    none         gain_held_high 13.532 dB
window x 0.359375, toward stability_k                                13.49 to 13.73  -10.74    2.26     18.40 to 19.02  1.332    none         gain_held_high 13.726 dB
window x 0.359375, toward stability_mu, low_gain_mu, low_gain_cm_mu  13.52 to 13.76  -10.31    2.27     18.56 to 19.12  1.320    none         gain_held_high 13.759 dB
window x 0.359375, toward stage_cm_stability_k                       13.70 to 13.93  -9.68     2.23     18.76 to 19.24  1.277    none         gain_held_high 13.931 dB
window x 0.359375, toward stage_stability_k                          13.72 to 13.94  -9.68     2.23     18.76 to 19.24  1.277    none         gain_held_high 13.937 dB
===================================================================  ==============  ========  =======  ==============  =======  ===========  ========================

- window x 0.359375, toward cm_stability_k: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L -1.46 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward cm_stability_mu: tank 2 Q 10.18
- window x 0.359375, toward low_gain_cm_k: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L -1.46 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward low_gain_k: tank 1 Q 10.18 L -1.46 %; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 9.8652 L -1.46 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward low_gain_s11: tank 1 Q 9.8652 L -1.46 %; tank 2 Q 9.8652 L -1.46 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 9.8652 L -1.46 %
- window x 0.359375, toward low_gain_s12_stage1: tank 1 Q 10.18 L -1.46 %; tank 2 Q 9.8652 L +1.348 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 9.8652 L +1.348 %
- window x 0.359375, toward low_gain_s12_stage2: tank 1 Q 10.18 L -1.46 %; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 9.8652 L -1.46 %; stage-2 transformer Q 9.8652 L -1.46 %
- window x 0.359375, toward low_gain_s22: tank 1 L +1.348 %; tank 2 Q 9.8652 L -1.46 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward low_gain_step_max: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L -1.46 %; stage-1 transformer Q 9.8652 L -1.46 %; stage-2 transformer Q 10.18 L -1.46 %
- window x 0.359375, toward low_gain_step_min: tank 1 Q 9.8652 L -1.46 %; tank 2 Q 9.8652 L +1.348 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 9.8652 L +1.348 %
- window x 0.359375, toward s11: tank 1 Q 10.18 L -1.46 %; tank 2 Q 9.8652 L -1.46 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 9.8652 L -1.46 %
- window x 0.359375, toward s12, s12_stage2: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 9.8652 L -1.46 %
- window x 0.359375, toward s12_stage1: tank 1 Q 10.18 L +1.348 %; tank 2 Q 9.8652 L +1.348 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 9.8652 L +1.348 %
- window x 0.359375, toward s21_high: tank 1 Q 10.18 L +1.348 %; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward s21_low, nf: tank 1 Q 9.8652 L -1.46 %; tank 2 Q 9.8652 L -1.46 %; stage-1 transformer Q 9.8652 L +1.348 %; stage-2 transformer Q 9.8652 L -1.46 %
- window x 0.359375, toward stability_k: tank 1 Q 10.18 L -1.46 %; tank 2 Q 10.18 L +1.348 %; stage-1 transformer Q 10.18 L +1.348 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward stability_mu, low_gain_mu, low_gain_cm_mu: tank 2 Q 10.18 L -1.46 %
- window x 0.359375, toward stage_cm_stability_k: tank 1 Q 10.18 L +1.348 %; tank 2 L -1.46 %; stage-1 transformer Q 10.18 L -1.46 %; stage-2 transformer Q 10.18 L +1.348 %
- window x 0.359375, toward stage_stability_k: tank 1 Q 10.18 L +1.348 %; tank 2 Q 9.8652; stage-1 transformer Q 10.18 L -1.46 %
