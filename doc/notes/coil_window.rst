Narrow coil window
==================

The coils sit outside the core as lumped models with Q = 10 at 2.45 GHz. ``make coils`` moved them at
ss_hot and ff_cold on the extracted core (the run and its tables are in the document Coil window), and
the window in which every row of the specification and every low-gain row holds at both corners is
narrow: Q from 9.79 to 10.28 and inductance from −2.29 to +2.11 % with all coils moving together. A
coil bought or drawn to a Q of 10 ± 10 % would break s21_low at ss_hot or s21_high at ff_cold.

Cause
-----

The process corners already use most of the specification's gain window. S21 spans 10.22 dB at ss_hot
to 13.76 dB at ff_cold against 10 and 14 dB, so 0.22 and 0.24 dB are left at the two ends. The gain
of each stage is its gm times the tank's parallel resistance, and that resistance is the coil's
Q·ωL, so S21 moves by about 0.5 dB for each unit of Q on all coils (9.03 to 11.06 dB at ss_hot and
12.41 to 14.56 dB at ff_cold from Q = 8 to 12). Tank 1 and the stage-1 transformer carry most of it;
tank 2 moves S21 about a third as much as tank 1, and the stage-2 transformer hardly at all. A 5 %
change of inductance detunes the tanks and the input match, which tilts S21 across the band and, at
−5 % on every coil at ff_cold, lifts S11 to −7.7 dB. No move breaks a low-gain row: the step stays
within 15.7 to 19.4 dB.

Fix
---

Not fixed in the circuit. The window is stated in the datasheet as an integration limit, beside the
ground inductance, so that whoever draws or buys the coils knows what they must hold. A wider window
needs more of the gain window left at the corners, which is the gain held at 10.5 to 13.5 dB that
stays pending after the three attempts of the corner budget; each 0.1 dB gained at both ends widens
the window by about 0.2 in Q.
