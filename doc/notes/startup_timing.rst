Start-up time read from the supply ramp
=======================================

The startup bench timed sequence 1 (vdd ramped over 10 µs with enable tied to it) from the rising
edge of enable. That edge rides the ramp, so every corner read about half the ramp (4.7 µs), and a
25 µs ramp would have failed the 10 µs row with the same circuit. Each sequence is now timed from the
moment both its vdd at the LNA pin and its enable have reached 98 % of their final values. With the
ramp doubled to 20 µs, sequence 1's ready time moved from 9.80 to 19.60 µs and its settle time stayed
at 0, and a test on synthetic records holds the figure unchanged.

The bench also interpolated its record onto a 2 ns grid, which aliased the supply ring of the 1 nH
bond wire against the decoupling (about 0.77 GHz). The solver already steps at about 0.2 ns over the
ring, so the record is now the solver's own points and the figures are time-weighted means. A run with
a 0.1 ns maximum step moved the settle times by less than 2 ns (1.032 against 1.033 µs at tt).
