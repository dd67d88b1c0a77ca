Layout of the core
==================

The core, lna_core, is drawn by Magic scripts that place the kit's device generators and paint every
wire themselves, one script for each cell in ``layout/``. Each RF device is a cell of its own
(lna_rf1 for stage 1, lna_rf2 for stage 2), and everything else is the cell lna_body. The core's own
script, ``layout/lna_core.tcl``, places the body and the four devices, reading their three cells
back from their GDS and copying them to its output unchanged. The helpers that the scripts share are
in ``layout/common.tcl``. ``make layout`` runs each script once and writes
``build/layout/CELL.gds``, which is never committed. The core is 400 um wide and 360 um tall
(0.144 mm²), symmetric about the vertical axis x = 0, with the p side of both stages at negative x.
The coils are not drawn: they are the lumped models of ``spice/lna_coils.spice`` and
``spice/lna.spice``, joined to the pins on the core's edge.

.. image:: layout.png

Floorplan
---------

The signal runs from the bottom edge to the sides and the top. Stage 1 and the input DC blocks sit
in the bottom band, with every stage-1 pin (in, in1, g1, s1, d1) on the bottom edge within 40 µm of
its device, and the interstage line leaves on metal5 for the in2 pins on the sides. The reference and
bias sit in the middle. Each half of stage 2 sits at its side of the top band, next to its
transformer's g2 and s2 pins, with its drain and output leaving from the top edge above it; the
stage-2 rail decoupling and the stage-2 replica lie between the two halves. The supply decoupling
and stage 1's rail decoupling fill the sides of the lower bands. A ground spine on metal3 and a rail
spine on metal4 run up both edges, and grounded metal4 shields lie across the core under and over
the bias block, so that every path from the stage-2 drains to the stage-1 gates crosses ground.

The gain step sits beside the input DC blocks. On each side its coupling MIM lies in the band between
the DC block and the interstage line, 5.3 µm above the DC block, with its top plate tapped from the
stage-1 drain line at y = 67 to 71 µm by a metal4 bar 4 µm wide and about 16 µm long. The gap keeps
the MIM's switch-side plate at 0.86 fF from the input pin's plate; at 1.5 µm it was 2.35 fF, a path
from the stage-1 drain back to the LNA input that moved the stage-1 null by one grid step. The series resistors, the switch and its
feed and bleed stand in a column between the MIM and the rail decoupling, and the switch's sources
land on the decoupling's grounded bottom plate, so the shunt's current returns where the tank's
does. The input shunt switch sits at the outer corner of the DC block's bottom plate, the pad side,
with its feed in the same column. The mode gate stands by the right edge between the rail line and
the lower shield, and sw runs to both sides on metal4 below the shield at y = 124.3 µm, 48 µm above
the end of the stage-1 gate lines and 3 µm above the bias ends of their feed resistors.

Every line that carries a winding's or a tank's current is short and wide on metal3 to metal5. The
lines' resistance and inductance, and each device's gate resistance, are not in the capacitance-only
extraction; ``spice/lna_parasitics.spice`` holds them, with each value's geometry and formula, and
``tests/test_parasitics.py`` measures them again in the GDS.

Matching
--------

* Each RF device is one generator call with a grounded dummy finger at each end of its diffusion, so
  both dummies' diffusions sit on the source, in a cell of its own. The stage-1 pair is mirrored about
  the axis with its replica on the axis between them, six fingers of the same 1.5 µm in the same
  orientation. The stage-2 halves are mirrored about the axis 356 µm apart, each beside its windings'
  pins, and their replica, one finger of the same 2 µm, sits on the axis about 170 µm from each; a
  gradient across the core would reach the stage-2 current through that distance, and no bench
  simulates it. The halves are not interleaved, because each has its own source winding and a shared
  diffusion would couple the two sources.
