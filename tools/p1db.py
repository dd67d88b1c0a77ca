"""Input 1 dB compression point of the LNA."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import measure, post  # noqa: E402

import corners  # noqa: E402

POWERS = [-40] + list(range(-26, -9, 2))
TONE = 2.45e9
START = 10e-9


def commit():
    """The short hash of HEAD, marked when the work tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    return (head.stdout.strip() or "unknown") + (" with changes in the work tree" if changes.stdout.strip() else "")


def prepare(config, corner, out):
    """Run the tone bench once through signoff at this corner and return its run folder and .spiceinit folder."""
    folder = out / "signoff" / f"tone_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", config, "tone", "--corner", corner, "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run = folder / "spec" / "tone" / corner
    printed = re.search(rf"(?m)^tone {re.escape(corner)}:.*\bgain_db=(\S+?),?$", done.stdout)

    # Judge the run by its deck, its log and its figure rather than by the rows it meets
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").exists() else "Error: no run.log"
    if not (run / "run.sp").exists() or not (run / "tone.txt").exists() or printed is None or re.search(r"(?m)^\s*Error", log):
        raise RuntimeError(f"signoff sim tone at {corner} failed:\n{done.stdout}\n{done.stderr}")
    return run, folder / "spice", float(printed[1])


def simulate(run, init, corner, power, out):
    folder = out / corner / f"pin_{power:+.0f}dbm".replace("+", "p").replace("-", "m")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(run / "cells.spice", folder)

    # Set the available power of the source, the one line that differs from signoff's deck
    deck, count = re.subn(r"(?m)^\.param pin_dbm = \S+$", f".param pin_dbm = {power:g}", (run / "run.sp").read_text())
    if count != 1:
        raise ValueError(f"{run / 'run.sp'}: expected one .param pin_dbm line, found {count}")
    (folder / "run.sp").write_text(deck)

    # Run ngspice with signoff's .spiceinit
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", log) or not (folder / "tone.txt").exists():
        raise RuntimeError(f"ngspice failed for tone at {corner}, {power:g} dBm; see {folder / 'run.log'}")
    return folder


def drift(folder):
    """Gain over the second half of the fitted window less that over the first half."""
    vectors = measure.read_wrdata(folder / "tone.txt")
    time = vectors["time"].real
    middle = (START + time[-1]) / 2
    gains = []
    for keep in ((time >= START) & (time < middle), time >= middle):
        output = post._amplitudes(time[keep], vectors["vout"].real[keep], [TONE])[0]
        source = post._amplitudes(time[keep], vectors["vsource"].real[keep], [TONE])[0]
        gains.append(measure.transducer_gain_db(output, 200.0, source, 100.0))
    return gains[1] - gains[0]


def compression_point(powers, gains):
    """The input power where the gain first falls 1 dB below the gain at the lowest power, interpolated."""
    target = gains[0] - 1
    for index in range(1, len(powers)):
        if gains[index] <= target:
            fraction = (target - gains[index - 1]) / (gains[index] - gains[index - 1])
            return powers[index - 1] + fraction * (powers[index] - powers[index - 1])
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--powers", default=",".join(str(power) for power in POWERS),
                        help="available input powers in dBm, lowest first; the first is the small-signal point")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    names = args.corners.split(",")
    powers = [float(word) for word in args.powers.split(",")]
    if len(powers) < 2 or sorted(powers) != powers or len(set(powers)) != len(powers):
        parser.error("--powers needs two or more distinct powers, lowest first")
    out = ROOT / "build" / "p1db"
    print(f"input compression at {', '.join(names)} on commit {commit()}", flush=True)

    # Take the tone deck of each corner from signoff
    prepared = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {pool.submit(prepare, args.config, name, out): name for name in names}
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job]
            try:
                prepared[name] = job.result()
            except RuntimeError as error:
                print(f"FAILED {error}", flush=True)
                continue
            print(f"prepared tone at {name} through signoff sim, gain {prepared[name][2]:.3f} dB at -40 dBm", flush=True)
    if len(prepared) != len(names):
        return 1

    # Step the input power at every corner
    gains = {name: {} for name in names}
    drifts = {name: {} for name in names}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {}
        for name in names:
            run, init, _ = prepared[name]
            for power in powers:
                jobs[pool.submit(simulate, run, init, name, power, out)] = (name, power)
        for job in concurrent.futures.as_completed(jobs):
            name, power = jobs[job]
            try:
                folder = job.result()
                gains[name][power] = corners.figures("tone", folder)["gain_db"]
                drifts[name][power] = drift(folder)
                print(f"  {name:8s} {power:6.1f} dBm: gain {gains[name][power]:7.3f} dB, "
                      f"second half {drifts[name][power]:+.3f} dB", flush=True)
            except (RuntimeError, ValueError, KeyError) as error:
                failures.append(f"{name} at {power:g} dBm: {error}")
                print(f"FAILED {name} at {power:g} dBm: {error}", flush=True)

    # Check the stepped deck against signoff's own figure at -40 dBm
    for name in names:
        reference = prepared[name][2]
        if -40 in gains[name] and abs(gains[name][-40] - reference) > 0.01:
            failures.append(f"{name}: gain at -40 dBm {gains[name][-40]:.3f} dB, signoff read {reference:.3f} dB")

    # Report the gain and its fall at each power, and each corner's compression point
    lines = [f"{'Pin (dBm)':>9s}" + "".join(f"  {name + ' gain (dB)':>17s}  {'fall (dB)':>9s}" for name in names)]
    for power in powers:
        row = f"{power:9.1f}"
        for name in names:
            gain, small = gains[name].get(power), gains[name].get(powers[0])
            row += f"  {gain:17.3f}" if gain is not None else f"  {'failed':>17s}"
            row += f"  {small - gain:9.3f}" if gain is not None and small is not None else f"  {'':9s}"
        lines.append(row)
    for name in names:
        if len(gains[name]) != len(powers):
            continue
        point = compression_point(powers, [gains[name][power] for power in powers])
        if point is None:
            failures.append(f"{name}: the gain falls by less than 1 dB up to {powers[-1]:g} dBm")
        else:
            lines.append(f"input P1dB at {name} = {point:.2f} dBm")
    report = "\n".join(lines + [f"FAILED {line}" for line in failures]) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(report)
    print(report, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
