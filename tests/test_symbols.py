"""Tests of the LNA's xschem symbols."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NET_PREFIX = "top_"


def subcircuit_pins(path, name):
    # Read the pin list of a subcircuit, with its continuation lines and without its parameters
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    pytest.fail(f"{path} has no .subckt {name}")


def netlist(schematic, folder):
    # Netlist a schematic as the Makefile's netlist rule does, from the project's root
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(folder), str(schematic)]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    output = folder / (schematic.stem + ".spice")
    assert output.is_file() and output.stat().st_size > 0, f"xschem wrote no netlist for {schematic}"
    return re.sub(r"\n\+", " ", output.read_text())


@pytest.mark.parametrize("cell", ["lna", "lna_core"])
def test_symbol_places_the_hand_written_subcircuit(tmp_path, cell):
    spice = ROOT / "spice" / f"{cell}.spice"
    pins = subcircuit_pins(spice, cell)
    print(f"{cell}: {len(pins)} pins in {spice.relative_to(ROOT)}")

    # The symbol declares the subcircuit's pins in its order
    declared = re.findall(r"(?m)^B 5 .*\{name=(\S+)", (ROOT / "cells" / f"{cell}.sym").read_text())
    assert declared == pins

    # Find the instance line
    text = netlist(CASES / f"{cell}_symbol.sch", tmp_path)
    instances = [line.split() for line in text.splitlines() if line.startswith("x1 ")]
    assert len(instances) == 1, text
    words = instances[0]
    assert words[-1] == cell

    # Each net is the one the test schematic draws at that pin
    nets = words[1:-1]
    assert all(net.startswith(NET_PREFIX) for net in nets), nets
    assert [net[len(NET_PREFIX):] for net in nets] == pins
    print(f"{cell}: instance line holds {len(nets)} nets in the subcircuit's order")

    # The symbol's include reaches the hand-written SPICE
    includes = re.findall(r"(?m)^\.include\s+(\S+)", text)
    assert len(includes) == 1, text
    included = Path(includes[0].strip('"'))
    assert included.is_absolute() and included.is_file(), included
    assert included.samefile(spice)
    print(f"{cell}: netlist includes {included}")
