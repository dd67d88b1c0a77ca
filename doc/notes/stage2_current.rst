Stage-2 current low by 37 %
===========================

After the reference and bias cells were added, the startup bench gave stage 2 only 0.72 mA per side
against 2.25 mA, and then 1.40 mA after the first fix. There were two causes.

The replica was one 4 µm finger, sized for a stage-2 device of 48 µm in 4 µm fingers. Stage 2 had
meanwhile become 16 µm, which made the mirror ratio 4 where the bias assumed 12. Stage 2 is now eight
2 µm fingers, and its replica is one 2 µm finger, so the ratio is 8 in the same device bin.

The replica drain of stage 2 sat only 53 mV below vdd, where the pfet that sources iref2 runs deep in
triode and gave 203 µA against the 300 µA needed. The divider resistor R21 was lengthened so that the
replica drain sits about 0.1 V below vdd, as for stage 1. Stage 2 now carries 2.13 mA per side at tt,
within 0.5 % of eight times its replica (row stage2_current). The iref sources still run in triode,
so the absolute currents at the corners follow the drop across them. That is part of the open gain
spread.
