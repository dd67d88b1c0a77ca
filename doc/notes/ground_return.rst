Ground return
=============

The LNA returns to the board through two ground pins. vss carries the core, stage 2's source
windings and the wire loads of the pins that meet a coil. vss1 carries stage 1's two source windings
and nothing else. On the board each pin takes two 1 nH bond wires in parallel, which the benches
model as 0.5 nH and 0.1 Ω from the pin to the board's ground. Every figure in this note comes from
the extracted core (capacitance only) with the coils of ``spice/lna.spice``.

Bench fixture
-------------

``benches/supply.spice`` holds both bonds, and every bench of the whole LNA that includes it places
the LNA on them. The mixer's loads and the output ports return to ``lvss``, the LNA's vss after its
bond, because on the die they return there. Only the 50 Ω sources, the supply and the enable driver
return to the board's ground, node 0.

================== ================= ========== =====================
Element            From              To         Value
================== ================= ========== =====================
lgnd, rgnd         lvss (pin vss)    node 0     ground_bond, 0.1 Ω
lgnd1, rgnd1       lvss1 (pin vss1)  node 0     ground_bond, 0.1 Ω
lsup, rsup         vdd (pin)         supply     1 nH, 0.1 Ω
mixer capacitors   outp, outn        lvss       30 fF
mixer resistors    outp, outn        lvss       100 Ω (ports 3 and 4)
sources            inp, inn          node 0     50 Ω (ports 1 and 2)
================== ================= ========== =====================

The parameter ``ground_bond`` is 0.5 nH, and both bonds follow it, so a sweep scales them together.
ngspice's port sources read S-parameters right with their second node on ``lvss``. The test
``test_network_from_wrdata_floating_port_return`` checks such a case against a nodal solution.

The probed fixture of the stage two-ports (the stages and null benches and the stage part of the
stability bench) ties vss and vss1 to node 0, because the voltage of a shared bond is not a property
of one stage. The supply and startup benches place several copies of the LNA with their own supply
ramps, so each copy carries its own pair of bonds, of the same 0.5 nH and 0.1 Ω, and the startup
bench's monitor copies read the core's nets against that copy's vss. The model bench's block runs
drive the core's pins with vss at node 0, as the stage two-ports do; its run of the whole LNA has the
bonds.

Normal operation
----------------

The two sides' differential currents cancel in each bond, so the bonds and the vss1 pin leave the
differential figures where they were. At tt, from ``signoff sim signoff/lna.toml sparam noise
--corner tt``:

=========================== ===================== ============================
Figure                      ideal vss, 95d3ae4    bonds and vss1, 23fe26d
=========================== ===================== ============================
S21, 2.4 to 2.5 GHz         12.33 to 12.53 dB     12.33 to 12.53 dB
S11                         −13.39 dB             −13.39 dB
S12                         −74.60 dB             −74.60 dB
Noise figure                2.753 dB              2.753 dB
Supply current              8.723 mA              8.724 mA
=========================== ===================== ============================

Stage 1 draws 2.13 mA a side at tt, so vss1 sits 0.4 mV above the board, against about 0.45 mV for
vss. The bias refers stage 1's gates to vss, and that difference is far below what moves its
current.

Common mode
-----------

The two sides share no tail, so the common mode has the differential gain, and all of its current
returns through the ground pins. With the bonds and vss1, from ``signoff sim signoff/lna.toml
stability --corner tt,ss_cold,ss_hot,ff_cold`` at daa6083:

========= ============= ========= ============ =================
Corner    cm K          at        cm mu        cm mu, 1–10 GHz
========= ============= ========= ============ =================
tt        5.37          0.79 GHz  1.0006       1.023
ss_cold   6.90          0.75 GHz  1.0007       1.030
ss_hot    5.70          0.21 GHz  1.0007       1.030
ff_cold   3.83          0.79 GHz  1.0005       1.017
========= ============= ========= ============ =================

The least mu sits at 0.1 GHz at every corner, where it measures the loss of the DC-blocking MIMs.
The differential K stays at 86 or more and the stage two-ports are unchanged.

Why stage 1 has a pin of its own
--------------------------------

With one bond under the whole of vss, the common-mode K fell to 0.40 at tt and mu to −0.96 at
ff_cold near 0.9 GHz (see the shared ground bond note). Stage 1's source windings set its input
match, and a shared bond adds to them the voltage that stage 2's, the tanks' and the output loads'
common-mode currents make across it. That closes a loop from the output back to stage 1's sources.
On a pin of its own, stage 1's source windings carry only their own current.

