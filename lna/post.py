"""LNA bench figures."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

BAND = (2.4e9, 2.5e9)
PORT_Z0 = [50, 50, 100, 100]
POSITIVE, NEGATIVE = [0, 2], [1, 3]
SETTLE_BAND = 0.05
MIRROR_RATIO = {1: 16, 2: 8}


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def db(values):
    return 20 * np.log10(np.abs(values))


def in_band(frequency, values, worst):
    return measure.band_worst(frequency, values, *BAND, worst)


# S-parameters of the whole LNA

def sparam(folder):
    network = measure.network_from_wrdata(folder / "sparam.txt", PORT_Z0)
    sdd, _ = measure.mixed_mode(network, POSITIVE, NEGATIVE)
    frequency = network.f
    emit("s21_low_db", in_band(frequency, db(sdd[:, 1, 0]), "min"))
    emit("s21_high_db", in_band(frequency, db(sdd[:, 1, 0]), "max"))
    emit("s11_db", in_band(frequency, db(sdd[:, 0, 0]), "max"))
    emit("s12_db", in_band(frequency, db(sdd[:, 0, 1]), "max"))
    emit("s22_db", in_band(frequency, db(sdd[:, 1, 1]), "max"))


# Stage two-ports from the probed terminations

def _mode(vectors, name, mode):
    positive, negative = vectors[name + "p"], vectors[name + "n"]
    if name.startswith("v"):
        return positive - negative if mode == "d" else (positive + negative) / 2
    return (positive - negative) / 2 if mode == "d" else positive + negative


def stage_networks(folder, mode):
    """The frequencies, and for each stage its Z with the impedances of its source and load neighbours."""
    forward = measure.read_wrdata(folder / f"probed_{mode}_in.txt")
    reverse = measure.read_wrdata(folder / f"probed_{mode}_out.txt")
    frequency = forward["frequency"].real
    if not np.allclose(frequency, reverse["frequency"].real):
        raise ValueError(f"{folder}: the two excitations have different frequencies")
    ports = {}
    for label, vectors in (("a", forward), ("b", reverse)):
        ports[label] = {name: _mode(vectors, name, mode) for name in ("v1", "i1", "v2", "i2", "v3", "i3")}
    a, b = ports["a"], ports["b"]

    # Cut the chain at the LNA input, the stage-2 gate coil and the LNA output
    first = measure.z_from_two_excitations((a["v1"], a["v2"]), (a["i1"], -a["i2"]), (b["v1"], b["v2"]), (b["i1"], -b["i2"]))
    second = measure.z_from_two_excitations((a["v2"], a["v3"]), (a["i2"], -a["i3"]), (b["v2"], b["v3"]), (b["i2"], -b["i3"]))

    # Take each neighbour's impedance as seen from the stage
    source_first = -b["v1"] / b["i1"]
    load_first = a["v2"] / a["i2"]
    source_second = -b["v2"] / b["i2"]
    load_second = a["v3"] / a["i3"]
    return frequency, ((first, source_first, load_first), (second, source_second, load_second))


def _power_waves(impedance, source, load):
    return np.array([measure.power_wave_s(z, [zs, zl]) for z, zs, zl in zip(impedance, source, load)])


def stages(folder):
    frequency, networks = stage_networks(folder, "d")
    for number, (impedance, source, load) in enumerate(networks, start=1):
        s = _power_waves(impedance, source, load)
        emit(f"stage{number}_gain_db", in_band(frequency, db(s[:, 1, 0]), "min"))
        emit(f"stage{number}_s12_db", in_band(frequency, db(s[:, 0, 1]), "max"))
        emit(f"stage{number}_z12_z21_db", in_band(frequency, db(impedance[:, 0, 1] / impedance[:, 1, 0]), "max"))


# Stability from 0.1 to 10 GHz

def stability(folder):
    network = measure.network_from_wrdata(folder / "stability.txt", PORT_Z0)
    sdd, scc = measure.mixed_mode(network, POSITIVE, NEGATIVE)
    emit("k_min", float(np.min(measure.rollett_k(sdd))))
    emit("mu_min", float(np.min(measure.mu_min(sdd))))
    emit("cm_k_min", float(np.min(measure.rollett_k(scc))))
    emit("cm_mu_min", float(np.min(measure.mu_min(scc))))
    for mode, prefix in (("d", "stage_"), ("c", "stage_cm_")):
        reference = 100.0 if mode == "d" else 25.0
        _, networks = stage_networks(folder, mode)
        worst_k, worst_mu = np.inf, np.inf
        for impedance, _, _ in networks:
            s = measure.power_wave_s(impedance, [reference, reference])
            worst_k = min(worst_k, float(np.min(measure.rollett_k(s))))
            worst_mu = min(worst_mu, float(np.min(measure.mu_min(s))))
        emit(prefix + "k_min", worst_k)
        emit(prefix + "mu_min", worst_mu)


# Noise figure from .noise

def noise(folder):
    vectors = measure.read_wrdata(folder / "noise.txt")
    frequency = vectors["frequency"].real
    density = np.abs(vectors["inoise_spectrum"]) ** 2
    figure = measure.nf_db(density, 100.0, includes_source=True)
    emit("nf_db", in_band(frequency, np.atleast_1d(figure), "max"))


# Tones from transients

def _amplitudes(time, values, frequencies):
    """Complex amplitudes of the given tones by a least-squares fit over the whole record."""
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), values, rcond=None)
    return solution[1::2] - 1j * solution[2::2]


def _window(folder, name, start):
    vectors = measure.read_wrdata(folder / name)
    time = vectors["time"].real
    keep = time >= start
    if keep.sum() < 100:
        raise ValueError(f"{folder / name}: fewer than 100 points after {start:g} s")
    return time[keep], {key: value.real[keep] for key, value in vectors.items()}


def tone(folder, frequency=2.45e9, start=10e-9):
    time, vectors = _window(folder, "tone.txt", start)
    output = _amplitudes(time, vectors["vout"], [frequency])[0]
    source = _amplitudes(time, vectors["vsource"], [frequency])[0]
    emit("gain_db", measure.transducer_gain_db(output, 200.0, source, 100.0))


def twotone(folder, first=2.445e9, second=2.455e9, start=20e-9):
    time, vectors = _window(folder, "twotone.txt", start)
    lower, upper = 2 * first - second, 2 * second - first
    output = _amplitudes(time, vectors["vout"], [first, second, lower, upper])
    source = _amplitudes(time, vectors["vsource"], [first, second])
    available_dbm = 10 * np.log10(np.abs(source) ** 2 / (8 * 100.0) / 1e-3)
    output_dbm = 10 * np.log10(np.abs(output) ** 2 / (2 * 200.0) / 1e-3)
    fundamental = float(np.mean(output_dbm[:2]))
    intermodulation = float(np.max(output_dbm[2:]))
    emit("pin_dbm", float(np.mean(available_dbm)))
    emit("gain_db", fundamental - float(np.mean(available_dbm)))
    emit("im3_dbc", intermodulation - fundamental)
    emit("iip3_dbm", float(np.mean(available_dbm)) + (fundamental - intermodulation) / 2)


# Mismatch at 2.45 GHz

def mismatch(folder):
    vectors = measure.read_wrdata(folder / "mismatch.txt")
    gain, phase = measure.imbalance(vectors["voutp"][0], vectors["voutn"][0])
    emit("gain_imbalance_db", gain)
    emit("phase_imbalance_deg", phase)


# Start-up sequences

def _rising_edge(time, values):
    level = values[-1] / 2
    above = values >= level
    edges = np.nonzero(above[1:] & ~above[:-1])[0]
    if not edges.size:
        raise ValueError("the enable never rises")
    return float(time[edges[-1] + 1])


def _settle(time, current, enable_time):
    final = float(np.mean(current[time >= time[-1] - 1e-6]))
    outside = np.nonzero(np.abs(current - final) > SETTLE_BAND * abs(final))[0]
    last = float(time[outside[-1] + 1]) if outside.size and outside[-1] + 1 < time.size else float(time[0])
    return final, max(0.0, last - enable_time)


def _disabled_current(time, current, enable):
    """Mean supply current over the last microsecond before the enable rises again."""
    rise = _rising_edge(time, enable)
    window = (time >= rise - 1e-6) & (time < rise - 0.1e-6)
    if not window.any() or enable[window].max() > 0.1 * enable[-1]:
        raise ValueError("no disabled window before the last enable edge")
    return float(np.mean(current[window]))


def _printed(folder, name):
    """The last value that the deck printed under this name in run.log."""
    text = (folder / "run.log").read_text(errors="replace")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"{folder / 'run.log'}: no {name} line")
    return float(found[-1])


def startup(folder, sequences=3):
    vectors = measure.read_wrdata(folder / "startup.txt")
    time = vectors["time"].real
    supply = float(vectors["vdd_final"].real[-1])
    operating = _printed(folder, "idd_op_ma")
    finals, times, errors = [], [], {1: [], 2: []}
    drains = {1: [], 2: []}
    for number in range(1, sequences + 1):
        current = vectors[f"idd{number}"].real
        final, settle = _settle(time, current, _rising_edge(time, vectors[f"en{number}"].real))
        finals.append(final)
        times.append(settle)
        for stage in (1, 2):
            drain = float(vectors[f"id{stage}_{number}"].real[-1])
            design = MIRROR_RATIO[stage] * _printed(folder, f"replica{stage}_{number}")
            drains[stage].append(drain)
            errors[stage].append(abs(drain / design - 1) * 100)
        emit(f"settle{number}_us", settle * 1e6)
        emit(f"idd{number}_ma", final * 1e3)
    emit("settle_us", max(times) * 1e6)
    emit("idd_ma", min(finals) * 1e3)
    emit("power_mw", max(finals) * supply * 1e3)
    emit("idd_off_ma", _disabled_current(time, vectors["idd3"].real, vectors["en3"].real) * 1e3)
    emit("op_mismatch_pct", max(abs(final * 1e3 - operating) / operating * 100 for final in finals))
    for stage in (1, 2):
        emit(f"stage{stage}_id_ma", min(drains[stage]) * 1e3)
        emit(f"stage{stage}_id_error_pct", max(errors[stage]))


BENCHES = {"sparam": sparam, "stages": stages, "stability": stability, "noise": noise, "tone": tone,
           "twotone": twotone, "mismatch": mismatch, "startup": startup}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python -m lna.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    BENCHES[argv[1]](folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
