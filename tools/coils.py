"""Coil window of the LNA."""

import argparse
import concurrent.futures
import csv
import dataclasses
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import corners  # noqa: E402
import ground  # noqa: E402

BENCHES = ("sparam", "stages", "noise", "stability")
CORNERS = ("ss_hot", "ff_cold")
NOMINAL = {"q": 10.0, "scale": 1.0}
COILS = {"all": "all coils", "tank1": "tank 1", "tank2": "tank 2",
         "transformer1": "stage-1 transformer", "transformer2": "stage-2 transformer"}
STEPS = {"q": (8.0, 12.0), "scale": (0.95, 1.05)}

# Rows judged at each move, by name; their figures and bounds come from the two files
GROUPS = {
    "specification": ("s21_low", "s21_high", "s11", "s12", "s12_stage1", "s12_stage2", "nf",
                      "stability_k", "stability_mu", "stage_stability_k", "stage_stability_mu",
                      "cm_stability_k", "cm_stability_mu", "stage_cm_stability_k", "stage_cm_stability_mu"),
    "low gain": ("low_gain_step_min", "low_gain_step_max", "low_gain_s11", "low_gain_s22",
                 "low_gain_s12_stage1", "low_gain_s12_stage2", "low_gain_k", "low_gain_mu",
                 "low_gain_cm_k", "low_gain_cm_mu"),
    "project": ("gain_held_low", "gain_held_high"),
}
WINDOW_GROUPS = ("specification", "low gain")


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    group: str
    figure: str
    low: float | None
    high: float | None
    unit: str


@dataclasses.dataclass(frozen=True, order=True)
class Point:
    corner: str
    coil: str
    q: float
    scale: float

    def label(self):
        return f"{self.corner}_{self.coil}_q{self.q:g}_s{self.scale:g}"


@dataclasses.dataclass(frozen=True, order=True)
class Combination:
    """The coils moving apart: each named coil parameter at its own value, the rest nominal."""
    corner: str
    moved: tuple

    def label(self):
        digest = hashlib.sha256(repr(self.moved).encode()).hexdigest()[:10]
        return f"{self.corner}_apart_{digest}"


# Rows from the configuration and its locked limits

def spec_entries(config):
    """Every [[spec]] of the configuration and of the file it includes, by name."""
    project = tomllib.loads((ROOT / config).read_text())
    locked = tomllib.loads((ROOT / project["include"]).read_text())
    found = {}
    for document in (locked, project):
        for entry in document.get("spec", []):
            if entry["name"] in found:
                raise ValueError(f"row {entry['name']} is defined twice")
            found[entry["name"]] = entry
    return found


def applies(entry, corner):
    return corner in entry.get("corners", [corner]) and not entry.get("stretch", False)


