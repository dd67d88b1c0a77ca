"""Datasheet plots of the LNA."""

import argparse
import contextlib
import inspect
import io
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import measure, post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
MODEL_ROWS = ("iip3", "model_gain", "model_u_invariance", "model_null1", "model_null2")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_cold": "tab:green"}
LIMITS = ROOT / "signoff" / "lna.limits.toml"
FREQUENCY = 2.45e9
SIZE = (8, 5)
DPI = 100
PALETTE = 128
BAND_SHADE = "0.9"
LIMIT_STYLE = {"color": "tab:red", "linewidth": 2.5}
STRETCH_STYLE = {"color": "tab:red", "linewidth": 1.2, "linestyle": ":"}


# Inputs of one sign-off run

def inputs(run):
    """Every file that the plots read, by bench and corner."""
    files = {}
    for corner in CORNERS:
        files["sparam", corner] = run / "sparam" / corner / "sparam.txt"
        files["noise", corner] = run / "noise" / corner / "noise.txt"
        files["stability", corner] = run / "stability" / corner / "stability.txt"
        files["model", corner] = run / "model" / corner / "model.json"
    files["twotone", "tt"] = run / "twotone" / "tt" / "twotone_high.txt"
    for record in ("high_low", "lg", "lg_low"):
        files["twotone", record] = run / "twotone" / "tt" / f"twotone_{record}.txt"
    return files


def check_inputs(files):
    """Fail before any plot is drawn, naming each missing file and each bench netlist."""
    needed = list(files.values()) + sorted({path.parent / "cells.spice" for path in files.values()})
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise FileNotFoundError("missing input file" + ("s" if len(missing) > 1 else "") + ":\n  " + "\n  ".join(missing))


def origin(files):
    """Whether the run simulated the schematic or the extracted layout of the core, the same in every bench."""
    found = {}
    for path in files.values():
        netlist = path.parent / "cells.spice"
        with netlist.open(errors="replace") as handle:
            head = "".join(handle.readline() for _ in range(5))
        found.setdefault("extracted layout" if "extracted by Magic" in head else "schematic", netlist)
    if len(found) != 1:
        raise ValueError("the run mixes netlists: " + ", ".join(f"{name} in {path}" for name, path in found.items()))
    return next(iter(found))


def limits(path=LIMITS):
    """The specification's limits that the plots draw, by row name."""
    rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}

    def bound(name, side):
        if name not in rows or side not in rows[name]:
            raise ValueError(f"{path}: no {side} in row {name}")
        return float(rows[name][side])

    return {
        "s21": (bound("s21_low", "min"), bound("s21_high", "max")),
        "s11": bound("s11", "max"), "s12": bound("s12", "max"), "s12_stretch": bound("s12_tt", "max"),
        "nf": bound("nf", "max"), "nf_stretch": bound("nf_tt", "max"), "iip3": bound("iip3", "min"),
        "k": bound("stability_k", "min"), "mu": bound("stability_mu", "min"),
    }


def field(record, path, *keys):
    value = record
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ValueError(f"{path}: no {'.'.join(keys)}")
        value = value[key]
    return value


def curves(record, path, *keys_of_curves):
    """Float arrays of equal length from the model record."""
    arrays = [np.asarray(field(record, path, *keys), dtype=float) for keys in keys_of_curves]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError(f"{path}: {', '.join('.'.join(keys) for keys in keys_of_curves)} are not finite curves of one length")
    return arrays


def model_figures(files):
    """The model's NF at every corner, and its gain, null and IIP3 at tt, each checked before any plot."""
    records = {}
    for corner in CORNERS:
        path = files["model", corner]
        try:
            records[corner] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON: {error}") from None
    tt, path = records["tt"], files["model", "tt"]
    figures = {"nf_db": {corner: float(field(records[corner], files["model", corner], "nf_db")) for corner in CORNERS},
               "iip3_dbm": float(field(tt, path, "iip3_dbm")),
               "gain_db": float(field(tt, path, "gain_db")),
               "transistor_gain_db": float(field(tt, path, "transistor_gain_db")),
               "gain": curves(tt, path, ("gain", "frequency"), ("gain", "transistors_db"), ("gain", "model_db")),
               "null": {}}
    for stage in ("1", "2"):
        points, transistors = curves(tt, path, ("null", stage, "n"), ("null", stage, "transistors_db"))
        fine, model = curves(tt, path, ("null", stage, "model_n"), ("null", stage, "model_db"))
        if points.size % 2 == 0:
            raise ValueError(f"{path}: the transistor sweep of stage {stage} has an even number of points, so no middle")
        figures["null"][stage] = (points, transistors, fine, model)
    return figures


