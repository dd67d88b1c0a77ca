"""Turn-ratio sweep of one LNA stage on transistors."""

import argparse
import concurrent.futures
import datetime
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import measure, null, post  # noqa: E402
from tools.corners import TYPICAL, header  # noqa: E402

FREQUENCY = 2.45e9
CELLS = ["lna_stage1", "lna_stage2", "lna_coupling", "lna_bias", "lna_reference", "lna_gainstep", "lna_rf1", "lna_rf2"]
DRAWN = ["lna_body", "lna_rf1", "lna_rf2"]
STEP = {1: 1.0, 2: 0.5}
CDS = re.compile(r"(?m)^X\S+ d[pn] (?!vss |vdd )\S+ sky130_fd_pr__cap_mim_m3_1 .*$")


def design(stage):
    """The stage's windings and coupling, from the defaults of the lna subcircuit."""
    values, coupling = null.lna_windings((ROOT / "spice" / "lna.spice").read_text())
    return values[f"lg{stage}"], values[f"ls{stage}"], coupling


def cells_text(stage, with_cds, extracted):
    if extracted:
        texts = []
        for cell in DRAWN:
            path = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not path.exists():
                raise FileNotFoundError(f"{path} is missing; run make layout and signoff extract signoff/lna.toml {' '.join(DRAWN)}")
            texts.append(path.read_text())
        return "\n".join(texts)
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run make netlist")
        text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", path.read_text())
        text = re.sub(r"(?m)^\.end\s*$", "", text)

        # Open the drain-source MIMs for the reference sweep
        if cell == f"lna_stage{stage}" and not with_cds:
            text, count = CDS.subn("", text)
            if count != 2:
                raise ValueError(f"{path}: found {count} drain-source MIMs, expected 2")
        parts.append(text)
    return "\n".join(parts)


def lna_text(extracted):
    text = (ROOT / "spice" / "lna.spice").read_text()
    for name in ("lna_body.spice", "lna_parasitics.spice", "lna_coils.spice"):
        body = name == "lna_body.spice" and extracted
        text = text.replace(f".include {name}", "" if body else (ROOT / "spice" / name).read_text())
    return text


def windings(ratio, loop, coupling):
    """Gate and source windings of turn ratio n with Lg + Ls + 2M held at loop."""
    source = loop / (ratio**2 + 1 + 2 * coupling * ratio)
    return ratio**2 * source, source


def run_point(folder, stage, ratio, loop, coupling, with_cds, extracted):
    gate, source = windings(ratio, loop, coupling)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("probed_d_in.txt", "probed_d_out.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")

    # Give the probed LNA this point's windings
    probed = (ROOT / "benches" / "probed.spice").read_text()
    probed, count = re.subn(r"(?m)^(xprobed .* lna)\s*$", rf"\1 lg{stage}={gate:.6e} ls{stage}={source:.6e}", probed)
    if count != 1:
        raise ValueError("benches/probed.spice: no single xprobed instance of lna")
    control = re.search(r"(?ms)^\.control\b.*?^\.endc\b", (ROOT / "benches" / "stages.sp").read_text())[0]
    deck = "\n".join(["* turn-ratio sweep at tt", header(TYPICAL).rstrip("\n"), cells_text(stage, with_cds, extracted), lna_text(extracted), probed, control, ".end"])
    (folder / "deck.sp").write_text(deck)

    # Simulate, and fail on any error
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise RuntimeError(f"ngspice failed at n = {ratio:g}; see {folder / 'run.log'}")

    # Read the stage between its real neighbours at 2.45 GHz
    frequency, networks = post.stage_networks(folder, "d")
    index = int(np.argmin(np.abs(frequency - FREQUENCY)))
    if abs(frequency[index] - FREQUENCY) > 1e6:
        raise ValueError(f"{folder}: no frequency point at 2.45 GHz")
    impedance, source_z, load_z = (part[index] for part in networks[stage - 1])
    s = measure.power_wave_s(impedance, [source_z, load_z])
    entry = impedance[0, 0] - impedance[0, 1] * impedance[1, 0] / (impedance[1, 1] + load_z)
    return {
        "n": ratio, "lg_nh": gate * 1e9, "ls_nh": source * 1e9,
        "ratio_db": 20 * math.log10(abs(impedance[0, 1] / impedance[1, 0])),
        "z12_re": impedance[0, 1].real, "z12_im": impedance[0, 1].imag,
        "s12_db": 20 * math.log10(abs(s[0, 1])), "s21_db": 20 * math.log10(abs(s[1, 0])),
        "s11_db": 20 * math.log10(abs((entry - source_z) / (entry + source_z))),
    }


