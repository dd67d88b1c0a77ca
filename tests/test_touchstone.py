"""Tests of the LNA's Touchstone files against the sparam bench."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna import post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = "tt"
BENCH_Z0 = np.array([50.0, 50.0, 100.0, 100.0])
MAGNITUDE_DB = 0.02
PHASE_DEGREES = 0.2
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
MODES = {"high_gain": "sparam.txt", "low_gain": "sparam_lg.txt"}
PLANTED = ["touchstone_r100.txt", "touchstone_outputs_swapped.txt"]

# Differential and common mode of each pair, ports ordered inp, inn, outp, outn
MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    """Run the sparam bench at tt through signoff and write its Touchstone files."""
    folder = tmp_path_factory.mktemp("touchstone")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")

    # Simulate the whole LNA on the extracted core
    run = folder / "run"
    command = ["signoff", "sim", "signoff/lna.toml", "sparam", "--corner", CORNER, "--out", str(run)]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    records = run / "spec" / "sparam" / CORNER
    assert all((records / name).is_file() for name in MODES.values()), done.stdout + done.stderr

    # Convert as make touchstone does
    command = [sys.executable, "tools/touchstone.py", str(run), str(folder), "--bench", "sparam", "--corner", CORNER]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    print(done.stdout, end="", flush=True)
    return {mode: (folder / f"lna_{CORNER}_{mode}.s4p", records / record) for mode, record in MODES.items()}


def read_touchstone(path):
    """Comments, option words, frequencies in Hz and S (F, 4, 4) of a four-port Touchstone 1 file."""
    comments, options, numbers = [], None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line, mark, comment = line.partition("!")
        if mark:
            comments.append(comment.strip())
        if line.strip().startswith("#"):
            if options is not None:
                raise ValueError(f"{path}: line {number}: a second option line")
            options = line.split()[1:]
            continue
        for word in line.split():
            try:
                numbers.append(float(word))
            except ValueError:
                raise ValueError(f"{path}: line {number}: not a number: {word!r}") from None
    if options is None:
        raise ValueError(f"{path}: no option line")

    # Read the option line: unit, parameter, format and reference
    words = [word.lower() for word in options]
    if len(words) != 5 or words[0] not in UNITS or words[1] != "s" or words[2] not in ("ri", "ma", "db") or words[3] != "r":
        raise ValueError(f"{path}: option line {' '.join(options)!r} is not '<unit> S <RI|MA|DB> R <ohm>'")
    reference = float(words[4])

    # Split the numbers into frequency points of 1 + 2 x 16 values
    width = 1 + 2 * 16
    if not numbers or len(numbers) % width:
        raise ValueError(f"{path}: {len(numbers)} numbers do not make whole four-port points")
    table = np.array(numbers).reshape(-1, width)
    first, second = table[:, 1::2], table[:, 2::2]
    if words[2] == "ri":
        values = first + 1j * second
    elif words[2] == "ma":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    return comments, options, table[:, 0] * UNITS[words[0]], reference, values.reshape(-1, 4, 4)


def write_touchstone(path, comments, options, frequency_hz, s):
    unit = UNITS[options[0].lower()]
    lines = [f"! {comment}" for comment in comments] + ["# " + " ".join(options)]
    for point, matrix in zip(frequency_hz, s):
        for row, values in enumerate(matrix):
            lines.append((f"{point / unit:.12g}" if row == 0 else "") + " " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values))
    path.write_text("\n".join(lines) + "\n")


def renormalise_via_z(s, reference, z0):
    # Z of the network from S at one real reference on every port, then S at each port's own reference
    identity = np.eye(s.shape[1])
    z = reference * np.linalg.solve(identity - s, identity + s)
    root = np.sqrt(z0)
    return (np.linalg.solve((z + np.diag(z0)).transpose(0, 2, 1), (z - np.diag(z0)).transpose(0, 2, 1)).transpose(0, 2, 1)
            / root[np.newaxis, :, np.newaxis] * root[np.newaxis, np.newaxis, :])


def differential(path):
    """Frequencies and Sdd (F, 2, 2) of a Touchstone file, with the bench's 50, 50, 100 and 100 ohm restored."""
    _, _, frequency, reference, s = read_touchstone(path)
    bench = renormalise_via_z(s, reference, BENCH_Z0)
    return frequency, (MIXED @ bench @ MIXED.T)[:, :2, :2]


def differences(path, record):
    """Largest magnitude (dB) and phase (degrees) differences of Sdd21 and Sdd11 from the bench's record."""
    frequency, sdd = differential(path)
    bench_frequency, bench = post._differential(record)
    if not np.allclose(frequency, bench_frequency, rtol=1e-9):
        return np.inf, np.inf
    found = []
    for row, column in ((1, 0), (0, 0)):
        ratio = sdd[:, row, column] / bench[:, row, column]
        found.append((np.max(np.abs(20 * np.log10(np.abs(ratio)))), np.max(np.abs(np.degrees(np.angle(ratio))))))
    return max(item[0] for item in found), max(item[1] for item in found)


def apply_edit(case, good, planted):
    """Write a planted file from the good one with the edit a case describes."""
    comments, options, frequency, reference, s = read_touchstone(good)
    for number, line in enumerate(case.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, value = line.partition(":")
        if key == "option":
            options = value.split()[1:]
        elif key == "swap":
            first, second = (int(word) - 1 for word in value.split())
            order = list(range(4))
            order[first], order[second] = second, first
            s = s[:, order][:, :, order]
        else:
            raise ValueError(f"{case}: line {number}: unknown edit {line!r}")
    write_touchstone(planted, comments, options, frequency, s)


@pytest.mark.parametrize("mode", list(MODES))
def test_header_names_the_reference_and_ports(files, mode):
    comments, options, frequency, reference, s = read_touchstone(files[mode][0])
    text = " ".join(comments)
    print(f"{mode}: {len(frequency)} points, option line '# {' '.join(options)}'")
    assert options == ["GHz", "S", "RI", "R", "50"]
    assert "1 inp, 2 inn, 3 outp, 4 outn" in text
    assert "renormalised to 50 ohm" in text
    assert "sparam bench" in text and f"at {CORNER} (" in text
    assert "extracted layout" in text and "30 fF" in text


@pytest.mark.parametrize("mode", list(MODES))
def test_touchstone_matches_the_sparam_bench(files, mode):
    path, record = files[mode]
    magnitude, phase = differences(path, record)
    print(f"{mode}: Sdd21 and Sdd11 differ from the bench by at most {magnitude:.2e} dB and {phase:.2e} degrees")
    assert magnitude <= MAGNITUDE_DB
    assert phase <= PHASE_DEGREES


@pytest.mark.parametrize("case", PLANTED)
def test_planted_case_fails(files, tmp_path, case):
    path, record = files["high_gain"]
    planted = tmp_path / path.name
    apply_edit(CASES / case, path, planted)
    magnitude, phase = differences(planted, record)
    print(f"{case}: Sdd21 and Sdd11 differ from the bench by up to {magnitude:.3f} dB and {phase:.1f} degrees")
    assert magnitude > MAGNITUDE_DB or phase > PHASE_DEGREES, f"{case} passes the comparison"
