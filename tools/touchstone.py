"""Touchstone files of the LNA."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import measure, post  # noqa: E402

import p1db  # noqa: E402

REFERENCE = 50.0
PORTS = ["inp", "inn", "outp", "outn"]
EXTRACTED = ["lna_body", "lna_rf1", "lna_rf2"]
MODES = [("high_gain", "", "high-gain mode (lg low)"), ("low_gain", "_lg", "low-gain mode (lg high)")]


def bench_run(folder, bench, corner):
    """The bench's run folder under a signoff sim output, with its conditions as signoff wrote them."""
    run = folder / "spec" / bench / corner
    deck = run / "run.sp"
    if not deck.is_file():
        raise FileNotFoundError(f"{deck}: no deck; run signoff sim {bench} --corner {corner} --out {folder} first")

    # Refuse a run whose simulator reported an error
    log = run / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no simulator log")
    errors = re.findall(r"(?m)^\s*Error.*$", log.read_text(errors="replace"))
    if errors:
        raise ValueError(f"{log}: {errors[0].strip()}")

    # Read the corner's conditions from the deck's title
    match = re.fullmatch(r"\* run at (.+)", deck.read_text().splitlines()[0].strip())
    if match is None:
        raise ValueError(f"{deck}: the first line does not give the run's conditions")

    # Make sure the core is the extracted layout
    cells = (run / "cells.spice").read_text() if (run / "cells.spice").is_file() else ""
    missing = [cell for cell in EXTRACTED if f"* {cell}, extracted by Magic" not in cells]
    if missing:
        raise ValueError(f"{run / 'cells.spice'}: no extracted layout of {', '.join(missing)}")
    return run, f"{corner} ({match[1]})"


def header(bench, conditions, mode, folder):
    return [
        f"LNA four-port S-parameters, {mode}",
        f"From the {bench} bench of signoff/lna.toml in {folder}, at {conditions}, commit {p1db.commit()}.",
        f"The core is its extracted layout ({', '.join(EXTRACTED)}, capacitance by Magic), with the gate",
        "resistances, RF lines, coils and ground bonds of the sign-off benches.",
        "Ports: " + ", ".join(f"{number} {name}" for number, name in enumerate(PORTS, start=1)) + ".",
        "The bench's ports are 50, 50, 100 and 100 ohm, and the mixer's 30 fF from each output to vss stays",
        "inside the network. A Touchstone 1 file carries one reference, so every port here is renormalised",
        "to 50 ohm. To read the outputs into the mixer's 100 ohm, renormalise ports 3 and 4 back to 100 ohm.",
        "Written by tools/touchstone.py.",
    ]


def write(path, frequency, s, comments):
    lines = [f"! {line}" for line in comments] + [f"# GHz S RI R {REFERENCE:g}"]
    for point, matrix in zip(frequency, s):
        for row, values in enumerate(matrix):
            pairs = " ".join(f"{value.real: .12e} {value.imag: .12e}" for value in values)
            lines.append((f"{point / 1e9:.12g}" if row == 0 else "") + "\t" + pairs)
    path.write_text("\n".join(lines) + "\n")


def convert(folder, bench, corner, out):
    run, conditions = bench_run(folder, bench, corner)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for suffix, record, mode in MODES:
        network = measure.network_from_wrdata(run / f"{bench}{record}.txt", post.PORT_Z0)
        if network.nports != len(PORTS):
            raise ValueError(f"{run / f'{bench}{record}.txt'}: {network.nports} ports, expected {len(PORTS)}")
        s = measure.renormalise(network.s, post.PORT_Z0, [REFERENCE] * len(PORTS))
        path = out / f"lna_{corner}_{suffix}.s4p"
        write(path, network.f, s, header(bench, conditions, mode, folder))
        written.append(path)
        print(f"wrote {path}, {network.f.size} points from {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz", flush=True)
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="output folder of signoff sim")
    parser.add_argument("out", type=Path)
    parser.add_argument("--bench", default="stability")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    convert(args.folder, args.bench, args.corner, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
