# handset-lna

A 2.45 GHz differential low-noise amplifier for a low-power radio, hard IP on SKY130. It reaches a
reverse isolation better than −70 dB without a cascode. Each of its two common-source stages has its
gate and source coils wound as one transformer (k = 0.7), and a drain-source MIM makes the device's
Z12 capacitive, so that the source winding's reactance nulls it at the design turn ratio. This
voltage-voltage transformer feedback sets the input match and keeps |Z12/Z21| of each stage near
−43 dB. The core is drawn, and every figure below is judged on its extracted layout.

```
            Lg1:Ls1 (k = 0.7, n = 16.5) tank 1 to rail    Lg2:Ls2 (k = 0.7, n = 4.1)   tank 2 to rail
 inp,inn ─┤C_in├─ Lg1 ─┬─ M1 gate   M1 drain ─┤C_mid├─ Lg2 ─┬─ M2 gate   M2 drain ─┤C_out├─ outp,outn
                       │  M1 source ─ Ls1 ─ vss1             │  M2 source ─ Ls2 ─ vss     mixer 100 Ω ‖ 30 fF
                       │  Cds1 drain to source               │  Cds2 + R drain to source
                  20 kΩ res_high_po                    20 kΩ res_high_po
                       │                                     │
          lna_bias (tank rail, replica loops) ◄── iref1, iref2, ix ── lna_reference (beta multiplier, start-up, en)
```

The coils are lumped models (Q = 10 at 2.45 GHz, self-resonance at 15 GHz) outside the core: tank 1
is 7.05 nH, tank 2 7.6 nH, and the gate loops Lg + Ls + 2M are 12.6 and 4.0 nH. The core holds the
four RF transistors, every MIM, the bias with its rail follower and gate resistors, and the
reference. It is drawn by one Magic script (400 × 360 µm); the layout note gives its floorplan,
matching and pin positions. The tanks return to a rail that the bias holds 0.60 to 0.76 V below vdd, where each
replica's drain is held too, so that the replicas set the RF currents at the RF drain voltage.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | RF input, 50 Ω per side, DC-blocked on chip |
| outp, outn | out | RF output into the mixer (100 Ω ‖ 30 fF per side), DC-blocked on chip |
| en | in | 1.8 V CMOS enable, high for on; low turns the reference and mirrors off and pulls every RF gate to vss |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | return of the core, stage 2's source windings and the mixer's loads |
| vss1 | ground | return of stage 1's source windings alone, bonded to the board apart from vss |

## Results

