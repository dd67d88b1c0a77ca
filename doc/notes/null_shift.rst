Null moved by the bias
======================

Stage 1 was designed at n = 17, its |Y12/Y21| minimum with the first cut of the new bias. When the
bias law was made steeper over temperature, stage 1's current at tt rose from 1.74 to 2.15 mA a side,
and the project row null1_margin failed at −0.047 dB: the minimum had moved to n = 18, where it is
0.05 dB lower. Its Z12 follows gm, so a change of the stage current moves the null. The windings were
moved to n = 18 with the gate loop held at 14.0 nH, and the row is met at +0.054 dB. Stage 2 sat on a
flat minimum between n = 2.5 and 3 with a margin of only +0.005 dB, so it was centred at n = 2.75,
where both neighbours sit 0.047 dB above it (``signoff sim signoff/lna.toml null --corner tt``).

On the extracted core, with the stage-1 gate loop cut to 12.6 nH, both minima moved: the null bench
gave margins of −0.11 dB (stage 1) and −0.29 dB (stage 2). A sweep of n on the extracted core
(``python tools/turn_ratio.py --stage N --extracted``) put the stage-1 minimum between n = 16 and 17
and the stage-2 minimum near n = 4.0 to 4.1, on a curve that moves by only 0.05 dB from 3.5 to 4.5.
The windings were moved to n = 16.5 and 4.1 with both gate loops held, and the rows are met at
+0.060 and +0.009 dB at tt.
