"""Tests of the LNA model."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import model

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = model.FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY


def device(**changes):
    # A stage-1-like device with small branches to ground
    values = dict(gm=20e-3, cm=0.5e-15, gmb=3e-3, cmb=0.2e-15, gds=0.9e-3, cds=330e-15, ggs=1e-6, cgs=260e-15,
                  ggd=0.0, cgd=18e-15, gate_g=50e-6, gate_c=40e-15, source_g=1e-6, source_c=90e-15,
                  drain_g=2e-5, drain_c=60e-15)
    values.update(changes)
    return model.Device(**values)


def floating(**changes):
    # The same device with almost nothing to ground, so that the pins' form meets the two-port form
    return device(gmb=0.0, cmb=0.0, gate_g=0.0, gate_c=1e-21, source_g=0.0, source_c=1e-21, drain_g=0.0,
                  drain_c=1e-21, **changes)


# Mason's U

def test_u_closed_form():
    # Check U = |z21 - z12|^2 / (4 (r11 r22 - r12 r21)) on a matrix worked by hand: 24.01 / 6
    z = np.array([[1.0, 0.1], [5.0, 2.0]])
    print(f"U = {model.mason_u(z):.6f}")
    assert model.mason_u(z) == pytest.approx(24.01 / 6, rel=1e-12)


def test_u_of_a_unilateral_two_port():
    # Check the unilateral case, where U is the gain |z21|^2 / (4 r11 r22)
    z = np.array([[10 + 5j, 0], [300 - 40j, 200 + 80j]])
    assert model.mason_u(z) == pytest.approx(abs(300 - 40j) ** 2 / (4 * 10 * 200), rel=1e-12)


def test_u_of_a_passive_reciprocal_two_port_is_zero():
    # Check that a resistive tee, which has no gain, gives U = 0
    z = np.array([[150.0, 100.0], [100.0, 150.0]])
    assert model.mason_u(z) == 0.0


@pytest.mark.parametrize("ratio", [2.0, 4.1, 9.0, 16.5])
@pytest.mark.parametrize("coupling", [0.5, 0.7, 1.0])
def test_lossless_embedding_leaves_u_unchanged(ratio, coupling):
    # Embed the device two-port in lossless windings at several n and k
    z_device = model.common_source(device().pins(FREQUENCY))
    gate, source = model.windings_for(ratio, 12.6e-9, coupling)
    windings = model.transformer_impedance(gate, source, coupling, FREQUENCY, lossless=True)
    before, after = model.mason_u(z_device), model.mason_u(model.embed(z_device, windings))
    print(f"n = {ratio}, k = {coupling}: U {10 * math.log10(before):.4f} -> {10 * math.log10(after):.4f} dB")
    assert after == pytest.approx(before, rel=1e-12)


def test_lossy_embedding_lowers_u():
    # Embed the same device in the Q = 10 windings of the LNA
    z_device = model.common_source(device().pins(FREQUENCY))
    gate, source = model.windings_for(16.5, 12.6e-9, 0.7)
    windings = model.transformer_impedance(gate, source, 0.7, FREQUENCY)
    before, after = model.mason_u(z_device), model.mason_u(model.embed(z_device, windings))
    print(f"Q = 10 windings: U {10 * math.log10(before):.3f} -> {10 * math.log10(after):.3f} dB")
    assert after < 0.9 * before


# Embedding

def nodal_embedding(pins, windings):
    # Solve the stage as a circuit: input node, then gate, source and drain; currents into the nodes
    admittance = np.zeros((4, 4), dtype=complex)
    admittance[1:, 1:] = pins
    incidence = np.array([[1, -1, 0, 0], [0, 0, 1, 0]])
    admittance += incidence.T @ np.linalg.inv(windings) @ incidence
    kept = [0, 3]
    inner = [1, 2]
    reduced = admittance[np.ix_(kept, kept)] - admittance[np.ix_(kept, inner)] @ np.linalg.solve(
        admittance[np.ix_(inner, inner)], admittance[np.ix_(inner, kept)])
    return np.linalg.inv(reduced)


def test_series_sum_on_the_pins_matches_a_nodal_solution():
    # Compare the pins' series sum with an independent nodal solution of the same circuit
    pins = device().pins(FREQUENCY)
    gate, source = model.windings_for(16.5, 12.6e-9, 0.7)
    windings = model.transformer_impedance(gate, source, 0.7, FREQUENCY)
    expected = nodal_embedding(pins, windings)
    np.testing.assert_allclose(model.embed_pins(pins, windings), expected, rtol=1e-9)


def test_series_sum_on_the_pins_reduces_to_the_two_port_form():
    # Compare both forms on a device with almost nothing to ground
    pins = floating().pins(FREQUENCY)
    gate, source = model.windings_for(4.1, 4.0e-9, 0.7)
    windings = model.transformer_impedance(gate, source, 0.7, FREQUENCY, lossless=True)
    pins_form = model.embed_pins(pins, windings)
    two_port = model.embed(model.common_source(pins), windings)
    np.testing.assert_allclose(pins_form, two_port, rtol=1e-5)


def test_source_winding_adds_ls_plus_m_to_z12():
    # Check the textbook terms of the series sum with lossless windings
    gate, source, coupling = 3e-9, 0.2e-9, 0.7
    mutual = coupling * math.sqrt(gate * source)
    added = model.embed(np.zeros((2, 2)), model.transformer_impedance(gate, source, coupling, FREQUENCY, lossless=True))
    np.testing.assert_allclose(added, 1j * OMEGA * np.array([[gate + source + 2 * mutual, source + mutual],
                                                             [source + mutual, source]]), rtol=1e-12)


def test_device_parameters_survive_a_round_trip():
    # Fit the parameters back from the pins of a known device
    known = device()
    fitted, residual = model.fit_device(known.pins(FREQUENCY), FREQUENCY)
    print(f"residual {residual:.2e}")
    for name, value in vars(known).items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-9, abs=1e-21), name
    assert residual < 1e-12


def test_fit_reports_a_stage_that_one_device_cannot_describe():
    # Disturb Y(s, g) alone, which no branch of the device can make
    pins = device().pins(FREQUENCY)
    pins[1, 0] += 2e-3
    _, residual = model.fit_device(pins, FREQUENCY)
    assert residual == pytest.approx(0.1, rel=0.05)


# Z12 null

def test_null_of_a_synthetic_device_at_a_known_turn_ratio():
    # A floating device whose Z12 is capacitive is nulled where w(Ls + M) cancels Im Z12
    pins = floating().pins(FREQUENCY)
    z12 = model.common_source(pins)[0, 1]
    loop, coupling = 12.6e-9, 0.7

    # Solve X (n^2 + 1 + 2 k n) = w L (1 + k n) for n, with X = -Im Z12
    reactance = -z12.imag
    a, b, c = reactance, 2 * coupling * reactance - OMEGA * loop * coupling, reactance - OMEGA * loop
    expected = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)

    def ratio_db(ratio):
        gate, source = model.windings_for(ratio, loop, coupling)
        z = model.embed_pins(pins, model.transformer_impedance(gate, source, coupling, FREQUENCY, lossless=True))
        return 20 * math.log10(abs(z[0, 1] / z[1, 0]))

    found, depth = model.null_turn_ratio(ratio_db, round(expected), 1.0)
    print(f"Im Z12 = {z12.imag:.3f} ohm: null at n = {found:.3f}, expected {expected:.3f}, {depth:.1f} dB")
    assert found == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("centre", [3.0, 4.3, 6.0])
def test_sweep_minimum_refines_a_parabola(centre):
    # Place a parabola's minimum between, on and beside the grid points
    ratios = np.arange(1.0, 9.0, 1.0)
    values = (ratios - centre) ** 2
    assert model.sweep_minimum(ratios, values) == pytest.approx(centre, abs=1e-12)


def test_sweep_minimum_at_the_edge_is_the_edge():
    # A falling sweep has its least value at the last point
    ratios = np.arange(1.0, 6.0)
    assert model.sweep_minimum(ratios, -ratios) == 5.0
    assert model.sweep_minimum(ratios, ratios) == 1.0


# Cascades

def test_friis_in_both_orders():
    # Stage A has F = 2 and 10 dB of gain; stage B has F = 4 and 20 dB
    assert model.friis([2.0, 4.0], [10.0, 100.0]) == pytest.approx(2.3)
    assert model.friis([4.0, 2.0], [100.0, 10.0]) == pytest.approx(4.01)


def test_iip3_cascade_in_both_orders():
    # Stage A has 1 mW and 10 dB of gain; stage B has 10 mW and 20 dB
    assert model.cascade_iip3([1e-3, 10e-3], [10.0, 100.0]) == pytest.approx(0.5e-3)
    assert model.cascade_iip3([10e-3, 1e-3], [100.0, 10.0]) == pytest.approx(1 / 100.1 * 1e-3)


def test_transducer_s21_of_a_series_resistor():
    # 100 ohm in series between 50 ohm ends passes half the voltage wave
    assert abs(model.transducer_s21(model.series(100.0), 50.0, 50.0)) == pytest.approx(0.5)


def test_transducer_s21_between_unequal_references():
    # A through from 50 to 100 ohm loses 1 - |1/3|^2 of the power
    assert abs(model.transducer_s21(np.eye(2), 50.0, 100.0)) ** 2 == pytest.approx(8 / 9)


def test_available_gain_of_a_lossy_and_a_lossless_network():
    # 100 ohm in series with a 50 ohm source leaves a third of its power available
    assert model.available_gain(model.series(100.0), 50.0) == pytest.approx(1 / 3)
    # 50 ohm across a 50 ohm source leaves half
    assert model.available_gain(model.shunt(1 / 50.0), 50.0) == pytest.approx(0.5)
    # A lossless series reactance leaves it all
    assert model.available_gain(model.series(80j), 50.0) == pytest.approx(1.0)


def test_abcd_conversions_agree():
    # Convert one network from Z and from Y
    z = np.array([[60 + 5j, 20 - 3j], [300 + 10j, 150 + 40j]])
    np.testing.assert_allclose(model.abcd_from_z(z), model.abcd_from_y(np.linalg.inv(z)), rtol=1e-12)


def test_third_order_coefficients_of_a_known_surface():
    # A cubic surface about 0.85 V and 1.0 V is recovered term by term
    vgs, vds = (values.ravel() for values in np.meshgrid(np.linspace(0.802, 0.898, 7), np.linspace(0.85, 1.15, 7)))
    x, y = vgs - 0.85, vds - 1.0
    terms = {(1, 0): 20e-3, (0, 1): 1e-3, (2, 0): 0.15, (1, 1): 2e-3, (0, 2): -1e-4,
             (3, 0): -0.08, (2, 1): 0.01, (1, 2): -5e-4, (0, 3): 2e-5}
    current = 2e-3 + sum(value * x**m * y**n for (m, n), value in terms.items())
    found = model.coefficients(vgs, vds, current)
    for term, value in terms.items():
        assert found[term] == pytest.approx(value, rel=1e-6, abs=1e-12), term


def test_third_order_coefficients_need_a_grid():
    # A sweep of vgs alone cannot fix the drain terms
    vgs = np.linspace(0.8, 0.9, 49)
    with pytest.raises(ValueError, match="five values"):
        model.coefficients(vgs, np.full(49, 1.0), 1e-3 + 20e-3 * vgs)


def degenerated_stage(a1, a2, a3, resistance, load):
    # Nodes: gate driven by a near-ideal source, source with R to ground, drain with its load
    y = np.zeros((3, 3), dtype=complex)
    y[0, 0] += 1e6
    y[1, 1] += 1 / resistance
    y[2, 2] += 1 / load
    y[2, 0] += a1
    y[2, 1] -= a1
    y[1, 0] -= a1
    y[1, 1] += a1
    drive = np.array([1e6, 0, 0], dtype=complex)
    k = {(1, 0): a1, (0, 1): 0.0, (2, 0): a2, (1, 1): 0.0, (0, 2): 0.0, (3, 0): a3, (2, 1): 0.0,
         (1, 2): 0.0, (0, 3): 0.0}
    return y, drive, [(0, 1, 2, k)]


@pytest.mark.parametrize("a2", [0.0, 0.3])
def test_intermodulation_of_a_degenerated_transconductor(a2):
    # Compare with a direct solution of i = f(v - R i) expanded about zero
    a1, a3, resistance, load = 20e-3, -0.1, 40.0, 200.0
    y, drive, devices = degenerated_stage(a1, a2, a3, resistance, load)
    fundamental, product = model.intermodulation(y, y, y, devices, drive, 2)
    found = abs(fundamental) / abs(product)

    # Solve the memoryless loop at small inputs and fit its odd part to get c1 and c3
    inputs = np.linspace(-0.02, 0.02, 41)
    currents = []
    for v in inputs:
        i = 0.0
        for _ in range(200):
            gate = v - resistance * i
            i -= (i - (a1 * gate + a2 * gate**2 + a3 * gate**3)) / (1 + resistance * (a1 + 2 * a2 * gate + 3 * a3 * gate**2))
        currents.append(i)
    c = np.polynomial.polynomial.polyfit(inputs, currents, 7)
    expected = 4 / 3 * abs(c[1] / c[3])

    # The closed form of Wambacq and Sansen for a degenerated device
    loop = 1 + a1 * resistance
    closed = (a3 * loop - 2 * a2**2 * resistance) / loop**5
    print(f"a2 = {a2}: E^2 at the intercept {found:.6g} V^2, fitted {expected:.6g}, closed form c3 = {closed:.6g}")
    assert c[3] == pytest.approx(closed, rel=1e-3)
    assert found == pytest.approx(expected, rel=1e-3)


# Windings

def test_transformer_matches_the_coil_subcircuit(tmp_path):
    # Drive each winding of lna_transformer in ngspice and compare its Z matrix with the model's
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    gate, source, coupling = 11.572e-9, 0.042505e-9, 0.7
    coils = ROOT / "spice" / "lna_coils.spice"
    columns = []
    for drive in ("g", "s"):
        deck = "\n".join([
            "* transformer Z", f".include {coils}",
            f"x1 g 0 s 0 lna_transformer lg={gate} ls={source} k={coupling}",
            f"ig 0 g dc 0 ac {1 if drive == 'g' else 0}", f"is 0 s dc 0 ac {1 if drive == 's' else 0}",
            ".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}", "set wr_singlescale", "set wr_vecnames",
            "let vg = v(g)", "let vs = v(s)", "wrdata z.txt vg vs", ".endc", ".end"])
        (tmp_path / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        vectors = model.measure.read_wrdata(tmp_path / "z.txt")
        columns.append([vectors["vg"][0], vectors["vs"][0]])
    simulated = np.array(columns).T
    predicted = model.transformer_impedance(gate, source, coupling, FREQUENCY)
    print(f"simulated {np.round(simulated, 3).tolist()}")
    np.testing.assert_allclose(predicted, simulated, rtol=2e-3)


def test_tank_has_a_q_of_ten():
    z = model.tank_impedance(7.05e-9, FREQUENCY)
    assert z.imag / z.real == pytest.approx(10.0, rel=1e-3)


# Records

def write_ports(folder, drop=None):
    # Write ports records of a core whose pins see 1 mS each, as the block deck names them
    names = [f"i(vdrive_{pin}{side})" for pin in model.PINS for side in "pn"]
    for pin in model.PINS:
        header = ["frequency"] + [name for name in names if name != drop for _ in range(2)]
        rows = []
        for frequency in (2.4e9, 2.45e9, 2.5e9):
            values = [f"{frequency:.8e}"]
            for name in names:
                if name == drop:
                    continue
                driven = name[len("i(vdrive_"):-2] == pin
                sign = 1 if name.endswith("p)") else -1
                values += [f"{-0.5e-3 * sign if driven else 0.0:.8e}", f"{1e-6 * sign if driven else 0.0:.8e}"]
            rows.append(" ".join(values))
        (folder / f"ports_{pin}.txt").write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def test_ports_records_give_the_half_circuit_admittance(tmp_path):
    write_ports(tmp_path)
    frequency, ports = model.read_ports(tmp_path)
    assert frequency.tolist() == [2.4e9, 2.45e9, 2.5e9]
    np.testing.assert_allclose(np.diag(ports[1]), 1e-3 - 2e-6j)
    assert np.count_nonzero(ports[1] - np.diag(np.diag(ports[1]))) == 0


def test_missing_ports_record_fails(tmp_path):
    write_ports(tmp_path)
    (tmp_path / "ports_g2.txt").unlink()
    with pytest.raises(FileNotFoundError, match="ports_g2.txt"):
        model.read_ports(tmp_path)


def test_ports_record_without_a_pin_fails(tmp_path):
    write_ports(tmp_path, drop="i(vdrive_d1n)")
    with pytest.raises(ValueError, match=r"i\(vdrive_d1n\)"):
        model.read_ports(tmp_path)


def test_garbled_ports_record_fails(tmp_path):
    write_ports(tmp_path)
    path = tmp_path / "ports_s1.txt"
    path.write_text(path.read_text().replace("e-04", "e-0x", 1))
    with pytest.raises(ValueError, match="not a number"):
        model.read_ports(tmp_path)


def test_garbled_transfer_record_fails(tmp_path):
    (tmp_path / "transfer_1.txt").write_text(" v-sweep vgs vds id\n 0.8 0.8 1.0\n")
    with pytest.raises(ValueError, match="columns"):
        model.read_transfer(tmp_path, 1)


def test_model_command_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    # The bench's own entry point must exit non-zero and say which record is missing
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model.main(["lna.model", "--records"]) == 1
    assert "ports_in.txt" in capsys.readouterr().err


def test_transfer_record_without_vds_fails(tmp_path):
    (tmp_path / "transfer_2.txt").write_text(" v-sweep vgs id\n 0.8 0.8 -1e-3\n")
    with pytest.raises(ValueError, match="vds"):
        model.read_transfer(tmp_path, 2)


def synthetic_model():
    # Plain capacitors for the core's blocks, two known devices
    omega = 2 * math.pi * FREQUENCY
    ports = np.zeros((1, len(model.PINS), len(model.PINS)), dtype=complex)
    index = {pin: number for number, pin in enumerate(model.PINS)}
    for a, b, farad in (("in", "in1", 6e-12), ("d1", "in2", 0.5e-12), ("d2", "out", 0.45e-12)):
        y = 1j * omega * farad
        ports[0, index[a], index[a]] += y + 1j * omega * 20e-15
        ports[0, index[b], index[b]] += y + 1j * omega * 10e-15
        ports[0, index[a], index[b]] -= y
        ports[0, index[b], index[a]] -= y
    windings = {"lg1": 11.572e-9, "ls1": 0.042505e-9, "lg2": 2.8556e-9, "ls2": 0.16988e-9, "lt1": 7.05e-9, "lt2": 7.6e-9}
    stages = {1: device(), 2: device(gm=5.4e-3, cgs=11e-15, cds=155e-15, gds=1.8e-3)}
    return model.Model(np.array([FREQUENCY]), ports, windings, 0.7, stages, {1: 0.0, 2: 0.0}, {}, {})


def test_nodal_network_matches_the_cascade():
    # A synthetic core whose blocks are plain capacitors gives one S21 both ways
    built = synthetic_model()
    print(f"cascade {abs(built.s21(FREQUENCY)):.6f}, nodal {abs(built.network_s21()):.6f}")
    assert built.network_s21() == pytest.approx(built.s21(FREQUENCY), rel=1e-9)


# Low-gain mode

def with_shunts(built, **shunts):
    values = {pin: np.array([complex(shunts.get(pin, 0.0))]) for pin in model.LOW_GAIN_PINS}
    return model.replace(built, shunts={"ports": values})


@pytest.mark.parametrize("pin, conductance", [("in", 1 / 150), ("d1", 1 / 40)])
def test_resistive_shunt_steps_the_gain_by_its_share_of_the_node(pin, conductance):
    # A shunt G at a node that every signal passes scales S21 by 1 / (1 + G Z), with Z the node's
    # own driving-point impedance in the high-gain network (the compensation theorem)
    high = synthetic_model()
    low = with_shunts(high, **{pin: conductance})
    node = model.PINS.index(pin)
    impedance = np.linalg.inv(high.network(FREQUENCY))[node, node]
    expected = 1 / (1 + conductance * impedance)
    found = low.s21(FREQUENCY) / high.s21(FREQUENCY)
    print(f"{pin}: Z = {impedance:.2f} ohm, step {-20 * math.log10(abs(found)):.3f} dB, "
          f"expected {-20 * math.log10(abs(expected)):.3f} dB")
    assert abs(expected) < 0.9
    assert found == pytest.approx(expected, rel=1e-9)
    assert low.network_s21() == pytest.approx(low.s21(FREQUENCY), rel=1e-9)


def test_high_gain_model_has_no_shunt():
    assert synthetic_model().shunt("d1", FREQUENCY) == 0.0


def write_records(folder, record, frequencies, matrices, mode="d", pins=model.PINS):
    # Write block records of half-circuit matrices, as the block deck drives and names them
    names = [f"i(vdrive_{pin}{side})" for pin in model.PINS for side in "pn"]
    header = " ".join(["frequency"] + [name for name in names for _ in range(2)])
    for pin in pins:
        column = model.PINS.index(pin)
        rows = []
        for frequency, matrix in zip(frequencies, matrices):
            values = [f"{frequency:.8e}"]
            for row in range(len(model.PINS)):
                current = -0.5 * matrix[row, column]
                for side in (current, -current if mode == "d" else current):
                    values += [f"{side.real:.12e}", f"{side.imag:.12e}"]
            rows.append(" ".join(values))
        (folder / f"{record}_{pin}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def write_operating(folder, name, currents):
    (folder / name).write_text(" supply id1 id2\n 1.8 " + " ".join(f"{value:.8e}" for value in currents) + "\n")


SHUNTS = {"in": 1 / 150 - 1e-4j, "d1": 1 / 40 + 9e-3j}


def low_gain_folder(folder, shunts=SHUNTS):
    # A core with known shunts in the low-gain mode at the band, at 2 w and at the tone spacing
    high = synthetic_model()
    rng = np.random.default_rng(7)
    common = rng.normal(size=(len(model.PINS), len(model.PINS))) * 1e-3 + 1e-3j
    common = common + common.T
    high.common = {"harmonic": (4.9e9, common, high.devices), "spacing": (1e7, common / 2, high.devices)}
    for record, mode, frequencies, matrices in (("ports_lg", "d", high.frequency, high.ports),
                                                ("harmonic_lg", "c", [4.9e9], [common]),
                                                ("spacing_lg", "c", [1e7], [common / 2])):
        low = [matrix.copy() for matrix in matrices]
        for matrix in low:
            for pin, value in shunts.items():
                matrix[model.PINS.index(pin), model.PINS.index(pin)] += value
        write_records(folder, record, frequencies, low, mode, model.LOW_GAIN_PINS)
    write_operating(folder, "operating.txt", [-2.128e-3, -1.692e-3])
    write_operating(folder, "operating_lg.txt", [-2.128e-3, -1.692e-3])
    return high


def test_low_gain_records_give_the_shunts(tmp_path):
    high = low_gain_folder(tmp_path)
    low = high.low_gain(tmp_path)
    for pin, value in SHUNTS.items():
        print(f"{pin}: {low.shunt(pin, FREQUENCY):.6g} S, written {value:.6g} S")
        assert low.shunt(pin, FREQUENCY) == pytest.approx(value, rel=1e-9)
        for record in ("harmonic", "spacing"):
            assert low.shunt(pin, None, record) == pytest.approx(value, rel=1e-9)
    assert low.devices is high.devices


def test_block_records_read_back_as_written(tmp_path):
    # The writer above agrees with the reader on both modes, so the shunt tests rest on the reader
    high = synthetic_model()
    write_records(tmp_path, "ports", high.frequency, high.ports)
    np.testing.assert_allclose(model.read_ports(tmp_path)[1], high.ports, rtol=1e-10, atol=1e-18)


@pytest.mark.parametrize("missing", ["ports_lg_d1.txt", "harmonic_lg_in.txt", "spacing_lg_d1.txt", "operating_lg.txt"])
def test_missing_low_gain_record_fails(tmp_path, missing):
    high = low_gain_folder(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(FileNotFoundError, match=missing):
        high.low_gain(tmp_path)


def test_garbled_low_gain_record_fails(tmp_path):
    high = low_gain_folder(tmp_path)
    path = tmp_path / "ports_lg_in.txt"
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace("e-03", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        high.low_gain(tmp_path)


def test_low_gain_record_without_a_pin_fails(tmp_path):
    high = low_gain_folder(tmp_path)
    path = tmp_path / "harmonic_lg_d1.txt"
    header, *rows = path.read_text().splitlines()
    names = header.split()
    drop = [column for column, name in enumerate(names) if name == "i(vdrive_in2n)"]
    keep = lambda line: " ".join(token for column, token in enumerate(line.split()) if column not in drop)
    path.write_text("\n".join(keep(line) for line in [header, *rows]) + "\n")
    with pytest.raises(ValueError, match=r"i\(vdrive_in2n\)"):
        high.low_gain(tmp_path)


def test_low_gain_mode_that_changes_nothing_fails(tmp_path):
    # lg records equal to the high-gain ones hold no shunt, which the model must not take as none
    high = low_gain_folder(tmp_path, shunts={})
    with pytest.raises(ValueError, match="no shunt at in"):
        high.low_gain(tmp_path)


def test_low_gain_mode_beyond_a_shunt_fails(tmp_path):
    # Move the stage-2 input's entry of the d1 column by 10 % of the shunt
    high = low_gain_folder(tmp_path)
    low = high.ports.copy()
    for pin, value in SHUNTS.items():
        low[:, model.PINS.index(pin), model.PINS.index(pin)] += value
    low[:, model.PINS.index("in2"), model.PINS.index("d1")] += 0.1 * abs(SHUNTS["d1"])
    write_records(tmp_path, "ports_lg", high.frequency, low, pins=model.LOW_GAIN_PINS)
    with pytest.raises(ValueError, match="other entries of the d1 column"):
        high.low_gain(tmp_path)


def test_low_gain_mode_that_moves_the_bias_fails(tmp_path):
    high = low_gain_folder(tmp_path)
    write_operating(tmp_path, "operating_lg.txt", [-2.128e-3, -1.75e-3])
    with pytest.raises(ValueError, match="carry DC"):
        high.low_gain(tmp_path)


def test_missing_low_gain_transistor_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="sparam_lg.txt"):
        model.transistor_gain_db(tmp_path, "sparam_lg.txt")


def test_noise_source_of_both_modes_round_trips(tmp_path):
    # An inductive source in one mode and a capacitive one in the other
    model.write_source(tmp_path, {"high": 63.9 + 85j, "low": 120 - 40j})
    text = (tmp_path / "source2.spice").read_text()
    print(text)
    assert model.read_source(tmp_path, "high") == pytest.approx(63.9)
    assert model.read_source(tmp_path, "low") == pytest.approx(120)
    assert "csource_low = 1.624" in text
    assert "lsource_high = 5.52" in text


def test_noise_source_without_the_low_gain_mode_fails(tmp_path):
    model.write_source(tmp_path, {"high": 63.9 + 85j})
    with pytest.raises(ValueError, match="rsource_low"):
        model.read_source(tmp_path, "low")