Every figure below is from the extracted layout of the core (capacitance only, from Magic through
signoff), with the coils and the 30 fF loads of the pins that meet a coil in `spice/lna.spice`. The
LNA's rows come from `signoff run signoff/lna.toml` in CI on a clean clone of commit f0e69af
(2026-12-22): all 36 spec items were met, and the datasheet's rows table (doc/datasheet/rows.md)
holds every row at every corner from that run. The model's rows come from the model bench on the
same extracted core; the datasheet describes the model. Rows not reworked since d811d17 (power,
start-up, supply, stability details and imbalance below) may still quote that earlier run. The worst corner is the one of the four sign-off corners (tt,
ss_cold, ss_hot, ff_cold) that is furthest toward the limit.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21, 2.4 to 2.5 GHz (sparam) | 10 to 14 dB | 12.33 to 12.53 dB | 10.91 dB at ss_hot, 13.86 dB at ff_cold | met |
| Tone gain, −40 dBm (tone) | 10 to 14 dB | 12.49 dB | 11.24 dB at ss_hot, 13.85 dB at ff_cold | met |
| S11 (sparam) | −8 dB or lower | −13.4 dB | −10.9 dB | met |
| S12 of the whole LNA (sparam) | −30 dB or lower (−40 dB stretch at tt) | −74.6 dB | −74.1 dB | met, stretch met |
| S12 of stage 1 between its neighbours (stages) | −22 dB or lower | −43.7 dB | −42.0 dB | met |
| S12 of stage 2 between its neighbours (stages) | −22 dB or lower | −42.4 dB | −41.2 dB | met |
| Noise figure (noise) | 5 dB or lower (3.5 dB stretch at tt) | 2.75 dB | 3.59 dB | met, stretch met |
| IIP3 of the model (model) | −12 dBm or higher | −6.2 dBm | −9.9 dBm | met |
| Model gain against the transistors' S21 (model) | 0.5 dB or less | 0.07 dB | 0.08 dB | met |
| Model null n against the transistor sweep (model) | one grid step | 0.17 and 0.03 steps | 0.17 and 0.14 steps | met |
| IIP3 of the transistors, 2 × −30 dBm (twotone) | −12 dBm or higher | −6.8 dBm | tt only | met |
| Power (startup) | 18 mW or lower at tt | 15.7 mW | | met |
| Supply current with en low (startup) | 0.01 mA or lower | 0.29 µA | 0.46 µA at ss_hot | met |
| Start-up time, worst of three sequences (startup) | 10 µs or lower | 1.59 µs | 1.76 µs at ss_hot | met |
| Stage current against its replica, both sides (startup) | ±10 % | 2.4 % and 1.7 % | 6.0 % (stage 1) at ff_cold | met |
| Least Vds − Vdsat of the bias (startup) | 50 mV or more | 213 mV | 78 mV at ss_cold | met |
| Stage current from 1.62 to 1.98 V (supply) | ±5 % at tt | 0.15 % | tt only | met |
| Design turn ratio at the null, each stage (null) | neighbours at least 0 dB above | +0.060 and +0.009 dB | tt only | met |
| Rollett K and mu, differential, 0.1 to 10 GHz (stability) | 1 or higher | 156 and 1.0001 | 138 and 1.0001 at ff_cold; each stage 1.13 and 1.00004 | met |
| Rollett K and mu, common mode, both ground pins through 0.5 nH (stability) | 1 or higher | 5.37 and 1.0006 | 3.83 and 1.0005 at ff_cold; each stage 1.29 and 1.00003 | met |
| Largest ground inductance with the common mode stable (make ground) | 0.75 nH or more (target) | 2.94 nH | tt sets it; ff_cold stable to 4 nH, the grid's end | met |
| Gain and phase imbalance, 30 mismatch samples (mismatch) | 0.5 dB and 5° | 0.16 dB and 0.28° | tt only | met |

The drawn core's own configuration, `signoff run signoff/lna_core.toml`, passes DRC in the kit's
KLayout deck and in Magic's full rules, LVS and extraction, holds the whole LNA's S12 at −74.9 dB at tt
and −74.3 dB at ss_hot, catches its planted layout fault, and ends in `SIGNOFF PASS`.

The noise bench holds its source resistors at exactly 290 K at every corner and makes the mixer's
100 Ω loads noiseless, because their noise belongs to the mixer's own noise figure. The least mu of
every network sits at 0.1 GHz (1.00004 to 1.0007), where the DC-blocking MIMs leave the ports nearly
lossless, so |S11| and |S22| come close to 1 and mu approaches 1 from above. From 1 to 10 GHz the
least mu is 1.015 for the whole LNA and 1.002 for the stages (the stability bench prints both, with
the frequency of each minimum).

Both ground pins reach the board through two 1 nH bonds each (0.5 nH and 0.1 Ω in every bench of the
whole LNA), and the mixer's loads return to vss after its bond. The common-mode row and the ground
inductance row come from `signoff sim signoff/lna.toml stability` at the four corners and from `make
ground`, both on the extracted core at commit daa6083. Stage 1's source windings have their own pin,
vss1, because with one shared bond the common mode oscillated near 0.9 GHz. The ground return note
gives the fixture, the cure and the sweep.

Against the schematic, the extracted core loses about 0.3 dB of S21 and 2.5 dB of S11 at tt after the
retuning that the extraction needed (the extraction-detuning note), and the stage-2 null is shallow:
its design ratio sits only 0.009 dB under its neighbours.

