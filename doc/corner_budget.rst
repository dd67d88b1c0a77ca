Corner budget
=============

The S21 of the LNA must stay within 10 to 14 dB over 2.4 to 2.5 GHz at every corner, and its noise
figure under 5 dB. The budget below takes the slope of S21 and NF against each corner quantity alone,
measured at tt, and adds the slopes up for each sign-off corner. The sum predicted the first build's
corners within 0.1 dB of S21 and 0.3 dB of NF, so the slopes are what each part of the design must
hold.

The first sensitivity tables and crossings below were run on the schematic, before the core was
drawn; later sections repeat them on the extracted core, last with the gate resistances, RF lines
and ground return in place. There the four sign-off corners give S21 from 10.14 dB (ss_hot) to
13.86 dB (ff_cold) and NF up to 4.06 dB (ss_hot), from ``signoff run signoff/lna.toml`` on commit
0988f16. ``make sensitivity`` and ``make crossings``
take their decks from the extracted core.

``make sensitivity`` runs the sparam and noise benches at tt with one quantity moved at a time (the
process of the transistors, the resistor corner, the MIM corner, the supply and the temperature). It
takes each deck from ``signoff sim`` at tt, swaps the corner's model files and values, and writes
``build/sensitivity/report.txt``.

Sensitivity of the first build
------------------------------

Figures from ``make sensitivity`` on the first build's schematic (2026-12-22). Each S21 and NF entry
is the change against tt (S21 12.45 dB at 2.4 GHz and 12.79 dB at 2.5 GHz, NF 3.54 dB, supply current
8.17 mA).

.. list-table::
   :header-rows: 1

   * - Quantity alone
     - Supply current (mA)
     - S21 at 2.4 GHz (dB)
     - S21 at 2.5 GHz (dB)
     - NF (dB)
   * - process ss
     - 7.28
     - −0.98
     - −0.95
     - +0.32
   * - process ff
     - 9.34
     - +1.31
     - +1.30
     - −0.37
   * - res high
     - 7.36
     - −0.17
     - −0.14
     - +0.07
   * - res low
     - 9.25
     - +0.13
     - +0.09
     - −0.06
   * - cap high
     - 8.17
     - −0.12
     - −0.37
     - +0.33
   * - cap low
     - 8.17
     - −0.18
     - +0.12
     - −0.16
   * - vdd 1.62 V
     - 6.74
     - −0.75
     - −0.74
     - +0.22
   * - vdd 1.98 V
     - 9.54
     - +0.55
     - +0.55
     - −0.16
   * - temp −40 C
     - 6.63
     - +0.56
     - +0.52
     - −0.56
   * - temp 105 C
     - 9.46
     - −0.72
     - −0.69
     - +0.67

Added up, the slopes give 9.71 dB at ss_hot (9.70 dB measured), 15.37 dB at ff_cold (15.46 dB) and an
NF of 5.14 dB at ss_hot (5.42 dB).

Reading
-------

Three lines carry the spread. The transistor process moves S21 by about ±1.1 dB, because the first
build's bias gave the slow devices 11 % less current where they need more. The supply moves it by
−0.75 and +0.55 dB through the triode current sources of the bias. The temperature moves it by about
±0.6 dB, and stage 1 needs about 36 % more current at ss_hot to hold its gm. The resistor corner
alone moves S21 by less than 0.2 dB, and the MIM corner detunes the band edges by up to 0.37 dB.

Budget
------

The window is 4 dB wide. Centred near 12 dB at tt, each extreme corner may move S21 by at most about
1.5 dB, which leaves 0.5 dB to the limit. The lines of that budget, what the first build and the
design give at 2.5 GHz (the worse band edge at both corners), and the part of the design that holds
each:

