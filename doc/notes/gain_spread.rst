Gain spread over the corners
============================

The S21 of the whole LNA spans 9.70 dB (ss_hot) to 15.46 dB (ff_cold) against the window of 10 to
14 dB, and the noise figure reaches 5.42 dB at ss_hot against 5 dB. The rows s21_low, s21_high,
function and nf are open in signoff/pending. Figures are from ``signoff sim signoff/lna.toml sparam``
and ``noise`` on the schematic at each corner.

Cause
-----

The stage currents follow the reference. Against tt, stage 1 runs 22 % low at ss_hot, 52 % low at
ss_cold and 27 % high at ff_cold. A constant gm of the RF device at 18 mS needs about 30 % more
current at ss_hot, 6 % less at ss_cold and 43 % less at ff_cold (transistor sweeps of the 64 µm device
at each corner). The reference runs near weak inversion with a res_high_po that is high at the ss
corners, and its iref sources work in triode, so it moves the current the wrong way at ss_hot and
ff_cold.

Attempts
--------

1. Load and degeneration (2026-12-22). A lower stage-1 shunt (about 620 Ω), a larger stage-2 source
   coil (3 nH), and both together. The span fell from 6.35 dB to 6.13, 5.84 and 5.70 dB, with 0.8 to
   1.7 dB less gain at tt. Not kept, since the spread stays and the noise figure rises.
2. Reference law (2026-12-22). A beta multiplier from one 4 µm RF finger with K = 4 and K = 2, with an
   ideal mirror, scaled to the RF device at each corner. The RF gm moved by −15 to −28 % and +50 to
   +62 % against tt. The core's own gm·R moved from 0.70 to 0.88 over the corners, and at ff_cold the
   RF device at its full drain voltage has 31 % more gm than the diode-connected core at the same
   current density. Not built.
3. Resistive degeneration of stage 2 (2026-12-22). About 130 Ω of res_high_po in each stage-2 source,
   with a scaled resistor under the replica. The gain fell by 5 dB at every corner and the span stayed
   at 6.3 dB, because stage 1 and the interstage carry most of the spread. Not kept.

The next attempt changes the bias and needs a review of the architecture. The replica needs a
current source with headroom, for example a filtered RF supply a few hundred millivolts below vdd for
the tanks, so that the replica drain can match the RF drain while its source stays saturated. The
reference then has to set the RF gm, not its own.
