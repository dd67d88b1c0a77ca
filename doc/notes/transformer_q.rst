Transformer windings at Q = 8
=============================

The coil test measured each transformer winding at Q = 8.0 at 2.45 GHz with the other winding open,
against the required 10 ± 0.5. Each winding's parallel loss resistor had been solved for a winding
alone. With k = 0.7 the open winding's own parallel resistor and capacitance form a closed loop
through its inductance, and that loop reflects about 3 Ω of loss into the gate winding of stage 1.

The transformer model now solves both parallel resistors with the other winding open. Three damped
fixed-point steps in the model's parameters bring both windings to Q = 10.00. The test
``tests/test_coils.py`` holds every winding of both stages to Q = 10 ± 0.5. The correction lowered the
noise figure at tt from 3.78 dB to 3.46 dB, since the gate winding had carried the extra loss.
