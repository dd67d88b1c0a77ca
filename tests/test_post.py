"""Tests of the bench figures in lna.post."""

import math
import re

import numpy as np
import pytest

from lna import measure, post

BOLTZMANN = 1.380649e-23


def figures(capsys):
    # Collect the 'name = value' lines printed so far
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


def write_columns(path, scale_name, scale, vectors):
    # Write an ngspice wrdata file with one column for a real vector and two for a complex one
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


# Tone gain and two-tone intercept

def test_tone_gain_of_a_known_transducer_gain(tmp_path, capsys):
    # A 100 ohm source of 10 mV open-circuit into 200 ohm with 12 dB of transducer gain
    time = np.arange(0, 30e-9, 2e-12)
    source = 0.01 * np.sin(2 * np.pi * 2.45e9 * time)
    output = 0.01 * math.sqrt(10 ** 1.2 / 2) * np.sin(2 * np.pi * 2.45e9 * time + 0.7)
    write_columns(tmp_path / "tone.txt", "time", time, {"vout": output, "vsource": source})
    post.tone(tmp_path)
    found = figures(capsys)
    print("tone gain:", found)
    assert found["gain_db"] == pytest.approx(12.0, abs=0.01)


def twotone_record(path, name, first_im3, second_im3, amplitude=0.02):
    # Tones of the given amplitude and IM3 sidebands at set levels below them, after a linear gain of 1
    time = np.arange(0, 110e-9, 5e-12)
    first, second = 2.44e9, 2.46e9
    source = amplitude * (np.sin(2 * np.pi * first * time) + np.sin(2 * np.pi * second * time))
    output = source.copy()
    output += amplitude * 10 ** (first_im3 / 20) * np.sin(2 * np.pi * (2 * first - second) * time)
    output += amplitude * 10 ** (second_im3 / 20) * np.sin(2 * np.pi * (2 * second - first) * time)
    write_columns(path / f"twotone_{name}.txt", "time", time, {"vout": output, "vsource": source})


def twotone_records(path, lower, upper):
    # High gain at 0.02 V with a slope of 3; low gain 6 dB higher, 10 dB cleaner, with a slope of 2.8
    twotone_record(path, "high", lower, upper)
    twotone_record(path, "high_low", lower - 10, upper - 10, 0.02 * 10 ** (-5 / 20))
    twotone_record(path, "lg", lower + 10, upper + 10, 0.04)
    twotone_record(path, "lg_low", lower + 1, upper + 1, 0.04 * 10 ** (-5 / 20))