.. list-table::
   :header-rows: 1

   * - Line
     - First build, ss_hot / ff_cold
     - Design, ss_hot / ff_cold
     - Budget
     - Held by
   * - Supply
     - −0.74 / +0.55 dB
     - −0.35 / +0.32 dB
     - ±0.3 dB
     - Saturated current sources and replica drains on a rail a fixed drop below vdd, so each
       stage current moves 0.16 % over the supply (row supply_spread). What is left is the RF
       devices' own Vds, which follows the rail.
   * - Process
     - −0.95 / +1.30 dB
     - −0.23 / +0.45 dB
     - ±0.6 dB
     - A reference whose outputs rise where the RF gm falls: a weak-inversion beta multiplier
       (I ∝ T/R) less a native Vgs/R current that falls at ss and rises at ff
   * - Temperature
     - −0.69 / +0.52 dB
     - −0.39 / +0.23 dB
     - ±0.5 dB
     - The same reference: the PTAT outputs less a nearly constant part give stage 1 +30 % of
       current at 105 C and −25 % at −40 C
   * - Resistor corner
     - −0.14 / +0.09 dB
     - +0.42 / −0.67 dB
     - opposing the process line
     - Both drain loads are set by res_high_po (one unit segment on stage 1, five in parallel on
       stage 2), so the gain rises with R while the current falls with 1/R. The sign-off corners
       pair ss with R high and ff with R low, so this line works against the process line there.
   * - MIM corner
     - −0.37 / +0.12 dB
     - −0.35 / +0.00 dB
     - ±0.4 dB
     - 0.45 pF output DC blocks in series with the mixer, whose gain rises with the MIM value
       and offsets the detuning of the input and the tanks
   * - Sum
     - −2.89 / +2.58 dB
     - −0.90 / +0.33 dB
     - ±1.5 dB
     -

Sensitivity of the design
-------------------------

Figures from ``make sensitivity`` on the design's schematic (2026-12-22). Against tt: S21 12.22 dB at
2.4 GHz and 12.33 dB at 2.5 GHz, NF 2.71 dB, supply current 8.72 mA.

.. list-table::
   :header-rows: 1

   * - Quantity alone
     - Supply current (mA)
     - S21 at 2.4 GHz (dB)
     - S21 at 2.5 GHz (dB)
     - NF (dB)
   * - process ss
     - 9.12
     - −0.33
     - −0.23
     - +0.05
   * - process ff
     - 8.32
     - +0.55
     - +0.45
     - −0.08
   * - res high
     - 7.57
     - +0.36
     - +0.42
     - +0.01
   * - res low
     - 10.37
     - −0.60
     - −0.67
     - +0.01
   * - cap high
     - 8.72
     - +0.10
     - −0.35
     - +0.19
   * - cap low
     - 8.72
     - −0.47
     - +0.00
     - −0.09
   * - vdd 1.62 V
     - 8.71
     - −0.33
     - −0.35
     - +0.03
   * - vdd 1.98 V
     - 8.72
     - +0.31
     - +0.32
     - −0.03
   * - temp −40 C
     - 6.66
     - +0.23
     - +0.23
     - −0.45
   * - temp 105 C
     - 11.17
     - −0.39
     - −0.39
     - +0.48

Added up, the slopes give 11.43 dB at ss_hot (11.49 dB measured by ``signoff run`` as the lowest in
band) and 12.66 dB at ff_cold (13.28 dB measured as the highest in band). At ff_cold the lines
interact: the fast, cold devices at the low resistor corner gain 0.6 dB more than their sum. The noise
figure adds up to 3.49 dB at ss_hot (3.55 dB measured).

Sensitivity with the gate resistances, lines and ground return
--------------------------------------------------------------

The core was redrawn so that each RF device's gate resistance and each RF line's resistance and
inductance are elements of every bench (findings DR15 to DR23 of the design review). The redraw and those
elements cost about 1 dB of S21 at tt, which a one-segment stage-2 shunt won back. Figures from
``make sensitivity`` at commit ff3e6f7 on the extracted core, against tt: S21 12.32 dB at 2.4 GHz and
12.16 dB at 2.5 GHz, NF 3.01 dB.

