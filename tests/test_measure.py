"""Tests of lna.measure."""

import math
import re
import warnings
from pathlib import Path

import numpy as np
import pytest
import skrf

from lna import measure

CASES = Path(__file__).parent / "cases"
PAD_10DB = 10 ** (-10 / 20)
PAD_6DB = 10 ** (-6 / 20)
FOUR_K_T0_50 = 4 * 1.380649e-23 * 290.0 * 50.0
THREE_DB = 10 * math.log10(2)


def naming(path, line=None):
    # Build a match pattern for the file name and, if given, the line number
    pattern = re.escape(str(path))
    if line is not None:
        pattern += rf".*\bline {line}\b"
    return pattern


def four_port(entries, z0=(50, 50, 100, 100)):
    # Build a reciprocal 4-port from {(row, column): value}, 0-based
    s = np.zeros((2, 4, 4), dtype=complex)
    for (row, column), value in entries.items():
        s[:, row, column] = value
        s[:, column, row] = value
    return skrf.Network(f=[2.4e9, 2.5e9], s=s, z0=list(z0))


def db(values):
    return 20 * np.log10(np.abs(values))


# read_wrdata


def test_read_wrdata_complex_sparameters():
    vectors = measure.read_wrdata(CASES / "pad_sp.txt")

    # Check names, order and types
    assert list(vectors) == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert vectors["frequency"].dtype == float
    assert all(vectors[name].dtype == complex for name in ["s_1_1", "s_2_1", "s_1_2", "s_2_2"])

    # Check values of the first row
    np.testing.assert_array_equal(vectors["frequency"], [2e9, 2.5e9, 3e9])
    assert vectors["s_2_1"][0] == pytest.approx(3.16227825e-01 + 0j, abs=1e-15)
    assert vectors["s_1_1"][0] == pytest.approx(-1.97077933e-07 + 0j, abs=1e-18)


def test_read_wrdata_complex_sparameter_row(tmp_path):
    # Write a header and row as ngspice prints them after an .sp analysis
    path = tmp_path / "example.txt"
    path.write_text(
        " frequency       S_1_1           S_1_1           S_2_1           S_2_1  \n"
        " 1.00000000e+09  4.72616009e-01 -1.55547017e-01  6.07618155e-01 -1.99978819e-01 \n"
    )
    vectors = measure.read_wrdata(path)

    # Check real and imaginary parts land in place
    assert vectors["s_1_1"][0] == complex(4.72616009e-01, -1.55547017e-01)
    assert vectors["s_2_1"][0] == complex(6.07618155e-01, -1.99978819e-01)


def test_read_wrdata_real_vectors():
    vectors = measure.read_wrdata(CASES / "tran.txt")

    # Check the transient file of a differential sine pair
    assert list(vectors) == ["time", "v(inp)", "v(inn)"]
    assert all(values.dtype == float for values in vectors.values())
    assert len(vectors["time"]) == 59
    np.testing.assert_allclose(vectors["v(inp)"], -vectors["v(inn)"], atol=1e-12)
    assert np.max(vectors["v(inp)"]) == pytest.approx(0.1, rel=1e-3)


def test_read_wrdata_missing_file():
    path = CASES / "no_such_file.txt"
    with pytest.raises(FileNotFoundError, match=naming(path)):
        measure.read_wrdata(path)


@pytest.mark.parametrize(
    "name, line",
    [
        ("wrdata_bad_token.txt", 3),
        ("wrdata_ragged.txt", 4),
        ("wrdata_empty.txt", 1),
        ("wrdata_header_only.txt", 2),
        ("wrdata_no_singlescale.txt", 1),
        ("wrdata_no_vecnames.txt", 1),
    ],
)
def test_read_wrdata_garbled(name, line):
    path = CASES / name
    with pytest.raises(ValueError, match=naming(path, line)):
        measure.read_wrdata(path)


def test_read_wrdata_three_columns_of_one_name(tmp_path):
    path = tmp_path / "triple.txt"
    path.write_text(" time v(a) v(a) v(a)\n 0 1 2 3\n")
    with pytest.raises(ValueError, match=naming(path, 1)):
        measure.read_wrdata(path)


# network_from_wrdata


