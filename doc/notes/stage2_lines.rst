Stage-2 lines widened over the rail decoupling
==============================================

Stage 2 first kept its place on the axis, and its gate and source lines, about 190 µm of metal5 to
the pins at the core's sides, were widened from 2 to 8 µm to cut their resistance. They ran over the
stage-2 rail decoupling, so the extraction put 75 fF on each stage-2 gate net and 68 fF on each
source net, against 43 and 42 fF in the flat extraction of the core before; the device's own Cgs is about 12 fF. Each line
also held about 160 pH, as much as the stage-2 source winding, and the two lines of a side coupled
by 58 pH.

Stage 2 now sits at the sides of the core, mirrored about x = ±94, next to its windings' pins, with
the rail decoupling between the two halves and the replica on the axis. Its gate and source lines
are 18.5 and 25.5 µm of metal5, 8 µm wide, with 21 and 15 fF on the nets and 7 and 11 pH of
inductance. The drain and output still leave from the top edge, above each half.
