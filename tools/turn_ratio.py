"""Stage-1 turn-ratio sweep on transistors."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import measure, post  # noqa: E402

FREQUENCY = 2.45e9
CELLS = ["lna_stage1", "lna_stage2", "lna_coupling", "lna_bias", "lna_reference"]


def parameters(text):
    return {name: value for name, value in re.findall(r"\b(lg1|ls1|k)\s*=\s*([\d.]+n?)", text)}


def henry(word):
    return float(word[:-1]) * 1e-9 if word.endswith("n") else float(word)


def cells_text(drain_source):
    parts = []
    for cell in CELLS:
        text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
        text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text)
        text = re.sub(r"(?m)^\.end\s*$", "", text)
        if cell == "lna_stage1" and drain_source:
            # Move the drain tuning MIMs from vss to the sources
            text = re.sub(r"(?m)^(XC3 dp) vss ", r"\1 sp ", text)
            text = re.sub(r"(?m)^(XC4 dn) vss ", r"\1 sn ", text)
        parts.append(text)
    return "\n".join(parts)


def lna_text(lg, ls):
    text = (ROOT / "spice" / "lna.spice").read_text()
    text = re.sub(r"\blg1 = \S+", f"lg1 = {lg * 1e9:.6g}n", text)
    text = re.sub(r"\bls1 = \S+", f"ls1 = {ls * 1e9:.6g}n", text)
    for name in ("lna_core.spice", "lna_coils.spice"):
        text = text.replace(f".include {name}", (ROOT / "spice" / name).read_text())
    return text


def run_point(folder, ratio, total, coupling, drain_source):
    ls = total / (ratio**2 + 1 + 2 * coupling * ratio)
    lg = ratio**2 * ls
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    control = re.search(r"(?ms)^\.control\b.*?^\.endc\b", (ROOT / "benches" / "stages.sp").read_text())[0]
    deck = "\n".join([
        f"* stage-1 turn ratio {ratio:.3f}",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        ".param vdd=1.8",
        cells_text(drain_source),
        lna_text(lg, ls),
        (ROOT / "benches" / "probed.spice").read_text(),
        control,
        ".end",
    ])
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed at n = {ratio:.3f}; see {folder / 'run.log'}")
    frequency, networks = post.stage_networks(folder, "d")
    index = int(np.argmin(np.abs(frequency - FREQUENCY)))
    impedance, source, load = (part[index] for part in networks[0])
    s = measure.power_wave_s(impedance, [source, load])
    entry = impedance[0, 0] - impedance[0, 1] * impedance[1, 0] / (impedance[1, 1] + load)
    return {
        "n": ratio, "lg_nh": lg * 1e9, "ls_nh": ls * 1e9,
        "z12_re": impedance[0, 1].real, "z12_im": impedance[0, 1].imag,
        "z12_z21_db": 20 * math.log10(abs(impedance[0, 1] / impedance[1, 0])),
        "s12_db": 20 * math.log10(abs(s[0, 1])), "s21_db": 20 * math.log10(abs(s[1, 0])),
        "s11_db": 20 * math.log10(abs((entry - source) / (entry + source))),
    }


def null(rows):
    """Turn ratio where the imaginary part of Z12 crosses zero, by linear interpolation."""
    for first, second in zip(rows, rows[1:]):
        if first["z12_im"] == 0 or first["z12_im"] * second["z12_im"] < 0:
            share = first["z12_im"] / (first["z12_im"] - second["z12_im"])
            return first["n"] + share * (second["n"] - first["n"])
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratios", default="1.5,2,2.5,3,3.5,4,4.5,5,6,7")
    parser.add_argument("--drain-source", action="store_true", help="tuning MIMs of stage 1 from drain to source")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/turn_ratio")
    args = parser.parse_args()

    # Hold the input loop's inductance at the design value
    found = parameters((ROOT / "spice" / "lna.spice").read_text())
    lg, ls, coupling = henry(found["lg1"]), henry(found["ls1"]), float(found["k"])
    total = lg + ls + 2 * coupling * math.sqrt(lg * ls)
    ratios = [float(word) for word in args.ratios.split(",")]
    print(f"sweeping n over {ratios} with Lg + Ls + 2M = {total * 1e9:.3f} nH, k = {coupling}", flush=True)

    # Simulate every point, one ngspice thread each
    variant = "drain_source" if args.drain_source else "drain_vss"
    out = ROOT / args.out / variant
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_point, out / f"n{ratio:g}", ratio, total, coupling, args.drain_source) for ratio in ratios]
        rows = [future.result() for future in futures]

    # Report the sweep and the null
    columns = ["n", "lg_nh", "ls_nh", "z12_re", "z12_im", "z12_z21_db", "s12_db", "s21_db", "s11_db"]
    lines = [",".join(columns)] + [",".join(f"{row[name]:.4g}" for name in columns) for row in rows]
    (out / "sweep.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    ratio = null(rows)
    print(f"imaginary part of Z12 nulled at n = {ratio:.3f}" if ratio else "imaginary part of Z12 does not cross zero in the sweep")
    print(f"design point: n = {math.sqrt(lg / ls):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