def test_network_from_wrdata_pad():
    network = measure.network_from_wrdata(CASES / "pad_sp.txt", [50, 50])

    # Check the 10 dB pad both ways
    np.testing.assert_allclose(db(network.s[:, 1, 0]), -10.0, atol=0.01)
    np.testing.assert_allclose(db(network.s[:, 0, 1]), -10.0, atol=0.01)
    np.testing.assert_allclose(network.f, [2e9, 2.5e9, 3e9])
    np.testing.assert_allclose(network.z0, 50)
    np.testing.assert_allclose(measure.rollett_k(network.s), 5.05, rtol=1e-5)


def test_network_from_wrdata_direction():
    network = measure.network_from_wrdata(CASES / "pad_amp_sp.txt", [50, 50])

    # Check forward gain of the pad and amplifier, and zero reverse
    np.testing.assert_allclose(db(network.s[:, 1, 0]), -10.0 + 20 * math.log10(2), atol=0.01)
    np.testing.assert_array_equal(network.s[:, 0, 1], 0)

    # Check a unilateral two-port gives K = inf without a warning
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        k = measure.rollett_k(network.s)
        load_mu = measure.mu(network.s)
    assert np.all(np.isposinf(k))
    assert np.all(np.isposinf(load_mu))


def test_network_from_wrdata_per_port_z0():
    network = measure.network_from_wrdata(CASES / "pad_sp.txt", [50, 100])
    np.testing.assert_allclose(network.z0[0], [50, 100])


def test_network_from_wrdata_floating_port_return():
    network = measure.network_from_wrdata(CASES / "floating_port_sp.txt", [50, 100])

    # Solve the case's network by nodal analysis, nodes in, out, lvss and gnd_bond
    for frequency, simulated in zip(network.f, network.s):
        omega = 2 * np.pi * frequency
        y = np.zeros((4, 4), dtype=complex)
        for first, second, admittance in ((0, 1, 1 / 30), (1, 2, 1 / 200), (1, None, 1j * omega * 1e-12),
                                          (0, 2, 1j * omega * 0.5e-12), (2, 3, 1 / (1j * omega * 0.5e-9)),
                                          (3, None, 1 / 0.1)):
            y[first, first] += admittance
            if second is not None:
                y[second, second] += admittance
                y[first, second] -= admittance
                y[second, first] -= admittance

        # Take port 2 between out and lvss, not out and ground
        ports = np.array([[1, 0], [0, 1], [0, -1], [0, 0]])
        z = ports.T @ np.linalg.inv(y) @ ports
        expected = measure.power_wave_s(z, [50, 100])
        np.testing.assert_allclose(simulated, expected, atol=1e-6)


def test_network_from_wrdata_missing_parameter():
    path = CASES / "wrdata_missing_s22.txt"
    with pytest.raises(ValueError, match=naming(path) + ".*s_2_2"):
        measure.network_from_wrdata(path, [50, 50])


def test_network_from_wrdata_wrong_z0():
    with pytest.raises(ValueError, match="reference impedances"):
        measure.network_from_wrdata(CASES / "pad_sp.txt", [50, 50, 50])
    with pytest.raises(ValueError, match="positive"):
        measure.network_from_wrdata(CASES / "pad_sp.txt", [50, -50])


def test_network_from_wrdata_not_frequency():
    with pytest.raises(ValueError, match="frequency"):
        measure.network_from_wrdata(CASES / "tran.txt", [50, 50])


# network_from_touchstone and stability


def test_touchstone_pad():
    network = measure.network_from_touchstone(CASES / "pad_10db.s2p")
    s = network.s

    # Check the attenuation both ways and the match
    np.testing.assert_allclose(db(s[:, 1, 0]), -10.0, atol=0.01)
    np.testing.assert_allclose(db(s[:, 0, 1]), -10.0, atol=0.01)
    np.testing.assert_array_equal(s[:, 0, 0], 0)
    np.testing.assert_array_equal(s[:, 1, 1], 0)

    # Check K = (1 + |S21|^4) / (2 |S21|^2) = 1.01 / 0.2 = 5.05
    k = measure.rollett_k(s)
    assert np.all(k > 1)
    np.testing.assert_allclose(k, 5.05, rtol=1e-6)

    # Check mu = mu' = 1 / |S21|^2 = 10 (S11 = S22 = 0, so |S22 - conj(S11) delta| = 0)
    np.testing.assert_allclose(measure.mu(s), 10.0, rtol=1e-6)
    np.testing.assert_allclose(measure.mu_prime(s), 10.0, rtol=1e-6)
    np.testing.assert_allclose(measure.mu_min(s), 10.0, rtol=1e-6)


