# handset-lna datasheet

handset-lna is a 2.45 GHz differential low-noise amplifier, hard IP on SKY130 for a low-power radio.
Two common-source stages on nfet_01v8 reach a reverse isolation better than −70 dB without a
cascode: the gate and source windings of each stage are coupled (k = 0.7) with the turn ratio that
nulls Z12 of the embedded stage, and a drain-source MIM in each stage makes that null reachable.
The transformers, tanks and chokes sit outside the drawn core (400 × 360 µm) as Q = 10 models. Every
figure below is from the extracted core with its RF devices' gate resistances and its RF lines'
resistance and inductance in place, with both ground pins returned and vdd fed through bond wires.

![Layout of the core](layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | RF input, 50 Ω per side, DC-blocked on chip |
| outp, outn | out | RF output into the mixer (100 Ω ‖ 30 fF per side), DC-blocked on chip |
| en | in | enable, high for on |
| lg | in | mode select, high for the low-gain mode while en is high |
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| vss1 | ground | return of stage 1's source windings, bonded apart from vss |

The core's other pins (in1, g1, s1, d1, in2, g2, s2, d2 and rail, each p and n) meet the windings,
which `spice/lna.spice` describes as `lna_windings`. Place the stage-1 transformers and tank-1 coils
at the core's bottom edge, the stage-2 transformers at its sides between the in2 pins (y = 90 µm) and
the g2 and s2 pins (y = 253 and 289 µm), and the tank-2 coils and the mixer at its top corners; the
layout note gives every pin's position. The coil models include no leads, so keep each coil's
terminals at its pins.

## Integration limits

Bond vss and vss1 to the board's ground separately, each through two 1 nH wires in parallel, and
return the mixer's inputs to vss on the die. Each pin's inductance, the mutual inductance of its two
wires included, must stay within 0.5 nH: two wires that couple, as adjacent bonds do, come to more
than half of one wire's inductance. The coils and bonds outside the core must stay inside the limits
below, which hold every row of the specification and every low-gain row at the corners named.

| Limit | Value | Where it comes from |
|---|---|---|
| Ground inductance, each of vss and vss1 | 0.5 nH or less a pin, counting the mutual inductance of its wires, with vdd fed through 1 nH and 0.1 Ω as in every bench | every bench returns each pin through 0.5 nH and 0.1 Ω, where the common-mode K and mu are at least 1 from 0.1 to 10 GHz at the four corners in both modes (the mode tables below). More does not hold: at 1.6 nH a pin the common mode fails K and mu of at least 1 at ff_cold, and with vdd from a stiff source it fails at 0.75 nH a pin. Both cases were found in runs of the whole extracted LNA that no make target of this project repeats, and no sweep of the current core gives a larger limit |
| Coils: every transformer winding and tank coil | Q 9.87 to 10.18 at 2.45 GHz and −1.46 to +1.35 % of the nominal inductance, each coil on its own; with all coils moving together, Q 9.79 to 10.28 and −2.29 to +2.11 % | `make coils` at dd1f22d, extracted core at ss_hot and ff_cold, both modes; the gain rows bound it (the document Coil window) |
| Supply current at enable | 37.5 mA peak at ff_cold (26.0 mA at tt) for up to 0.7 µs | startup bench in the CI run named under Results; the start-up transient below gives each corner |
| Supply feed | vdd through 1 nH and 0.1 Ω | every bench of the whole LNA; the ground inductance limit and the common-mode K and mu hold with it |
| Source and load | 50 Ω each input pin, 100 Ω ‖ 30 fF each output pin to vss | every bench |

## Operating range

Supply 1.62 to 1.98 V, temperature −40 to 105 °C, band 2.4 to 2.5 GHz. The specification's rows
hold at the four sign-off corners tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, passives high),
ss_hot (1.62 V, 105 °C, passives high) and ff_cold (1.98 V, −40 °C, passives low).

## Results

Every row at every corner, with its least, typical and greatest value, is in
[the rows table](datasheet/rows.md), written by `make datasheet` from `signoff run signoff/lna.toml`
in CI on a clean clone of commit 78d2239 (2026-12-23). Every row of the specification is met there;
the corner budget's gain window (S21 of 10.5 to 13.5 dB) is missed at ss_hot and ff_cold and stands
in signoff/pending. Rows marked "transistors" come from ngspice on the extracted core; rows marked
"model" come from the model below, whose parameters are fitted from block simulations of the same
extracted core at the same corner.

