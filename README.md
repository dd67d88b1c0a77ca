# handset-lna

A 2.45 GHz differential low-noise amplifier for a low-power radio, hard IP on SKY130. It reaches a
reverse isolation better than −70 dB without a cascode. Each of its two common-source stages has its
gate and source coils wound as one transformer (k = 0.7), and a drain-source MIM makes the device's
Z12 capacitive, so that the source winding's reactance nulls it at the design turn ratio. This
voltage-voltage transformer feedback sets the input match and keeps |Z12/Z21| of each stage near
−42 dB. The core is drawn, and every figure below is judged on its extracted layout, with the RF
devices' gate resistances and the RF lines' resistance and inductance added from the drawn geometry
and both ground pins returned through bond wires.

A low-gain mode steps the gain down by 16 to 19 dB for a strong signal. With lg high, a switch on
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
is 5.7 nH, tank 2 7.82 nH, and the gate loops Lg + Ls + 2M are 11.9 and 4.0 nH. Every coil must hold
Q 9.87 to 10.18 and its inductance within −1.46 to +1.35 % (`make coils` at dd1f22d, the datasheet's integration
limits): the corners leave the gain rows 0.22 and 0.24 dB of room, and S21 moves about 0.5 dB for each unit
of Q on all coils. The core holds the
four RF transistors, every MIM, the bias with its rail follower and gate resistors, the reference
and the low-gain switches with their mode gate. It is drawn by a Magic script for each of its cells (400 × 360 µm), with each RF device in a cell of its own;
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
30 fF loads of the pins that meet a coil in `spice/lna.spice`, both ground pins returned through
0.5 nH and 0.1 Ω, and vdd fed through 1 nH and 0.1 Ω. They come from `signoff run signoff/lna.toml`
in CI on a clean clone of commit 78d2239 (2026-12-23), which met 55 of its 57 spec items and ended in
`SIGNOFF OPEN`: the two open items are the corner budget's gain window, listed in `signoff/pending`
with the ground inductance target below, and every row of the specification is met. The datasheet's
rows table (doc/datasheet/rows.md) holds every row at every corner from that run. The ground
inductance row quotes no sweep: `make ground` last ran at 8010a1b, on a core changed since, and only
with vdd through 1 nH, so its figures are withdrawn; with vdd from a stiff source the common mode
fails K and mu of at least 1 at 0.75 nH a pin, in a run of the whole extracted LNA that no make
target repeats. The worst corner is the one of the four sign-off corners (tt, ss_cold, ss_hot,
ff_cold) that is furthest toward the limit.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21, 2.4 to 2.5 GHz (sparam) | 10 to 14 dB | 12.25 to 12.34 dB | 10.22 dB at ss_hot, 13.76 dB at ff_cold | met |
| S21 against the corner budget's window (sparam) | 10.5 to 13.5 dB (target) | 12.25 to 12.34 dB | 10.22 dB at ss_hot, 13.76 dB at ff_cold | missed, pending |
| Tone gain, −40 dBm (tone) | 10 to 14 dB | 12.33 dB | 10.47 dB at ss_hot, 13.72 dB at ff_cold | met |
| S11 (sparam) | −8 dB or lower | −12.5 dB | −10.3 dB at ff_cold | met |
| S12 of the whole LNA (sparam) | −30 dB or lower (−40 dB stretch at tt) | −71.1 dB | −70.4 dB at ff_cold | met, stretch met |
| S12 of stage 1 between its neighbours (stages) | −22 dB or lower | −41.5 dB | −40.3 dB at ff_cold | met |
| S12 of stage 2 between its neighbours (stages) | −22 dB or lower | −41.4 dB | −40.6 dB at ss_hot | met |
| Noise figure (noise) | 5 dB or lower (3.5 dB stretch and target at tt) | 3.00 dB | 4.02 dB at ss_hot | met, stretch met |
| IIP3 of the model (model) | −12 dBm or higher | −4.7 dBm | −8.6 dBm at ss_cold | met |
| Model gain against the transistors' S21 (model) | 0.5 dB or less | 0.13 dB | 0.14 dB at ff_cold | met |
| Model null n against the transistor sweep (model) | one grid step | 0.52 and 0.06 steps | 0.65 and 0.10 steps at ss_hot | met |
| IIP3 of the transistors, 2 × −30 dBm (twotone) | −12 dBm or higher | −5.1 dBm, IM3 slope 3.11 dB/dB | tt only | met |
| Power (startup) | 18 mW or lower at tt | 16.0 mW | | met |
| Supply current with en low and lg high (startup) | 0.01 mA or lower | 0.32 µA | 0.50 µA at ss_hot | met |
| Start-up time, worst of three sequences (startup) | 10 µs or lower | 1.54 µs | 1.69 µs at ss_hot | met |
| Stage current against its replica, both sides (startup) | ±10 % | 0.7 % and 3.1 % | 4.4 % (stage 2) at ff_cold | met |
| Least Vds − Vdsat of the bias (startup) | 50 mV or more | 201 mV | 62 mV at ss_cold | met |
| Stage current from 1.62 to 1.98 V (supply) | ±5 % at tt | 0.62 % | tt only | met |
| Design turn ratio at the null, each stage (null) | neighbours at least 0 dB above | +0.038 and +0.008 dB | tt only | met |
| Rollett K and mu, differential, 0.1 to 10 GHz (stability) | 1 or higher | 110 and 1.0001 | 97 and 1.0001 at ff_cold; each stage 1.32 and 1.00004 | met |
| Rollett K and mu, common mode, both ground pins through 0.5 nH and vdd through 1 nH (stability) | 1 or higher | 4.83 and 1.0006 | 3.59 and 1.0005 at ff_cold; each stage 1.38 and 1.00004 | met |
| Largest ground inductance with the common mode stable (make ground) | 0.75 nH or more (target) | not swept on the current core | fails at 0.75 nH a pin with vdd from a stiff source | missed, pending |
| Gain and phase imbalance, 30 mismatch samples (mismatch) | 0.5 dB and 5° | 0.15 dB and 0.40° | tt only | met |

