# handset-lna

A 2.45 GHz differential low-noise amplifier for a low-power radio, hard IP on SKY130. It reaches a
reverse isolation better than −70 dB without a cascode. Each of its two common-source stages has its
gate and source coils wound as one transformer (k = 0.7), and a drain-source MIM makes the device's
Z12 capacitive, so that the source winding's reactance nulls it at the design turn ratio. This
voltage-voltage transformer feedback sets the input match and keeps |Z12/Z21| of each stage near
−42 dB. The core is drawn, and every figure below is judged on its extracted layout, with the RF
devices' gate resistances and the RF lines' resistance and inductance added from the drawn geometry
and both ground pins returned through bond wires.

A low-gain mode steps the gain down by 16 to 18 dB for a strong signal. With lg high, a switch on
each side of tank 1 shunts the tank to vss through a MIM and 25 Ω of res_high_po, and a small switch
on each input pin lowers stage 1's drive, so the intercept rises by more than the gain falls. Each
stage is unilateral, so the input match holds in both modes, and neither shunt carries DC, so the
bias does not move when the mode changes.

```
            Lg1:Ls1 (k = 0.7, n = 14.5) tank 1 to rail    Lg2:Ls2 (k = 0.7, n = 3.6)   tank 2 to rail
 inp,inn ─┤C_in├─ Lg1 ─┬─ M1 gate   M1 drain ─┤C_mid├─ Lg2 ─┬─ M2 gate   M2 drain ─┤C_out├─ outp,outn
                       │  M1 source ─ Ls1 ─ vss1             │  M2 source ─ Ls2 ─ vss     mixer 100 Ω ‖ 30 fF
                       │  Cds1 drain to source               │  Cds2 + R drain to source
                  20 kΩ res_high_po                    20 kΩ res_high_po
                       │                                     │
          lna_bias (tank rail, replica loops) ◄── iref1, iref2, ix ── lna_reference (beta multiplier, start-up, en)
```

The coils are lumped models (Q = 10 at 2.45 GHz, self-resonance at 15 GHz) outside the core: tank 1
is 5.7 nH, tank 2 7.82 nH, and the gate loops Lg + Ls + 2M are 11.9 and 4.0 nH. The core holds the
four RF transistors, every MIM, the bias with its rail follower and gate resistors, the reference
and the low-gain switches with their mode gate. It is drawn by one Magic script (400 × 360 µm), with each RF device in a cell of its own;
the layout note gives its floorplan, matching and pin positions. Stage 1 sits on the bottom edge with
its pins, and each half of stage 2 at its side of the core beside its windings' pins, so every line
that carries a winding's or a tank's current is short and wide. `spice/lna_parasitics.spice` holds
each device's gate resistance (6.4 Ω a side for stage 1, 61 Ω for stage 2) and each line's
resistance and partial inductance, built from the kit's wire models with the drawn sizes, and
`tests/test_parasitics.py` measures them again in the GDS. The tanks return to a rail that the bias
holds 0.60 to 0.76 V below vdd, where each replica's drain is held too, so that the replicas set the
RF currents at the RF drain voltage.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | RF input, 50 Ω per side, DC-blocked on chip |
| outp, outn | out | RF output into the mixer (100 Ω ‖ 30 fF per side), DC-blocked on chip |
| en | in | 1.8 V CMOS enable, high for on; low turns the reference and mirrors off and pulls every RF gate to vss |
| lg | in | 1.8 V CMOS mode select, high for the low-gain mode while en is high; with en low it changes nothing |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | return of the core, stage 2's source windings and the mixer's loads |
| vss1 | ground | return of stage 1's source windings alone, bonded to the board apart from vss |

## Results