The alternatives, each with the fixture's 0.5 nH, were run on the same extracted core with the
stability bench's ``xlna`` line changed for the run and not kept (at daa6083):

=================================== ================ ========== ================= ==========
Stage 1's source return             cm K, tt         cm mu, tt  cm K, ff_cold     cm mu, ff_cold
=================================== ================ ========== ================= ==========
joined to vss, one bond             0.40 at 0.89 GHz 0.84       0.015 at 0.94 GHz −0.96
joined to vss through 5 Ω           0.74 at 0.89 GHz 0.99       0.26 at 0.94 GHz  −0.75
joined to vss through 10 Ω          −2.6 at 2.37 GHz −1.81      −0.56 at 2.37 GHz −0.74
vss1 with its own bond              5.37 at 0.79 GHz 1.0006     3.83 at 0.79 GHz  1.0005
=================================== ================ ========== ================= ==========

A resistor that can damp the loop also moves it into the band, and it takes stage 1's DC drop,
which the replicas do not see (the supply current fell from 8.72 to 7.93 mA with 5 Ω). The second
pin costs a pad and two bonds. The windings are lumped models outside the core (``lna_windings`` in
``spice/lna.spice``), so the core's layout does not change.

Ground inductance margin
------------------------

``make ground`` (``tools/ground.py``) takes the stability deck and the extracted core from signoff
at tt, keeps only the whole LNA's S-parameters, and reruns that deck at tt and ff_cold with both
bonds scaled together. It walks a grid of 0.5 to 4 nH a bond, then bisects five times between the
last stable and the first unstable grid point. Stable means common-mode K and mu of at least 1 from
0.1 to 10 GHz. At 0.5 nH it repeats the stability bench's figures.

From ``make ground`` at ff3e6f7, on the core as redrawn with its gate resistances and RF lines:

========= ================= ================== ===================
Corner    largest stable    first unstable     where K falls
========= ================= ================== ===================
tt        2.97 nH           3.00 nH            2.82 GHz
ff_cold   1.98 nH           2.00 nH            0.53 GHz
========= ================= ================== ===================

The largest stable ground inductance is 1.98 nH a bond, at ff_cold, 3.97 times the fixture's 0.5 nH,
against a target of at least 0.75 nH. At ff_cold the least K near 0.5 to 0.8 GHz falls from 3.46 at
0.5 nH to 0.995 at 2.0 nH. At tt the limit comes from a second common-mode loop near 2.82 GHz, whose
K drops to 0.96 at 3.0 nH. The bisection assumes one crossing between grid points, so a window of
instability narrower than a grid step would be missed.

The first sweep, on the core before the redraw (daa6083), gave 2.94 nH at tt and more than 4 nH at
ff_cold. The redraw brought the ff_cold limit down to 1.98 nH; the cause within the redraw was not
isolated.

The sweep was run again on the final core, with the low-gain switch drawn and off, the steeper bias
slope, the 4.5 µm stage-1 shunt segments and tank 1 at 5.7 nH (``make ground`` at commit 8010a1b; the input shunt switches and the stage-2 gate follower were resized after it, which moved S21 and S11 in the high-gain mode by at most 0.02 dB at the four corners, and the sweep was not repeated):

========= ================= ================== ===================
Corner    largest stable    first unstable     where K falls
========= ================= ================== ===================
tt        3.03 nH           3.06 nH            2.82 GHz
ff_cold   1.69 nH           1.70 nH            0.56 GHz
========= ================= ================== ===================

The ff_cold limit fell from 1.98 to 1.69 nH a bond; the stage-1 load is higher than before (longer
shunt segments), which is the likeliest cause, but the change was not isolated. Every sweep here fed
vdd through the benches' 1 nH and ran on a core changed since, so none is the current core's margin:
the datasheet's limit is the fixture's 0.5 nH a pin, and with vdd from a stiff source the common
mode fails K and mu of at least 1 at 0.75 nH a pin, short of the 0.75 nH target (a run of the whole
extracted LNA that no make target repeats). The sweep runs the high-gain mode only; in the low-gain
mode the switches load both tanks' common mode as well, and its common-mode K at 0.5 nH is 19.7 or
more at every corner (the stability bench).
