Layout of the core
==================

The core, lna_core, is drawn by ``layout/lna_core.tcl``, one Magic script that places the kit's
device generators and paints every wire itself. ``make layout`` runs it and writes
``build/layout/lna_core.gds``, which is never committed. The core is 400 um wide and 360 um tall
(0.144 mm²), symmetric about the vertical axis x = 0, with the p side of both stages at negative x.
The coils are not drawn: they are the lumped models of ``spice/lna_coils.spice`` and
``spice/lna.spice``, joined to the pins on the core's edge.

.. image:: layout.png

Floorplan
---------

The signal runs from the bottom edge to the top edge. Stage 1 and the input DC blocks sit in the
bottom band, the reference and bias in the middle, and stage 2 with the output DC blocks at the top.
Each band has its decoupling MIMs at both sides: the tank rail's 20 pF of each stage in the top and
bottom bands, and the supply's 20 pF in the middle. A ground spine on metal3 and a rail spine on
metal4 run up both edges, and grounded metal4 shields lie across the core under and over the bias
block, so that every path from the stage-2 drains to the stage-1 gates crosses ground.

Matching
--------

* Each RF device is one generator call with a grounded dummy finger at each end of its diffusion, so
  both dummies' diffusions sit on the source. The p and n devices are mirrored about the axis and the
  replica of each stage sits on the axis between them, in the same orientation. The halves are not
  interleaved, because each has its own source winding and a shared diffusion would couple the two
  sources.
* The reference's 1:8 pair is nine equal units of 40/1 in a 3 x 3 grid, M1 in the centre.
* The pfet mirror of the reference (M4 to M10) is one block of eight rows of 50 fingers, with the
  drains of the two large outputs interleaved finger by finger.
* Every gain-setting resistor is the unit segment of res_high_po (1.41 x 3.5 um). The reference's
  segments, its sinks' and the bias tap's lie side by side in one row with a grounded dummy at each
  end. The stage shunts and the stage-2 damping are rows of the same segment, in the same
  orientation, beside their drains, to keep the tank wiring short.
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
inp, inn                      bottom  metal3   x = -105.2, 105.2
in1p, in1n                    bottom  metal4   x = -74.1, 74.1
s1p, s1n                      bottom  metal3   x = -19.4, 19.4
g1p, g1n                      bottom  metal3   x = -6.2, 6.2
d1p, d1n                      sides   metal5   y = 100, left for p and right for n
in2p, in2n                    sides   metal5   y = 90
rail                          sides   metal5   y = 112
vdd                           sides   metal5   y = 129
en                            right   metal2   y = 130.5
g2p, g2n                      sides   metal5   y = 252.9
s2p, s2n                      sides   metal5   y = 289.3
vss                           sides   metal3   x = 195 to 200 and -200 to -195, full height
d2p, d2n                      top     metal4   x = -21.5, 21.5
outp, outn                    top     metal4   x = -10, 10
============================  ======  =======  ========================================

Checks
------

``signoff run signoff/lna_core.toml`` checks the GDS with the kit's KLayout deck and Magic's full
rules, matches it against ``build/netlist/lna_core.spice`` (the five leaf netlists and the core
subcircuit, joined by ``make netlist``), extracts it with capacitance only, and holds the whole LNA's
S12 on the extracted core at the four corners. ``signoff run signoff/lna.toml`` runs every other row
on the same extracted core. The extraction is flat; a bench reaches an inner net by its schematic
path only where it places lna_core itself, which is why the startup bench places the core and its
windings (``lna_windings``) for the copy whose bias it reads.

Magic counts the fringe beside each MIM as wiring capacitance, on top of the model's own perimeter
term, so the drawn MIMs simulate 5 to 9 % larger than the schematic's. The tanks, the stage-1 gate
loop and both turn ratios are tuned on the extracted core.

Coupling across the stages
--------------------------

The extraction (``signoff extract signoff/lna_core.toml lna_core``) has no capacitance at all between
a stage-2 drain or output and a stage-1 gate, source or input: the nets are more than 200 um apart,
with the bias block and two grounded shields between them, and Magic extracts coupling only between
nearby shapes. Within the stages it gives 2.2 fF from each stage-1 drain to its gate, mostly where the
gate bars of the device run beside its drain strap, and 0.5 fF from each stage-2 drain to its gate.