.. list-table::
   :header-rows: 1

   * - Quantity alone
     - S21 at 2.4 GHz (dB)
     - S21 at 2.5 GHz (dB)
     - NF (dB)
   * - process ss
     - −0.70
     - −0.66
     - +0.13
   * - process ff
     - +0.82
     - +0.79
     - −0.14
   * - res high
     - +0.06
     - +0.13
     - +0.03
   * - res low
     - −0.22
     - −0.27
     - −0.01
   * - cap high
     - −0.26
     - −0.54
     - +0.16
   * - cap low
     - +0.03
     - +0.35
     - −0.07
   * - vdd 1.62 V
     - −0.31
     - −0.31
     - +0.05
   * - vdd 1.98 V
     - +0.28
     - +0.29
     - −0.04
   * - temp −40 C
     - +0.40
     - +0.40
     - −0.52
   * - temp 105 C
     - −0.54
     - −0.53
     - +0.56

Added up, the slopes give 10.25 dB at ss_hot (10.14 dB measured by ``signoff run`` as the lowest in
band, at 2.5 GHz) and 13.72 dB at ff_cold (13.86 dB measured as the highest). The noise figure adds
up to 3.94 dB at ss_hot (4.06 dB measured). Both figures are from ``signoff run signoff/lna.toml`` at
commit 0988f16.

Targets missed
--------------

With the gate resistances, lines and ground return in place, the design targets S21 of at least
10.5 dB at ss_hot and at most 13.5 dB at ff_cold, and NF of at most 3.5 dB at tt. The NF target is
met (3.01 dB). The S21 targets are missed: the corners span 10.14 to 13.86 dB, 3.72 dB, against 3 dB
for the targets. The specification's limits of 10 and 14 dB hold with 0.14 dB to spare at each end,
which the final tuning balanced on purpose.

The spread grew by about 0.7 dB against the design's schematic slopes above, in three lines:

- the transistor process moves S21 by −0.7 and +0.8 dB, against −0.3 and +0.5 dB before;
- the resistor corner, which the stage-2 shunt uses to offset gm's fall with 1/R, now helps by only
  +0.1 dB at res high, against +0.4 dB, because the one-segment shunt carries a smaller share of the
  stage-2 load;
- the MIM corner costs 0.5 dB at the upper band edge at cap high, against 0.35 dB.

Attempts, each on the extracted core with the lines in place, at tt, ss_hot and ff_cold (S21 lowest
and highest in band, in dB), before the final tuning and at commit ea56ed3, by removing or adding
unit segments in the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Shunt segments, stage 1 and stage 2
     - tt
     - ss_hot
     - ff_cold
     - Span
   * - 2 and 1 (the design)
     - 12.04 to 12.16
     - 10.05 to 10.35
     - 13.58 to 13.69
     - 3.64
   * - 1 and 2
     - 13.03 to 13.14
     - 11.22 to 11.44
     - 14.32 to 14.60
     - 3.38
   * - 3 and 1
     - 10.34 to 10.50
     - 8.41 to 8.76
     - 11.84 to 11.90
     - 3.49
   * - 2 and 2
     - 10.97 to 11.08
     - 9.20 to 9.49
     - 12.21 to 12.34
     - 3.14

Two stage-2 segments give the narrowest span, but 1 dB less gain, which the parasitics had taken.
A further tuning of the tanks and the stage-1 gate loop that maximised the least margin at ss_hot and
ff_cold reached 0.14 dB at each. Closing the targets needs about 0.7 dB less spread, most likely
from a stage-1 bias that holds gm against the process, or 1 dB of gain that does not depend on the
corner so that the two-segment stage-2 shunt can return; neither was tried in this revision.

Corner crossings
----------------

``make crossings`` runs the sparam, noise and startup benches once at the crossings that the
sign-off corners leave out: fast transistors at 105 C and 1.62 V with passives low, typical
transistors with passives high and with passives low, and slow transistors at −40 C and 1.98 V with
passives high. Figures from ``make crossings`` on the design's schematic (2026-12-22). Every limit of
the specification and every project row holds there:

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - Least headroom (mV)
     - Start-up (µs)
     - Supply power (mW)
   * - ff, 1.62 V, 105 C, passives low
     - 10.56 to 10.96
     - −9.85
     - 3.11
     - 86.6
     - 1.49
     - 20.6
   * - tt, 1.8 V, 27 C, passives high
     - 12.40 to 12.70
     - −10.35
     - 2.92
     - 214
     - 1.66
     - 13.6
   * - tt, 1.8 V, 27 C, passives low
     - 11.17 to 11.66
     - −10.25
     - 2.63
     - 218
     - 1.40
     - 18.7
   * - ss, 1.98 V, −40 C, passives high
     - 12.77 to 12.99
     - −10.89
     - 2.47
     - 82.5
     - 1.50
     - 12.1

