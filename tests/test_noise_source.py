"""Tests of the noise bench's source on a known pad."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lna import post

PAD_DECK = Path(__file__).resolve().parent / "cases" / "noise_pad.cir"
PAD_LOSS = 10.0


def run_pad(folder, celsius, behaviour):
    # Run the pad deck at one circuit temperature, as the sign-off header sets it
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(f"set ngbehavior={behaviour}\n" if behaviour else "")
    (folder / "deck.sp").write_text(f"* noise of a 10 dB pad at {celsius} C\n.temp {celsius}\n.include {PAD_DECK}\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout


# The sign-off runs ngspice in its HSPICE-compatible mode
@pytest.mark.parametrize("behaviour", ["", "hsa"])
@pytest.mark.parametrize("celsius", [-40, 27, 105])
def test_pad_noise_figure_with_the_source_at_290_k(tmp_path, capsys, celsius, behaviour):
    run_pad(tmp_path, celsius, behaviour)
    post.noise(tmp_path)
    printed = capsys.readouterr().out
    found = float(re.search(r"(?m)^nf_db = (\S+)$", printed).group(1))
    repeated = float(re.search(r"(?m)^lg_nf_db = (\S+)$", printed).group(1))

    # The pad's resistors are at the circuit temperature, the source at 290 K
    kelvin = celsius + 273.15
    expected = 10 * math.log10(1 + (PAD_LOSS - 1) * kelvin / 290)
    print(f"{celsius} C: NF {found:.4f} dB, expected {expected:.4f} dB")
    assert found == pytest.approx(expected, abs=1e-3)
    assert repeated == pytest.approx(expected, abs=1e-3)
