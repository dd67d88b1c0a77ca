Columns of a MIM array left apart
=================================

The first LVS of the whole core found 24 MIMs in the layout against 18 in the schematic after
parallel devices were merged, and floating plates in the decouplers and the input DC blocks. The
kit's generator joins the units of an array along each column (top plates by metal4 bridges, bottom
plates by a metal4 strip over via3), but it leaves the two columns of a two-column array apart, so
one column's plates were joined only where a wire happened to land on them.

Every two-column array now has a metal3 bar across the gap between its columns, joining the bottom
plates, and its top plates are joined by the wires that leave both columns' bridges (the rail and
vdd buses, and a metal4 bar under the input DC blocks).