Every figure below is from the extracted layout of the core (capacitance only, from Magic through
signoff), with the gate resistances and RF lines of `spice/lna_parasitics.spice`, the coils and the
30 fF loads of the pins that meet a coil in `spice/lna.spice`, and both ground pins returned through
0.5 nH and 0.1 Ω. They come from `signoff run signoff/lna.toml` in CI on a clean clone of commit 8a0d2aa
(2026-12-22), which met all 36 spec items and ended in `SIGNOFF PASS`; the datasheet's rows table
(doc/datasheet/rows.md) holds every row at every corner from that run. The ground inductance row
comes from `make ground` at ff3e6f7, whose design is the same. The worst corner is the one of the four
sign-off corners (tt, ss_cold, ss_hot, ff_cold) that is furthest toward the limit.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21, 2.4 to 2.5 GHz (sparam) | 10 to 14 dB | 12.16 to 12.33 dB | 10.14 dB at ss_hot, 13.86 dB at ff_cold | met |
| Tone gain, −40 dBm (tone) | 10 to 14 dB | 12.30 dB | 10.39 dB at ss_hot, 13.85 dB at ff_cold | met |
| S11 (sparam) | −8 dB or lower | −13.2 dB | −11.4 dB at ff_cold | met |
| S12 of the whole LNA (sparam) | −30 dB or lower (−40 dB stretch at tt) | −71.5 dB | −70.9 dB at ff_cold | met, stretch met |
| S12 of stage 1 between its neighbours (stages) | −22 dB or lower | −42.0 dB | −40.7 dB at ff_cold | met |
| S12 of stage 2 between its neighbours (stages) | −22 dB or lower | −41.4 dB | −40.6 dB at ss_hot | met |
| Noise figure (noise) | 5 dB or lower (3.5 dB stretch at tt) | 3.01 dB | 4.06 dB at ss_hot | met, stretch met |
| IIP3 of the model (model) | −12 dBm or higher | −4.7 dBm | −8.4 dBm at ss_cold | met |
| Model gain against the transistors' S21 (model) | 0.5 dB or less | 0.05 dB | 0.06 dB at ff_cold | met |
| Model null n against the transistor sweep (model) | one grid step | 0.22 and 0.06 steps | 0.31 and 0.11 steps | met |
| IIP3 of the transistors, 2 × −30 dBm (twotone) | −12 dBm or higher | −5.2 dBm | tt only | met |
| Power (startup) | 18 mW or lower at tt | 15.5 mW | | met |
| Supply current with en low (startup) | 0.01 mA or lower | 0.29 µA | 0.45 µA at ss_hot | met |
| Start-up time, worst of three sequences (startup) | 10 µs or lower | 1.59 µs | 1.76 µs at ss_hot | met |
| Stage current against its replica, both sides (startup) | ±10 % | 0.3 % and 3.2 % | 4.5 % (stage 2) at ff_cold | met |
| Least Vds − Vdsat of the bias (startup) | 50 mV or more | 219 mV | 79 mV at ss_cold | met |
| Stage current from 1.62 to 1.98 V (supply) | ±5 % at tt | 0.15 % | tt only | met |
| Design turn ratio at the null, each stage (null) | neighbours at least 0 dB above | +0.004 and +0.007 dB | tt only | met |
| Rollett K and mu, differential, 0.1 to 10 GHz (stability) | 1 or higher | 86 and 1.0001 | 75 and 1.0001 at ff_cold; each stage 1.31 and 1.00004 | met |
| Rollett K and mu, common mode, both ground pins through 0.5 nH (stability) | 1 or higher | 4.97 and 1.0006 | 3.45 and 1.0005 at ff_cold; each stage 1.36 and 1.00004 | met |
| Largest ground inductance with the common mode stable (make ground) | 0.75 nH or more (target) | 2.97 nH | 1.98 nH at ff_cold | met |
| Gain and phase imbalance, 30 mismatch samples (mismatch) | 0.5 dB and 5° | 0.13 dB and 0.41° | tt only | met |

The drawn core's own configuration, `signoff run signoff/lna_core.toml` in the same CI run, passes
DRC in the kit's KLayout deck and in Magic's full rules and LVS on each of its four cells (the whole
core, the body and the two device cells), extracts them, holds the whole LNA's S12 at every corner,
catches both planted layout faults (a missing drain via, caught by LVS, and a narrowed stage-1 drain
line, caught by the parasitic test), and ends in `SIGNOFF PASS`.

The noise bench holds its source resistors at exactly 290 K at every corner and makes the mixer's
100 Ω loads noiseless, because their noise belongs to the mixer's own noise figure. The least mu of
every network sits at 0.1 GHz (1.00004 to 1.0007), where the DC-blocking MIMs leave the ports nearly
lossless, so |S11| and |S22| come close to 1 and mu approaches 1 from above. From 1 to 10 GHz the
least mu at tt is 1.018 for the whole LNA and 1.005 for the stages (the stability bench prints both,
with the frequency of each minimum).

Both ground pins reach the board through two 1 nH bonds each, and the mixer's loads return to vss
after its bond. Stage 1's source windings have their own pin, vss1, because with one shared bond the
common mode oscillated near 0.9 GHz. The ground return note gives the fixture, the cure and the sweep.

The gate resistances and lines cost about 1 dB of S21 at tt, which a one-segment stage-2 shunt won
back; the corners then span 10.14 to 13.86 dB, inside the limits but wider than the targets of 10.5
and 13.5 dB that the corner budget sets, and both nulls are very flat, with their design ratios only
a few thousandths of a dB under their neighbours. The corner budget records the slopes, the
attempts and the cause.