def test_touchstone_unbalanced_two_port():
    network = measure.network_from_touchstone(CASES / "unbalanced.s2p")
    s = network.s

    # Check the column order S11 S21 S12 S22 was read right
    assert s[0, 0, 0] == pytest.approx(0.2j, abs=1e-12)
    assert s[0, 1, 0] == pytest.approx(0.6, abs=1e-12)
    assert s[0, 0, 1] == pytest.approx(0.01, abs=1e-12)
    assert s[0, 1, 1] == pytest.approx(0.5, abs=1e-12)

    # Check K: delta = 0.1j - 0.006, K = (1 - 0.04 - 0.25 + 0.010036) / 0.012
    assert measure.rollett_k(s)[0] == pytest.approx(60.003, rel=1e-9)

    # Check mu: |0.5 - conj(0.2j) delta| = |0.48 - 0.0012j|, mu = 0.96 / (0.4800015 + 0.006)
    assert measure.mu(s)[0] == pytest.approx(1.9753025453720403, rel=1e-9)

    # Check mu': |0.2j - 0.5 delta| = |0.003 + 0.15j|, mu' = 0.75 / (0.15003 + 0.006)
    assert measure.mu_prime(s)[0] == pytest.approx(4.806768021645969, rel=1e-9)
    assert measure.mu_min(s)[0] == pytest.approx(1.9753025453720403, rel=1e-9)

    # Check swapping the ports swaps mu and mu' and keeps K
    flipped = network.flipped().s
    assert measure.mu(flipped)[0] == pytest.approx(4.806768021645969, rel=1e-9)
    assert measure.mu_prime(flipped)[0] == pytest.approx(1.9753025453720403, rel=1e-9)
    assert measure.rollett_k(flipped)[0] == pytest.approx(60.003, rel=1e-9)


def test_pad_then_amplifier_forward_and_reverse():
    pad = measure.network_from_touchstone(CASES / "pad_10db.s2p")

    # Cascade the pad with a matched amplifier of S21 = 2, S12 = 0.01
    amplifier_s = np.zeros((len(pad.f), 2, 2), dtype=complex)
    amplifier_s[:, 1, 0] = 2.0
    amplifier_s[:, 0, 1] = 0.01
    amplifier = skrf.Network(frequency=pad.frequency, s=amplifier_s, z0=50)
    chain = pad**amplifier

    # Check forward -10 + 6.02 dB and reverse -10 - 40 dB
    np.testing.assert_allclose(db(chain.s[:, 1, 0]), -3.9794, atol=0.001)
    np.testing.assert_allclose(db(chain.s[:, 0, 1]), -50.0, atol=0.001)

    # Check the swapped network swaps them
    flipped = chain.flipped()
    np.testing.assert_allclose(db(flipped.s[:, 1, 0]), -50.0, atol=0.001)
    np.testing.assert_allclose(db(flipped.s[:, 0, 1]), -3.9794, atol=0.001)

    # Check K = (1 + |S12 S21|^2) / (2 |S12 S21|) with S12 S21 = 0.002
    np.testing.assert_allclose(measure.rollett_k(chain.s), (1 + 0.002**2) / (2 * 0.002), rtol=1e-6)


def test_touchstone_garbled():
    path = CASES / "garbled.s2p"
    with pytest.raises(ValueError, match=naming(path)):
        measure.network_from_touchstone(path)


def test_touchstone_missing():
    path = CASES / "no_such_file.s2p"
    with pytest.raises(FileNotFoundError, match=naming(path)):
        measure.network_from_touchstone(path)


def test_touchstone_empty_and_without_data(tmp_path):
    # Check an empty file
    empty = tmp_path / "empty.s2p"
    empty.write_text("")
    with pytest.raises(ValueError, match=naming(empty)):
        measure.network_from_touchstone(empty)

    # Check a file with an option line and no data
    bare = tmp_path / "bare.s2p"
    bare.write_text("# GHz S RI R 50\n")
    with pytest.raises(ValueError, match=naming(bare)):
        measure.network_from_touchstone(bare)


# mixed_mode