### High-gain mode (lg low)

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, 2.4 to 2.5 GHz | 12.25 to 12.34 dB | 11.18 to 11.49 dB | 10.22 to 10.55 dB | 13.54 to 13.76 dB |
| S11 | −12.5 dB | −11.6 dB | −11.7 dB | −10.3 dB |
| S22 | −20.3 dB | −27.9 dB | −25.9 dB | −14.9 dB |
| S12 of the whole LNA | −71.1 dB | −71.8 dB | −71.0 dB | −70.4 dB |
| K, mu differential, least from 0.1 to 10 GHz | 110, 1.0001 | 121, 1.0002 | 129, 1.0002 | 96.9, 1.0001 |
| K, mu common mode, least from 0.1 to 10 GHz, ground pins through 0.5 nH and vdd through 1 nH | 4.83, 1.0006 | 5.71, 1.0007 | 4.84, 1.0007 | 3.59, 1.0005 |
| Noise figure | 3.00 dB | 2.84 dB | 4.02 dB | 2.27 dB |
| IIP3 (model) | −4.7 dBm | −8.6 dBm | −3.2 dBm | −8.0 dBm |
| IIP3 (transistors, 2 × −30 dBm) | −5.1 dBm | | | |
| Input P1dB (`make p1db` at 8010a1b) | −15.9 dBm | | −14.2 dBm | |
| Supply current | 8.87 mA | 5.82 mA | 10.50 mA | 7.45 mA |
| Start-up time from enable | 1.54 µs | 1.55 µs | 1.69 µs | 1.41 µs |

### Low-gain mode (lg high)

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, 2.4 to 2.5 GHz | −5.24 to −4.70 dB | −6.91 to −6.11 dB | −6.32 to −5.63 dB | −5.36 to −5.03 dB |
| Step from the high-gain S21 | 16.99 to 17.49 dB | 17.60 to 18.09 dB | 16.18 to 16.55 dB | 18.56 to 19.12 dB |
| S11 | −13.2 dB | −11.9 dB | −14.6 dB | −10.5 dB |
| S22 | −20.0 dB | −27.1 dB | −25.4 dB | −14.7 dB |
| Noise figure | 11.9 dB | 12.3 dB | 13.1 dB | 11.5 dB |
| IIP3 (model, switches taken as linear) | +2.3 dBm | +1.8 dBm | +2.7 dBm | +3.0 dBm |
| IIP3 (transistors, 2 × −25 dBm) | +1.1 dBm | | | |
| S12 of stage 1, stage 2 | −58.9, −49.3 dB | −60.6, −48.9 dB | −58.8, −48.1 dB | −59.4, −50.3 dB |
| K, mu differential, least from 0.1 to 10 GHz | 6415, 1.0001 | 6292, 1.0002 | 3968, 1.0002 | 14431, 1.0001 |
| K, mu common mode, least from 0.1 to 10 GHz, ground pins through 0.5 nH and vdd through 1 nH | 27.7, 1.0007 | 34.0, 1.0008 | 41.0, 1.0008 | 18.9, 1.0006 |
| Gain and phase imbalance, 30 samples | 0.13 dB, 0.76° | | | |

