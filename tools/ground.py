"""Ground-return sweep of the LNA."""

import argparse
import concurrent.futures
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import measure, post  # noqa: E402

import corners  # noqa: E402

FIXTURE = 0.5e-9
TARGET = 0.75e-9
GRID = [0.5e-9, 0.75e-9, 1.0e-9, 1.5e-9, 2.0e-9, 3.0e-9, 4.0e-9]
SPAN = (0.1e9, 10e9)


def corner_settings(config, names):
    limits = tomllib.loads((ROOT / config).read_text())["include"]
    found = {entry["name"]: entry for entry in tomllib.loads((ROOT / limits).read_text())["corner"]}
    settings = {}
    for name in names:
        entry = found[name]
        settings[name] = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
                          "res": entry.get("res", "nom"), "cap": entry.get("cap", "nom")}
    return settings


def whole_lna_body(body):
    """The stability deck cut after the whole LNA's S-parameters."""
    cut = re.search(r"(?m)^wrdata stability\.txt .*$", body)
    if cut is None:
        raise ValueError("stability deck: no wrdata of stability.txt")
    body = body[:cut.end()] + "\n.endc\n.end\n"
    if len(re.findall(r"(?m)^\.param ground_bond = \S+$", body)) != 1:
        raise ValueError("stability deck: no single .param ground_bond in the supply fixture")
    return body


def common_mode(folder):
    """The least common-mode K and mu of the whole LNA from 0.1 to 10 GHz, with their frequencies."""
    network = measure.network_from_wrdata(folder / "stability.txt", post.PORT_Z0)
    _, scc = measure.mixed_mode(network, post.POSITIVE, post.NEGATIVE)
    keep = (network.f >= SPAN[0] * 0.999) & (network.f <= SPAN[1] * 1.001)
    frequency = network.f[keep]
    k = np.asarray(measure.rollett_k(scc), dtype=float)[keep]
    mu = np.asarray(measure.mu_min(scc), dtype=float)[keep]
    return {"k": float(k.min()), "k_ghz": float(frequency[k.argmin()] / 1e9),
            "mu": float(mu.min()), "mu_ghz": float(frequency[mu.argmin()] / 1e9)}


class Sweep:
    def __init__(self, source, init, body, settings, out, jobs):
        self.source, self.init, self.body = source, init, body
        self.settings, self.out = settings, out
        self.pool = concurrent.futures.ThreadPoolExecutor(jobs)
        self.results = {name: {} for name in settings}

    def run(self, name, inductance):
        body = re.sub(r"(?m)^\.param ground_bond = \S+$", f".param ground_bond = {inductance:.6e}", self.body)
        label = f"{name}_{inductance * 1e12:.0f}p"
        folder = corners.simulate("ground", label, self.settings[name], self.source, self.init, body, self.out)
        return common_mode(folder)

    def evaluate(self, points):
        """Simulate every (corner, inductance) not yet known, and print each as it ends."""
        jobs = {self.pool.submit(self.run, name, value): (name, value)
                for name, value in points if value not in self.results[name]}
        for job in concurrent.futures.as_completed(jobs):
            name, value = jobs[job]
            found = job.result()
            self.results[name][value] = found
            stable = found["k"] >= 1 and found["mu"] >= 1
            print(f"  {name:8s} {value * 1e9:6.3f} nH: cm K {found['k']:7.3f} at {found['k_ghz']:.2f} GHz, "
                  f"cm mu {found['mu']:8.4f} at {found['mu_ghz']:.2f} GHz, {'stable' if stable else 'unstable'}",
                  flush=True)

    def stable(self, name, value):
        found = self.results[name][value]
        return found["k"] >= 1 and found["mu"] >= 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--corners", default="tt,ff_cold")
    parser.add_argument("--steps", type=int, default=5, help="bisection steps after the coarse grid")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    names = args.corners.split(",")
    settings = corner_settings(args.config, names)
    out = ROOT / "build"

    # Take the stability deck and the extracted core from signoff at tt
    print("preparing stability through signoff sim at tt", flush=True)
    source, init, body = corners.prepare("stability", args.config)
    body = whole_lna_body(body)
    sweep = Sweep(source, init, body, settings, out, args.jobs)

    # Walk the coarse grid until every corner has failed once
    print("coarse grid, inductance of each ground bond", flush=True)
    bounds = {name: [None, None] for name in names}
    for value in GRID:
        open_names = [name for name in names if bounds[name][1] is None]
        if not open_names:
            break
        sweep.evaluate([(name, value) for name in open_names])
        for name in open_names:
            if sweep.stable(name, value):
                bounds[name][0] = value
            else:
                bounds[name][1] = value

    # Bisect between the last stable and the first unstable grid point
    print(f"bisection, {args.steps} steps", flush=True)
    for _ in range(args.steps):
        points = [(name, (low + high) / 2) for name, (low, high) in bounds.items()
                  if low is not None and high is not None]
        if not points:
            break
        sweep.evaluate(points)
        for name, value in points:
            bounds[name][0 if sweep.stable(name, value) else 1] = value
    sweep.pool.shutdown()

    # Report the largest stable inductance of each corner and of both
    print("result", flush=True)
    largest = {}
    for name, (low, high) in bounds.items():
        largest[name] = low
        if low is None:
            print(f"  {name}: unstable already at {GRID[0] * 1e9:.3f} nH", flush=True)
        elif high is None:
            print(f"  {name}: stable up to the grid's end, {low * 1e9:.3f} nH", flush=True)
        else:
            print(f"  {name}: stable up to {low * 1e9:.3f} nH, unstable at {high * 1e9:.3f} nH", flush=True)
    worst = min((value or 0.0) for value in largest.values())
    verdict = "meets" if worst >= TARGET else "misses"
    print(f"largest stable ground inductance = {worst * 1e9:.3f} nH, {worst / FIXTURE:.2f} times the fixture's "
          f"{FIXTURE * 1e9:.2f} nH; {verdict} the target of {TARGET * 1e9:.2f} nH", flush=True)
    return 0 if worst >= TARGET else 1


if __name__ == "__main__":
    sys.exit(main())