The IIP3 row of the specification comes from the model, which is not built yet; the transistor
two-tone row stands in at tt. Every open item is listed in `signoff/pending`. The corner budget note
gives the sensitivity table, the budget and the crossings run on the schematic, and the gain-spread
note records the attempts that closed the corners.

## Set-up

You need ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module in the interpreter that
`PYTHON_EXE` names, for the layout picture), the SKY130 kit (sky130A) under `PDK_ROOT`, Python 3.11
with `venv`, GNU make and the project's sign-off command `signoff`. The Python packages are pinned in
`requirements.txt` and come from PyPI (scikit-rf reads touchstone files and does the mixed-mode
conversion).

On a fresh machine two commands do all the set-up:

```
make         # builds the Python environment, netlists the schematics, draws the core and runs every bench at tt
make test    # runs the tests of the measurement code, the bench figures and the coil models
```

`make sim-BENCH` runs one bench at tt, for example `make sim-sparam`. To run one bench at one corner,
call `signoff sim signoff/lna.toml BENCH --corner ss_hot` with `.venv/bin` on your `PATH`.

`make layout` draws the core into `build/layout/lna_core.gds`, and `make layout-png` renders
`doc/layout.png` from it. `signoff extract signoff/lna_core.toml lna_core` runs LVS in seconds and
writes the extracted netlist to `build/extracted/lna_core.spice`.

Four longer runs are make targets whose results are recorded in doc/: `make turn-ratio` sweeps the
turn ratio of each stage on transistors, on the schematic and on the extracted core, `make
sensitivity` moves one corner quantity at a time from tt, `make crossings` runs the sparam, noise
and startup benches at the corner crossings that the sign-off corners leave out, and `make ground`
scales both ground bonds together at tt and ff_cold to find the largest inductance that keeps the
common mode stable.

## Sign-off

`signoff` is the project's sign-off command, and the project needs it. `make signoff` runs both
configurations whole. `signoff/lna_core.toml` checks the drawn core (DRC, LVS, extraction, the whole
LNA's S12 on the extracted core at every corner, and a planted layout fault). `signoff/lna.toml` runs
every bench at every corner on the extracted core, the mismatch samples and a planted circuit fault. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, which CI prints. The limits of the specification are
in `signoff/lna.limits.toml`, an exact copy of the locked file, and the project's own rows follow them
in `signoff/lna.toml`; `signoff/lna_core.limits.toml` is the locked part of the core's configuration.

CI runs `.ci/run`: it installs what it uses, netlists the schematics, draws the core, runs `make
test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. On a
clean clone of commit 484cb2a with an empty HOME it took 16 minutes on this 8-core machine, most of
it the start-up transients of the extracted core at the four corners (about 10 minutes each, run side
by side). That run gave the same table as the one quoted under Results.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | the five leaf cells as xschem schematics (lna_stage1, lna_stage2, lna_coupling, lna_bias, lna_reference), drawn by hand |
| `spice/` | `lna_core.spice`, `lna_coils.spice` and `lna.spice` (the lna subcircuit and `lna_windings`, everything around the core that is not drawn), hand-written above the leaf cells |
| `layout/` | `lna_core.tcl`, the Magic script that draws the core |
| `benches/` | one ngspice deck for each bench, and the shared supply and probe fixtures |
| `lna/` | `lna.measure` (S-parameters, power waves, K, mu, NF, imbalance), `lna.post`, which turns each bench's output into its figures, `lna.null`, the figures of the null bench, and `lna.model`, the model and its bench |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `tools/` | the turn-ratio sweep (`make turn-ratio`), the sensitivity and crossing runs (`make sensitivity`, `make crossings`), the ground-inductance sweep (`make ground`), the layout picture (`make layout-png`) and the datasheet plots (`make datasheet`) |
| `doc/` | the datasheet with its plots, the design review, the layout note and picture, the turn-ratio record, the corner budget and a note for each design failure |