def test_mixed_mode_uncoupled_pads():
    # Build port 1 -> 3 and port 2 -> 4 as matched 6 dB pads
    network = four_port({(2, 0): PAD_6DB, (3, 1): PAD_6DB})
    sdd, scc = measure.mixed_mode(network, [0, 2], [1, 3])

    # Check both modes pass with -6 dB and are matched
    assert sdd.shape == (2, 2, 2) and scc.shape == (2, 2, 2)
    np.testing.assert_allclose(db(sdd[:, 1, 0]), -6.0, atol=0.01)
    np.testing.assert_allclose(db(scc[:, 1, 0]), -6.0, atol=0.01)
    np.testing.assert_allclose(sdd[:, 0, 0], 0, atol=1e-12)
    np.testing.assert_allclose(scc[:, 1, 1], 0, atol=1e-12)

    # Check no mode conversion and the mixed-mode references
    converted = measure.mixed_mode_network(network, [0, 2], [1, 3])
    np.testing.assert_allclose(converted.s[:, 1, 2], 0, atol=1e-12)
    np.testing.assert_allclose(converted.s[:, 3, 0], 0, atol=1e-12)
    np.testing.assert_allclose(converted.z0[0], [100, 200, 25, 50])


# Differential gain 0.5 and common-mode gain 0.1 between pairs (1, 2) and (3, 4)
DIFFERENTIAL_GAIN = 0.5
COMMON_GAIN = 0.1
BALANCED = {
    (2, 0): (DIFFERENTIAL_GAIN + COMMON_GAIN) / 2,
    (3, 1): (DIFFERENTIAL_GAIN + COMMON_GAIN) / 2,
    (3, 0): (COMMON_GAIN - DIFFERENTIAL_GAIN) / 2,
    (2, 1): (COMMON_GAIN - DIFFERENTIAL_GAIN) / 2,
}


def test_mixed_mode_differential_versus_common():
    network = four_port(BALANCED)
    sdd, scc = measure.mixed_mode(network, [0, 2], [1, 3])

    # Check each mode's own gain
    np.testing.assert_allclose(sdd[:, 1, 0], DIFFERENTIAL_GAIN, atol=1e-12)
    np.testing.assert_allclose(sdd[:, 0, 1], DIFFERENTIAL_GAIN, atol=1e-12)
    np.testing.assert_allclose(scc[:, 1, 0], COMMON_GAIN, atol=1e-12)

    # Check a wrong pairing (inp with outp) gives something else, with equal z0 so it is allowed
    wrong_sdd, wrong_scc = measure.mixed_mode(four_port(BALANCED, z0=(50, 50, 50, 50)), [0, 1], [2, 3])
    assert not np.allclose(wrong_sdd[:, 1, 0], DIFFERENTIAL_GAIN)
    assert not np.allclose(wrong_scc[:, 1, 0], COMMON_GAIN)


def test_mixed_mode_port_layout():
    # Reorder ports to inp, outp, inn, outn
    network = four_port(BALANCED)
    order = [0, 2, 1, 3]
    permuted = skrf.Network(
        frequency=network.frequency, s=network.s[:, order][:, :, order], z0=network.z0[:, order]
    )
    sdd, scc = measure.mixed_mode(permuted, [0, 1], [2, 3])

    # Check the result does not depend on the layout
    np.testing.assert_allclose(sdd[:, 1, 0], DIFFERENTIAL_GAIN, atol=1e-12)
    np.testing.assert_allclose(scc[:, 1, 0], COMMON_GAIN, atol=1e-12)


def test_mixed_mode_sign_of_swapped_input_pair():
    # Swap inp and inn: the differential gain changes sign, the common-mode gain does not
    sdd, scc = measure.mixed_mode(four_port(BALANCED), [1, 2], [0, 3])
    np.testing.assert_allclose(sdd[:, 1, 0], -DIFFERENTIAL_GAIN, atol=1e-12)
    np.testing.assert_allclose(scc[:, 1, 0], COMMON_GAIN, atol=1e-12)


def test_mixed_mode_matches_textbook_transform():
    # Build a random non-reciprocal 4-port
    generator = np.random.default_rng(7)
    s = (generator.normal(size=(3, 4, 4)) + 1j * generator.normal(size=(3, 4, 4))) / 5
    network = skrf.Network(f=[1e9, 2e9, 3e9], s=s, z0=[50, 50, 100, 100])

    # Transform with M S M^T, rows d1, d2, c1, c2 over inp, inn, outp, outn
    transform = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)
    expected = transform @ s @ transform.T

    # Compare with the library
    sdd, scc = measure.mixed_mode(network, [0, 2], [1, 3])
    np.testing.assert_allclose(sdd, expected[:, :2, :2], atol=1e-12)
    np.testing.assert_allclose(scc, expected[:, 2:, 2:], atol=1e-12)
    converted = measure.mixed_mode_network(network, [0, 2], [1, 3])
    np.testing.assert_allclose(converted.s, expected, atol=1e-12)


