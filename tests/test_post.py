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


def twotone_record(path, first_im3, second_im3, amplitude=0.02):
    # Tones of the given amplitude and IM3 sidebands at set levels below them, after a linear gain of 1
    time = np.arange(0, 220e-9, 4e-12)
    first, second = 2.445e9, 2.455e9
    source = amplitude * (np.sin(2 * np.pi * first * time) + np.sin(2 * np.pi * second * time))
    output = source.copy()
    output += amplitude * 10 ** (first_im3 / 20) * np.sin(2 * np.pi * (2 * first - second) * time)
    output += amplitude * 10 ** (second_im3 / 20) * np.sin(2 * np.pi * (2 * second - first) * time)
    write_columns(path / "twotone.txt", "time", time, {"vout": output, "vsource": source})


@pytest.mark.parametrize("lower, upper", [(-40.0, -46.0), (-46.0, -40.0)])
def test_iip3_takes_the_larger_sideband_in_either_order(tmp_path, capsys, lower, upper):
    twotone_record(tmp_path, lower, upper)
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


def test_short_record_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    write_columns(tmp_path / "tone.txt", "time", time, {"vout": np.zeros(50), "vsource": np.zeros(50)})
    with pytest.raises(ValueError, match="fewer than 100 points"):
        post.tone(tmp_path)


# Noise figure

def test_noise_figure_of_a_noiseless_amplifier_is_zero(tmp_path, capsys):
    frequency = np.linspace(2.4e9, 2.5e9, 11)
    density = np.full(frequency.size, math.sqrt(4 * BOLTZMANN * 290 * 100))
    write_columns(tmp_path / "noise.txt", "frequency", frequency, {"inoise_spectrum": density})
    post.noise(tmp_path)
    assert figures(capsys)["nf_db"] == pytest.approx(0.0, abs=1e-6)


def test_noise_figure_takes_the_worst_point(tmp_path, capsys):
    frequency = np.linspace(2.4e9, 2.5e9, 3)
    density = np.sqrt(4 * BOLTZMANN * 290 * 100 * np.array([2.0, 4.0, 2.0]))
    write_columns(tmp_path / "noise.txt", "frequency", frequency, {"inoise_spectrum": density})
    post.noise(tmp_path)
    assert figures(capsys)["nf_db"] == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_missing_noise_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.noise(tmp_path)


# Stage two-ports from two excitations

def chain_record(path, first, second, source, load, frequency):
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
            # Split a differential pair into its two sides
            vectors[f"v{number + 1}p"], vectors[f"v{number + 1}n"] = voltage / 2, -voltage / 2
            vectors[f"i{number + 1}p"], vectors[f"i{number + 1}n"] = current, -current
        write_columns(path / f"probed_d_{side}.txt", "frequency", frequency, vectors)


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
    post.stages(tmp_path)
    found = figures(capsys)

    # Load of stage 1 is the input of stage 2 loaded by 200 ohm
    entry = second[0, 0, 0] - second[0, 0, 1] * second[0, 1, 0] / (second[0, 1, 1] + 200)
    expected = measure.power_wave_s(first[0], [100, entry])
    print("stage figures:", found)
    assert found["stage1_s12_db"] == pytest.approx(20 * math.log10(abs(expected[0, 1])), abs=1e-4)
    assert found["stage1_gain_db"] == pytest.approx(20 * math.log10(abs(expected[1, 0])), abs=1e-4)
    assert found["stage1_z12_z21_db"] == pytest.approx(20 * math.log10(abs(first[0, 0, 1] / first[0, 1, 0])), abs=1e-4)


# Start-up sequences

def startup_record(path, finals, settles, supply=1.8):
    # Each sequence: enable at 2 us, current steps to its final value at the enable plus its settle time
    time = np.arange(0, 25e-6, 2e-9)
    vectors = {"vdd_final": np.full(time.size, supply)}
    for number, (final, settle) in enumerate(zip(finals, settles), start=1):
        enable = np.where(time >= 2e-6, supply, 0.0)
        current = np.where(time >= 2e-6 + settle, final, 0.2 * final)
        if number == 3:
            # Sequence 3 is off from 5 to 8 us and enabled again at 8 us
            enable = np.where((time >= 5e-6) & (time < 8e-6), 0.0, supply)
            current = np.where((time >= 5e-6) & (time < 8e-6 + settle), 1e-9, final)
        vectors[f"idd{number}"] = current
        vectors[f"en{number}"] = enable
        vectors[f"id1_{number}"] = np.full(time.size, 1.6e-3)
        vectors[f"id2_{number}"] = np.full(time.size, 2.0e-3)
    write_columns(path / "startup.txt", "time", time, vectors)
    log = ["idd_op_ma = 8.0"] + [f"replica{stage}_{number} = {1e-4 if stage == 1 else 2.5e-4}" for stage in (1, 2) for number in (1, 2, 3)]
    (path / "run.log").write_text("\n".join(log) + "\n")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_startup_takes_the_worst_sequence_in_either_order(tmp_path, capsys, order):
    finals = [8.0e-3, 7.0e-3, 8.0e-3]
    settles = [1e-6, 3e-6, 0.5e-6]
    startup_record(tmp_path, [finals[index] for index in order], [settles[index] for index in order])
    post.startup(tmp_path)
    found = figures(capsys)
    print("start-up figures:", found)
    assert found["settle_us"] == pytest.approx(3.0, abs=0.01)
    assert found["idd_ma"] == pytest.approx(7.0, abs=1e-6)
    assert found["power_mw"] == pytest.approx(8.0 * 1.8, abs=1e-6)
    assert found["op_mismatch_pct"] == pytest.approx(12.5, abs=1e-6)
    assert found["idd_off_ma"] == pytest.approx(1e-6, rel=1e-3)
    assert found["stage1_id_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["stage2_id_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_startup_without_the_operating_point_fails(tmp_path):
    startup_record(tmp_path, [8e-3] * 3, [1e-6] * 3)
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(ValueError, match="no idd_op_ma line"):
        post.startup(tmp_path)


def test_command_line_needs_a_known_bench():
    assert post.main(["post", "nobench"]) == 2