def table(rows, reference, design_ratio):
    """The sweep as an RST table, with the ratio without Cds beside it where it was run."""
    columns = ["n", "Lg (nH)", "Ls (nH)", "|Y12/Y21| (dB)", "without Cds (dB)", "Re Z12", "Im Z12",
               "S12 (dB)", "S21 (dB)", "S11 (dB)"]
    lines = []
    for row, plain in zip(rows, reference):
        mark = " *" if math.isclose(row["n"], design_ratio) else ""
        lines.append([f"{row['n']:.2f}{mark}", f"{row['lg_nh']:.4g}", f"{row['ls_nh']:.4g}", f"{row['ratio_db']:.2f}",
                      f"{plain['ratio_db']:.2f}" if plain else "not run", f"{row['z12_re']:.2f}", f"{row['z12_im']:.2f}",
                      f"{row['s12_db']:.2f}", f"{row['s21_db']:.2f}", f"{row['s11_db']:.2f}"])
    widths = [max(len(column), *(len(line[i]) for line in lines)) for i, column in enumerate(columns)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(column.ljust(width) for column, width in zip(columns, widths)), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)) for line in lines]
    return "\n".join(text + [rule]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", type=int, choices=[1, 2], required=True)
    parser.add_argument("--step", type=float, help="grid step in n; 1 for stage 1 and 0.5 for stage 2 by default")
    parser.add_argument("--points", type=int, default=5, help="grid points on each side of the design n")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/turn_ratio")
    parser.add_argument("--extracted", action="store_true",
                        help="sweep on the extracted core, where the drain-source MIMs cannot be opened")
    args = parser.parse_args()
    command = "python tools/turn_ratio.py " + " ".join(shlex.quote(word) for word in sys.argv[1:])

    # Hold the gate loop Lg + Ls + 2M at its design value
    gate, source, coupling = design(args.stage)
    loop = gate + source + 2 * coupling * math.sqrt(gate * source)
    design_ratio = math.sqrt(gate / source)
    step = args.step or STEP[args.stage]
    ratios = [design_ratio + step * index for index in range(-args.points, args.points + 1)]
    ratios = [ratio for ratio in ratios if ratio > 0.05]
    kinds = (True,) if args.extracted else (True, False)
    core = "the extracted core" if args.extracted else "the schematic"
    print(f"stage {args.stage} on {core}: design n = {design_ratio:.3f}, Lg + Ls + 2M = {loop * 1e9:.3f} nH, k = {coupling}, "
          f"step {step:g}, {len(ratios)} points{'' if args.extracted else ' with and without Cds'}", flush=True)

    # Simulate every point with and without Cds, one ngspice thread each
    out = ROOT / args.out / f"stage{args.stage}{'_extracted' if args.extracted else ''}"
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {(ratio, with_cds): pool.submit(run_point, out / ("cds" if with_cds else "no_cds") / f"n{ratio:.2f}",
                                               args.stage, ratio, loop, coupling, with_cds, args.extracted)
                for with_cds in kinds for ratio in ratios}
        results = {}
        for key, job in jobs.items():
            results[key] = job.result()
            print(f"n = {key[0]:.2f} {'with' if key[1] else 'without'} Cds: |Y12/Y21| = {results[key]['ratio_db']:.2f} dB",
                  flush=True)
    rows = [results[ratio, True] for ratio in ratios]
    reference = [results.get((ratio, False)) for ratio in ratios]

    # Find the null and compare it with the design n
    best = min(rows, key=lambda row: row["ratio_db"])
    centre = ratios.index(min(ratios, key=lambda ratio: abs(ratio - design_ratio)))
    at_design = rows[centre]["ratio_db"]
    neighbours = [rows[index]["ratio_db"] for index in (centre - 1, centre + 1) if 0 <= index < len(rows)]
    margin = min(neighbours) - at_design
    summary = [
        f"Command: {command}",
        f"Date: {datetime.date.today().isoformat()}",
        f"Stage {args.stage} on {core}, tt, 2.45 GHz, Lg + Ls + 2M held at {loop * 1e9:.3f} nH, k = {coupling}, step {step:g} in n",
        f"Minimum of |Y12/Y21|: {best['ratio_db']:.2f} dB at n = {best['n']:.2f}",
        f"Design n = {design_ratio:.3f}: {at_design:.2f} dB, margin to the neighbouring points {margin:+.2f} dB",
    ]
    if reference[centre]:
        depth = reference[centre]["ratio_db"] - at_design
        summary.append(f"Without Cds at the design n: {reference[centre]['ratio_db']:.2f} dB, so the null is {depth:.2f} dB deeper")
    text = table(rows, reference, design_ratio)
    (out / "table.rst").write_text(text)
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    columns = list(rows[0])
    csv = [",".join(columns + ["ratio_no_cds_db"])]
    csv += [",".join(f"{row[name]:.5g}" for name in columns) + (f",{plain['ratio_db']:.5g}" if plain else ",") for row, plain in zip(rows, reference)]
    (out / "sweep.csv").write_text("\n".join(csv) + "\n")
    print(text + "\n".join(summary), flush=True)
    # The windings are centred on the extracted core, so only that sweep judges them
    if margin < 0:
        print(f"the design n is not at the minimum within one step of {step:g} on {core}", flush=True)
        return 1 if args.extracted else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
