Gain spread over the corners
============================

The S21 of the first build spanned 9.70 dB (ss_hot) to 15.46 dB (ff_cold) against the window of 10
to 14 dB, and its noise figure reached 5.42 dB at ss_hot against 5 dB. Figures were from ``signoff sim
signoff/lna.toml sparam`` and ``noise`` on the schematic at each corner. The design now spans 11.49 to
13.28 dB, with a noise figure of 3.55 dB at ss_hot (``signoff run signoff/lna.toml``, schematic), and
the rows s21_low, s21_high, function and nf are met at every corner.

Cause
-----

The stage currents followed the supply and the reference's own errors, not the RF device's gm. The
operating points of the first build's sparam deck at tt, at 1.62 V and at 1.98 V (schematic) show
three measured causes:

- The reference's output pfets (M5, M6) and the replicas' iref sources ran in triode. |Vds| was
  0.12 and 0.10 V against a Vdsat of 0.12 V at 1.8 V, and 0.08 V at 1.62 V. The drop across them
  followed vdd, so the replica currents moved from 88 to 120 µA (stage 1) and from 216 to 312 µA
  (stage 2) between 1.62 and 1.98 V, and the supply current from 6.7 to 9.5 mA.
- The reference's pfet mirror ran its two sides at unequal drain voltages, 1.14 V on M3 against
  0.50 V on the diode M4 at 1.8 V (0.97 V against 0.50 V at 1.62 V). Its own current moved from
  6.9 to 7.8 µA over the supply range.
- Against tt, stage 1 ran 22 % low at ss_hot, 52 % low at ss_cold and 27 % high at ff_cold. A
  constant gm of the RF device needs about 36 % more current at ss_hot and 38 % less at ff_cold, and
  a gm that follows 1/R of res_high_po needs 2 % and 17 % less (transistor sweeps of one 4 µm RF
  finger at Vds = vdd − 0.45 V at each corner).

The sensitivity table of the first build is in the corner budget note.

Attempts
--------

1. Load and degeneration (2026-12-22). A lower stage-1 shunt (about 620 Ω), a larger stage-2 source
   coil (3 nH), and both together. The span fell from 6.35 dB to 6.13, 5.84 and 5.70 dB, with 0.8 to
   1.7 dB less gain at tt. Not kept, since the spread stays and the noise figure rises.
2. Reference law (2026-12-22). A beta multiplier from one 4 µm RF finger with K = 4 and K = 2, with an
   ideal mirror, scaled to the RF device at each corner. The RF gm moved by −15 to −28 % and +50 to
   +62 % against tt. The core's own gm·R moved from 0.70 to 0.88 over the corners, and at ff_cold the
   RF device at its full drain voltage has 31 % more gm than the diode-connected core at the same
   current density. Not built.
3. Resistive degeneration of stage 2 (2026-12-22). About 130 Ω of res_high_po in each stage-2 source,
   with a scaled resistor under the replica. The gain fell by 5 dB at every corner and the span stayed
   at 6.3 dB, because stage 1 and the interstage carry most of the spread. Not kept.
4. Bias and stages rebuilt (2026-12-22). A beta multiplier near weak inversion (I ∝ T/R) with
   long-L pfet outputs that stay saturated, the tanks on a rail a fixed drop below vdd, and every
   replica drain held at that rail; the stages rebuilt around their Z12 null. The stage currents
   moved by 1.2 % over the supply at tt, and by +4 %, −25 % and −1 % at ss_hot, ss_cold and ff_cold.
   S21 spanned 9.32 dB (ss_hot) to 13.44 dB (ff_cold). Kept, but ss_hot still missed.
5. Loads set by the resistor (2026-12-22). The stage-2 drain shunt became five unit segments in
   parallel (about 200 Ω), so the stage-2 load rises with R while its gm falls with 1/R, and stage 1
   went to one segment (about 1 kΩ) for the gain. The output DC blocks became 0.45 pF, whose
   reactance in series with the mixer offsets the detuning of the MIM corner, and tank 1 went to
   7.35 nH. S21 spanned 11.06 to 13.23 dB. Kept. Levers that did not narrow the spread (ss_hot
   lowest / ff_cold highest): tank inductances alone (lt1 6.5 to 7.6 nH, lt2 7.0 to 7.4 nH) shift
   every corner alike (spread 4.07 to 4.25 dB); Lg1 of 12.4 nH (9.54 / 13.47 dB, S11 −8.99 dB at the
   cap-low corner); the stage-1 shunt alone (spread 4.08 and 4.16 dB); a 2 kΩ stage-1 shunt
   (10.90 / 13.47 dB, S11 −8.46 dB at the cap-low corner).
6. Temperature slope of the bias (2026-12-22). Each reference output gives up about one M1 Vgs over
   three unit segments to a native follower. That current stays near 180 µA over temperature and
   falls at ss, so the replicas get a PTAT current less a nearly constant part. Stage 1 now moves
   +30 % at 105 C and −25 % at −40 C at tt. Alone it added 0.76 dB at ss_hot against ff_cold; with
   attempt 5, S21 spans 11.47 to 13.25 dB. Kept. Tries that did not help: lvt devices on the unit
   side of the beta multiplier (the loop settled near 0.2 mA a stage); longer beta-multiplier
   devices (0.1 dB); a wider follower (the sink current hardly changes once its Vgs is near zero).
