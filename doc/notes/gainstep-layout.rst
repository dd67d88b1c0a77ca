Gain-step resistors and MIMs in Magic
=====================================

The gain step's series resistors were first drawn as the schematic's 5.73 x 0.5 µm segments of
res_high_po, and Magic's full rules then reported each of them as ``xhrpoly resistor width <
0.35um (P+ poly.1a)``, a strip 0.01 µm high across the body at the edge of one head. The layout is
the kit's generator output, and KLayout's deck finds nothing there. The error comes back only after
the GDS is read into Magic, and it appears for every 0.5 µm body whatever its position, flattened or
not, while 0.505 µm and longer bodies pass. The segments are now 0.51 µm long, in the schematic and
in the layout, which adds about 0.6 % to the 25 Ω of each side.

The coupling MIMs were first sized 31.05 x 24 µm a unit, to fit the band under the interstage line
at the area of the schematic's 27.3 µm squares. The generator clamps a unit's side to its wmax of
30 µm without a warning, so the left unit was drawn 30 µm wide, the top plate stopped short of the
drain tap, and LVS reported one MIM top plate missing from d1p and d1n. The units are now 30 x
24.84 µm, the largest width that the generator draws.

At 24.84 µm the MIM's switch-side plate lay 1.5 µm from the input DC block's pad-side plate, and the
extraction gave 2.35 fF between xp and inp. That is a path from the stage-1 drain back to the LNA
input, outside the stage's own two-port, and it moved the transistors' stage-1 null by about one grid
step, so that the model's null (which takes each stage alone) missed it by 1.10 and 1.20 steps at
ss_cold and ss_hot against the one-step limit. The units are now 30 x 21 µm (2.5 pF a side), with
the top edge where it was, which opens the gap to 5.3 µm and leaves 0.86 fF; the model's null is
then within 0.64 steps at every corner.