The first run of the crossings on this bias found the ix current source of the rail follower's
replica at 32.5 mV over Vdsat fast and hot at 1.62 V, against the 50 mV rule. The replica was widened
from 1 to 1.5 µm, which lowers its gate by a few tens of millivolts, and that case now keeps 86.6 mV.
The power row holds at typical only. At typical transistors with the resistors low the supply power
is 18.7 mW, because the reference current follows 1/R; at fast, hot and 1.62 V it is 20.6 mW.

Crossings on the extracted core
-------------------------------

The same run on the extracted core (``make crossings`` at commit 62600af, 2026-12-22) also holds
every limit. The fast, hot case at 1.62 V with passives low is the closest, with S21 0.44 dB and S11
0.72 dB inside their limits:

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - Least headroom (mV)
     - Start-up (µs)
     - Supply power (mW)
   * - ff, 1.62 V, 105 C, passives low
     - 10.44 to 10.67
     - −8.72
     - 3.04
     - 93.3
     - 1.57
     - 20.9
   * - tt, 1.8 V, 27 C, passives high
     - 11.92 to 12.48
     - −11.13
     - 2.80
     - 203
     - 1.71
     - 13.6
   * - tt, 1.8 V, 27 C, passives low
     - 11.15 to 11.42
     - −9.10
     - 2.56
     - 215
     - 1.46
     - 18.7
   * - ss, 1.98 V, −40 C, passives high
     - 12.14 to 12.67
     - −11.45
     - 2.37
     - 72.8
     - 1.42
     - 11.8

Crossings with the gate resistances, lines and ground return
------------------------------------------------------------

The same run on the redrawn core, with the gate resistances, RF lines and ground bonds in every bench
(``make crossings`` at commit 750a70f, 2026-12-22), holds every limit with more room than the
sign-off corners: S21 stays between 11.76 and 12.27 dB at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - Least headroom (mV)
     - Start-up (µs)
     - Supply power (mW)
   * - ff, 1.62 V, 105 C, passives low
     - 12.13 to 12.22
     - −11.05
     - 3.37
     - 93.3
     - 1.57
     - 20.7
   * - tt, 1.8 V, 27 C, passives high
     - 11.76 to 12.15
     - −11.74
     - 3.21
     - 203
     - 1.71
     - 13.5
   * - tt, 1.8 V, 27 C, passives low
     - 12.16 to 12.27
     - −11.01
     - 2.93
     - 222
     - 1.46
     - 18.5
   * - ss, 1.98 V, −40 C, passives high
     - 11.87 to 12.24
     - −11.89
     - 2.72
     - 72.7
     - 1.42
     - 11.7


Gain held at the corners
------------------------

The low-gain switch is drawn into the core, and in the high-gain mode its off switches, coupling
MIMs and series resistors load tank 1 with about 0.1 pF a side. The corner budget's gain window,
S21 of at least 10.5 dB and at most 13.5 dB over the band at every corner in the high-gain mode, is
a project row pair (gain_held_low and gain_held_high). It is missed at ss_hot and ff_cold after
three recorded attempts, and the two rows stand in ``signoff/pending`` with their best figures. The
specification's own limits of 10 and 14 dB hold with about 0.22 dB to spare at each end.

Every figure below is from ``signoff sim signoff/lna.toml sparam`` on the extracted core with the
gate resistances, RF lines and ground bonds in place, S21 lowest and highest in band in dB.

The first attempt steepens the bias's temperature slope. The reference's resistor goes from seven
unit segments to six and each native follower's from three to two, so the stage currents keep their
value at tt (2.10 and 1.70 mA) and rise 23 % to ss_hot and fall 21 % to ff_cold, against 18 % and
15 % before. Five unit counts were tried before the switch was drawn:

