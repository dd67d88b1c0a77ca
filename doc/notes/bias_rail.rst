Tank rail and replica bias
==========================

The tanks and the stages' decoupling return to a rail held a fixed drop below vdd. A pfet diode and
two unit segments of res_high_po, fed from the reference, set a tap node, and a native follower of
400 µm carries the RF current from vdd to the rail at the density of a 1 µm native replica that sits
on the tap. Each replica drain is held at the rail by a pfet common-gate device, whose gate comes from
a matched pfet diode hung from the rail. The common-gate device feeds a high-impedance node with a
7.2 pF MIM, and a pfet follower lifts that node to the replica's gate bias. The problems below were
met while the circuit was brought up on the schematic.

Replica binned apart from the RF device
---------------------------------------

The kit's nfet_01v8 is binned by total width, so a one-finger replica and a multi-finger RF device of
the same finger width use different parameter sets. At tt and the bias of stage 1, one 4 µm finger
carried 13 % less than a sixteenth of the 64 µm device. A replica of two 4 µm fingers (8 µm, the same
bin as the RF device) tracks it within 3 % at every corner, so stage 1 now mirrors 1:8. A stage-2
replica in the RF device's bin would need four 2 µm fingers, which costs about 1.5 mA, so stage 2
still uses one 2 µm finger. At stage 2's bias (a gate near 1.1 V) the error is small, and the RF
device stays within 2.3 % of six times the replica at every corner in the startup bench. The native device of the rail follower is binned the
same way up to 101 µm of total width, so the follower is four instances of 100 µm.

Gate bias above the rail
------------------------

The first replica loop used only the pfet common-gate device, with its drain on the replica's gate.
That works for stage 1, whose gate sits near 0.82 V, but stage 2's gate sits near 1.1 V, close to or
above the rail, and the common-gate device fell out of saturation by up to 0.63 V. The pfet follower
after the loop's high-impedance node lifts the gate by one Vsg, so both stages use the same loop.

Body effect on the rail-side pfets
----------------------------------

With their wells at vdd, the matched pfet diode and the common-gate device had 0.8 V of Vsg at
ss_cold, which left the diode's sink 17 mV of drain voltage. Their wells are now tied to their
sources, as is the follower's.

Supply current with enable low
------------------------------

With enable low, the drop chain still drew 21 µA at tt, through the native replica, which conducts at
zero Vgs with its gate pulled to vss. A pfet switch at the top of the chain now opens it, and the
disabled current is 1.4 nA at tt.

Headroom of the ix source at a crossing
---------------------------------------

The crossings run (fast transistors, 105 C, 1.62 V, passives low) found the reference output that
feeds ix at 32.5 mV over Vdsat, against the 50 mV rule, while every sign-off corner kept at least
77 mV. There the drop to the tap is smallest and the native replica's Vgs largest, so ix comes
closest to vdd. The replica was widened from 1 to 1.5 µm, so that it runs at about 70 % of the
follower's current density and ix sits a few tens of millivolts lower. That case now keeps 86.6 mV,
and the least margin over the sign-off corners is 77.5 mV, at ss_cold (``make crossings`` and
``signoff run signoff/lna.toml``). The rail now sits 40 mV above the tap at tt.
