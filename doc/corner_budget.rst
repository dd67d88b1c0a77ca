Corner budget
=============

The S21 of the LNA must stay within 10 to 14 dB over 2.4 to 2.5 GHz at every corner, and its noise
figure under 5 dB. The budget below takes the slope of S21 and NF against each corner quantity alone,
measured at tt, and adds the slopes up for each sign-off corner. The sum predicted the first build's
corners within 0.1 dB of S21 and 0.3 dB of NF, so the slopes are what each part of the design must
hold.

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
1.5 dB, which leaves 0.5 dB to the limit. The lines of that budget, and the part of the design that
holds each:

.. list-table::
   :header-rows: 1

   * - Line
     - First build, ss_hot / ff_cold
     - Budget
     - Held by
   * - Supply
     - −0.75 / +0.55 dB
     - ±0.1 dB
     - Saturated current sources and replica drains on a rail a fixed drop below vdd, so each
       stage current moves less than 5 % over the supply
   * - Process and temperature
     - −1.70 / +1.87 dB
     - ±1.0 dB
     - A reference whose current rises where the RF gm falls (a beta multiplier in weak inversion,
       I ∝ T/R), closer to gm ∝ 1/R than to a constant current
   * - Resistor corner
     - −0.17 / +0.13 dB
     - ±0.3 dB
     - The stage-1 shunt dominates its load, so stage 1 rises with R while stage 2 falls with gm
   * - MIM corner
     - −0.37 / +0.12 dB at 2.5 GHz
     - ±0.3 dB
     - Loaded Q and MIM share of tank 1 and tank 2
   * - Sum
     - −2.89 / +2.58 dB at 2.5 GHz
     - ±1.7 dB
     -