.. list-table::
   :header-rows: 1

   * - Reference and followers (units)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 7 and 3 (before)
     - 12.16 to 12.33
     - 11.27 to 11.67
     - 10.14 to 10.52
     - 13.77 to 13.86
   * - 7 and 2
     - 11.16 to 11.29
     - 9.25 to 9.63
     - 9.64 to 10.00
     - 11.86 to 12.04
   * - 5 and 1
     - 10.86 to 10.98
     - 7.97 to 8.34
     - 9.89 to 10.26
     - 9.43 to 9.82
   * - 5 and 2
     - 12.82 to 13.02
     - 12.39 to 12.80
     - 10.50 to 10.89
     - 14.44 to 14.51
   * - 6 and 2 (the design)
     - 12.17 to 12.33
     - 11.13 to 11.53
     - 10.23 to 10.61
     - 13.57 to 13.66
   * - 6 and 3
     - 12.68 to 12.87
     - 12.20 to 12.62
     - 10.45 to 10.84
     - 14.38 to 14.44

The steeper slope narrows the span from 3.72 to 3.43 dB. A steeper one still takes ss_cold, where
the slow process and the cold work against each other, below the others, and the least headroom of
the bias falls from 79 to 62 mV at ss_cold with the chosen counts.

The second attempt asks how much any bias could give. With ideal current sources in place of the
stage currents at ss_hot, 40 % and 60 % more stage-1 current give 10.48 and 10.54 dB, and the same on
stage 2 gives 10.22 and 10.18 dB. Stage 2 runs at 0.38 V of overdrive at tt and 0.57 V at ss_hot, in
velocity saturation, so its gm falls about 20 % at ss_hot at any current. A bias that held the gm of
stage 1 exactly would therefore reach about 10.5 dB at ss_hot and no more, and a gm-defining loop on
the RF finger was not built for that reason.

The third attempt retunes the circuit around the drawn switch. Its off load first took the band
down (tt 11.39 to 12.08 dB, ss_hot 8.88 to 9.91 dB). Tank 1 was moved from 6.79 to 5.3 nH, tank 2
from 7.82 to 7.2 nH and each gate loop by 0.9 to 1 of its value, and the stage-1 shunt segments were
lengthened from 3.5 to 4.8 um, which raises the stage-1 load by up to 27 % without a change of
corner behaviour. Tank 2 and the stage-2 gate loop had no useful effect, and a shorter stage-1 gate
loop lifted the upper band edge only at the cost of S11 at ff_cold (−7.98 dB at 0.92 of the loop).
Some of the settings, with the shunt segments at 4.5 um unless stated. Every row but the last was run
with the first coupling MIMs of the switch, 3 pF a side; the last has the final 2.5 pF ones, whose
smaller load gave back about 0.1 dB:

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - ss_hot
     - ff_cold
     - Span
   * - Tank 1 6.79 nH, segments 3.5 um, switch drawn
     - 11.39 to 12.08
     - 8.88 to 9.91
     - 13.17 to 13.57
     - 4.69
   * - Tank 1 6.0 nH, segments 3.5 um
     - 11.60 to 11.88
     - 9.45 to 10.05
     - 13.15 to 13.22
     - 3.77
   * - Tank 1 5.7 nH, gate loop 1 at 0.98
     - 12.21 to 12.30
     - 10.19 to 10.50
     - 13.49 to 13.72
     - 3.53
   * - Tank 1 5.7 nH, segments 4.8 um
     - 12.29 to 12.38
     - 10.24 to 10.58
     - 13.62 to 13.82
     - 3.58
   * - Tank 1 5.7 nH (the design)
     - 12.25 to 12.34
     - 10.22 to 10.55
     - 13.54 to 13.77
     - 3.55

The last row is the design. Closing the window needs about 0.55 dB less span. What is left of it is
the transistor process of stage 2, which no bias of its current can hold, and the cap corner, which
takes ss_hot's upper band edge 0.33 dB below its lower one. A stage 2 at a lower current density (a
wider device at the same current, which also lowers its gate resistance's share) or a gain that is
set by a ratio of like parts would be the next step; neither fits in the present core without a
redraw of stage 2.

Sensitivity of the final design
-------------------------------