The low-gain mode's rows, from the same run:

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Step, S21 in high gain less S21 in low gain (sparam) | 15 to 20 dB | 16.99 to 17.49 dB | 16.18 dB at ss_hot, 19.12 dB at ff_cold | met |
| S21 in the low-gain mode (sparam) | | −5.24 to −4.70 dB | −6.91 dB at ss_cold, −4.70 dB at tt | printed |
| S11 and S22 (sparam) | −8 dB or lower | −13.2 and −20.0 dB | −10.5 and −14.7 dB at ff_cold | met |
| Rollett K and mu, differential (stability) | 1 or higher | 6415 and 1.0001 | 3968 at ss_hot, 1.00009 at ff_cold | met |
| Rollett K and mu, common mode (stability) | 1 or higher | 27.7 and 1.0007 | 18.9 and 1.0006 at ff_cold | met |
| IIP3 of the transistors, 2 × −25 dBm (twotone) | 5 dB or more above high gain, slope 3 ± 0.3 dB/dB | +1.1 dBm, 6.2 dB above, slope 3.23 dB/dB | tt only | met |
| Noise figure (noise) | | 11.9 dB | 13.1 dB at ss_hot | printed |
| Output within 0.5 dB of its final value after each edge of lg, −40 dBm tone (modechange) | 1 µs or less | 5.1 ns | tt only | met |
| Supply-current step at a change of mode (modechange) | 1 mA or less | 0.19 µA | tt only | met |
| Model gain against the transistors' S21 (model) | 0.5 dB or less | 0.04 dB | tt only | met |
| S12 of stage 1 and of stage 2 between their neighbours (stages) | −22 dB or lower | −58.9 and −49.3 dB | −58.8 dB at ss_hot, −48.1 dB at ss_hot | met |
| Gain and phase imbalance, 30 mismatch samples (mismatch) | 0.5 dB and 5° | 0.13 dB and 0.76° | tt only | met |

The drawn core's own configuration, `signoff run signoff/lna_core.toml` in the same CI run, passes
DRC in the kit's KLayout deck and in Magic's full rules and LVS on each of its four cells (the whole
core, the body and the two device cells), extracts them, holds the whole LNA's S12 at every corner,
catches both planted layout faults (a missing drain via, caught by LVS, and a narrowed stage-1 drain
line, caught by the parasitic test), and ends in `SIGNOFF PASS`. The three planted circuit faults of
`signoff/lna.toml` (reversed transformer dots, a missing stage-1 shunt and the low-gain switches'
gates tied off) are each caught by their row.

The noise bench holds its source resistors at exactly 290 K at every corner and makes the mixer's
100 Ω loads noiseless, because their noise belongs to the mixer's own noise figure. The least mu of
every network sits at 0.1 GHz (1.00004 to 1.0008), where the DC-blocking MIMs leave the ports nearly
lossless, so |S11| and |S22| come close to 1 and mu approaches 1 from above.

Both ground pins reach the board through two 1 nH bonds each, 0.5 nH a pin, which the datasheet
states as the limit with the wires' mutual inductance included, and the mixer's loads return to vss
after its bond. Stage 1's source windings have their own pin, vss1, because with one shared bond the
common mode oscillated near 0.9 GHz. The ground return note gives the fixture, the cure and the sweep.