## Set-up

You need ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module in the interpreter that
`PYTHON_EXE` names, for the layout picture), the SKY130 kit (sky130A) under `PDK_ROOT`, Python 3.11
with `venv`, GNU make and the project's sign-off command `signoff`. The Python packages are pinned in
`requirements.txt` and come from PyPI (scikit-rf reads touchstone files and does the mixed-mode
conversion).

On a fresh machine two commands do all the set-up:

```
make         # builds the Python environment, netlists the schematics, draws the core and runs every bench at tt
make test    # runs the tests of the measurement code, the bench figures, the coil models and the parasitic values against the GDS
```

`make sim-BENCH` runs one bench at tt, for example `make sim-sparam`. To run one bench at one corner,
call `signoff sim signoff/lna.toml BENCH --corner ss_hot` with `.venv/bin` on your `PATH`.

`make layout` draws the core and its three cells into `build/layout/` (lna_core.gds, lna_body.gds,
lna_rf1.gds and lna_rf2.gds), and `make layout-png` renders `doc/layout.png` from the core.
`signoff extract signoff/lna.toml lna_body lna_rf1 lna_rf2` runs LVS in seconds and writes the
extracted netlists that the benches simulate to `build/extracted/`.

Five longer runs are make targets whose results are recorded in doc/: `make turn-ratio` sweeps the
turn ratio of each stage on transistors, on the schematic and on the extracted core, `make
sensitivity` moves one corner quantity at a time from tt, `make crossings` runs the sparam, noise
and startup benches at the corner crossings that the sign-off corners leave out, `make ground`
scales both ground bonds together at tt and ff_cold to find the largest inductance that keeps the
common mode stable, and `make p1db` steps the tone bench's input power at tt and ss_hot to find the
input 1 dB compression point.

## Sign-off

`signoff` is the project's sign-off command, and the project needs it. `make signoff` runs both
configurations whole. `signoff/lna_core.toml` checks the drawn core (DRC and LVS of the whole core, its
body and its two device cells, extraction, the whole LNA's S12 at every corner, and two planted layout
faults). `signoff/lna.toml` runs every bench at every corner on the extracted body and device cells,
joined through the gate resistances and lines, with the mismatch samples and two planted circuit
faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, which CI prints. The limits of the specification are
in `signoff/lna.limits.toml`, an exact copy of the locked file, and the project's own rows follow them
in `signoff/lna.toml`; `signoff/lna_core.limits.toml` is the locked part of the core's configuration.

CI runs `.ci/run`: it installs what it uses, netlists the schematics, draws the core, runs `make
test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. On a
clean clone of commit 8a0d2aa with an empty HOME and `../shared` beside it, it passed in 14.5
minutes on this 8-core machine (215 tests passed, both configurations ended in `SIGNOFF PASS`, and nothing
was pending), most of it the start-up transients of the extracted core at the four corners, run side
by side. That run gave the same table as the one quoted under Results.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | the eight leaf cells as xschem schematics (lna_rf1 and lna_rf2, the RF devices; lna_stage1, lna_stage2, lna_coupling, lna_bias, lna_reference, lna_gainstep), drawn by hand |
| `spice/` | `lna_body.spice` (the core without its RF devices) and `lna_core.spice` (the core as drawn), hand-written above the leaf cells; `lna_parasitics.spice` (gate resistances and RF lines); `lna_coils.spice`; and `lna.spice` (lna_die, the drawn cells joined through the parasitics, the lna subcircuit and `lna_windings`, everything around the core that is not drawn) |
| `layout/` | `lna_core.tcl`, the Magic script that draws the core and its cells |
| `benches/` | one ngspice deck for each bench, and the shared supply and probe fixtures |
| `lna/` | `lna.measure` (S-parameters, power waves, K, mu, NF, imbalance), `lna.post`, which turns each bench's output into its figures, `lna.null`, the figures of the null bench, and `lna.model`, the model and its bench |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/`; `test_parasitics.py` measures the gate resistances and lines in the GDS |
| `tools/` | the turn-ratio sweep (`make turn-ratio`), the sensitivity and crossing runs (`make sensitivity`, `make crossings`), the ground-inductance sweep (`make ground`), the compression sweep (`make p1db`), the layout picture (`make layout-png`) and the datasheet plots (`make datasheet`) |
| `doc/` | the datasheet with its plots, the design review, the layout note and picture, the turn-ratio record, the corner budget and a note for each design failure |
