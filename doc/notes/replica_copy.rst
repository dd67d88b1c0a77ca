Replica copies of the startup bench
===================================

The startup bench reads each bias device through a copy whose terminals follow the core's nets. After
the stage-1 replica became six fingers of 1.5 µm, the first sign-off run gave the stage-1 current
27.6 % above eight times the replica's at ff_cold, against the ±10 % row. Two things were wrong
with the copy. It still had the old replica's two fingers of 4 µm, and even with the new size as one
instance of six fingers it did not match the extracted replica, because the extraction gives six
single-finger devices and the kit's models give a 1.5 µm device about 35 % less current as one finger
alone than as one finger of six at the same bias (a single-finger test deck at ff_cold, 0.85 V of
gate and 0.9 V of drain).

The copy is now one extracted finger, W = 1.5 µm and nf = 1, and the bench takes six times its
current. The stage-1 current is 0.3 % from its design value at tt and 1.6 % at ff_cold. The RF device
and the replica are both extracted finger by finger, so the mirror itself was right throughout.
