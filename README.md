# handset-lna

A 2.45 GHz differential low-noise amplifier for a low-power radio, hard IP on SKY130. It reaches a
reverse isolation better than −30 dB without a cascode. Each of its two common-source stages has its
gate and source coils wound as one transformer (k = 0.7), so the voltage-voltage transformer feedback
sets the input match, and the compact RF devices keep Z12/Z21 near −35 dB.

```
            Lg1:Ls1 (k = 0.7)      tank 1             Lg2:Ls2 (k = 0.7)      tank 2
 inp,inn ─┤C_in├─ Lg1 ─┬─ M1 gate   M1 drain ─┤C_mid├─ Lg2 ─┬─ M2 gate   M2 drain ─┤C_out├─ outp,outn
                       │  M1 source ─ Ls1 ─ vss              │  M2 source ─ Ls2 ─ vss     mixer 100 Ω ‖ 30 fF
                  20 kΩ res_high_po                    20 kΩ res_high_po
                       │                                     │
                lna_bias (replica mirrors) ◄── iref1, iref2 ── lna_reference (beta multiplier, start-up, en)
```

The coils are lumped models (Q = 10 at 2.45 GHz, self-resonance at 15 GHz) outside the core. The core
holds the four RF transistors, every MIM, the bias mirrors with their gate resistors and the reference.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | RF input, 50 Ω per side, DC-blocked on chip |
| outp, outn | out | RF output into the mixer (100 Ω ‖ 30 fF per side), DC-blocked on chip |
| en | in | 1.8 V CMOS enable, high for on; low turns the reference and mirrors off and pulls every RF gate to vss |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem, with junction areas and
estimated wire loads), from the run `signoff run signoff/lna.toml` of CI on 2026-12-22, whose last
line was `SIGNOFF OPEN`. The run leaves the same figures in `build/signoff/lna/spec/table.md`. The
worst corner is the one of the four sign-off corners (tt, ss_cold, ss_hot, ff_cold) that is furthest
toward the limit.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21, 2.4 to 2.5 GHz (sparam) | 10 to 14 dB | 12.45 to 12.79 dB | 9.70 dB at ss_hot, 15.46 dB at ff_cold | met at tt, open at two corners |
| Tone gain, −40 dBm (tone) | 10 to 14 dB | 12.66 dB | 9.84 dB at ss_hot, 15.22 dB at ff_cold | met at tt, open at two corners |
| S11 (sparam) | −8 dB or lower | −19.8 dB | −9.1 dB at ff_cold | met |
| S12 of the whole LNA (sparam) | −30 dB or lower (−40 dB stretch) | −58.5 dB | −57.5 dB at ff_cold | met |
| S12 of stage 1 between its neighbours (stages) | −22 dB or lower | −30.4 dB | −30.4 dB at tt | met |
| S12 of stage 2 between its neighbours (stages) | −22 dB or lower | −32.3 dB | −31.6 dB at ff_cold | met |
| Noise figure (noise) | 5 dB or lower (3.5 dB stretch) | 3.54 dB | 5.42 dB at ss_hot | met at tt, open at ss_hot |
| IIP3 of the transistors, 2 × −30 dBm (twotone) | −12 dBm or higher | +0.69 dBm | tt only | met |
| Power (startup) | 18 mW or lower at tt | 14.7 mW | | met |
| Supply current with en low (startup) | 0.01 mA or lower | 2 nA | 19 nA at ss_hot | met |
| Start-up time, worst of three sequences (startup) | 10 µs or lower | 4.74 µs | 4.84 µs at ss_cold | met |
| Stage current against its replica (startup) | ±10 % | 2.7 % and 0.5 % | 7.2 % at ss_cold | met |
| Rollett K and mu, differential, 0.1 to 10 GHz (stability) | 1 or higher | 30.4 and 1.0001 | 18.2 and 1.0001 at ff_cold; each stage 2.73 and 1.00004 | met |
| Rollett K and mu, common mode (stability) | 1 or higher | 3.62 and 1.0001 | 2.66 and 1.0001 at ff_cold | met |
| Gain and phase imbalance, 30 mismatch samples (mismatch) | 0.5 dB and 5° | 0.12 dB and 0.31° | tt only | met |

The IIP3 of the specification comes from the model, which is not built yet. The gain spread over the
corners and the noise figure at ss_hot are open, with their cause and attempts in
[the gain-spread note](doc/notes/gain_spread.rst). Every open item is listed in `signoff/pending`.

## Set-up

You need ngspice 45, xschem, the SKY130 kit (sky130A) under `PDK_ROOT`, Python 3.11 with `venv`, GNU
make and the project's sign-off command `signoff`. The Python packages are pinned in
`requirements.txt` and come from PyPI (scikit-rf reads touchstone files and does the mixed-mode
conversion).

On a fresh machine two commands do all the set-up:

```
make         # builds the Python environment, netlists the schematics and runs every bench at tt
make test    # runs the tests of the measurement code, the bench figures and the coil models
```

`make sim-BENCH` runs one bench at tt, for example `make sim-sparam`. To run one bench at one corner,
call `signoff sim signoff/lna.toml BENCH --corner ss_hot` with `.venv/bin` on your `PATH`.

## Sign-off

`signoff` is the project's sign-off command, and the project needs it. `make signoff` runs
`signoff run signoff/lna.toml` whole: every bench at every corner, the mismatch samples and the planted
fault. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, which CI prints. The limits of the specification are
in `signoff/lna.limits.toml`, an exact copy of the locked file, and the project's own rows follow them
in `signoff/lna.toml`.

CI runs `.ci/run`: it installs what it uses, netlists the schematics, runs `make test`, runs `signoff
run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | the five leaf cells as xschem schematics (lna_stage1, lna_stage2, lna_coupling, lna_bias, lna_reference) |
| `spice/` | `lna_core.spice`, `lna_coils.spice` and `lna.spice`, hand-written above the leaf cells |
| `benches/` | one ngspice deck for each bench, and the shared supply and probe fixtures |
| `lna/` | `lna.measure` (S-parameters, power waves, K, mu, NF, imbalance) and `lna.post`, which turns each bench's output into its figures |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `tools/` | the turn-ratio sweep (`make turn-ratio`) and the generator of the two bias schematics (`make schematics`) |
| `doc/` | the design review, the turn-ratio record and a note for each design failure |

`lna_reference.sch` and `lna_bias.sch` are generated by `tools/schematic/bias_cells.py`. Edit the device
lists there and run `make schematics`.
