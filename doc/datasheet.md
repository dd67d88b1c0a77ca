# handset-lna datasheet

handset-lna is a 2.45 GHz differential low-noise amplifier, hard IP on SKY130 for a low-power radio.
Two common-source stages on nfet_01v8 reach a reverse isolation better than −70 dB without a
cascode: the gate and source windings of each stage are coupled (k = 0.7) with the turn ratio that
nulls Z12 of the embedded stage, and a drain-source MIM in each stage makes that null reachable.
The transformers, tanks and chokes sit outside the drawn core (400 × 360 µm) as Q = 10 models.

![Layout of the core](layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | RF input, 50 Ω per side, DC-blocked on chip |
| outp, outn | out | RF output into the mixer (100 Ω ‖ 30 fF per side), DC-blocked on chip |
| en | in | enable, high for on |
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| vss1 | ground | return of stage 1's source windings, bonded apart from vss |

The core's other pins (in1, g1, s1, d1, in2, g2, s2, d2 and rail, each p and n) meet the windings,
which `spice/lna.spice` describes as `lna_windings`.

## Integration

Bond vss and vss1 to the board's ground separately, each through two 1 nH wires in parallel, and
return the mixer's inputs to vss on the die. The common mode stays stable (K and mu at least 1 from
0.1 to 10 GHz) with up to 2.94 nH a pin at tt and at least 4 nH at ff_cold, both pins scaled together
(`make ground` at daa6083, extracted core). Keep each pin's path at 2.9 nH or less.

## Operating range

Supply 1.62 to 1.98 V, temperature −40 to 105 °C, band 2.4 to 2.5 GHz. The specification's rows
hold at the four sign-off corners tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, passives high),
ss_hot (1.62 V, 105 °C, passives high) and ff_cold (1.98 V, −40 °C, passives low).

## Results

Every row at every corner, with its least, typical and greatest value, is in
[the rows table](datasheet/rows.md), written by `make datasheet` from the sign-off run of
`signoff/lna.toml`. Rows marked "transistors" come from ngspice on the extracted core; rows marked
"model" come from the model below, whose parameters are fitted from block simulations of the same
extracted core at the same corner. signoff/pending lists no open row.

![S-parameters at the four corners](datasheet/sparameters.png)
![Noise figure](datasheet/noise_figure.png)
![Stability](datasheet/stability.png)

The S21 spread is the tightest margin: 13.86 dB at ff_cold against the 14 dB limit (model bench run
at f0e69af). The two-tone bench drives 2 × −30 dBm, where the LNA is already about 0.4 dB into
compression, so its intercept reads about 0.9 dB below the small-signal figure (see the note on IIP3
at the cold corners).

## Model

`lna/model.py` is run by the model bench at every corner. It simulates the extracted core with each
RF pin driven in turn (differential from 2 to 3 GHz, common mode at 4.9 GHz and 10 MHz), a DC grid
of each stage's gate and drain, the whole LNA's S-parameters, a transistor sweep of each stage's
turn ratio over nine grid steps, and the noise of each stage from its own source impedance. It then:

- fits gm, gmb, gds, Cgs, Cgd, the drain-source MIM with Cds and the capacitances to ground of each
  stage from its pins (fit residual below 0.1 % at every corner);
- embeds each stage in its windings as the series sum of their impedance matrix, and shows Mason's U
  unchanged with lossless windings (relative change below 1e-15 over n and k) and lowered by the
  Q = 10 windings (stage 1 at tt: 28.3 to 17.4 dB);
- predicts each stage's null as the minimum of |Y12/Y21| at 2.45 GHz;
- cascades the transducer gain from the 50 Ω source to the mixer load, the noise by Friis from each
  stage's .noise, and the IIP3 of each stage, from its third-order Taylor coefficients and its
  second-order mixing at 2ω and at the tone spacing, in power.

![Null of each stage against n](datasheet/null.png)
![Model and transistor S21](datasheet/model_gain.png)
![Two-tone intercept](datasheet/iip3.png)

Model against transistors, extracted core, `signoff sim signoff/lna.toml model` at each corner
(f0e69af):

| Corner | S21 model / transistors | Null n, stage 1 model / transistors | stage 2 | NF (Friis) | IIP3 |
|---|---|---|---|---|---|
| tt | 12.57 / 12.50 dB | 16.39 / 16.56 | 4.27 / 4.29 | 2.69 dB | −6.2 dBm |
| ss_cold | 11.99 / 11.95 dB | 19.02 / 19.12 | 5.06 / 5.09 | 2.46 dB | −9.9 dBm |
| ss_hot | 11.29 / 11.24 dB | 19.13 / 19.25 | 5.08 / 5.12 | 3.45 dB | −5.4 dBm |
| ff_cold | 13.94 / 13.86 dB | 15.20 / 15.37 | 3.61 / 3.68 | 2.06 dB | −9.6 dBm |

The model leaves out the tank rail's own impedance (it holds the rail at AC ground, worth about
0.25 dB of IIP3 at ss_cold) and any coupling between core pins of different blocks. Before the
shunt change its IIP3 at ss_cold (−12.03 dBm) agreed with a 2 × −40 dBm two-tone transient
(−12.09 dBm).

## Comparison with published transformer-feedback LNAs

| Design | Process | Band | Gain | NF | IIP3 | Power |
|---|---|---|---|---|---|---|
| This IP, tt (extracted) | SKY130 | 2.4–2.5 GHz | 12.5 dB | 2.7 dB | −6.2 dBm (model) | about 16 mW |
| "Analysis and Design of a 60 GHz Wideband Voltage-Voltage Transformer Feedback LNA" (Sakian et al.) | 65 nm CMOS | 55–67 GHz | 10 dB | 3.8 dB | 4 to 5 dBm as the available text prints it | 35 mW |
| "A 1-V transformer-feedback low-noise amplifier for 5-GHz wireless LAN in 0.18-µm CMOS" (Cassan and Long) | 0.18 µm CMOS | 5.75 GHz | 14.2 dB | 0.9 dB | 0.9 dBm | 16 mW at 1 V |

The published figures are measurements; this IP's are simulations. The 60 GHz paper reports an
isolation below −47 dB; the text available here has lost the signs of its IIP3 figures.
