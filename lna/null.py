"""Z12 null figures of the LNA stages."""

import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import post

ROOT = Path(__file__).resolve().parent.parent
POINTS = ("design", "below", "above")
TOLERANCE = 1e-3


def ratios(folder, points=POINTS, prefix="null"):
    """|Y12/Y21| in dB of each stage at each point, from the probed records of a bench."""
    result = {}
    for point in points:
        with tempfile.TemporaryDirectory() as scratch:
            # Give each point's records the names that stage_networks reads
            for side in ("in", "out"):
                record = Path(folder) / f"{prefix}_{point}_{side}.txt"
                if not record.exists():
                    raise FileNotFoundError(f"{record} is missing")
                shutil.copy(record, Path(scratch) / f"probed_d_{side}.txt")
            _, networks = post.stage_networks(Path(scratch), "d")
        for stage, (impedance, _, _) in enumerate(networks, start=1):
            value = impedance[-1]
            result[stage, point] = 20 * math.log10(abs(value[0, 1] / value[1, 0]))
    return result


def margin(below, design, above):
    """How far the neighbouring grid points sit above the design point, in dB."""
    return min(below, above) - design


def lna_windings(text):
    """The windings lg1, ls1, lg2, ls2 (H) and the coupling k, from the defaults of the lna subcircuit."""
    found = []
    for name in ("lna", "lna_windings"):
        line = re.search(rf"(?m)^\.subckt {name} .*(?:\n\+.*)*", text)
        if not line:
            raise ValueError(f"lna.spice: no .subckt {name} line")
        values = {key: float(number) * 1e-9 for key, number in re.findall(r"\b(l[gs][12])=([\d.]+)n\b", line[0])}
        if len(values) != 4:
            raise ValueError(f"lna.spice: lg1, ls1, lg2 and ls2 must be instance parameters of {name} in nH")
        found.append(values)
    if found[0] != found[1]:
        raise ValueError("lna.spice: the windings of lna and lna_windings differ")
    coupling = re.search(r"(?m)^\.param k = ([\d.]+)", text)
    if not coupling:
        raise ValueError("lna.spice: no .param k")
    return found[0], float(coupling[1])


def design_windings(text):
    """Turn ratio and gate loop of each stage from the defaults of the lna subcircuit."""
    values, k = lna_windings(text)
    found = {}
    for stage in (1, 2):
        gate, source = values[f"lg{stage}"], values[f"ls{stage}"]
        found[f"n{stage}"] = math.sqrt(gate / source)
        found[f"loop{stage}"] = gate + source + 2 * k * math.sqrt(gate * source)
    return found


def check_design(folder, text):
    """Fail when the bench's grid is not centred on the windings of the lna subcircuit."""
    log = (folder / "run.log").read_text(errors="replace")
    expected = design_windings(text)
    for name, value in expected.items():
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise ValueError(f"{folder / 'run.log'}: no {name} line")
        if not math.isclose(float(found[-1]), value, rel_tol=TOLERANCE):
            raise ValueError(f"the bench's {name} = {float(found[-1]):.6g} differs from lna.spice's {value:.6g}")


def figures(folder):
    found = ratios(folder)
    for stage in (1, 2):
        design = found[stage, "design"]
        post.emit(f"null{stage}_db", design)
        post.emit(f"null{stage}_margin_db", margin(found[stage, "below"], design, found[stage, "above"]))


def main(argv):
    if len(argv) > 2:
        print("usage: python -m lna.null [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    check_design(folder, (ROOT / "spice" / "lna.spice").read_text())
    figures(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