* The reference's 1:8 pair is nine equal units of 40/1 in a 3 x 3 grid, M1 in the centre.
* The pfet mirror of the reference (M4 to M10) is one block of eight rows of 50 fingers, with the
  drains of the two large outputs interleaved finger by finger.
* Every gain-setting resistor but the gain step's and the stage-1 shunt's is the unit segment of
  res_high_po (1.41 x 3.5 um). The reference's segments, its sinks' and the bias tap's lie side by
  side in one row with a grounded dummy at each end. The stage-1 shunt is two segments of the same
  width, 4.5 um long, and the stage-2 shunt and damping are rows of the unit segment, each beside its
  drain and in the same orientation, to keep the tank wiring short.
* Every MIM of a stage has its mirror image across the axis, with its bottom plate on the node that
  the schematic names second (the source for Cgs and Cds, the drain for the interstage MIM, the pad
  side for the input DC blocks).

Pins
----

Every port is labelled on metal at the core's edge. Coordinates are in um, with the origin at the
middle of the bottom edge.

============================  ======  =======  ========================================
Pin                           Edge    Layer    Position
============================  ======  =======  ========================================
inp, inn                      bottom  metal3   x = -105.2, 105.2, 3 µm wide
in1p, in1n                    bottom  metal4   x = -74.1, 74.1, 2 µm wide
g1p, g1n                      bottom  metal3   x = -6.2, 6.2, 2 µm wide
s1p, s1n                      bottom  metal4   x = -21.5, 21.5, 3 µm wide
d1p, d1n                      bottom  metal5   x = -36, 36, 4 µm wide
in2p, in2n                    sides   metal5   y = 90, 4 µm wide
rail                          sides   metal5   y = 112
vdd                           sides   metal5   y = 129
en                            right   metal2   y = 130.5
lg                            right   metal2   y = 131.5
g2p, g2n                      sides   metal5   y = 252.85, 8 µm wide
s2p, s2n                      sides   metal5   y = 289.25, 8 µm wide
vss                           sides   metal3   x = 195 to 200 and -200 to -195, full height
d2p, d2n                      top     metal4   x = -165.75, 165.75, 3 µm wide
outp, outn                    top     metal4   x = -178, 178
============================  ======  =======  ========================================

Checks
------

``signoff run signoff/lna_core.toml`` checks each of the four cells with the kit's KLayout deck and
Magic's full rules, matches each against its netlist (``build/netlist/CELL.spice``: the leaf
netlists under the hand-written body, and for the whole core the body and the four devices joined
directly), extracts them with capacitance only, and holds the whole LNA's S12 at the four corners.
Its benches, like every bench of ``signoff run signoff/lna.toml``, simulate the extracted body and
device cells joined through ``lna_parasitics`` by ``lna_die`` in ``spice/lna.spice``; the flat
extraction of the whole core has no node between a device and its gate line, so it is judged by DRC
and LVS alone. A bench reaches an inner net of the body by its schematic path only where it places
the body itself, which is why the startup bench places the body, the devices, the lines and the
windings for the copy whose bias it reads.

Extracting the cells apart leaves out the coupling between a device cell and the body's metal over
it. The lines over the stage-1 devices are the source line (metal4) and the drain line's via stack,
both on nets that the device already joins.

Magic counts the fringe beside each MIM as wiring capacitance, on top of the model's own perimeter
term, so the drawn MIMs simulate 5 to 9 % larger than the schematic's. The tanks, the stage-1 gate
loop and both turn ratios are tuned on the extracted core.

Coupling across the stages
--------------------------

The extraction of the whole core (``signoff extract signoff/lna_core.toml lna_core``) has no
capacitance at all between a stage-2 drain or output and a stage-1 gate, source or input: the nets are
more than 200 µm apart, with the bias block and two grounded shields between them, and Magic extracts
coupling only between nearby shapes. Within the stage-1 device cell it gives 5.0 fF from drain to
gate, mostly between the gate pads and the ends of the drain stripes (see the note on gate-drain
coupling).
