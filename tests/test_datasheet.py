"""Tests of the datasheet plots."""

import json
import math

import numpy as np
import pytest
from PIL import Image

from tools import datasheet

BOLTZMANN = 1.380649e-23
PLOTS = ("sparameters", "noise_figure", "stability", "null", "iip3", "model_gain")


def write_columns(path, scale_name, scale, vectors):
    # Write an ngspice wrdata file with one column for a real vector and two for a complex one
    path.parent.mkdir(parents=True, exist_ok=True)
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.stack(columns, axis=1)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    (path.parent / "cells.spice").write_text("* The cells of the bench\n* lna_core, extracted by Magic\n")


def write_four_port(path, frequency):
    # Turn a fixed mixed-mode amplifier (d1 d2 c1 c2) into the single-ended ports p1 n1 p2 n2
    mixed = np.zeros((4, 4), dtype=complex)
    mixed[:2, :2] = [[0.3, 0.001], [4.0, 0.2]]
    mixed[2:, 2:] = [[0.5, 0.01], [0.1, 0.5]]
    transform = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)
    single = transform.T @ mixed @ transform
    vectors = {f"S_{i + 1}_{j + 1}": np.full(frequency.size, single[i, j]) for i in range(4) for j in range(4)}
    write_columns(path, "frequency", frequency, vectors)


def write_run(run):
    # Write one record of each bench at every corner, and the two-tone transient at tt
    for corner in datasheet.CORNERS:
        write_four_port(run / "sparam" / corner / "sparam.txt", np.linspace(2e9, 3e9, 11))
        write_four_port(run / "stability" / corner / "stability.txt", np.geomspace(0.1e9, 10e9, 21))
        frequency = np.linspace(2.4e9, 2.5e9, 11)
        density = np.full(frequency.size, 4 * BOLTZMANN * 290 * 100.0 * 10 ** 0.25)
        write_columns(run / "noise" / corner / "noise.txt", "frequency", frequency, {"inoise_spectrum": np.sqrt(density)})

        # Give the model curves that the plots can draw
        points = list(10.0 + np.arange(9))
        fine = list(np.linspace(10, 18, 41))
        null = {"n": points, "transistors_db": [-44 + 0.02 * (n - 14) ** 2 for n in points],
                "model_n": fine, "model_db": [-44.2 + 0.02 * (n - 14) ** 2 for n in fine]}
        gain = list(np.linspace(2e9, 3e9, 21))
        record = {"gain": {"frequency": gain, "transistors_db": [12 - 40 * (f / 1e9 - 2.45) ** 2 for f in gain],
                           "model_db": [12.1 - 40 * (f / 1e9 - 2.45) ** 2 for f in gain]},
                  "null": {"1": null, "2": null}, "nf_db": 2.6, "iip3_dbm": -8.0, "gain_db": 12.1,
                  "transistor_gain_db": 12.0}
        folder = run / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.json").write_text(json.dumps(record))
        (folder / "cells.spice").write_text("* The cells of bench model\n* lna_core, extracted by Magic\n")

    # Add IM3 sidebands 40 dB below two tones of 20 mV with a voltage gain of 2
    time = np.arange(0, 120e-9, 10e-12)
    first, second = 2.44e9, 2.46e9
    source = 0.02 * (np.sin(2 * np.pi * first * time) + np.sin(2 * np.pi * second * time))
    output = 2 * source + 0.0004 * (np.sin(2 * np.pi * (2 * first - second) * time) + np.sin(2 * np.pi * (2 * second - first) * time))
    write_columns(run / "twotone" / "tt" / "twotone_high.txt", "time", time, {"vout": output, "vsource": source})

    # Repeat it 5 dB lower with the products 15 dB lower, and in the low-gain mode 10 dB cleaner
    weaker = 10 ** (-5 / 20)
    lower = weaker * 2 * source + weaker**3 * (output - 2 * source)
    write_columns(run / "twotone" / "tt" / "twotone_high_low.txt", "time", time, {"vout": lower, "vsource": weaker * source})
    for name, scale in (("lg", 1.0), ("lg_low", weaker)):
        quieter = 0.2 * scale * source + 0.1 * scale**3 * (output - 2 * source)
        write_columns(run / "twotone" / "tt" / f"twotone_{name}.txt", "time", time, {"vout": quieter, "vsource": scale * source})


def copy_run(run, target, leave_out=None):
    # Copy the synthetic run, less one file
    for path in (run / "spec").rglob("*"):
        name = path.relative_to(run / "spec")
        if path.is_file() and name.as_posix() != leave_out:
            (target / "spec" / name).parent.mkdir(parents=True, exist_ok=True)
            (target / "spec" / name).write_bytes(path.read_bytes())


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff")
    write_run(folder / "spec")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                "s11,tt,-11.7,dB,configured\ns11,ff_cold,-9.5,dB,configured\n"
                                                "iip3,tt,-6.2,dBm,configured\n")
    return folder


def test_sparameters_in_their_panels(run):
    frequency, values = datasheet.sparameters(run / "spec" / "sparam" / "tt" / "sparam.txt")
    print({name: float(curve[0]) for name, curve in values.items()})
    assert frequency.size == 11
    assert values["S21"] == pytest.approx(np.full(11, 20 * math.log10(4.0)), abs=1e-6)
    assert values["S11"] == pytest.approx(np.full(11, 20 * math.log10(0.3)), abs=1e-6)
    assert values["S12"] == pytest.approx(np.full(11, -60.0), abs=1e-6)


def test_plots_of_a_synthetic_run(run, tmp_path, capsys):
    assert datasheet.main([str(run), str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    rows = (tmp_path / "rows.md").read_text()
    assert "| s11 | transistors, extracted core | -11.7 | -11.7 | -9.5 | dB | tt, ff_cold |" in rows
    assert "| iip3 | model, extracted core |" in rows
    print(printed)
    for name in PLOTS:
        path = tmp_path / f"{name}.png"
        with Image.open(path) as image:
            assert image.size == (800, 500)
        assert path.stat().st_size < 80 * 1024
        assert f"{name}.png" in printed
    assert printed.rstrip().endswith(f"read {run / 'spec'}")


@pytest.mark.parametrize("missing", ["sparam/ss_hot/sparam.txt", "model/ff_cold/model.json", "twotone/tt/cells.spice"])
def test_missing_input_fails_naming_the_file(run, tmp_path, capsys, missing):
    copy = tmp_path / "copy"
    copy_run(run, copy, missing)
    output = tmp_path / "plots"

    assert datasheet.main([str(copy), str(output)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert str(copy / "spec" / missing) in error
    assert not list(output.glob("*.png"))


def test_model_record_without_a_figure_fails(run, tmp_path, capsys):
    copy = tmp_path / "copy"
    copy_run(run, copy)
    record = copy / "spec" / "model" / "ss_cold" / "model.json"
    record.write_text(json.dumps({key: value for key, value in json.loads(record.read_text()).items() if key != "nf_db"}))

    assert datasheet.main([str(copy), str(tmp_path / "plots")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{record}: no nf_db" in error