The supply current is the same in both modes, because neither shunt carries DC. After each edge of
lg, with a −40 dBm tone in, the output is within 0.5 dB of its final amplitude after 5.1 ns (one
window of ten periods of the tone, the bench's resolution), and the supply current moves by 0.19 µA
(modechange bench at tt). With en low, lg changes nothing: the mode gate holds both switches off,
and the disabled current with lg high is 0.32 µA at tt.

![S-parameters at the four corners](datasheet/sparameters.png)
![Noise figure](datasheet/noise_figure.png)
![Stability](datasheet/stability.png)

The S21 spread is the tightest margin: 10.22 dB at ss_hot and 13.76 dB at ff_cold against the 10 and
14 dB limits. The two-tone bench drives 2 × −30 dBm in the high-gain mode, 14 dB under the input
P1dB, and again at 2 × −35 dBm; the third-order products rise 3.11 dB for each dB of drive there, so
the figure is an intercept. In the low-gain mode it drives 2 × −25 and 2 × −30 dBm (slope
3.23 dB/dB).

### Start-up transient

On enable the stage currents overshoot before the bias settles. The startup bench prints, for the
sequence where enable rises after vdd, the peak supply current and each stage's peak drain current
against its final value, with the time it spends above 1.5 times that value (same CI run):

| Corner | Peak supply current | Stage 1 peak, time above 1.5× | Stage 2 peak, time above 1.5× |
|---|---|---|---|
| tt | 26.0 mA (final 8.87 mA) | 3.14×, 0.64 µs | 3.11×, 0.65 µs |
| ss_cold | 17.9 mA | 4.03×, 0.65 µs | 3.67×, 0.72 µs |
| ss_hot | 17.5 mA | 1.78×, 0.38 µs | 1.65×, 0.59 µs |
| ff_cold | 37.5 mA | 5.54×, 0.70 µs | 5.49×, 0.68 µs |

A duty-cycled radio should budget the supply for this peak and wait the start-up time before it
uses the output.

### Input compression

`make p1db` steps the tone bench's input power and finds the input 1 dB compression point at
−15.9 dBm at tt and −14.2 dBm at ss_hot in the high-gain mode (commit 8010a1b, whose design differs
only in the input shunt switches' width and the stage-2 gate follower's length); the input
compression note gives the gain at each power.

## Model

`lna/model.py` is run by the model bench at every corner. It simulates the extracted core, joined
through its gate resistances and RF lines as `lna_die` in `spice/lna.spice`, with each RF pin driven
in turn (differential from 2 to 3 GHz, common mode at 4.9 GHz and 10 MHz), a DC grid
of each stage's gate and drain, the whole LNA's S-parameters, a transistor sweep of each stage's
turn ratio over nine grid steps, and the noise of each stage from its own source impedance. It then:

- fits gm, gmb, gds, Cgs, Cgd, the drain-source MIM with Cds and the capacitances to ground of each
  stage from its pins (fit residual below 1 % at every corner). The pins are the windings' ends of the
  lines, so the fitted parameters carry each device's gate resistance and its lines; they are not
  separate elements of the model's equations;
- embeds each stage in its windings as the series sum of their impedance matrix, and shows Mason's U
  unchanged with lossless windings (relative change below 1e-15 over n and k) and lowered by the
  Q = 10 windings (stage 1 at tt: 25.3 to 16.2 dB);
- predicts each stage's null as the minimum of |Y12/Y21| at 2.45 GHz;
- cascades the transducer gain from the 50 Ω source to the mixer load, the noise by Friis from each
  stage's .noise, and the IIP3 of each stage, from its third-order Taylor coefficients and its
  second-order mixing at 2ω and at the tone spacing, in power;
- repeats the cascade in the low-gain mode. The block bench drives the input pins and the stage-1
  drains again with lg high, and the change of the core's admittance at each of those pins between
  the modes enters the model as a shunt at the input pin and at the stage-1 drain beside tank 1,
  with the stages' high-gain fit (lg moves no stage current). The bench compares S21 in that mode
  with the transistors' and prints the mode's IIP3 and its noise figure by Friis, from both stages'
  .noise with lg high.

![Null of each stage against n](datasheet/null.png)
![Model and transistor S21](datasheet/model_gain.png)
![Two-tone intercept](datasheet/iip3.png)

Model against transistors, extracted core, from the model bench of the same CI run of commit
78d2239. The transistor null is the model bench's own sweep of each stage over nine grid steps; the
null bench holds the design ratios (14.5 and 3.6) within one step at tt.

| Corner | S21 model / transistors | Low-gain S21 model / transistors | Null n, stage 1 model / transistors | stage 2 | NF (Friis) | IIP3 |
|---|---|---|---|---|---|---|
| tt | 12.47 / 12.34 dB | −4.89 / −4.93 dB | 13.81 / 14.33 | 3.38 / 3.41 | 2.95 dB | −4.7 dBm |
| ss_cold | 11.53 / 11.41 dB | −6.44 / −6.47 dB | 15.70 / 16.29 | 3.98 / 4.03 | 2.75 dB | −8.6 dBm |
| ss_hot | 10.58 / 10.47 dB | −5.90 / −5.94 dB | 15.93 / 16.58 | 4.01 / 4.06 | 3.92 dB | −3.2 dBm |
| ff_cold | 13.86 / 13.72 dB | −5.11 / −5.15 dB | 12.15 / 12.64 | 2.90 / 2.94 | 2.25 dB | −8.0 dBm |

The model's stage-1 null lies half a step or more under the transistors' since the gain step was
drawn: 0.86 fF between the gain step's coupling MIM and the input pin, and 0.46 fF from the stage-1
drain line, couple the stage-1 drain back to the LNA input outside the stage's own pins, which the
model does not take (the gain-step layout note).

The model leaves out the tank rail's own impedance (it holds the rail at AC ground, worth about
0.25 dB of IIP3 at ss_cold, on the core before the redraw) and any coupling between core pins of
different blocks, and it takes the low-gain switches as linear shunts, so their own distortion is
not in the low-gain IIP3. On the core before the redraw and before the stage-1 shunt change of f0e69af, its
IIP3 at ss_cold (−12.03 dBm) agreed with a 2 × −40 dBm two-tone transient (−12.09 dBm).