The corners span 10.22 to 13.76 dB of S21, inside the specification's limits with 0.22 dB to spare
at each end but wider than the corner budget's window of 10.5 to 13.5 dB. A steeper temperature slope
of the bias narrowed the span from 3.72 to 3.43 dB before the low-gain switch was drawn; the rest is
the process of stage 2, which runs in velocity saturation, so that no bias of its current holds its
gain. The corner budget records the three attempts and the cause, and the window stands in
`signoff/pending`.

## Set-up

You need ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module in the interpreter that
`PYTHON_EXE` names, for the layout picture), the SKY130 kit (sky130A) under `PDK_ROOT`, Python 3.11
with `venv`, GNU make and the project's sign-off command `signoff`. The Python packages are pinned in
`requirements.txt` and come from PyPI (scikit-rf reads touchstone files and does the mixed-mode
conversion).

On a fresh machine two commands do all the set-up:

```
make         # builds the Python environment, netlists the schematics, draws the core and runs every bench at tt
make test    # runs the tests of the measurement code, the bench figures, the coil models, the parasitic values against the GDS, the symbols and the Touchstone files
```

`make` runs the twelve benches at tt side by side, as many at once as the machine has cores (`make
JOBS=4` for fewer), each with one ngspice thread, its run folder in `build/sim/BENCH` and its log
in `build/sim/BENCH.log`, and prints every row it judged. On a clean clone of commit 246cc86 with an
empty HOME on this 8-core machine, `make` took 14 min 8 s and `make test` 60 s (292 tests passed).
The last bench to finish is the two-tone bench, whose four transients (two drive levels in each mode)
run one after another in one ngspice process; the other benches had ended after 11.2 minutes.

`make sim-BENCH` runs one bench at tt, for example `make sim-sparam`. To run one bench at one corner,
call `signoff sim signoff/lna.toml BENCH --corner ss_hot` with `.venv/bin` on your `PATH`.

`make layout` draws the core and its three cells into `build/layout/` (lna_core.gds, lna_body.gds,
lna_rf1.gds and lna_rf2.gds), and `make layout-png` renders `doc/layout.png` from the core.
`signoff extract signoff/lna.toml lna_body lna_rf1 lna_rf2` runs LVS in seconds and writes the
extracted netlists that the benches simulate to `build/extracted/`.

Six longer runs are make targets whose results are recorded in doc/: `make turn-ratio` sweeps the
turn ratio of each stage on transistors, on the schematic and on the extracted core, `make
sensitivity` moves one corner quantity at a time from tt, `make crossings` runs the sparam, noise
and startup benches at the corner crossings that the sign-off corners leave out, `make ground`
scales both ground bonds together at tt and ff_cold, with vdd through 1 nH, to find the largest
inductance that keeps the common mode stable, `make p1db` steps the tone bench's input power at tt
and ss_hot to find the input 1 dB compression point, and `make coils` moves the Q and inductance
of the coils, all together, each alone and apart, at ss_hot and ff_cold to find the window that the
coils must hold (31 minutes with seven jobs), recorded in the document Coil window.

## Views for integration

`make layout` also writes `build/layout/lna_core.lef`, the core's abstract, which Magic's `lef write`
reads back from `lna_core.gds` (`tools/lef.tcl`). It is a CLASS BLOCK of 400 × 360 µm with the 25
pins of the `lna_core` subcircuit in their order. Each pin is written only where it is labelled, on
one metal, and every other shape of li1, met1 to met5 and the wells is an obstruction.
`signoff/lna_core.toml` lists it as the core's LEF, so that the lef check compares it with the GDS.

| Pin | Metal | Edge |
|---|---|---|
| inp, inn | met3 | bottom |
| in1p, in1n, s1p, s1n | met4 | bottom |
| g1p, g1n | met3 | bottom |
| d1p, d1n | met5 | bottom |
| in2p, in2n, g2p, g2n, s2p, s2n, rail, vdd | met5 | left and right |
| d2p, d2n, outp, outn | met4 | top |
| vss | met3 | left and right, the full height |
| en, lg | met2 | right |

`cells/lna.sym` and `cells/lna_core.sym` are xschem symbols of the two subcircuits. A placed symbol
is netlisted as an instance of the hand-written subcircuit, with its pins in the order of the
`.subckt` line, and the netlist includes `spice/lna.spice` or `spice/lna_core.spice` by its absolute
path, found from where the symbol was loaded. Those files place the leaf cells by name, so a
simulation of either symbol must also include the leaf cells' netlists (from `make netlist` or an
extraction), and `spice/lna_body.spice` for the core. `tests/test_symbols.py` netlists a schematic
of each symbol from `tests/cases/` and checks the instance line and the include.

