Input compression
=================

The input 1 dB compression point is -16.0 dBm at tt and -14.4 dBm at ss_hot. The specification sets no
limit on it, so it is recorded here and not judged by a sign-off row.

How it was run
--------------

You run it with ``make p1db``, which calls ``tools/p1db.py``. The tool runs the tone bench once at each
corner through ``signoff sim signoff/lna.toml tone --corner CORNER``, and then reruns that run's own
``run.sp`` and ``cells.spice`` with ngspice, changing only ``pin_dbm``. The source steps from -40 dBm,
the small-signal point, to -26 dBm and on to -10 dBm in 2 dB steps. The gain at each power is the tone
bench's own figure from ``lna.post tone``. It is the transducer gain of the 2.45 GHz fundamental,
fitted over 10 to 30 ns, from the 100 ohm differential source into the mixer's 200 ohm. The P1dB is
interpolated linearly between the two powers on either side of a 1 dB fall from the -40 dBm gain.

The deck is the extracted core: lna_body, lna_rf1 and lna_rf2 extracted from their GDS, joined by the
gate resistances and RF lines of lna_parasitics, with the windings and the supply and ground bonds of
the tone bench. The run was made on commit c91e3c5. Its rerun at -40 dBm read the same gain as signoff
at both corners (12.297 dB at tt, 10.393 dB at ss_hot).

Results
-------

=========  ============  =========  ============  =========
Pin        Gain at tt    Fall       Gain at       Fall
(dBm)      (dB)          (dB)       ss_hot (dB)   (dB)
=========  ============  =========  ============  =========
-40        12.297        0.000      10.393        0.000
-26        12.232        0.065      10.348        0.045
-24        12.189        0.108      10.319        0.074
-22        12.114        0.183      10.273        0.120
-20        11.979        0.318      10.194        0.199
-18        11.730        0.568      10.056        0.337
-16        11.291        1.006      9.797         0.596
-14        10.642        1.655      9.295         1.098
-12        9.831         2.467      8.378         2.015
-10        8.769         3.528      7.048         3.345
=========  ============  =========  ============  =========

=========  ===========
Corner     Input P1dB
=========  ===========
tt         -16.03 dBm
ss_hot     -14.39 dBm
=========  ===========

ss_hot compresses 1.6 dB later than tt. It has 1.9 dB less gain and draws more supply current at
its operating point (9.83 mA against 8.64 mA, as the tone bench printed), and this run does not
separate the two causes.

The fit window is long enough for these figures. The gain over the second half of the window differs
from the first half by at most 0.014 dB up to -16 dBm at tt. Only well past the P1dB does the gain
still rise across the window, by 0.055 dB at -10 dBm. After a run, the table and the printout of each
point are in ``build/p1db/report.txt``.

Final design
------------

``make p1db`` was run again on the final design (commit 8010a1b, extracted core with the low-gain
switch drawn and off, high-gain mode): the input P1dB is −15.90 dBm at tt and −14.22 dBm at ss_hot,
0.1 and 0.2 dB later than before. The two-tone rows take the high-gain intercept at 2 × −30 dBm,
14 dB under the tt compression point.
