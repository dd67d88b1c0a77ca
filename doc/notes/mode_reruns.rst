Second runs of a bench in the low-gain mode
===========================================

The sparam, stability, noise and two-tone benches run the LNA a second time with lg high, by
stepping the supply fixture's lg_level with ``alterparam`` and rebuilding the circuit with
``reset``. The first noise run in that form failed with "no such vector source_dtemp", and after
that was mended the second run found no inoise_spectrum.

``reset`` rebuilds the circuit and drops the instance changes that ``alter`` made, and the control
vectors of the earlier plots are no longer the current ones. The source resistors' temperature
offset, which holds them at 290 K, is therefore computed and applied again after the reset. Each
``noise`` analysis also writes two plots, the spectrum and the integrated noise, so the second run's
spectrum is the plot noise3, not noise1 or noise2.

The pad deck of the noise-source test (tests/cases/noise_pad.cir) now repeats its noise run after a
reset in the same way, and the test holds both runs to the pad's known noise figure at −40, 27 and
105 °C, so a second run that loses the 290 K offset fails it.