def test_mixed_mode_bad_pairing():
    network = four_port(BALANCED)
    with pytest.raises(ValueError):
        measure.mixed_mode(network, [0, 2], [0, 3])
    with pytest.raises(ValueError):
        measure.mixed_mode(network, [0], [1])
    with pytest.raises(ValueError, match="reference impedances"):
        measure.mixed_mode(network, [0, 1], [2, 3])


# power_wave_s


def test_power_wave_real_reference_matches_skrf():
    # Build a random two-port impedance matrix
    generator = np.random.default_rng(3)
    z = 30 * (generator.normal(size=(3, 2, 2)) + 1j * generator.normal(size=(3, 2, 2))) + 60 * np.eye(2)
    reference = [50.0, 75.0]

    # Compare with skrf's S for the same z0
    expected = skrf.Network(f=[1e9, 2e9, 3e9], z=z, z0=reference).s
    np.testing.assert_allclose(measure.power_wave_s(z, reference), expected, atol=1e-12)


def test_power_wave_one_port_values():
    # Check 100 ohm against 50 ohm gives 1/3 and 25 ohm gives -1/3
    assert measure.power_wave_s([[100.0]], [50.0])[0, 0] == pytest.approx(1 / 3, abs=1e-12)
    assert measure.power_wave_s([[25.0]], [50.0])[0, 0] == pytest.approx(-1 / 3, abs=1e-12)


def test_power_wave_complex_reference():
    reference = 30 + 40j

    # Check a conjugate match reflects nothing
    s = measure.power_wave_s(np.array([[[np.conj(reference)]]]), [reference])
    assert s.shape == (1, 1, 1)
    assert abs(s[0, 0, 0]) < 1e-12

    # Check z = z_ref gives j X / z_ref = 40j / (30 + 40j) = 0.64 + 0.48j
    s = measure.power_wave_s([[reference]], [reference])
    assert s[0, 0] == pytest.approx(0.64 + 0.48j, abs=1e-12)


def test_power_wave_complex_two_port_matches_skrf():
    generator = np.random.default_rng(5)
    z = 30 * (generator.normal(size=(2, 2, 2)) + 1j * generator.normal(size=(2, 2, 2))) + 60 * np.eye(2)
    reference = np.array([30 + 40j, 75 - 20j])
    expected = skrf.network.z2s(z, reference, s_def="power")
    np.testing.assert_allclose(measure.power_wave_s(z, reference), expected, atol=1e-12)


def test_power_wave_rejects_non_positive_reference():
    with pytest.raises(ValueError, match="positive real part"):
        measure.power_wave_s([[50.0]], [-10 + 5j])
    with pytest.raises(ValueError, match="positive real part"):
        measure.power_wave_s(np.eye(2) * 50, [50.0, 0.0])


# renormalise


def test_renormalise_matches_z_of_the_network():
    # Build a random four-port impedance matrix and its S at the bench's references
    generator = np.random.default_rng(7)
    z = 30 * (generator.normal(size=(3, 4, 4)) + 1j * generator.normal(size=(3, 4, 4))) + 80 * np.eye(4)
    bench, flat = [50.0, 50.0, 100.0, 100.0], [50.0] * 4

    # Renormalise both ways and compare with S built from Z at each reference
    s = measure.power_wave_s(z, bench)
    np.testing.assert_allclose(measure.renormalise(s, bench, flat), measure.power_wave_s(z, flat), atol=1e-12)
    np.testing.assert_allclose(measure.renormalise(measure.renormalise(s, bench, flat), flat, bench), s, atol=1e-12)


def test_renormalise_one_port_values():
    # Check a 100 ohm load, 1/3 against 50 ohm, reflects nothing against 100 ohm
    s = measure.renormalise(np.full((1, 1, 1), 1 / 3), [50.0], [100.0])
    assert abs(s[0, 0, 0]) < 1e-12