# Figures from the bench records

def sparameters(path):
    network = measure.network_from_wrdata(path, post.PORT_Z0)
    sdd, _ = measure.mixed_mode(network, post.POSITIVE, post.NEGATIVE)
    return network.f, {"S21": post.db(sdd[:, 1, 0]), "S11": post.db(sdd[:, 0, 0]), "S12": post.db(sdd[:, 0, 1])}


def noise_figure(path):
    vectors = measure.read_wrdata(path)
    for name in ("frequency", "inoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"{path}: no vector {name}")
    density = np.abs(vectors["inoise_spectrum"]) ** 2
    return vectors["frequency"].real, np.atleast_1d(measure.nf_db(density, 100.0, includes_source=True))


def stability(path):
    network = measure.network_from_wrdata(path, post.PORT_Z0)
    sdd, scc = measure.mixed_mode(network, post.POSITIVE, post.NEGATIVE)
    return network.f, {mode: (measure.rollett_k(s), measure.mu_min(s))
                       for mode, s in (("differential", sdd), ("common mode", scc))}


def twotone(path):
    """Available input power per tone, output per tone, IM3 and IIP3, as the sign-off bench prints them."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        post.twotone(path.parent)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", printed.getvalue())}
    for name in ("pin_dbm", "gain_db", "im3_dbc", "iip3_dbm"):
        if name not in figures:
            raise ValueError(f"{path}: the two-tone figures lack {name}")
    fundamental = figures["pin_dbm"] + figures["gain_db"]
    return figures["pin_dbm"], fundamental, fundamental + figures["im3_dbc"], figures["iip3_dbm"]


# Drawing

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, layout="constrained", **options)


def shade_band(axis):
    axis.axvspan(post.BAND[0] / 1e9, post.BAND[1] / 1e9, color=BAND_SHADE, zorder=0, linewidth=0)


def band_limit(axis, value, style=LIMIT_STYLE, label=None):
    axis.hlines(value, post.BAND[0] / 1e9, post.BAND[1] / 1e9, label=label, zorder=3, **style)


def finish(figure, caption, path):
    figure.text(0.995, 0.005, caption, fontsize=7, color="0.35", ha="right", va="bottom")
    figure.get_layout_engine().set(rect=(0, 0.025, 1, 0.975))

    # Store as a palette image, about a third of the size of matplotlib's RGBA and alike to the eye
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=DPI)
    plt.close(figure)
    drawn.seek(0)
    with Image.open(drawn) as image:
        image.convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
    print(f"datasheet: wrote {path} ({path.stat().st_size / 1024:.0f} kB)", flush=True)


def plot_sparameters(records, bounds, caption, path):
    figure, axes = new_figure(1, 3, sharex=True)
    for axis, name in zip(axes, ("S21", "S11", "S12")):
        shade_band(axis)
        for corner, (frequency, values) in records.items():
            axis.plot(frequency / 1e9, values[name], color=COLOURS[corner], label=corner)
        axis.set_title(name)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Magnitude (dB)")

    # Draw the limits over the band, where they apply
    for value in bounds["s21"]:
        band_limit(axes[0], value)
    band_limit(axes[1], bounds["s11"])
    band_limit(axes[2], bounds["s12"], label="limit")
    band_limit(axes[2], bounds["s12_stretch"], STRETCH_STYLE, label="stretch (tt)")
    axes[2].set_ylim(top=bounds["s12"] + 10)
    figure.legend(*legend_entries(axes[2]), loc="outside upper center", ncols=6, fontsize=8)
    finish(figure, caption, path)


def legend_entries(*axes):
    handles, labels = [], []
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            if label not in labels:
                handles.append(handle)
                labels.append(label)
    return handles, labels


def plot_noise(records, models, bounds, caption, path):
    figure, axis = new_figure()
    for corner, (frequency, values) in records.items():
        axis.plot(frequency / 1e9, values, color=COLOURS[corner], marker=".", label=f"{corner}, transistors")
        axis.plot(FREQUENCY / 1e9, models[corner], color=COLOURS[corner], marker="D", markersize=7,
                  linestyle="none", markerfacecolor="none", label=f"{corner}, model (Friis)")
    axis.axhline(bounds["nf"], label="limit", **LIMIT_STYLE)
    axis.axhline(bounds["nf_stretch"], label="stretch (tt)", **STRETCH_STYLE)
    axis.set_ylim(0, bounds["nf"] + 1)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_title("Noise figure, 2 × 50 Ω source, T0 = 290 K")
    axis.grid(alpha=0.3)
    axis.legend(ncols=3, fontsize=8, loc="lower center")
    finish(figure, caption, path)


def plot_stability(records, bounds, caption, path):
    figure, axes = new_figure(2, 2, sharex=True)
    for column, mode in enumerate(("differential", "common mode")):
        for row, (name, limit) in enumerate((("K", bounds["k"]), ("μ", bounds["mu"]))):
            axis = axes[row, column]
            shade_band(axis)
            for corner, (frequency, modes) in records.items():
                values = np.asarray(modes[mode][row], dtype=float)
                finite = np.isfinite(values)
                axis.plot(frequency[finite] / 1e9, values[finite], color=COLOURS[corner], label=corner)
            axis.axhline(limit, label="limit", **LIMIT_STYLE)
            axis.set_xscale("log")
            axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
            if name == "K":
                axis.set_yscale("log")
            axis.set_title(f"{name}, {mode}")
            axis.grid(alpha=0.3, which="both" if name == "μ" else "major")
            if row == 1:
                axis.set_xlabel("Frequency (GHz)")
    figure.legend(*legend_entries(axes[0, 0]), loc="outside upper center", ncols=5, fontsize=8)
    finish(figure, caption, path)


def plot_null(null, caption, path):
    figure, axes = new_figure(1, 2)
    for axis, stage in zip(axes, ("1", "2")):
        points, transistors, fine, model = null[stage]

        # Take the design turn ratio at the middle of the transistor sweep
        design = points[points.size // 2]
        axis.plot(fine, model, color="tab:blue", label="model")
        axis.plot(points, transistors, "o", color="black", markersize=5, label="transistors")
        axis.axvline(design, color="0.4", linestyle="--", label="design n")
        axis.annotate(f"n = {design:.2f}", (design, 0.97), xycoords=("data", "axes fraction"),
                      xytext=(4, 0), textcoords="offset points", va="top", fontsize=8)
        axis.set_title(f"Stage {stage}, {FREQUENCY / 1e9:g} GHz")
        axis.set_xlabel("Turn ratio n")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("|Y12/Y21| (dB)")
    figure.legend(*legend_entries(axes[0]), loc="outside upper center", ncols=3, fontsize=8)
    finish(figure, caption, path)


def plot_iip3(measured, model_iip3, bounds, caption, path):
    power, fundamental, product, intercept = measured
    gain = fundamental - power
    figure, axis = new_figure()

    # Extend slopes of 1 and 3 from the measured tones to their intercept
    sweep = np.linspace(power - 15, max(intercept, model_iip3) + 8, 200)
    axis.plot(sweep, fundamental + (sweep - power), color="black", linestyle="--", linewidth=1, label="slope 1")
    axis.plot(sweep, product + 3 * (sweep - power), color="tab:blue", linestyle="--", linewidth=1, label="slope 3")
    axis.plot(power, fundamental, "o", color="black", label=f"output per tone ({fundamental:.1f} dBm)")
    axis.plot(power, product, "s", color="tab:blue", label=f"IM3 product ({product:.1f} dBm)")
    axis.plot(intercept, intercept + gain, "x", color="tab:purple", markersize=9, markeredgewidth=2)

    # Mark the intercepts and the limit
    axis.axvline(intercept, color="tab:purple", linewidth=1.2, label=f"IIP3, transistors ({intercept:.1f} dBm, OIP3 {intercept + gain:.1f} dBm)")
    axis.axvline(model_iip3, color="tab:green", linewidth=1.2, linestyle="-.", label=f"IIP3, model ({model_iip3:.1f} dBm)")
    axis.axvline(bounds["iip3"], label=f"limit ({bounds['iip3']:g} dBm)", **LIMIT_STYLE)
    axis.set_xlabel("Available input power per tone (dBm)")
    axis.set_ylabel("Output power per tone (dBm)")
    tones = inspect.signature(post.twotone).parameters
    axis.set_title(f"Two tones at {tones['first'].default / 1e9:g} and {tones['second'].default / 1e9:g} GHz, tt")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    finish(figure, caption, path)


def plot_model_gain(figures, bounds, caption, path):
    frequency, transistors, model = figures["gain"]
    model_gain, transistor_gain = figures["gain_db"], figures["transistor_gain_db"]
    figure, axis = new_figure()
    shade_band(axis)
    axis.plot(frequency / 1e9, transistors, color="black", marker=".", label="transistors")
    axis.plot(frequency / 1e9, model, color="tab:blue", linestyle="--", label="model")
    for value in bounds["s21"]:
        band_limit(axis, value, label="limit")
    axis.annotate(f"{FREQUENCY / 1e9:g} GHz: model {model_gain:.2f} dB, transistors {transistor_gain:.2f} dB, "
                  f"difference {abs(model_gain - transistor_gain):.2f} dB",
                  (0.02, 0.03), xycoords="axes fraction", fontsize=8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title("S21 at tt, model against transistors")
    axis.grid(alpha=0.3)
    axis.legend(*legend_entries(axis), fontsize=8, loc="upper right")
    finish(figure, caption, path)


def project_path(path):
    """The path from the project's root where it lies below it, else in full."""
    resolved = Path(path).resolve()
    return resolved.relative_to(ROOT) if resolved.is_relative_to(ROOT) else resolved


def write_rows(run, output, name):
    """Table of every row at every corner, least, typical and greatest, from the run's values.csv."""
    path = run / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"missing input file: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:5] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: unexpected header")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) < 5:
            raise ValueError(f"{path}: line {number}: {len(fields)} fields")
        row, where, value, unit, netlist = fields[:5]
        entry = rows.setdefault(row, {"unit": unit, "values": {}, "netlist": netlist})
        entry["values"][where] = float(value)
    table = [f"<!-- Generated by tools/datasheet.py from {name}/values.csv; do not edit. -->", "",
             "| Row | Source | Least | tt | Greatest | Unit | Corners |", "|---|---|---|---|---|---|---|"]
    for row, entry in rows.items():
        values = entry["values"]
        source = "model, extracted core" if row in MODEL_ROWS else "transistors, extracted core"
        if entry["netlist"] != "configured":
            source += f" ({entry['netlist']})"
        typical = values.get("tt")
        table.append(f"| {row} | {source} | {min(values.values()):.4g} | "
                     f"{'' if typical is None else format(typical, '.4g')} | {max(values.values()):.4g} | "
                     f"{entry['unit']} | {', '.join(values)} |")
    (output / "rows.md").write_text("\n".join(table) + "\n")
    print(f"datasheet: wrote {output / 'rows.md'} ({len(rows)} rows)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run of the LNA.")
    parser.add_argument("run", type=Path, help="sign-off output folder, e.g. build/signoff/lna")
    parser.add_argument("output", type=Path, help="folder for the PNG files, e.g. doc/datasheet")
    arguments = parser.parse_args(argv)
    run = arguments.run / "spec"
    name = project_path(run)

    try:
        # Check every input before the first plot
        if not run.is_dir():
            raise FileNotFoundError(f"no sign-off records: {run} is not a folder")
        files = inputs(run)
        check_inputs(files)
        netlist = origin(files)
        bounds = limits()
        models = model_figures(files)
        transistors = f"Transistors, {netlist}, sign-off run {name}"
        compared = f"Model and transistors, {netlist}, tt, sign-off run {name}"
        output = arguments.output
        output.mkdir(parents=True, exist_ok=True)

        # Read the benches and draw
        records = {corner: sparameters(files["sparam", corner]) for corner in CORNERS}
        plot_sparameters(records, bounds, transistors, output / "sparameters.png")

        records = {corner: noise_figure(files["noise", corner]) for corner in CORNERS}
        plot_noise(records, models["nf_db"], bounds, f"Transistors (.noise) and model, {netlist}, sign-off run {name}",
                   output / "noise_figure.png")

        records = {corner: stability(files["stability", corner]) for corner in CORNERS}
        plot_stability(records, bounds, transistors, output / "stability.png")

        plot_null(models["null"], compared, output / "null.png")
        plot_iip3(twotone(files["twotone", "tt"]), models["iip3_dbm"], bounds, compared, output / "iip3.png")
        plot_model_gain(models, bounds, compared, output / "model_gain.png")
        write_rows(run, output, name)
    except (OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    print(f"datasheet: read {name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
