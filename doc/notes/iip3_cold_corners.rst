IIP3 at the cold corners
========================

Failure
-------

The first run of the model on the extracted core (before the shunt change) gave an IIP3 of
-8.1 dBm at tt but only -11.6 dBm at ss_cold and ff_cold, against the specification's -12 dBm.
The two-tone transient at 2 x -30 dBm (the twotone bench, run by hand at those corners with
``signoff sim signoff/lna.toml twotone --corner ss_cold``) read -13.0 dBm at ss_cold and -13.3 dBm at
ff_cold.

Cause
-----

Stage 2 sets the intercept: the model puts its own intercept at +1.1 dBm at ss_cold behind 12.6 dB
of stage-1 available gain, against -2.9 dBm for stage 1. Stage 1 took most of the gain because its
drain shunt was a single unit segment (about 1 kohm) while stage 2 was loaded by five segments in
parallel (about 200 ohm), so stage 2 was driven hard to make up a low gain of its own. At the cold
corners the constant-gm bias runs stage 2 at a lower overdrive, and its a3/a1 rises from -0.40 to
-1.07 per volt squared.

The gap between the model and the -30 dBm transient is not a model error. The same transient at
2 x -40 dBm reads -12.09 dBm at ss_cold, against the model's -12.03 dBm (second-order mixing at
2w and at the tone spacing included): at -30 dBm the LNA is already 0.4 dB into compression
(gain 11.47 against 11.90 dB), so the extrapolated intercept reads 0.9 dB low. Holding the tank rail
at an ideal AC ground moved the -30 dBm figure by only 0.25 dB.

Fix
---

The stage-1 shunt is now two unit segments a side and the stage-2 shunt two instead of five. This
moves about 2.5 dB of gain from stage 1 to stage 2 at no cost in current. Trials on the extracted
netlist with the segments removed or repeated, run with the model bench, chose the pair:

=========  ===================  ===================  ==================  ==================
Corner     S21 at 2.45 GHz      IIP3 before (model)  IIP3 after (model)  NF after (model)
=========  ===================  ===================  ==================  ==================
tt         12.13 -> 12.50 dB    -8.2 dBm             -6.2 dBm            2.69 dB
ss_cold    11.94 -> 11.95 dB    -12.0 dBm            -9.9 dBm            2.46 dB
ss_hot     11.24 -> 11.24 dB    -5.6 dBm             -5.4 dBm            3.45 dB
ff_cold    13.10 -> 13.86 dB    -11.8 dBm            -9.6 dBm            2.06 dB
=========  ===================  ===================  ==================  ==================

Three stage-2 segments with two on stage 1 gave the same IIP3 but dropped S21 at ss_hot by 0.8 dB.
The cost of the chosen pair is a wider gain spread: S21 now reaches 13.86 dB at ff_cold, 0.14 dB
below the specification's 14 dB. The corner crossings of ``make crossings`` were recorded on the
design before this change and were not run again.