`make touchstone` writes the whole LNA's four-port S-parameters from 0.1 to 10 GHz (40 points a
decade) at each of the four corners and in each mode into `build/touchstone/`, as
`lna_CORNER_high_gain.s4p` and `lna_CORNER_low_gain.s4p`. They come from the stability bench on the
extracted core, run once a corner with `signoff sim` with the four corners side by side (up to
`JOBS` at once, the machine's cores by default), and `tools/touchstone.py` converts them. The ports
are inp, inn, outp and outn in that order. The bench drives the inputs from 50 Ω and loads each
output with the mixer's 100 Ω and 30 fF. A Touchstone 1 file carries one reference, so each file is
renormalised to 50 Ω on all four ports (`# GHz S RI R 50`), with the 30 fF left inside the network.
To see the outputs as the mixer does, renormalise ports 3 and 4 back to 100 Ω. The header of each
file names the bench, the corner and its conditions, the mode, the commit, the extracted core and
the renormalisation. With two jobs the eight files took about 70 s on this machine.

The grid has no point at 2.45 GHz. For the band itself, convert a run of the sparam bench (2 to 3 GHz,
101 points) with `tools/touchstone.py RUN OUT --bench sparam --corner C`. `tests/test_touchstone.py`
does this at tt in about 16 s. It reads the file back with a reader and algebra of its own, rebuilds
Sdd21 and Sdd11 at the bench's references and compares them with the bench's record within 0.02 dB
and 0.2°. Two planted cases in `tests/cases/`, a header that claims 100 Ω and exchanged output ports,
must fail that comparison.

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
clean clone of commit 78d2239 with an empty HOME and `../shared` beside it, it passed in 30.0
minutes on this 8-core machine (292 tests passed in 65 s, `signoff/lna.toml` ended in `SIGNOFF OPEN`
with the two pending gain-window items, its spec group in 20.9 minutes and its three faults in 5.3,
and `signoff/lna_core.toml` in `SIGNOFF PASS` in under 3 minutes). The last runs to finish are the
two-tone transients at tt (15.0 minutes, started after the 30 mismatch samples at 5.6 minutes) and
the start-up transients of the extracted core at the four corners (12.6 to 14.8 minutes each). The
same runs took 8.3 and 7.1 to 7.9 minutes in the CI run of commit 342c4d7 on 2026-12-23, which
passed in 17.3 minutes; since then CI has gained 47 tests (the symbols, the Touchstone files and
the coil window) and the LEF check of 7 s; no bench has changed, and the coils' new Q and scale
parameters leave each element's value as it was. On this machine the tone bench at tt, run at
342c4d7 and at 78d2239 side by side, gave byte-identical records in 211 and 260 s: a run does the
same work as before, and the difference is the machine's speed, which varied by a fifth even
between those two runs.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | the eight leaf cells as xschem schematics (lna_rf1 and lna_rf2, the RF devices; lna_stage1, lna_stage2, lna_coupling, lna_bias, lna_reference, lna_gainstep), drawn by hand, and the symbols of lna and lna_core |
| `spice/` | `lna_body.spice` (the core without its RF devices) and `lna_core.spice` (the core as drawn), hand-written above the leaf cells; `lna_parasitics.spice` (gate resistances and RF lines); `lna_coils.spice`; and `lna.spice` (lna_die, the drawn cells joined through the parasitics, the lna subcircuit and `lna_windings`, everything around the core that is not drawn) |
| `layout/` | the Magic script of each drawn cell (`lna_rf1.tcl`, `lna_rf2.tcl`, `lna_body.tcl` and `lna_core.tcl`, which places the other three) and `common.tcl`, the helpers they share |
| `benches/` | one ngspice deck for each bench, and the shared supply and probe fixtures |
| `lna/` | `lna.measure` (S-parameters, power waves, K, mu, NF, imbalance), `lna.post`, which turns each bench's output into its figures, `lna.null`, the figures of the null bench, and `lna.model`, the model and its bench |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/`; `test_parasitics.py` measures the gate resistances and lines in the GDS |
| `tools/` | the turn-ratio sweep (`make turn-ratio`), the sensitivity and crossing runs (`make sensitivity`, `make crossings`), the ground-inductance sweep (`make ground`), the coil window (`make coils`), the compression sweep (`make p1db`), the layout picture (`make layout-png`), the datasheet plots (`make datasheet`), the core's LEF (`lef.tcl`, in `make layout`) and the Touchstone converter (`make touchstone`) |
| `doc/` | the datasheet with its plots, the design review, the layout note and picture, the turn-ratio record, the corner budget, the coil window and a note for each design failure |