def test_renormalise_keeps_an_open_port():
    # An open reflects fully at any reference, where the Z route would be singular
    s = measure.renormalise(np.ones((1, 1, 1)), [50.0], [100.0])
    assert s[0, 0, 0] == pytest.approx(1.0, abs=1e-12)


def test_renormalise_rejects_bad_references():
    with pytest.raises(ValueError, match="positive"):
        measure.renormalise(np.zeros((1, 2, 2)), [50.0, 0.0], [50.0, 50.0])
    with pytest.raises(ValueError, match="2 impedances"):
        measure.renormalise(np.zeros((1, 2, 2)), [50.0], [50.0, 50.0])


# z_from_two_excitations


NON_RECIPROCAL_Z = np.array([[10 + 5j, 2 - 1j], [40 + 3j, 20 - 7j]])


def test_z_from_two_excitations_recovers_z():
    # Scale Z over four frequencies
    scale = np.array([1.0, 1.1, 1.2, 1.3])
    z = NON_RECIPROCAL_Z[np.newaxis] * scale[:, np.newaxis, np.newaxis]

    # Drive two independent current pairs and form V = Z I
    current_a = np.array([np.full(4, 1.0 + 0j), np.full(4, 0.3j)])
    current_b = np.array([np.full(4, 0.2 + 0j), np.full(4, -1 + 0.5j)])
    voltage_a = np.einsum("fij,jf->if", z, current_a)
    voltage_b = np.einsum("fij,jf->if", z, current_b)

    # Check the recovered Z keeps Z12 and Z21 apart
    recovered = measure.z_from_two_excitations(voltage_a, current_a, voltage_b, current_b)
    assert recovered.shape == (4, 2, 2)
    np.testing.assert_allclose(recovered, z, rtol=1e-12)
    np.testing.assert_allclose(recovered[:, 0, 1], (2 - 1j) * scale, rtol=1e-12)
    np.testing.assert_allclose(recovered[:, 1, 0], (40 + 3j) * scale, rtol=1e-12)


def test_z_from_two_excitations_unit_currents():
    # Drive port 1 alone, then port 2 alone: the columns of Z are the voltages
    z = measure.z_from_two_excitations([[10.0], [40.0]], [[1.0], [0.0]], [[2.0], [20.0]], [[0.0], [1.0]])
    np.testing.assert_allclose(z[0], [[10, 2], [40, 20]], atol=1e-12)


def test_z_from_two_excitations_singular():
    current_a = [np.array([1.0, 2.0]), np.array([0.5, 1.0])]
    current_b = [2 * current_a[0], 2 * current_a[1]]
    voltages = [np.ones(2), np.ones(2)]
    with pytest.raises(ValueError, match="not independent"):
        measure.z_from_two_excitations(voltages, current_a, voltages, current_b)
    with pytest.raises(ValueError, match="not independent"):
        measure.z_from_two_excitations(voltages, [0, 0], voltages, [0, 0])


# nf_db


def test_nf_source_noise_alone():
    assert measure.nf_db(FOUR_K_T0_50, 50.0) == pytest.approx(0.0, abs=1e-9)


def test_nf_twice_source_noise():
    assert measure.nf_db(2 * FOUR_K_T0_50, 50.0) == pytest.approx(THREE_DB, abs=1e-6)
    assert measure.nf_db(2 * FOUR_K_T0_50, 50.0) == pytest.approx(3.01, abs=0.001)


def test_nf_without_source():
    assert measure.nf_db(FOUR_K_T0_50, 50.0, includes_source=False) == pytest.approx(THREE_DB, abs=1e-6)
    assert measure.nf_db(0.0, 50.0, includes_source=False) == pytest.approx(0.0, abs=1e-12)


def test_nf_other_temperature_and_arrays():
    density = 4 * 1.380649e-23 * 300.0 * 100.0 * np.array([1.0, 2.0, 10.0])
    np.testing.assert_allclose(measure.nf_db(density, 100.0, t0=300.0), [0.0, THREE_DB, 10.0], atol=1e-9)


def test_nf_rejects_bad_density():
    for density in [-1e-18, math.nan, math.inf]:
        with pytest.raises(ValueError):
            measure.nf_db(density, 50.0)
    with pytest.raises(ValueError, match="below the source"):
        measure.nf_db(0.5 * FOUR_K_T0_50, 50.0)


# transducer_gain_db


