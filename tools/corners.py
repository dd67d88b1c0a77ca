"""Sensitivity and corner-crossing runs of the LNA benches."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import measure, post  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
TYPICAL = {"process": "tt", "res": "nom", "cap": "nom", "vdd": 1.8, "temp": 27}

# One quantity moved at a time from tt
SENSITIVITY = {
    "tt": {},
    "process ss": {"process": "ss"},
    "process ff": {"process": "ff"},
    "res high": {"res": "high"},
    "res low": {"res": "low"},
    "cap high": {"cap": "high"},
    "cap low": {"cap": "low"},
    "vdd 1.62 V": {"vdd": 1.62},
    "vdd 1.98 V": {"vdd": 1.98},
    "temp -40 C": {"temp": -40},
    "temp 105 C": {"temp": 105},
}

# The crossings that the sign-off corners leave out
CROSSINGS = {
    "ff_hot_low": {"process": "ff", "vdd": 1.62, "temp": 105, "res": "low", "cap": "low"},
    "tt_passives_high": {"res": "high", "cap": "high"},
    "tt_passives_low": {"res": "low", "cap": "low"},
    "ss_cold_high": {"process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
}

# Limits of the specification and of the project rows, for the printout only
LIMITS = {
    "s21_low_db": (10, None), "s21_high_db": (None, 14), "s11_db": (None, -8), "s12_db": (None, -30),
    "nf_db": (None, 5), "settle_us": (None, 10), "startup_idd_ma": (2, None), "headroom_mv": (50, None),
    "stage1_id_error_pct": (None, 10), "stage2_id_error_pct": (None, 10),
}


def header(corner):
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = KIT / "continuous"
    lines += [f".include {continuous}/parameters_fet_{corner['process']}.spice",
              f".include {continuous}/parameters_res_{corner['res']}.spice",
              f".include {continuous}/parameters_cap_{corner['cap']}.spice"]
    lines += [f".include {continuous}/models_{kind}.spice" for kind in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    # The kit's lumped resistor and MIM files come for both typical or both moved, as the sign-off
    # corners set them; a quantity moved alone keeps the typical file.
    lumped = "res_typical__cap_typical"
    if "nom" not in (corner["res"], corner["cap"]):
        lumped = f"res_{corner['res']}__cap_{corner['cap']}"
    lines += [f".include {KIT}/corners/{corner['process']}.spice",
              f".include {KIT}/corners/{corner['process']}/specialized_cells.spice",
              f".include {KIT}/rescap/{lumped}.spice",
              f".include {KIT}/rescap/{lumped}__lin.spice",
              ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def prepare(bench, config, out=None):
    """Run the bench once at tt through signoff and return its folder and the deck's body."""
    command = ["signoff", "sim", config, bench, "--corner", "tt"]
    if out is None:
        name = re.search(r'(?m)^name\s*=\s*"([^"]+)"', (ROOT / config).read_text())
        folder = ROOT / "build" / "signoff" / f"{name[1] if name else Path(config).stem}.sim.{bench}"
    else:
        folder = Path(out)
        command += ["--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run = folder / "spec" / bench / "tt"
    if done.returncode != 0 or not (run / "run.sp").exists():
        raise RuntimeError(f"signoff sim {bench} failed:\n{done.stdout}\n{done.stderr}")
    deck = (run / "run.sp").read_text()
    start = deck.index(".include cells.spice")
    return run, folder / "spice", deck[start:]


def simulate(bench, label, corner, source, init, body, out):
    folder = out / bench / re.sub(r"[^\w.-]+", "_", label)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    # signoff repeats the supply parameter after the control block; give it this corner's value
    body = re.sub(r"(?m)^\.param vdd=\S+", f".param vdd={corner['vdd']}", body)
    (folder / "run.sp").write_text(f"* {bench} at {label}\n" + header(corner) + body)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", log):
        raise RuntimeError(f"ngspice failed for {bench} at {label}; see {folder / 'run.log'}")
    return folder


def figures(bench, folder):
    """The bench's figures from lna.post, and S21 at the band edges for sparam."""
    done = subprocess.run([sys.executable, "-m", "lna.post", bench, str(folder)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"lna.post {bench} failed in {folder}:\n{done.stderr}")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    if bench == "sparam":
        network = measure.network_from_wrdata(folder / "sparam.txt", post.PORT_Z0)
        sdd, _ = measure.mixed_mode(network, post.POSITIVE, post.NEGATIVE)
        gain = 20 * np.log10(np.abs(sdd[:, 1, 0]))
        for edge in (2.4e9, 2.5e9):
            found[f"s21_{edge / 1e9:.1f}_db"] = float(np.interp(edge, network.f, gain))
    if bench == "startup":
        found["startup_idd_ma"] = found.get("idd_ma", float("nan"))
    return found


def verdict(name, value):
    low, high = LIMITS.get(name, (None, None))
    if (low is not None and value < low) or (high is not None and value > high):
        return " (misses)"
    return ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["sensitivity", "crossings"])
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--benches", default=None, help="comma-separated; default sparam,noise (sensitivity) or sparam,noise,startup (crossings)")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    corners = SENSITIVITY if args.kind == "sensitivity" else CROSSINGS
    benches = (args.benches or ("sparam,noise" if args.kind == "sensitivity" else "sparam,noise,startup")).split(",")
    out = ROOT / "build" / args.kind

    # Take each deck from signoff at tt
    prepared = {}
    for bench in benches:
        print(f"preparing {bench} through signoff sim at tt", flush=True)
        prepared[bench] = prepare(bench, args.config)

    # Simulate every corner of every bench, one ngspice thread each
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for bench in benches:
            source, init, body = prepared[bench]
            for label, change in corners.items():
                corner = dict(TYPICAL, **change)
                jobs[bench, label] = pool.submit(simulate, bench, label, corner, source, init, body, out)
        results = {}
        failures = []
        for (bench, label), job in jobs.items():
            try:
                results[bench, label] = figures(bench, job.result())
                print(f"done {bench} at {label}", flush=True)
            except (RuntimeError, ValueError) as error:
                failures.append(f"{bench} at {label}: {error}")
                print(f"FAILED {bench} at {label}: {error}", flush=True)

    # Report one line a corner and bench
    lines = []
    for (bench, label), found in results.items():
        corner = dict(TYPICAL, **corners[label])
        words = ", ".join(f"{name} {value:.4g}{verdict(name, value)}" for name, value in found.items() if name != "idd_op_ma")
        lines.append(f"{bench:8s} {label:18s} [{corner['process']} res {corner['res']} cap {corner['cap']} "
                     f"{corner['vdd']} V {corner['temp']} C] {words}")
    report = "\n".join(lines + [f"FAILED {line}" for line in failures]) + "\n"
    (out / "report.txt").write_text(report)
    print(report)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
