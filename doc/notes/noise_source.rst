Noise source at 317 K
=====================

The noise bench gave its two 50 Ω source resistors an instance ``temp=16.85`` so that they would make
noise at 290 K. ngspice 45 adds the instance temperature to 300.15 K for noise, so they made noise at
317 K at every corner temperature, and every noise figure read 0.12 to 0.24 dB high. The mixer's
100 Ω loads also made noise, which belongs to the mixer's own noise figure.

The bench now sets each source resistor's ``dtemp`` after the operating point to 16.85 C less the
circuit temperature, so that it makes noise at exactly 290 K at every corner, and the mixer loads are
``noisy=0``. A deck in tests/cases puts a matched 10 dB pad between such a source and noiseless
loads; its test holds the noise figure to 10·log10(1 + (L − 1)·T/290) within 0.001 dB at −40, 27 and
105 C. The noise figure at tt fell from 3.54 to 3.05 dB on the same cells, 0.18 dB from the source
and the rest from the mixer loads.