def test_transducer_gain_matched():
    # Check 1 V behind 50 ohm into 50 ohm: half the voltage, all the available power
    assert measure.transducer_gain_db(0.5, 50.0, 1.0, 50.0) == pytest.approx(0.0, abs=1e-12)
    assert measure.transducer_gain_db(0.5j, 50.0, 1.0 + 0j, 50.0) == pytest.approx(0.0, abs=1e-12)


def test_transducer_gain_mismatched():
    # Check 1 V behind 50 ohm into 100 ohm: 2/3 V, gain 8/9
    assert measure.transducer_gain_db(2 / 3, 100.0, 1.0, 50.0) == pytest.approx(10 * math.log10(8 / 9), abs=1e-12)


def test_transducer_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.transducer_gain_db(0.5, 0.0, 1.0, 50.0)
    with pytest.raises(ValueError):
        measure.transducer_gain_db(0.5, 50.0, 0.0, 50.0)


# imbalance


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.deg2rad(degrees))


def test_imbalance_both_orders():
    positive = polar(1.1, 175.0)
    negative = polar(1.0, 0.0)

    # Check gain 20 log10(1.1) and phase 5 deg either way round
    for first, second in [(positive, negative), (negative, positive)]:
        gain, phase = measure.imbalance(first, second)
        assert gain == pytest.approx(20 * math.log10(1.1), abs=1e-12)
        assert phase == pytest.approx(5.0, abs=1e-9)


def test_imbalance_phase_wraps():
    # Check differences of 170, -170 and 190 deg all give 10 deg
    for positive_degrees, negative_degrees in [(100.0, -70.0), (-100.0, 70.0), (95.0, -95.0)]:
        gain, phase = measure.imbalance(polar(1.0, positive_degrees), polar(1.0, negative_degrees))
        assert gain == pytest.approx(0.0, abs=1e-12)
        assert phase == pytest.approx(10.0, abs=1e-9)


def test_imbalance_limits():
    # Check a perfect pair gives 0 and an in-phase pair gives 180
    assert measure.imbalance(1.0, -1.0) == pytest.approx((0.0, 0.0), abs=1e-12)
    assert measure.imbalance(1.0, 1.0) == pytest.approx((0.0, 180.0), abs=1e-12)
    with pytest.raises(ValueError):
        measure.imbalance(0.0, 1.0)


# band_worst


FREQUENCY = np.array([2.3e9, 2.4e9, 2.45e9, 2.5e9, 2.6e9])
VALUES = np.array([-20.0, -12.0, -15.0, -11.0, -5.0])


def test_band_worst_max_and_min_either_order():
    for frequency, values in [(FREQUENCY, VALUES), (FREQUENCY[::-1], VALUES[::-1])]:
        assert measure.band_worst(frequency, values, 2.4e9, 2.5e9, "max") == -11.0
        assert measure.band_worst(frequency, values, 2.4e9, 2.5e9, "min") == -15.0


def test_band_worst_inclusive_edges():
    assert measure.band_worst(FREQUENCY, VALUES, 2.4e9, 2.4e9, "max") == -12.0
    assert measure.band_worst(FREQUENCY * (1 + 1e-12), VALUES, 2.4e9, 2.4e9, "max") == -12.0
    assert measure.band_worst(FREQUENCY, VALUES, 2.45e9, 2.5e9, "max") == -11.0
    assert measure.band_worst(FREQUENCY, VALUES, 2.45e9, 2.5e9, "min") == -15.0

    # Check a point 1 ppm outside the band stays out
    with pytest.raises(ValueError, match="no frequency point"):
        measure.band_worst(FREQUENCY * (1 + 1e-6), VALUES, 2.4e9, 2.4e9, "max")


def test_band_worst_empty_band():
    with pytest.raises(ValueError, match="no frequency point"):
        measure.band_worst(FREQUENCY, VALUES, 2.41e9, 2.44e9, "max")


def test_band_worst_bad_arguments():
    with pytest.raises(ValueError):
        measure.band_worst(FREQUENCY, VALUES, 2.4e9, 2.5e9, "worst")
    with pytest.raises(ValueError):
        measure.band_worst(FREQUENCY, VALUES, 2.5e9, 2.4e9, "max")
    with pytest.raises(ValueError, match="non-finite"):
        measure.band_worst(FREQUENCY, np.array([-20.0, math.nan, -15.0, -11.0, -5.0]), 2.4e9, 2.5e9, "max")
