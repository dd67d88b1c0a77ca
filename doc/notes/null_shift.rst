Null moved by the bias
======================

Stage 1 was designed at n = 17, its |Y12/Y21| minimum with the first cut of the new bias. When the
bias law was made steeper over temperature, stage 1's current at tt rose from 1.74 to 2.15 mA a side,
and the project row null1_margin failed at −0.047 dB: the minimum had moved to n = 18, where it is
0.05 dB lower. Its Z12 follows gm, so a change of the stage current moves the null. The windings were
moved to n = 18 with the gate loop held at 14.0 nH, and the row is met at +0.054 dB. Stage 2 sat on a
flat minimum between n = 2.5 and 3 with a margin of only +0.005 dB, so it was centred at n = 2.75,
where both neighbours sit 0.047 dB above it (``signoff sim signoff/lna.toml null --corner tt``).