## Views

| View | Files | Made by | Notes |
|---|---|---|---|
| Schematics | `cells/*.sch`, eight leaf cells | drawn in xschem; `make netlist` writes `build/netlist/` | the RF devices, both stages, coupling, bias, reference and the gain step |
| Symbols | `cells/lna.sym`, `cells/lna_core.sym` | drawn in xschem | netlist to the hand-written subcircuits below, pins in their order; include the leaf cells' netlists too |
| SPICE | `spice/lna.spice` (lna, lna_die, lna_windings), `spice/lna_core.spice`, `spice/lna_body.spice`, `spice/lna_coils.spice`, `spice/lna_parasitics.spice` | hand-written | `lna` is the whole LNA with its coils; `lna_core` is the drawn core |
| Layout | `build/layout/lna_core.gds` with lna_body, lna_rf1 and lna_rf2 | `make layout`, one Magic script a cell in `layout/` | 400 × 360 µm, DRC and LVS clean in `signoff run signoff/lna_core.toml` |
| Extracted netlists | `build/extracted/lna_body.spice`, `lna_rf1.spice`, `lna_rf2.spice` | `signoff extract signoff/lna.toml lna_body lna_rf1 lna_rf2` | capacitance only; the gate resistances and RF lines are in `spice/lna_parasitics.spice` |
| LEF | `build/layout/lna_core.lef` | `make layout` (`tools/lef.tcl`) | CLASS BLOCK 400 × 360 µm, 25 pins each on one metal, the rest as OBS; judged by signoff's lef check |
| Touchstone | `build/touchstone/lna_CORNER_MODE.s4p`, eight files | `make touchstone` | stability bench on the extracted core, 0.1 to 10 GHz, ports inp, inn, outp, outn, renormalised to 50 Ω on all four ports with the mixer's 30 fF inside |
| Model | `lna/model.py` | the model bench at every corner | parameters fitted from block simulations of the extracted core at the same corner |

The Touchstone files carry one reference, 50 Ω, on every port, while the LNA is specified into the
mixer's 100 Ω. Renormalise ports 3 and 4 to 100 Ω before you read gain or output match from them:
read at 50 Ω, the output ports show a different S22 and less gain than the mixer sees. The grid of
40 points a decade has no point at 2.45 GHz, so take in-band figures from the tables above.

## Comparison with published transformer-feedback LNAs

| Design | Process | Band | Gain | NF | IIP3 | Power |
|---|---|---|---|---|---|---|
| This IP, tt (extracted) | SKY130 | 2.4–2.5 GHz | 12.3 dB | 3.0 dB | −4.7 dBm (model) | 16.0 mW |
| "Analysis and Design of a 60 GHz Wideband Voltage-Voltage Transformer Feedback LNA" (Sakian et al.) | 65 nm CMOS | 55–67 GHz | 10 dB | 3.8 dB | 4 to 5 dBm as the available text prints it | 35 mW |
| "A 1-V transformer-feedback low-noise amplifier for 5-GHz wireless LAN in 0.18-µm CMOS" (Cassan and Long) | 0.18 µm CMOS | 5.75 GHz | 14.2 dB | 0.9 dB | 0.9 dBm | 16 mW at 1 V |

The published figures are measurements; this IP's are simulations. The 60 GHz paper reports an
isolation below −47 dB; the text available here has lost the signs of its IIP3 figures.
