"""Tests of the coil models."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import measure

ROOT = Path(__file__).resolve().parent.parent
COILS = ROOT / "spice" / "lna_coils.spice"
FREQUENCY = 2.45e9
DEFAULT_Q = 10.0


def design_values():
    # Read the coil values that the LNA uses
    text = (ROOT / "spice" / "lna.spice").read_text()
    values = dict(re.findall(r"\b(lg\d|ls\d|lt\d|k)\s*=\s*([\d.]+n?)\b", text))
    return {name: float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for name, word in values.items()}


def impedance(folder, lines, frequencies):
    # Drive node a with 1 A and return Z(a) over frequency
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "\n".join(["* coil impedance", *lines, "iac 0 a dc 0 ac 1", ".control",
                      f"ac lin {len(frequencies)} {frequencies[0]} {frequencies[-1]}",
                      "set wr_singlescale", "set wr_vecnames", "let za = v(a)", "wrdata z.txt za", ".endc", ".end"])
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.read_wrdata(folder / "z.txt")["za"]


def quality(z):
    return z.imag / z.real


def test_quality_of_a_known_series_rl(tmp_path):
    # Check the measurement on 5 nH with 7.697 ohm, whose Q is 10.0 at 2.45 GHz
    resistance = 2 * math.pi * FREQUENCY * 5e-9 / 10
    z = impedance(tmp_path, ["l1 a m 5n", f"r1 m 0 {resistance}"], [FREQUENCY, FREQUENCY])
    print(f"known RL: Q = {quality(z[0]):.4f}")
    assert quality(z[0]) == pytest.approx(10.0, abs=1e-3)


def set_quality(target):
    # Leave q at the subcircuit's default for the design value
    return "" if target is None else f" q={target}"


@pytest.mark.parametrize("target", [None, 8, 12])
@pytest.mark.parametrize("name", ["lt1", "lt2"])
def test_tank_quality(tmp_path, name, target):
    inductance = design_values()[name]
    lines = [f".include {COILS}", f"x1 a 0 lna_coil l={inductance}{set_quality(target)}"]
    z = impedance(tmp_path, lines, [FREQUENCY, FREQUENCY])
    expected = DEFAULT_Q if target is None else target
    print(f"{name} = {inductance * 1e9:.3g} nH, q {target or 'default'}: Q = {quality(z[0]):.3f}")
    assert expected - 0.5 <= quality(z[0]) <= expected + 0.5


@pytest.mark.parametrize("target", [None, 8, 12])
@pytest.mark.parametrize("stage", ["1", "2"])
@pytest.mark.parametrize("winding", ["gate", "source"])
def test_transformer_winding_quality(tmp_path, stage, winding, target):
    values = design_values()
    gate, source = values["lg" + stage], values["ls" + stage]
    # Drive one winding with the other open
    nodes = "a 0 b c" if winding == "gate" else "b c a 0"
    instance = f"x1 {nodes} lna_transformer lg={gate} ls={source} k={values['k']}{set_quality(target)}"
    lines = [f".include {COILS}", instance, "rb b 0 1e9", "rc c 0 1e9"]
    z = impedance(tmp_path, lines, [FREQUENCY, FREQUENCY])
    expected = DEFAULT_Q if target is None else target
    print(f"stage {stage} {winding} winding, q {target or 'default'}: Q = {quality(z[0]):.3f}")
    assert expected - 0.5 <= quality(z[0]) <= expected + 0.5


def test_tank_quality_peaks_near_the_band(tmp_path):
    # Check that Q falls on both sides of the band, as a spiral's does
    inductance = design_values()["lt1"]
    frequencies = np.array([0.1e9, FREQUENCY, 10e9])
    lines = [f".include {COILS}", f"x1 a 0 lna_coil l={inductance}"]
    z = impedance(tmp_path, lines, list(np.linspace(0.1e9, 10e9, 100)))
    sweep = np.linspace(0.1e9, 10e9, 100)
    q = quality(z)
    at = {f: q[int(np.argmin(np.abs(sweep - f)))] for f in frequencies}
    print("Q at 0.1, 2.45 and 10 GHz:", [round(float(value), 2) for value in at.values()])
    assert at[0.1e9] < 2
    assert at[10e9] < 6
    assert 1.5e9 < sweep[int(np.argmax(q))] < 4e9


def test_self_resonance_near_15_ghz(tmp_path):
    inductance = design_values()["lg1"]
    lines = [f".include {COILS}", f"x1 a 0 lna_coil l={inductance}"]
    sweep = np.linspace(10e9, 20e9, 201)
    z = impedance(tmp_path, lines, list(sweep))
    resonance = sweep[int(np.argmax(np.abs(z)))]
    print(f"self-resonance of {inductance * 1e9:.3g} nH: {resonance / 1e9:.2f} GHz")
    assert 14e9 <= resonance <= 16e9