@pytest.mark.parametrize("lower, upper", [(-40.0, -46.0), (-46.0, -40.0)])
def test_iip3_takes_the_larger_sideband_in_either_order(tmp_path, capsys, lower, upper):
    twotone_records(tmp_path, lower, upper)
    post.twotone(tmp_path)
    found = figures(capsys)

    # Available power of each tone from 100 ohm, and the output into 200 ohm
    available = 10 * math.log10(0.02**2 / (8 * 100) / 1e-3)
    output = 10 * math.log10(0.02**2 / (2 * 200) / 1e-3)
    expected = available + 40 / 2
    print(f"sidebands {lower}, {upper} dBc:", found)
    assert found["pin_dbm"] == pytest.approx(available, abs=0.01)
    assert found["gain_db"] == pytest.approx(output - available, abs=0.01)
    assert found["im3_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)

    # Low gain: 6 dB more drive, IM3 at -30 dBc, so the intercept is 1 dB higher
    assert found["lg_pin_dbm"] == pytest.approx(available + 20 * math.log10(2), abs=0.01)
    assert found["lg_im3_dbc"] == pytest.approx(-30.0, abs=0.01)
    assert found["lg_iip3_dbm"] == pytest.approx(available + 20 * math.log10(2) + 15, abs=0.01)
    assert found["lg_im3_slope"] == pytest.approx(2.8, abs=0.01)
    assert found["lg_iip3_rise_db"] == pytest.approx(20 * math.log10(2) - 5, abs=0.01)


def test_iip3_without_the_lower_drive_fails(tmp_path):
    twotone_records(tmp_path, -40.0, -46.0)
    (tmp_path / "twotone_lg_low.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.twotone(tmp_path)


def test_iip3_at_one_drive_twice_fails(tmp_path):
    twotone_records(tmp_path, -40.0, -46.0)
    twotone_record(tmp_path, "high_low", -40.0, -46.0)
    with pytest.raises(ValueError, match="two drives"):
        post.twotone(tmp_path)


def test_short_record_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    write_columns(tmp_path / "tone.txt", "time", time, {"vout": np.zeros(50), "vsource": np.zeros(50)})
    with pytest.raises(ValueError, match="fewer than 100 points"):
        post.tone(tmp_path)


# Noise figure

def noise_records(path, frequency, high, low):
    # Input-referred noise densities that are the given multiples of the 100 ohm source's own
    for name, factors in (("noise.txt", high), ("noise_lg.txt", low)):
        density = np.sqrt(4 * BOLTZMANN * 290 * 100 * np.asarray(factors, dtype=float))
        write_columns(path / name, "frequency", frequency, {"inoise_spectrum": density})


def test_noise_figure_of_a_noiseless_amplifier_is_zero(tmp_path, capsys):
    frequency = np.linspace(2.4e9, 2.5e9, 11)
    noise_records(tmp_path, frequency, np.ones(11), np.full(11, 10.0))
    post.noise(tmp_path)
    found = figures(capsys)
    assert found["nf_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["lg_nf_db"] == pytest.approx(10.0, abs=1e-6)


def test_noise_figure_takes_the_worst_point(tmp_path, capsys):
    frequency = np.linspace(2.4e9, 2.5e9, 3)
    noise_records(tmp_path, frequency, [2.0, 4.0, 2.0], [8.0, 2.0, 2.0])
    post.noise(tmp_path)
    found = figures(capsys)
    assert found["nf_db"] == pytest.approx(10 * math.log10(4), abs=1e-6)
    assert found["lg_nf_db"] == pytest.approx(10 * math.log10(8), abs=1e-6)


def test_missing_noise_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.noise(tmp_path)


def test_missing_low_gain_noise_record_fails(tmp_path):
    noise_records(tmp_path, np.linspace(2.4e9, 2.5e9, 3), np.ones(3), np.ones(3))
    (tmp_path / "noise_lg.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.noise(tmp_path)


# Stage two-ports from two excitations

def chain_record(path, first, second, source, load, frequency, mode="d", prefix=""):
    # Solve the chain source, first, second, load for an input drive and an output drive
    def solve(drive_in, drive_out):
        ports = []
        for index in range(frequency.size):
            z1, z2 = first[index], second[index]
            # Unknowns: currents into stage 1 port 1 and port 2, into stage 2 port 1 and port 2
            matrix = np.zeros((4, 4), complex)
            right = np.zeros(4, complex)
            # Port 1 of stage 1 against the source
            matrix[0, :2] = z1[0, :2]
            matrix[0, 0] += source
            right[0] = drive_in
            # The cut: stage 2 draws what stage 1 gives, at one voltage
            matrix[1, :2] = z1[1, :2]
            matrix[1, 2:] = -z2[0, :2]
            matrix[2, 1] = 1
            matrix[2, 2] = 1
            # Port 2 of stage 2 against the load
            matrix[3, 2:] = z2[1, :2]
            matrix[3, 3] += load
            right[3] = drive_out
            currents = np.linalg.solve(matrix, right)
            voltages = [z1[0] @ currents[:2], z1[1] @ currents[:2], z2[1] @ currents[2:]]
            # Currents as the bench probes them: into the LNA, into stage 2, out of the LNA
            ports.append((voltages, [currents[0], currents[2], -currents[3]]))
        return ports

    for side, drives in (("in", (1.0, 0.0)), ("out", (0.0, 1.0))):
        ports = solve(*drives)
        vectors = {}
        for number in range(3):
            voltage = np.array([point[0][number] for point in ports])
            current = np.array([point[1][number] for point in ports])
            # Split the mode's voltage and current into the two sides
            if mode == "d":
                vectors[f"v{number + 1}p"], vectors[f"v{number + 1}n"] = voltage / 2, -voltage / 2
                vectors[f"i{number + 1}p"], vectors[f"i{number + 1}n"] = current, -current
            else:
                vectors[f"v{number + 1}p"], vectors[f"v{number + 1}n"] = voltage, voltage
                vectors[f"i{number + 1}p"], vectors[f"i{number + 1}n"] = current / 2, current / 2
        write_columns(path / f"probed_{prefix}{mode}_{side}.txt", "frequency", frequency, vectors)


def known_stages(frequency):
    # Two non-reciprocal stages with distinct reverse transfer
    count = frequency.size
    first = np.tile(np.array([[120 - 40j, 2 + 5j], [-900 + 300j, 400 - 150j]]), (count, 1, 1))
    second = np.tile(np.array([[80 + 20j, 4 - 3j], [-500 + 100j, 250 + 60j]]), (count, 1, 1))
    return first, second


def test_stage_networks_recover_known_two_ports(tmp_path):
    frequency = np.linspace(2.4e9, 2.5e9, 3)
    first, second = known_stages(frequency)
    chain_record(tmp_path, first, second, 100.0, 200.0, frequency)
    _, networks = post.stage_networks(tmp_path, "d")
    (z1, source1, _), (z2, _, load2) = networks
    print("recovered Z12 of the stages:", z1[0, 0, 1], z2[0, 0, 1])
    assert np.allclose(z1, first, rtol=1e-6)
    assert np.allclose(z2, second, rtol=1e-6)
    assert np.allclose(source1, 100.0, rtol=1e-6)
    assert np.allclose(load2, 200.0, rtol=1e-6)


def test_stage_s12_is_the_reverse_power_wave(tmp_path, capsys):
    frequency = np.linspace(2.4e9, 2.5e9, 3)
    first, second = known_stages(frequency)
    chain_record(tmp_path, first, second, 100.0, 200.0, frequency)

    # Low gain: stage 1 with a tenth of its forward transfer and twice its reverse
    quiet = first.copy()
    quiet[:, 1, 0] /= 10
    quiet[:, 0, 1] *= 2
    chain_record(tmp_path, quiet, second, 100.0, 200.0, frequency, prefix="lg_")
    post.stages(tmp_path)
    found = figures(capsys)

    # Load of stage 1 is the input of stage 2 loaded by 200 ohm
    entry = second[0, 0, 0] - second[0, 0, 1] * second[0, 1, 0] / (second[0, 1, 1] + 200)
    expected = measure.power_wave_s(first[0], [100, entry])
    print("stage figures:", found)
    assert found["stage1_s12_db"] == pytest.approx(20 * math.log10(abs(expected[0, 1])), abs=1e-4)
    assert found["stage1_gain_db"] == pytest.approx(20 * math.log10(abs(expected[1, 0])), abs=1e-4)
    assert found["stage1_z12_z21_db"] == pytest.approx(20 * math.log10(abs(first[0, 0, 1] / first[0, 1, 0])), abs=1e-4)
    expected = measure.power_wave_s(quiet[0], [100, entry])
    assert found["lg_stage1_s12_db"] == pytest.approx(20 * math.log10(abs(expected[0, 1])), abs=1e-4)
    assert found["lg_stage1_z12_z21_db"] == pytest.approx(20 * math.log10(abs(quiet[0, 0, 1] / quiet[0, 1, 0])), abs=1e-4)


def test_stages_without_the_low_gain_records_fail(tmp_path):
    frequency = np.linspace(2.4e9, 2.5e9, 3)
    first, second = known_stages(frequency)
    chain_record(tmp_path, first, second, 100.0, 200.0, frequency)
    with pytest.raises(FileNotFoundError):
        post.stages(tmp_path)


# S-parameters of the whole LNA

def paths_record(path, frequency, first, second, cross, name="sparam.txt"):
    # Two two-ports, inp to outp and inn to outn, and a forward coupling from each input to the other output
    s = np.zeros((frequency.size, 4, 4), complex)
    for (row, column), (inner_row, inner_column) in {(0, 0): (0, 0), (0, 2): (0, 1), (2, 0): (1, 0), (2, 2): (1, 1)}.items():
        s[:, row, column] = first[:, inner_row, inner_column]
        s[:, row + 1, column + 1] = second[:, inner_row, inner_column]
    s[:, 2, 1] = s[:, 3, 0] = cross
    vectors = {f"S_{row + 1}_{column + 1}": s[:, row, column] for row in range(4) for column in range(4)}
    write_columns(path / name, "frequency", frequency, vectors)


def two_port(s11, s12, s21, s22):
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2).astype(complex)


@pytest.mark.parametrize("swap", [False, True])
def test_sparam_of_two_known_paths(tmp_path, capsys, swap):
    # Differential S21 is the complex mean of the paths' S21 less the coupling, common mode S21 adds it
    frequency = np.array([2.0e9, 2.4e9, 2.45e9, 2.5e9, 3.0e9])
    first = two_port(np.array([0.9, 0.2, 0.3, 0.2, 0.9]), np.full(5, 0.01), np.array([20, 3.5, 5, 4.5, 0.1]), np.full(5, 0.1))
    second = two_port(np.array([0.9, 0.1, 0.1, 0.1, 0.9]), np.full(5, 0.03), np.array([20, 3.5, 4, 0.5 + 3j, 0.1]), np.full(5, 0.1))
    if swap:
        first, second = second, first
    paths_record(tmp_path, frequency, first, second, 0.5)

    # Low gain: every S21 and the coupling a tenth, and S11 0.4 on the path that had 0.2 to 0.3, so 0.25 differential
    low_first, low_second = first.copy(), second.copy()
    low_first[:, 1, 0] /= 10
    low_second[:, 1, 0] /= 10
    low_first[:, 0, 0] = 0.4 if not swap else low_first[:, 0, 0]
    low_second[:, 0, 0] = 0.4 if swap else low_second[:, 0, 0]
    paths_record(tmp_path, frequency, low_first, low_second, 0.05, "sparam_lg.txt")
    post.sparam(tmp_path)
    found = figures(capsys)
    print("two paths:", found)

    # Check the in-band worst, ignoring 2.0 and 3.0 GHz
    assert found["s21_low_db"] == pytest.approx(20 * math.log10(2.5), abs=1e-4)
    assert found["s21_high_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-4)
    assert found["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert found["s12_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-4)
    assert found["s22_db"] == pytest.approx(20 * math.log10(0.1), abs=1e-4)

    # The low-gain mode and its step of exactly 20 dB at every frequency
    assert found["lg_s21_low_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)
    assert found["lg_s21_high_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert found["lg_step_low_db"] == pytest.approx(20.0, abs=1e-4)
    assert found["lg_step_high_db"] == pytest.approx(20.0, abs=1e-4)
    assert found["lg_s11_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)


def flat_paths(path):
    # Write two equal flat paths at three in-band frequencies, and return them
    frequency = np.array([2.4e9, 2.45e9, 2.5e9])
    flat = two_port(np.full(3, 0.1), np.full(3, 0.01), np.full(3, 4.0), np.full(3, 0.1))
    paths_record(path, frequency, flat, flat, 0.0)
    return frequency, flat


def test_sparam_step_takes_the_worst_frequency(tmp_path, capsys):
    # The low-gain S21 is 15 dB down at 2.4 GHz and 21 dB down elsewhere
    frequency, path = flat_paths(tmp_path)
    low = path.copy()
    low[:, 1, 0] = 4.0 * 10 ** (-np.array([15.0, 21.0, 21.0]) / 20)
    paths_record(tmp_path, frequency, low, low, 0.0, "sparam_lg.txt")
    post.sparam(tmp_path)
    found = figures(capsys)
    assert found["lg_step_low_db"] == pytest.approx(15.0, abs=1e-4)
    assert found["lg_step_high_db"] == pytest.approx(21.0, abs=1e-4)


def test_missing_sparam_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.sparam(tmp_path)


def test_missing_low_gain_sparam_record_fails(tmp_path):
    flat_paths(tmp_path)
    with pytest.raises(FileNotFoundError):
        post.sparam(tmp_path)


def test_low_gain_sparam_on_other_frequencies_fails(tmp_path):
    frequency, path = flat_paths(tmp_path)
    paths_record(tmp_path, frequency + 1e6, path, path, 0.0, "sparam_lg.txt")
    with pytest.raises(ValueError, match="different frequencies"):
        post.sparam(tmp_path)


# Mismatch at 2.45 GHz

def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.deg2rad(degrees))


@pytest.mark.parametrize("positive, negative", [
    (polar(1.0, 10.0), polar(0.9, 186.0)),
    (polar(0.9, 186.0), polar(1.0, 10.0)),
    (polar(1.0, 10.0), polar(0.9, -166.0)),
])
def test_mismatch_of_a_known_imbalance_in_either_order(tmp_path, capsys, positive, negative):
    write_columns(tmp_path / "mismatch.txt", "frequency", np.array([2.45e9]),
                  {"voutp": np.array([positive]), "voutn": np.array([negative])})

    # Low gain: a tenth of the amplitude, and the negative side 2 degrees further round
    turned = negative * np.exp(2j * math.pi / 180) / 10
    write_columns(tmp_path / "mismatch_lg.txt", "frequency", np.array([2.45e9]),
                  {"voutp": np.array([positive / 10]), "voutn": np.array([turned])})
    post.mismatch(tmp_path)
    found = figures(capsys)
    print("imbalance:", found)
    assert found["gain_imbalance_db"] == pytest.approx(20 * math.log10(1 / 0.9), abs=1e-5)
    assert found["phase_imbalance_deg"] == pytest.approx(4.0, abs=1e-5)
    assert found["lg_gain_imbalance_db"] == pytest.approx(20 * math.log10(1 / 0.9), abs=1e-5)
    assert found["lg_phase_imbalance_deg"] in (pytest.approx(2.0, abs=1e-5), pytest.approx(6.0, abs=1e-5))


def test_mismatch_without_an_output_fails(tmp_path):
    write_columns(tmp_path / "mismatch.txt", "frequency", np.array([2.45e9]), {"voutp": np.array([1 + 0j])})
    with pytest.raises(KeyError):
        post.mismatch(tmp_path)


def test_mismatch_without_the_low_gain_record_fails(tmp_path):
    write_columns(tmp_path / "mismatch.txt", "frequency", np.array([2.45e9]),
                  {"voutp": np.array([1 + 0j]), "voutn": np.array([-1 + 0j])})
    with pytest.raises(FileNotFoundError):
        post.mismatch(tmp_path)


# Stability

STABILITY_FREQUENCY = np.array([0.1e9, 1e9, 2.45e9, 10e9])

# Symmetric two-ports with S11 = S22 = s and S12 S21 = p, by hand:
#   s = 0.5, p = 0.6: K = 0.51875, mu = 0.75 / 1.275;  s = 0.5, p = 0.2: K = 1.25625, mu = 0.75 / 0.675
#   s = 0.5, p = 0.3: K = 0.8375,  mu = 0.75 / 0.825;  s = 0,   p = 0.2: K = 2.6,     mu = 5
UNSTABLE, STABLE, MARGINAL, STRONG = (0.5, 0.6), (0.5, 0.2), (0.5, 0.3), (0.0, 0.2)
K = {UNSTABLE: 0.51875, STABLE: 1.25625, MARGINAL: 0.8375, STRONG: 2.6}
MU = {UNSTABLE: 0.75 / 1.275, STABLE: 0.75 / 0.675, MARGINAL: 0.75 / 0.825, STRONG: 5.0}


def symmetric(points):
    # S21 = 2 and S12 = p / 2 at each frequency
    s = np.array([point[0] for point in points], dtype=complex)
    p = np.array([point[1] for point in points], dtype=complex)
    return two_port(s, p / 2, np.full(s.size, 2.0), s)


def z_from_s(s, reference):
    identity = np.eye(2)
    return reference * np.linalg.solve(identity - s, np.broadcast_to(identity + s, s.shape))


def whole_lna_record(path, differential, common, name="stability.txt"):
    # Four-port without mode conversion: S = T' diag(Sdd, Scc) T with d = (p - n) / sqrt 2, c = (p + n) / sqrt 2
    half = 1 / math.sqrt(2)
    transform = np.array([[half, -half, 0, 0], [0, 0, half, -half], [half, half, 0, 0], [0, 0, half, half]])
    mixed = np.zeros((differential.shape[0], 4, 4), complex)
    mixed[:, :2, :2], mixed[:, 2:, 2:] = differential, common
    s = transform.T @ mixed @ transform
    vectors = {f"S_{row + 1}_{column + 1}": s[:, row, column] for row in range(4) for column in range(4)}
    write_columns(path / name, "frequency", STABILITY_FREQUENCY, vectors)


def stability_record(path, unstable_stage):
    whole_lna_record(path, symmetric([UNSTABLE, STABLE, MARGINAL, STRONG]), symmetric([STRONG, UNSTABLE, STABLE, MARGINAL]))

    # Low gain: the differential weakest at 10 GHz, the common mode at 0.1 GHz
    whole_lna_record(path, symmetric([STRONG, STABLE, STRONG, MARGINAL]), symmetric([STABLE, STRONG, STRONG, STRONG]),
                     "stability_lg.txt")

    # Differential: one stage with K below 1, lowest at 0.1 GHz; common mode: both stable
    weak = z_from_s(symmetric([UNSTABLE, STABLE, MARGINAL, STABLE]), 100.0)
    sound = z_from_s(symmetric([STRONG] * 4), 100.0)
    first, second = (weak, sound) if unstable_stage == 1 else (sound, weak)
    chain_record(path, first, second, 100.0, 200.0, STABILITY_FREQUENCY, "d")
    chain_record(path, z_from_s(symmetric([STRONG] * 4), 25.0), z_from_s(symmetric([STABLE] * 4), 25.0), 25.0, 50.0,
                 STABILITY_FREQUENCY, "c")


@pytest.mark.parametrize("unstable_stage", [1, 2])
def test_stability_finds_the_unstable_stage_in_either_place(tmp_path, capsys, unstable_stage):
    stability_record(tmp_path, unstable_stage)
    post.stability(tmp_path)
    found = figures(capsys)
    print(f"stage {unstable_stage} unstable:", found)

    # Whole LNA, differential: lowest at 0.1 GHz, and a higher least value from 1 to 10 GHz
    assert found["k_min"] == pytest.approx(K[UNSTABLE], rel=1e-5)
    assert found["k_min_ghz"] == pytest.approx(0.1, rel=1e-5)
    assert found["k_min_1g"] == pytest.approx(K[MARGINAL], rel=1e-5)
    assert found["mu_min"] == pytest.approx(MU[UNSTABLE], rel=1e-5)
    assert found["mu_min_ghz"] == pytest.approx(0.1, rel=1e-5)
    assert found["mu_min_1g"] == pytest.approx(MU[MARGINAL], rel=1e-5)

    # Whole LNA, common mode: lowest at 1 GHz, the lower edge of the upper decade
    assert found["cm_k_min"] == pytest.approx(K[UNSTABLE], rel=1e-5)
    assert found["cm_k_min_ghz"] == pytest.approx(1.0, rel=1e-5)
    assert found["cm_k_min_1g"] == pytest.approx(K[UNSTABLE], rel=1e-5)
    assert found["cm_mu_min_1g"] == pytest.approx(MU[UNSTABLE], rel=1e-5)

    # Whole LNA in the low-gain mode
    assert found["lg_k_min"] == pytest.approx(K[MARGINAL], rel=1e-5)
    assert found["lg_k_min_ghz"] == pytest.approx(10.0, rel=1e-5)
    assert found["lg_mu_min"] == pytest.approx(MU[MARGINAL], rel=1e-5)
    assert found["lg_cm_k_min"] == pytest.approx(K[STABLE], rel=1e-5)
    assert found["lg_cm_k_min_ghz"] == pytest.approx(0.1, rel=1e-5)
    assert found["lg_cm_mu_min"] == pytest.approx(MU[STABLE], rel=1e-5)

    # Stages, differential: the unstable one wherever it sits
    assert found["stage_k_min"] == pytest.approx(K[UNSTABLE], rel=1e-5)
    assert found["stage_k_min_ghz"] == pytest.approx(0.1, rel=1e-5)
    assert found["stage_k_min_1g"] == pytest.approx(K[MARGINAL], rel=1e-5)
    assert found["stage_mu_min"] == pytest.approx(MU[UNSTABLE], rel=1e-5)
    assert found["stage_mu_min_1g"] == pytest.approx(MU[MARGINAL], rel=1e-5)

    # Stages, common mode: the weaker of two stable stages
    assert found["stage_cm_k_min"] == pytest.approx(K[STABLE], rel=1e-5)
    assert found["stage_cm_k_min_1g"] == pytest.approx(K[STABLE], rel=1e-5)
    assert found["stage_cm_mu_min"] == pytest.approx(MU[STABLE], rel=1e-5)


def test_stability_without_the_low_gain_record_fails(tmp_path):
    stability_record(tmp_path, 1)
    (tmp_path / "stability_lg.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.stability(tmp_path)


def test_stability_without_common_mode_records_fails(tmp_path):
    stability_record(tmp_path, 1)
    (tmp_path / "probed_c_out.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.stability(tmp_path)


# Start-up sequences

SUPPLY = 1.8
EDGE = 2e-9
MARGINS = [("xm11", 0.12), ("xm21", 0.08), ("xm5", 0.15)]

# One sequence each: final supply current, settle time, replica currents of both stages, drain errors (%) of both sides
PROFILES = [
    {"final": 8.0e-3, "settle": 1.0e-6, "replica": {1: 1.00e-4, 2: 2.50e-4}, "errors": {1: (1.0, -2.0), 2: (0.5, 0.5)}},
    {"final": 7.0e-3, "settle": 0.5e-6, "replica": {1: 1.05e-4, 2: 2.60e-4}, "errors": {1: (3.0, 0.2), 2: (-1.0, -7.0)}},
    {"final": 7.6e-3, "settle": 3.0e-6, "replica": {1: 0.95e-4, 2: 2.40e-4}, "errors": {1: (-0.4, -6.0), 2: (2.0, 0.0)}},
]


def ramp(time, start, duration, top):
    # Rise linearly from 0 to top over duration from start
    return top * np.clip((time - start) / duration, 0.0, 1.0)


def startup_record(path, profiles, tramp=10e-6, enable_at=3e-6, margins=MARGINS):
    # Sequence 1 ramps the supply with the enable tied to it, 2 enables after a 1 us ramp, 3 turns the enable off and on
    time = np.arange(0, 25e-6, 2e-9)
    vectors = {"vdd_final": np.full(time.size, SUPPLY)}
    log = ["idd_op_ma = 7.2"]
    for number, profile in enumerate(profiles, start=1):
        final = profile["final"]
        if number == 1:
            supply = ramp(time, 0, tramp, SUPPLY)
            enable = supply.copy()
            ready = 0.98 * tramp
            before = 0.5 * final * supply / SUPPLY
        elif number == 2:
            supply = ramp(time, 0, 1e-6, SUPPLY)
            enable = ramp(time, enable_at, EDGE, SUPPLY)
            ready = max(0.98e-6, enable_at + 0.98 * EDGE)
            before = np.full(time.size, 0.2 * final)
        else:
            supply = np.full(time.size, SUPPLY)
            enable = SUPPLY - ramp(time, 2e-6, EDGE, SUPPLY) + ramp(time, 8e-6, EDGE, SUPPLY)
            ready = 8e-6 + 0.98 * EDGE
            before = np.where(time < 2e-6, final, 1e-9)
        vectors[f"idd{number}"] = np.where(time >= ready + profile["settle"], final, before)
        vectors[f"vdd{number}"] = supply
        vectors[f"en{number}"] = enable

        # Drains of both sides against the mirror ratio times the replica
        for stage, ratio in post.MIRROR_RATIO.items():
            log.append(f"replica{stage}_{number} = {profile['replica'][stage]}")
            for side, error in zip("pn", profile["errors"][stage]):
                vectors[f"id{stage}{side}_{number}"] = np.full(time.size, ratio * profile["replica"][stage] * (1 + error / 100))
    log += [f"margin_{device} = {volts}" for device, volts in margins]
    write_columns(path / "startup.txt", "time", time, vectors)
    (path / "run.log").write_text("\n".join(log) + "\n")


def rotated(items, shift):
    return items[shift:] + items[:shift]


@pytest.mark.parametrize("shift", [0, 1, 2])
def test_startup_takes_every_worst_in_three_orders(tmp_path, capsys, shift):
    profiles = rotated(PROFILES, shift)
    startup_record(tmp_path, profiles, margins=rotated(MARGINS, shift))
    post.startup(tmp_path)
    output = capsys.readouterr().out
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    print(f"order {shift}:", found)

    # Check each sequence's own figures
    for number, profile in enumerate(profiles, start=1):
        assert found[f"settle{number}_us"] == pytest.approx(profile["settle"] * 1e6, abs=0.005)
        assert found[f"idd{number}_ma"] == pytest.approx(profile["final"] * 1e3, rel=1e-5)

    # Check the worst of the sequences and of the sides
    assert found["settle_us"] == pytest.approx(3.0, abs=0.005)
    assert found["idd_ma"] == pytest.approx(7.0, rel=1e-5)
    assert found["power_mw"] == pytest.approx(8.0 * 1.8, rel=1e-5)
    assert found["op_mismatch_pct"] == pytest.approx(0.8 / 7.2 * 100, rel=1e-5)
    assert found["idd_off_ma"] == pytest.approx(1e-6, rel=1e-5)
    assert found["stage1_id_error_pct"] == pytest.approx(6.0, rel=1e-5)
    assert found["stage2_id_error_pct"] == pytest.approx(7.0, rel=1e-5)
    assert found["stage1_id_ma"] == pytest.approx(post.MIRROR_RATIO[1] * 0.095 * 0.94, rel=1e-5)
    assert found["stage2_id_ma"] == pytest.approx(post.MIRROR_RATIO[2] * 0.24, rel=1e-5)
    assert found["headroom_mv"] == pytest.approx(80.0, rel=1e-5)
    assert "least headroom: xm21\n" in output


def test_settle_time_does_not_follow_the_supply_ramp(tmp_path, capsys):
    found = {}
    for tramp in (10e-6, 20e-6):
        folder = tmp_path / f"ramp_{tramp * 1e6:.0f}us"
        folder.mkdir()
        startup_record(folder, PROFILES, tramp=tramp)
        post.startup(folder)
        found[tramp] = figures(capsys)
        print(f"ramp of {tramp * 1e6:.0f} us:", found[tramp]["ready1_us"], found[tramp]["settle1_us"])
    assert found[10e-6]["ready1_us"] == pytest.approx(9.8, abs=0.005)
    assert found[20e-6]["ready1_us"] == pytest.approx(19.6, abs=0.005)
    assert found[10e-6]["settle1_us"] == pytest.approx(1.0, abs=0.005)
    assert found[20e-6]["settle1_us"] == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("enable_at, ready", [(3e-6, 3.00196), (0.5e-6, 0.98)])
def test_startup_waits_for_the_later_of_supply_and_enable(tmp_path, capsys, enable_at, ready):
    startup_record(tmp_path, PROFILES, enable_at=enable_at)
    post.startup(tmp_path)
    found = figures(capsys)
    print(f"enable at {enable_at * 1e6} us:", found["ready2_us"], found["settle2_us"])
    assert found["ready2_us"] == pytest.approx(ready, abs=1e-4)
    assert found["settle2_us"] == pytest.approx(0.5, abs=0.005)


def test_time_weighted_mean_of_uneven_steps():
    # A thousand points at 0 over the first microsecond, two at 1 over the second
    time = np.concatenate([np.linspace(0, 1e-6, 1000), [1e-6 + 1e-12, 2e-6]])
    values = np.concatenate([np.zeros(1000), [1.0, 1.0]])
    assert post._mean(time, values, 0, 2e-6) == pytest.approx(0.5, abs=1e-5)


def test_startup_without_the_operating_point_fails(tmp_path):
    startup_record(tmp_path, PROFILES)
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(ValueError, match="no idd_op_ma line"):
        post.startup(tmp_path)


def test_startup_without_headroom_fails(tmp_path):
    startup_record(tmp_path, PROFILES, margins=[])
    with pytest.raises(ValueError, match="no margin_"):
        post.startup(tmp_path)


@pytest.mark.parametrize("device, volts, message", [
    ("xm21", "0.o8", "margin_xm21 is not a number"),
    ("xm21", "nan", "margin_xm21 is not a number"),
    ("xm21", "", "unparsed margin line"),
])
def test_startup_with_a_garbled_margin_fails(tmp_path, device, volts, message):
    startup_record(tmp_path, PROFILES, margins=[("xm11", 0.12), (device, volts)])
    with pytest.raises(ValueError, match=message):
        post.startup(tmp_path)


def test_startup_without_a_supply_record_fails(tmp_path):
    startup_record(tmp_path, PROFILES)
    vectors = measure.read_wrdata(tmp_path / "startup.txt")
    del vectors["vdd2"]
    write_columns(tmp_path / "startup.txt", "time", vectors.pop("time"), vectors)
    with pytest.raises(ValueError, match="no vector vdd2"):
        post.startup(tmp_path)


def test_startup_still_moving_at_the_end_fails(tmp_path):
    profiles = [dict(profile) for profile in PROFILES]
    profiles[1]["settle"] = 21.5e-6
    startup_record(tmp_path, profiles)
    with pytest.raises(ValueError, match="outside its settling band"):
        post.startup(tmp_path)


def test_command_line_needs_a_known_bench():
    assert post.main(["post", "nobench"]) == 2


# Start-up overshoot after the enable edge

ENABLE_EDGE = 3.002e-6


def pulse(time, final, peak, start, stop):
    # Rest at zero until the enable, then at final, with a flat top of peak times final from start to stop
    times = [0, 3.0e-6, 3.05e-6, start - 2e-9, start, stop, stop + 2e-9, time[-1]]
    values = [0, 0, final, final, peak * final, peak * final, final, final]
    return np.interp(time, times, values)


def overshoot_record(path, drains, idd_peak=26.7e-3, early_spike=40e-3):
    # Give sequence 2 a supply spike during its vdd ramp, a supply peak after its enable, and the given drain overshoots
    startup_record(path, PROFILES)
    vectors = measure.read_wrdata(path / "startup.txt")
    time = vectors.pop("time").real
    vectors = {name: values.real for name, values in vectors.items()}
    final = vectors["idd2"][-1]
    vectors["idd2"] = np.interp(time, [0, 0.4e-6, 0.5e-6, 0.6e-6, 3.1e-6, 3.2e-6, 3.3e-6, time[-1]],
                                [0, 0, early_spike, 0.2 * final, 0.2 * final, idd_peak, final, final])
    for name, (peak, start, stop) in drains.items():
        vectors[name] = pulse(time, vectors[name][-1], peak, start, stop)
    write_columns(path / "startup.txt", "time", time, vectors)


STAGE1_WIDE = (3.3, 3.1e-6, 3.4e-6)
STAGE1_LONG = (2.0, 3.1e-6, 3.6e-6)
STAGE2_LOW = (1.4, 3.1e-6, 3.5e-6)
STAGE2_SHORT = (1.8, 3.2e-6, 3.25e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_startup_overshoot_takes_each_worst_side_in_either_order(tmp_path, capsys, swap):
    first, second = ("id1p_2", "id1n_2") if not swap else ("id1n_2", "id1p_2")
    third, fourth = ("id2p_2", "id2n_2") if not swap else ("id2n_2", "id2p_2")
    overshoot_record(tmp_path, {first: STAGE1_WIDE, second: STAGE1_LONG, third: STAGE2_LOW, fourth: STAGE2_SHORT})
    post.startup(tmp_path)
    found = figures(capsys)
    print(f"swapped {swap}:", {name: value for name, value in found.items() if "peak" in name or "overshoot" in name})

    # Check the supply peak after the enable, not the larger spike of the vdd ramp
    assert found["idd_peak_ma"] == pytest.approx(26.7, rel=1e-4)

    # Check the larger peak and the longer overshoot of each stage, taken side by side
    assert found["stage1_peak_ratio"] == pytest.approx(3.3, rel=1e-4)
    assert found["stage1_overshoot_us"] == pytest.approx(0.5, abs=0.005)
    assert found["stage2_peak_ratio"] == pytest.approx(1.8, rel=1e-4)
    assert found["stage2_overshoot_us"] == pytest.approx(0.05, abs=0.005)


def test_startup_overshoot_is_timed_from_its_own_edges(tmp_path, capsys):
    overshoot_record(tmp_path, {name: (3.0, 3.4e-6, 3.7e-6) for name in ("id1p_2", "id1n_2")})
    post.startup(tmp_path)
    found = figures(capsys)
    print("overshoot from 3.4 to 3.7 us:", found["stage1_peak_ratio"], found["stage1_overshoot_us"])
    assert found["stage1_peak_ratio"] == pytest.approx(3.0, rel=1e-4)
    assert found["stage1_overshoot_us"] == pytest.approx(0.3, abs=0.005)
    assert found["stage2_peak_ratio"] == pytest.approx(1.0, rel=1e-4)
    assert found["stage2_overshoot_us"] == 0


def test_overshoot_of_a_known_flat_top_counts_its_edges(tmp_path):
    time = np.arange(0, 25e-6, 2e-9)
    enable = ramp(time, 3e-6, EDGE, SUPPLY)
    assert post._rising_edge(time, enable) == pytest.approx(ENABLE_EDGE, abs=1e-12)
    values = pulse(time, 2e-3, 3.3, 3.1e-6, 3.4e-6)
    ratio, duration = post._overshoot(time, values, ENABLE_EDGE, "id1p_2")

    # Add the parts of the 2 ns edges above 1.5 times the final value
    edges = 2e-9 * (1 - 0.5 / 2.3) + 2e-9 * 1.8 / 2.3
    assert ratio == pytest.approx(3.3, rel=1e-6)
    assert duration == pytest.approx(0.3e-6 + edges, abs=1e-12)


@pytest.mark.parametrize("name, change, message", [
    ("id1n_2", "delete", "no vector id1n_2"),
    ("en2", "delete", "no vector en2"),
    ("id2p_2", "nan", "id2p_2 holds a value that is not finite"),
    ("idd2", "nan", "idd2 holds a value that is not finite"),
    ("id1p_2", "zero", "id1p_2 ends at 0, not above zero"),
])
def test_startup_overshoot_with_a_missing_or_garbled_record_fails(tmp_path, name, change, message):
    overshoot_record(tmp_path, {"id1p_2": STAGE1_WIDE, "id1n_2": STAGE1_WIDE})
    vectors = measure.read_wrdata(tmp_path / "startup.txt")
    time = vectors.pop("time").real
    vectors = {key: values.real for key, values in vectors.items()}
    if change == "delete":
        del vectors[name]
    elif change == "nan":
        vectors[name][np.searchsorted(time, 3.2e-6)] = np.nan
    else:
        vectors[name] = np.zeros(time.size)
    write_columns(tmp_path / "startup.txt", "time", time, vectors)
    with pytest.raises(ValueError, match=message):
        post.startup(tmp_path)


def test_startup_overshoot_with_a_bad_token_fails(tmp_path):
    overshoot_record(tmp_path, {"id1p_2": STAGE1_WIDE})
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    lines[1600] = lines[1600].replace("e-0", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 1601"):
        post.startup(tmp_path)


# Mode change with a tone in

def modechange_record(path, delay, rising=True, currents=(8e-3, 8.3e-3), toggles=1):
    # A tone that drops 20 dB (or rises 20 dB) a set delay after lg rises (or falls)
    time = np.arange(0, 1.3e-6, 40e-12)
    edge = 0.1e-6
    mode = np.where(time >= edge, 1.8, 0.0)
    if toggles == 2:
        mode = np.where(time >= 0.6e-6, 0.0, mode)
    if not rising:
        mode = 1.8 - mode
    late = time >= edge + delay
    amplitude = np.where(late == rising, 0.01, 0.1)
    current = np.where(time < edge, currents[0], currents[1])
    output = amplitude * np.sin(2 * np.pi * 2.45e9 * time + 0.3)
    source = 0.01 * np.sin(2 * np.pi * 2.45e9 * time)
    write_columns(path / "modechange.txt", "time", time, {"vout": output, "vsource": source, "idd": current, "mode": mode})


@pytest.mark.parametrize("delay, rising", [(200e-9, True), (50e-9, False)])
def test_mode_change_reads_its_edge(tmp_path, capsys, delay, rising):
    modechange_record(tmp_path, delay, rising)
    post.modechange(tmp_path)
    found = figures(capsys)
    print("mode change:", found)

    # Settling is read in windows of ten periods, 4.08 ns
    name = "rise" if rising else "fall"
    assert found[f"{name}_settle_ns"] == pytest.approx(delay * 1e9, abs=4.2)
    assert found["settle_ns"] == pytest.approx(delay * 1e9, abs=4.2)
    assert found["idd_step_ma"] == pytest.approx(0.3, abs=1e-6)
    assert found["step_db"] == pytest.approx(20.0, abs=0.01)


def test_mode_change_with_two_edges_fails(tmp_path):
    modechange_record(tmp_path, 100e-9, toggles=2)
    with pytest.raises(ValueError, match="cross once"):
        post.modechange(tmp_path)


def test_missing_mode_change_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.modechange(tmp_path)
