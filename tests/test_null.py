"""Tests of the Z12 null figures."""

import math

import numpy as np
import pytest

from lna import null

NAMES = ["v1p", "v1n", "i1p", "i1n", "v2p", "v2n", "i2p", "i2n", "v3p", "v3n", "i3p", "i3n"]
CENTRE = 10.0


def stage_one(ratio):
    # Give stage 1 a Z12 whose imaginary part crosses zero at n = 10
    return np.array([[60 + 20j, 2 + 0.5j * (CENTRE - ratio)], [-400 - 300j, 150 + 40j]])


STAGE_TWO = np.array([[80 - 30j, 1 + 1j], [-200 - 100j, 90 + 10j]])


def write_record(path, first, second, currents):
    # Excite the two-port chain with the given input and interstage currents
    i1, i2 = currents
    v1, v2 = first @ np.array([i1, -i2])
    i3 = -(v2 - second[0, 0] * i2) / second[0, 1]
    v3 = second[1, 0] * i2 + second[1, 1] * (-i3)
    values = {"v1": v1, "v2": v2, "v3": v3, "i1": i1, "i2": i2, "i3": i3}
    columns = ["frequency"]
    row = ["2.45e9"]
    for name in NAMES:
        quantity, side = name[:2], name[2]
        value = values[quantity] / 2 if quantity.startswith("v") else values[quantity]
        value = value if side == "p" else -value
        columns += [name, name]
        row += [f"{value.real:.12e}", f"{value.imag:.12e}"]
    path.write_text(" ".join(columns) + "\n" + " ".join(row) + "\n")


def write_bench(folder, design):
    # Write the three points of the bench around a design ratio
    ratios = {"design": design, "below": design - 1, "above": design + 1}
    for point, ratio in ratios.items():
        first = stage_one(ratio)
        write_record(folder / f"null_{point}_in.txt", first, STAGE_TWO, (1e-3 + 0.2e-3j, 0.1e-3))
        write_record(folder / f"null_{point}_out.txt", first, STAGE_TWO, (0.05e-3, 1e-3 - 0.3e-3j))


def expected_db(matrix):
    return 20 * math.log10(abs(matrix[0, 1] / matrix[1, 0]))


def test_ratios_of_a_known_chain(tmp_path):
    # Read back |Z12/Z21| of both stages from synthetic records
    write_bench(tmp_path, CENTRE)
    found = null.ratios(tmp_path)
    print(f"stage 1 at the design: {found[1, 'design']:.3f} dB")
    assert found[1, "design"] == pytest.approx(expected_db(stage_one(CENTRE)), abs=1e-6)
    assert found[1, "below"] == pytest.approx(expected_db(stage_one(CENTRE - 1)), abs=1e-6)
    assert found[2, "above"] == pytest.approx(expected_db(STAGE_TWO), abs=1e-6)


def test_margin_at_the_null(tmp_path, capsys):
    # Hold n at the null: the neighbours sit higher
    write_bench(tmp_path, CENTRE)
    null.figures(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["null1_margin_db"]) >= 0


def test_margin_one_step_off(tmp_path, capsys):
    # Move the design one step off the null: the margin turns negative
    write_bench(tmp_path, CENTRE + 1)
    null.figures(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["null1_margin_db"]) < 0


def test_margin_in_both_orders():
    # Take the lower neighbour whichever side it is on
    assert null.margin(-40.0, -42.0, -41.0) == pytest.approx(1.0)
    assert null.margin(-41.0, -42.0, -40.0) == pytest.approx(1.0)


def test_missing_record_fails(tmp_path):
    # Drop one point's record
    write_bench(tmp_path, CENTRE)
    (tmp_path / "null_above_out.txt").unlink()
    with pytest.raises(FileNotFoundError):
        null.ratios(tmp_path)


def test_garbled_record_fails(tmp_path):
    # Cut a record short
    write_bench(tmp_path, CENTRE)
    path = tmp_path / "null_below_in.txt"
    path.write_text(path.read_text().split("\n")[0] + "\n1 2 3\n")
    with pytest.raises(ValueError):
        null.ratios(tmp_path)


def test_design_check_against_the_bench(tmp_path):
    # Fail when the bench's grid is centred on other windings
    windings = "lg1=12.89n ls1=0.0446n lg2=2.326n ls2=0.3721n"
    text = f".subckt lna a b {windings}\n.subckt lna_windings c d\n+ {windings}\n.param k = 0.7\n"
    found = null.design_windings(text)
    log = "".join(f"{name} = {value:.6e}\n" for name, value in found.items())
    (tmp_path / "run.log").write_text(log)
    null.check_design(tmp_path, text)
    (tmp_path / "run.log").write_text(log.replace("n1 = ", "n1 = 1"))
    with pytest.raises(ValueError):
        null.check_design(tmp_path, text)
    (tmp_path / "run.log").write_text("")
    with pytest.raises(ValueError):
        null.check_design(tmp_path, text)


def test_windings_of_both_subcircuits_agree():
    # Fail when the ring around the core holds other windings than the lna subcircuit
    text = (".subckt lna a b lg1=12.89n ls1=0.0446n lg2=2.326n ls2=0.3721n\n"
            ".subckt lna_windings c d\n+ lg1=12.89n ls1=0.0446n lg2=2.326n ls2=0.3722n\n.param k = 0.7\n")
    with pytest.raises(ValueError):
        null.lna_windings(text)
    values, coupling = null.lna_windings(text.replace("0.3722n", "0.3721n"))
    assert coupling == 0.7
    assert values["ls2"] == pytest.approx(0.3721e-9)