Figures from ``make sensitivity`` at commit 8010a1b on the extracted core, with the low-gain switch
drawn and off. Against tt: S21 12.29 dB at 2.4 GHz and 12.25 dB at 2.5 GHz, NF 3.00 dB, and a
low-gain step of 16.52 to 17.01 dB. The last column is the step over the band, itself; it was run
before the input shunt switches were widened from 6 to 8 µm, which lifted the step by about 0.45 dB
at every corner and moved S21 and S11 in the high-gain mode by at most 0.02 dB.

.. list-table::
   :header-rows: 1

   * - Quantity alone
     - S21 at 2.4 GHz (dB)
     - S21 at 2.5 GHz (dB)
     - NF (dB)
     - Low-gain step (dB)
   * - process ss
     - −0.63
     - −0.61
     - +0.12
     - 16.36 to 16.86
   * - process ff
     - +0.74
     - +0.74
     - −0.12
     - 16.76 to 17.25
   * - res high
     - −0.05
     - +0.03
     - +0.05
     - 16.53 to 17.06
   * - res low
     - −0.10
     - −0.17
     - −0.03
     - 16.40 to 16.87
   * - cap high
     - −0.21
     - −0.51
     - +0.15
     - 16.98 to 17.41
   * - cap low
     - −0.03
     - +0.33
     - −0.05
     - 16.03 to 16.63
   * - vdd 1.62 V
     - −0.30
     - −0.30
     - +0.04
     - 16.17 to 16.65
   * - vdd 1.98 V
     - +0.26
     - +0.28
     - −0.04
     - 16.75 to 17.26
   * - temp −40 C
     - +0.20
     - +0.22
     - −0.49
     - 17.35 to 17.89
   * - temp 105 C
     - −0.49
     - −0.50
     - +0.54
     - 15.90 to 16.35

Against the sensitivity with the gate resistances and lines above, the process line is 0.07 dB
narrower at each end and the cold end of the temperature line is halved (+0.21 against +0.40 dB),
while the hot end is unchanged (−0.50 against −0.54 dB): the steeper bias slope lifts the stage
currents at 105 °C, and stage 2 turns little of it into gain. The step moves by less than 0.9 dB
with any one quantity, most with the temperature, through the switch's on-resistance.

Crossings of the final design
-----------------------------

``make crossings`` on the design as first closed (commit 8010a1b) held every limit of the
specification at the four crossings but missed two project targets there. The low-gain step fell to
14.67 dB at 2.4 GHz fast, hot and at 1.62 V with the resistors low, where the switches' on-resistance
is highest and the stage-1 shunt that sets the tank's load is 15 % low. The least headroom of the
bias fell to 36.9 mV at slow transistors, −40 °C and 1.98 V with the passives high, against the 50 mV
rule (72.7 mV before the steeper bias slope), in M25, the 10 µA load of the stage-2 replica loop,
whose drain sits one Vsg of the stage-2 gate follower (M27) under the gate bias.

Both were mended. The input shunt switches were widened from 6 to 8 µm, which lifts the step by
about 0.45 dB at every corner, and M27 was shortened from 1 to 0.75 µm, which lifts M25's drain.
``make crossings`` at commit d04e4e2 then holds every limit and every project row:

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - Step (dB)
     - Least headroom (mV)
     - Start-up (µs)
     - Supply power (mW)
   * - ff, 1.62 V, 105 C, passives low
     - 12.15 to 12.34
     - −10.36
     - 3.34
     - 15.12 to 15.60
     - 64.4
     - 1.49
     - 21.9
   * - tt, 1.8 V, 27 C, passives high
     - 11.78 to 12.07
     - −11.69
     - 3.20
     - 17.45 to 17.92
     - 200.8
     - 1.66
     - 13.8
   * - tt, 1.8 V, 27 C, passives low
     - 12.20 to 12.42
     - −10.31
     - 2.91
     - 16.42 to 16.95
     - 201.9
     - 1.40
     - 19.2
   * - ss, 1.98 V, −40 C, passives high
     - 11.72 to 11.99
     - −11.76
     - 2.75
     - 18.35 to 18.90
     - 73.8
     - 1.42
     - 11.5

The closest cases are the step at the fast, hot crossing (0.12 dB over its floor) and the headroom
at the slow, cold one, now set by M15, the stage-1 loop's load, at 73.8 mV.
