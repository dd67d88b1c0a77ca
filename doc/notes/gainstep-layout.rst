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