def select_rows(entries, corner_names):
    """The judged rows, and a failure for any small-signal row at these corners that no group names."""
    rows = []
    for group, names in GROUPS.items():
        for name in names:
            if name not in entries:
                raise ValueError(f"row {name} is in neither configuration file")
            entry = entries[name]
            if not all(applies(entry, corner) for corner in corner_names):
                raise ValueError(f"row {name} does not apply at {', '.join(corner_names)}")
            if "min" not in entry and "max" not in entry:
                raise ValueError(f"row {name} has no bound")
            rows.append(Row(name, group, entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", "")))
    named = {row.name for row in rows}
    left = sorted(name for name, entry in entries.items()
                  if entry["figure"].split(".")[0] in BENCHES and name not in named
                  and all(applies(entry, corner) for corner in corner_names))
    if left:
        raise ValueError(f"small-signal rows that no group names: {', '.join(left)}")
    return rows


def breaches(rows, figures):
    """The rows whose figure falls outside its bound, with the figure."""
    broken = []
    for row in rows:
        if row.figure not in figures:
            raise ValueError(f"no figure {row.figure} for row {row.name}")
        value = figures[row.figure]
        outside = (row.low is not None and value < row.low) or (row.high is not None and value > row.high)
        if outside or not math.isfinite(value):
            broken.append((row, value))
    return broken


# Figures of one run

def parse_figures(bench, text):
    """The 'name = number' lines that lna.post prints; any other line is an error."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match is None:
            raise ValueError(f"{bench}: unparsed line from lna.post: {line!r}")
        found[f"{bench}.{match[1]}"] = float(match[2])
    if not found:
        raise ValueError(f"{bench}: lna.post printed no figures")
    return found


def post(bench, folder):
    done = subprocess.run([sys.executable, "-m", "lna.post", bench, str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"lna.post {bench} failed in {folder}:\n{done.stderr}")
    return parse_figures(bench, done.stdout)


# Decks with the coils moved

def parameters(point):
    """The .param lines of lna.spice that a point replaces."""
    if isinstance(point, Combination):
        return dict(point.moved)
    prefix = "coil" if point.coil == "all" else point.coil
    moved = {}
    if point.q != NOMINAL["q"]:
        moved[f"{prefix}_q"] = point.q
    if point.scale != NOMINAL["scale"]:
        moved[f"{prefix}_scale"] = point.scale
    return moved


def move_coils(body, moved):
    for name, value in moved.items():
        pattern = rf"(?m)^\.param {name} = \S+$"
        if len(re.findall(pattern, body)) != 1:
            raise ValueError(f"deck: no single .param {name} line")
        body = re.sub(pattern, f".param {name} = {value:.6g}", body)
    return body


# Moves and the window

def moves(corner_names):
    """The nominal point, all coils together and each coil alone at each step, at each corner."""
    points = []
    for corner in corner_names:
        points.append(Point(corner, "all", NOMINAL["q"], NOMINAL["scale"]))
        for coil in COILS:
            for quantity, values in STEPS.items():
                for value in values:
                    points.append(Point(corner, coil, **dict(NOMINAL, **{quantity: value})))
    return points


def quantity_of(point):
    """Which quantity a single move changes, or None for the nominal point and combined moves."""
    if not isinstance(point, Point):
        return None
    changed = [name for name in NOMINAL if getattr(point, name) != NOMINAL[name]]
    return changed[0] if len(changed) == 1 else None


def holds(rows, figures):
    return not [row for row, _ in breaches(rows, figures) if row.group in WINDOW_GROUPS]


def edges(rows, results):
    """For each quantity and side, the farthest value reached before the nearest breaking move.

    Every single move on a side, all coils or one alone at either corner, counts; a move that breaks
    bounds the side at the nearest value that held below it.
    """
    found = {}
    for quantity, nominal in NOMINAL.items():
        for side in (-1, 1):
            tried = {}
            for point, figures in results.items():
                if quantity_of(point) != quantity or (getattr(point, quantity) - nominal) * side <= 0:
                    continue
                value = getattr(point, quantity)
                tried[value] = tried.get(value, True) and holds(rows, figures)
            distance = sorted(tried, key=lambda value: abs(value - nominal))
            edge = nominal
            for value in distance:
                if not tried[value]:
                    break
                edge = value
            found[quantity, side] = edge
    return found


def bisection_points(rows, results, corner_names):
    """Midpoints between each side's edge and its nearest breaking value, for the coils that broke there."""
    points = []
    for (quantity, side), edge in edges(rows, results).items():
        broken = sorted({(point.coil, getattr(point, quantity)) for point, figures in results.items()
                         if quantity_of(point) == quantity and (getattr(point, quantity) - edge) * side > 0
                         and not holds(rows, figures)}, key=lambda item: abs(item[1] - edge))
        if not broken:
            continue
        nearest = broken[0][1]
        coils = sorted({coil for coil, value in broken if value == nearest})
        middle = round((edge + nearest) / 2, 6)
        for corner in corner_names:
            for coil in coils:
                point = Point(corner, coil, **dict(NOMINAL, **{quantity: middle}))
                if point not in results:
                    points.append(point)
    return points


def box(found, scale):
    """The window's edges drawn toward nominal by a common factor."""
    return {(quantity, side): round(NOMINAL[quantity] + scale * (edge - NOMINAL[quantity]), 6)
            for (quantity, side), edge in found.items()}


def box_points(found, scale, corner_names):
    """All coils together at each corner of the window, Q and inductance both at an edge."""
    edge = box(found, scale)
    return [Point(corner, "all", edge["q", q_side], edge["scale", scale_side])
            for corner in corner_names for q_side in (-1, 1) for scale_side in (-1, 1)
            if edge["q", q_side] != NOMINAL["q"] and edge["scale", scale_side] != NOMINAL["scale"]]


def all_hold(rows, results, points):
    """Whether every point holds, or None when one was not run."""
    if any(point not in results for point in points):
        return None
    return all(holds(rows, results[point]) for point in points)


def largest_scale(holds_at, depth=8):
    """The largest factor on the grid of 1/2**depth at which holds_at(factor) is true, or None."""
    for index in range(2**depth, -1, -1):
        if holds_at(index / 2**depth):
            return index / 2**depth
    return None


def box_holds(rows, results, found, scale, corner_names):
    """Whether every corner of the drawn-in window holds, or None when one was not run."""
    return all_hold(rows, results, box_points(found, scale, corner_names))


def window_scale(rows, results, found, corner_names):
    """The largest factor, of those the search can reach, at which every corner of the window holds."""
    return largest_scale(lambda scale: box_holds(rows, results, found, scale, corner_names)) or 0.0


def coil_sides(results, edge, corner, figure, sense):
    """Each coil's move of a figure toward one bound, and the edge value that makes it.

    Each coil takes the side of Q and of inductance that moves the figure toward its bound, scaled
    linearly from its own full step; a coil whose steps both help stays at nominal (value None).
    """
    nominal = results[Point(corner, "all", NOMINAL["q"], NOMINAL["scale"])]
    sides = {}
    for coil in COILS:
        if coil == "all":
            continue
        for quantity, steps in STEPS.items():
            worst, value = 0.0, None
            for side, step in zip((-1, 1), steps):
                point = Point(corner, coil, **dict(NOMINAL, **{quantity: step}))
                fraction = (edge[quantity, side] - NOMINAL[quantity]) / (step - NOMINAL[quantity])
                move = (results[point][figure] - nominal[figure]) * fraction * sense
                if move > worst:
                    worst, value = move, edge[quantity, side]
            sides[coil, quantity] = (worst * sense, value)
    return sides


def bounds(row):
    return [(sense, bound) for sense, bound in ((-1, row.low), (1, row.high)) if bound is not None]


def apart(rows, results, edge, corner):
    """Each row's figure with the coils moving apart inside the window, summed from each coil alone."""
    nominal = results[Point(corner, "all", NOMINAL["q"], NOMINAL["scale"])]
    found = []
    for row in rows:
        if row.group not in WINDOW_GROUPS:
            continue
        for sense, bound in bounds(row):
            sides = coil_sides(results, edge, corner, row.figure, sense)
            estimate = nominal[row.figure] + sum(change for change, _ in sides.values())
            found.append((row, estimate, (estimate - bound) * sense > 0))
    return found


def apart_points(rows, results, edge, corner_names):
    """The combinations that the estimate takes as worst for each row and bound, with their rows."""
    found = {}
    for corner in corner_names:
        for row in rows:
            if row.group not in WINDOW_GROUPS:
                continue
            for sense, _ in bounds(row):
                sides = coil_sides(results, edge, corner, row.figure, sense)
                moved = tuple(sorted((f"{coil}_{quantity}", value)
                                     for (coil, quantity), (_, value) in sides.items() if value is not None))
                if moved:
                    found.setdefault(Combination(corner, moved), []).append(row.name)
    return found


def apart_scale(rows, results, found, corner_names):
    """The largest factor at which the estimate for coils moving apart holds every row at every corner."""
    def estimate_holds(scale):
        return not any(outside for corner in corner_names
                       for _, _, outside in apart(rows, results, box(found, scale), corner))
    return largest_scale(estimate_holds) or 0.0


def apart_holds(rows, results, found, scale, corner_names):
    """Whether every combination for coils moving apart in the drawn-in window holds, or None when one was not run."""
    return all_hold(rows, results, apart_points(rows, results, box(found, scale), corner_names))


def apart_window_scale(rows, results, found, corner_names):
    """The largest factor at which the simulated combinations for coils moving apart all hold, or None."""
    return largest_scale(lambda scale: apart_holds(rows, results, found, scale, corner_names))


def apart_names(rows, results, found, corner_names, depth=8):
    """For each simulated combination, the rows whose bound it was built toward."""
    names = {}
    for index in range(2**depth + 1):
        for point, built in apart_points(rows, results, box(found, index / 2**depth), corner_names).items():
            if point in results:
                names[point] = f"window x {index / 2**depth:g}, toward {', '.join(built)}"
    return names


# Record and tables

def describe(point):
    if isinstance(point, Combination):
        words = []
        for coil in COILS:
            moved = dict(point.moved)
            parts = [f"Q {moved[coil + '_q']:.5g}"] if coil + "_q" in moved else []
            if coil + "_scale" in moved:
                parts.append(f"L {(moved[coil + '_scale'] - 1) * 100:+.4g} %")
            if parts:
                words.append(f"{COILS[coil]} {' '.join(parts)}")
        return "; ".join(words)
    words = []
    if point.q != NOMINAL["q"]:
        words.append(f"Q {point.q:.5g}")
    if point.scale != NOMINAL["scale"]:
        words.append(f"L {(point.scale - 1) * 100:+.5g} %")
    if not words:
        return "nominal"
    return f"{COILS[point.coil]}, {' and '.join(words)}"


def span(figures, low, high, digits=2):
    return f"{figures[low]:.{digits}f} to {figures[high]:.{digits}f}"


def figure_words(row, value):
    # Three decimals for dB, so that a figure just past its bound does not print as the bound
    return f"{row.name} {value:.3f} {row.unit}" if row.unit == "dB" else f"{row.name} {value:.5g}"


def broken_words(broken, group):
    words = [figure_words(row, value) for row, value in broken if row.group == group]
    return ", ".join(words) if words else "none"


def table(rows, points, results, key=None, names=None):
    """An RST simple table of the given points, each named by describe or by names."""
    header = ["Move", "S21 (dB)", "S11 (dB)", "NF (dB)", "Step (dB)", "Stage K", "Rows broken", "Project rows missed"]
    body = []
    for point in sorted(points, key=key or order):
        figures = results[point]
        broken = breaches(rows, figures)
        words = [broken_words(broken, group) for group in WINDOW_GROUPS]
        body.append([names[point] if names else describe(point), span(figures, "sparam.s21_low_db", "sparam.s21_high_db"),
                     f"{figures['sparam.s11_db']:.2f}", f"{figures['noise.nf_db']:.2f}",
                     span(figures, "sparam.lg_step_low_db", "sparam.lg_step_high_db"),
                     f"{figures['stability.stage_k_min']:.3f}",
                     ", ".join(word for word in words if word != "none") or "none",
                     broken_words(broken, "project")])
    widths = [max(len(cells[index]) for cells in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, header, rule, *body, rule]
    return "\n".join(line if isinstance(line, str) else
                     "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines) + "\n"


def order(point):
    coil = list(COILS).index(point.coil)
    moved = quantity_of(point)
    rank = {None: 0 if point.q == NOMINAL["q"] and point.scale == NOMINAL["scale"] else 3, "q": 1, "scale": 2}[moved]
    return (rank, coil, point.q, point.scale)


def window_words(edge):
    q_low, q_high = edge["q", -1], edge["q", 1]
    scale_low, scale_high = edge["scale", -1], edge["scale", 1]
    if q_low == q_high == NOMINAL["q"] and scale_low == scale_high == NOMINAL["scale"]:
        return "none, only the nominal coils hold every row"
    return (f"Q at 2.45 GHz from {q_low:.4g} to {q_high:.4g}, inductance from "
            f"{(scale_low - 1) * 100:+.4g} % to {(scale_high - 1) * 100:+.4g} % of nominal")


def report(rows, results, corner_names):
    """The tables of each corner, the edges of each quantity alone and the window."""
    found = edges(rows, results)
    scale = window_scale(rows, results, found, corner_names)
    single = set(moves(corner_names))
    parts = []
    for corner in corner_names:
        here = [point for point in results if point.corner == corner]
        parts += [f"{corner}, the moves", "", table(rows, [point for point in here if point in single], results)]
        search = [point for point in here if isinstance(point, Point) and point not in single]
        if search:
            parts += [f"{corner}, the search for the edges", "", table(rows, search, results)]
        combined = [point for point in here if isinstance(point, Combination)]
        if combined:
            names = apart_names(rows, results, found, corner_names)
            names.update({point: "off the search grid" for point in combined if point not in names})
            parts += [f"{corner}, the coils moving apart, each coil at the edge that moves the named rows "
                      f"toward their bounds", "", table(rows, combined, results, key=names.get, names=names),
                      *[f"- {names[point]}: {describe(point)}" for point in sorted(combined, key=names.get)], ""]
    parts.append(f"Each quantity alone, the other nominal: {window_words(found)}.")
    edge = box(found, scale)
    parts.append(f"Window at {' and '.join(corner_names)}, all coils together anywhere inside it "
                 f"(drawn in by {scale:g}): {window_words(edge)}.")
    for corner in corner_names:
        broken = [figure_words(row, value) for row, value, outside in apart(rows, results, edge, corner) if outside]
        parts.append(f"Coils moving apart inside the window at {corner}, estimated from each coil alone: "
                     f"{', '.join(broken) if broken else 'every row holds'}.")
    narrower = apart_scale(rows, results, found, corner_names)
    parts.append(f"Estimated window for coils moving apart (drawn in by {narrower:g}): "
                 f"{window_words(box(found, narrower))}.")
    simulated = apart_window_scale(rows, results, found, corner_names)
    if simulated is None:
        parts.append("Window for coils moving apart, simulated: not found; no drawn-in window whose "
                     "combinations were all run holds every row.")
    else:
        parts.append(f"Window for coils moving apart, the estimate's worst combination for each row and bound "
                     f"simulated at both corners "
                     f"(drawn in by {simulated:g}): {window_words(box(found, simulated))}.")
    return "\n".join(parts) + "\n", found, scale


def save(path, run, rows, results):
    record = {"run": run, "rows": [dataclasses.asdict(row) for row in rows],
              "points": [dict(dataclasses.asdict(point), figures=figures)
                         for point, figures in sorted(results.items(), key=lambda item: repr(item[0]))]}
    path.write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    record = json.loads(path.read_text())
    results = {}
    for entry in record["points"]:
        figures = entry.pop("figures")
        if "moved" in entry:
            results[Combination(entry["corner"], tuple(tuple(pair) for pair in entry["moved"]))] = figures
        else:
            results[Point(**entry)] = figures
    return record["run"], [Row(**row) for row in record["rows"]], results


# Run description

def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)} failed: {done.stderr}")
    return done.stdout.strip()


def describe_run(source):
    cells = (source / "cells.spice").read_text()
    extracted = re.findall(r"(?m)^\* (\w+), extracted by (\w+)$", cells)
    if not extracted:
        raise ValueError(f"{source / 'cells.spice'}: no extracted cells named")
    date = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    return {"commit": git("rev-parse", "--short", "HEAD"), "changed": changed, "date": date,
            "cells": [f"{name} ({tool})" for name, tool in extracted],
            "cells_sha256": hashlib.sha256(cells.encode()).hexdigest()[:16]}


def check_nominal(config, results, corner_names, out):
    """Run sparam through signoff at each corner and hold the sweep's nominal figures to it."""
    entries = spec_entries(config)
    for corner in corner_names:
        folder = out / "signoff" / corner
        shutil.rmtree(folder, ignore_errors=True)
        done = subprocess.run(["signoff", "sim", config, "sparam", "--corner", corner, "--out", str(folder)],
                              cwd=ROOT, capture_output=True, text=True)

        # signoff sim exits 1 when a row is missed, as gain_held_low is at ss_hot; a crash writes no table
        table_file = folder / "spec" / "values.csv"
        if done.returncode not in (0, 1) or not table_file.exists() or f"sparam {corner}:" not in done.stdout:
            raise RuntimeError(f"signoff sim sparam at {corner} failed:\n{done.stdout}\n{done.stderr}")
        figures = results[Point(corner, "all", NOMINAL["q"], NOMINAL["scale"])]
        with table_file.open() as handle:
            for line in csv.DictReader(handle):
                ours = figures[entries[line["row"]]["figure"]]
                print(f"  {corner} {line['row']}: signoff {float(line['value']):.6g}, sweep {ours:.6g}", flush=True)
                if float(f"{ours:.6g}") != float(line["value"]):
                    raise RuntimeError(f"{corner} {line['row']}: the sweep's nominal differs from signoff sim")


class Sweep:
    def __init__(self, prepared, settings, out, jobs):
        self.prepared, self.settings, self.out = prepared, settings, out
        self.jobs = jobs
        self.results = {}

    def run(self, point):
        figures = {}
        for bench in BENCHES:
            source, init, body = self.prepared[bench]
            body = move_coils(body, parameters(point))
            folder = corners.simulate(bench, point.label(), self.settings[point.corner], source, init, body, self.out)
            figures.update(post(bench, folder))
        return figures

    def evaluate(self, rows, points):
        """Simulate every point not yet known, and print each as it ends."""
        failures = []
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            jobs = {pool.submit(self.run, point): point for point in points if point not in self.results}
            for job in concurrent.futures.as_completed(jobs):
                point = jobs[job]
                try:
                    figures = job.result()
                except (RuntimeError, ValueError) as error:
                    failures.append(f"{point.label()}: {error}")
                    print(f"  FAILED {point.label()}: {error}", flush=True)
                    continue
                self.results[point] = figures
                broken = breaches(rows, figures)
                words = ", ".join(f"{row.name} {value:.4g}" for row, value in broken) or "none broken"
                print(f"  {point.corner:8s} {describe(point):38s} S21 {span(figures, 'sparam.s21_low_db', 'sparam.s21_high_db')} dB, "
                      f"NF {figures['noise.nf_db']:.2f} dB: {words}", flush=True)
        if failures:
            raise RuntimeError("simulations failed:\n" + "\n".join(failures))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--steps", type=int, default=4, help="bisection steps on each side that breaks")
    parser.add_argument("--report", type=Path, help="write the tables again from a record, without simulating")
    args = parser.parse_args()
    out = ROOT / "build" / "coils"

    # Tables again from a saved record
    if args.report:
        run, rows, results = load(args.report)
        text, _, _ = report(rows, results, CORNERS)
        print(text)
        return 0

    rows = select_rows(spec_entries(args.config), CORNERS)
    print(f"judging {len(rows)} rows at {', '.join(CORNERS)}", flush=True)
    settings = ground.corner_settings(args.config, CORNERS)
    out.mkdir(parents=True, exist_ok=True)

    # Take each deck and the extracted core from signoff at tt
    prepared = {}
    for bench in BENCHES:
        print(f"preparing {bench} through signoff sim at tt", flush=True)
        prepared[bench] = corners.prepare(bench, args.config, out / "prepare" / bench)
    run = describe_run(prepared["sparam"][0])
    print(f"run: {run}", flush=True)
    sweep = Sweep(prepared, settings, out, args.jobs)

    # Nominal, all coils together and each coil alone
    print("single moves", flush=True)
    sweep.evaluate(rows, moves(CORNERS))
    save(out / "record.json", run, rows, sweep.results)
    print("nominal against signoff sim", flush=True)
    check_nominal(args.config, sweep.results, CORNERS, out)

    # Close in on each side that breaks
    for step in range(args.steps):
        points = bisection_points(rows, sweep.results, CORNERS)
        if not points:
            break
        print(f"bisection step {step + 1}, {len(points)} points", flush=True)
        sweep.evaluate(rows, points)
        save(out / "record.json", run, rows, sweep.results)

    # Draw both edges in together until every corner of the window holds
    found = edges(rows, sweep.results)
    low, high = 0.0, 1.0
    print("window corners, all coils together", flush=True)
    sweep.evaluate(rows, box_points(found, high, CORNERS))
    if not box_holds(rows, sweep.results, found, high, CORNERS):
        for _ in range(args.steps):
            middle = (low + high) / 2
            print(f"window corners drawn in by {middle:g}", flush=True)
            sweep.evaluate(rows, box_points(found, middle, CORNERS))
            if box_holds(rows, sweep.results, found, middle, CORNERS):
                low = middle
            else:
                high = middle
    save(out / "record.json", run, rows, sweep.results)

    # Coils moving apart: simulate the estimate's worst combinations, drawing in until they hold
    high = apart_scale(rows, sweep.results, found, CORNERS)
    low = 0.0
    print(f"coils moving apart, drawn in by {high:g}", flush=True)
    sweep.evaluate(rows, list(apart_points(rows, sweep.results, box(found, high), CORNERS)))
    if not apart_holds(rows, sweep.results, found, high, CORNERS):
        for _ in range(args.steps):
            # On the grid of 1/256 that the report searches
            middle = math.floor((low + high) / 2 * 256) / 256
            if middle <= low:
                break
            print(f"coils moving apart, drawn in by {middle:g}", flush=True)
            sweep.evaluate(rows, list(apart_points(rows, sweep.results, box(found, middle), CORNERS)))
            if apart_holds(rows, sweep.results, found, middle, CORNERS):
                low = middle
            else:
                high = middle
    save(out / "record.json", run, rows, sweep.results)

    text, _, _ = report(rows, sweep.results, CORNERS)
    (out / "report.rst").write_text(text)
    print(text)
    print(f"record in {out / 'record.json'}, tables in {out / 'report.rst'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
