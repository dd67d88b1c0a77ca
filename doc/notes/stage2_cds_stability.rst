Stage-2 stability with a drain-source MIM
=========================================

With a bare 0.2 pF drain-source MIM, stage 2 had a Z12 null of -47.7 dB at n = 1.5, but its K
between 100 Ω references fell to 0.26 near 7 GHz and mu to 0.37 at 10 GHz (stability testbench,
schematic, tt). Above the band Cds carries the drain signal into the source winding, and the
coupling takes it to the gate. Removing Cds restored K (1.24), so the feedback path was Cds itself.
A larger gate-source MIM or a lower drain shunt did not help enough (K 0.46 and 0.44).

A resistor in series with each Cds damps that path. Six unit segments of res_high_po in parallel
(about 170 Ω) give a stage K of 1.63 and mu of 1.0001 at tt. The resistor also makes the residual
Z12 more real, so the null is shallower (-43.9 dB, 2.7 dB deeper than without Cds) and moves to
n = 2.5 (the design later centred the stage on its null at n = 2.75).
