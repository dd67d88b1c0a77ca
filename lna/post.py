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
UPPER_DECADE = (1e9, 10e9)
SETTLE_BAND = 0.05
READY_LEVEL = 0.98
FINAL_WINDOW = 1e-6
MIRROR_RATIO = {1: 8, 2: 6}
OVERSHOOT_SEQUENCE = 2
OVERSHOOT_LEVEL = 1.5
MODE_PERIODS = 10
MODE_FINAL = (0.9e-6, 1.15e-6)
MODE_BEFORE = (-0.08e-6, -0.01e-6)
MODE_BAND_DB = 0.5


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def db(values):
    return 20 * np.log10(np.abs(values))


def in_band(frequency, values, worst):
    return measure.band_worst(frequency, values, *BAND, worst)


# S-parameters of the whole LNA

def _differential(path):
    network = measure.network_from_wrdata(path, PORT_Z0)
    sdd, _ = measure.mixed_mode(network, POSITIVE, NEGATIVE)
    return network.f, sdd


def sparam(folder):
    frequency, sdd = _differential(folder / "sparam.txt")
    emit("s21_low_db", in_band(frequency, db(sdd[:, 1, 0]), "min"))
    emit("s21_high_db", in_band(frequency, db(sdd[:, 1, 0]), "max"))
    emit("s11_db", in_band(frequency, db(sdd[:, 0, 0]), "max"))
    emit("s12_db", in_band(frequency, db(sdd[:, 0, 1]), "max"))
    emit("s22_db", in_band(frequency, db(sdd[:, 1, 1]), "max"))

    # Low-gain mode, and its step from the high-gain S21 at each frequency
    low_frequency, low = _differential(folder / "sparam_lg.txt")
    if not np.array_equal(frequency, low_frequency):
        raise ValueError(f"{folder}: the two modes have different frequencies")
    step = db(sdd[:, 1, 0]) - db(low[:, 1, 0])
    emit("lg_s21_low_db", in_band(frequency, db(low[:, 1, 0]), "min"))
    emit("lg_s21_high_db", in_band(frequency, db(low[:, 1, 0]), "max"))
    emit("lg_step_low_db", in_band(frequency, step, "min"))
    emit("lg_step_high_db", in_band(frequency, step, "max"))
    emit("lg_s11_db", in_band(frequency, db(low[:, 0, 0]), "max"))
    emit("lg_s12_db", in_band(frequency, db(low[:, 0, 1]), "max"))
    emit("lg_s22_db", in_band(frequency, db(low[:, 1, 1]), "max"))


# Stage two-ports from the probed terminations

def _mode(vectors, name, mode):
    positive, negative = vectors[name + "p"], vectors[name + "n"]
    if name.startswith("v"):
        return positive - negative if mode == "d" else (positive + negative) / 2
    return (positive - negative) / 2 if mode == "d" else positive + negative


def stage_networks(folder, mode, prefix=""):
    """The frequencies, and for each stage its Z with the impedances of its source and load neighbours."""
    forward = measure.read_wrdata(folder / f"probed_{prefix}{mode}_in.txt")
    reverse = measure.read_wrdata(folder / f"probed_{prefix}{mode}_out.txt")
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
    for prefix in ("", "lg_"):
        frequency, networks = stage_networks(folder, "d", prefix)
        for number, (impedance, source, load) in enumerate(networks, start=1):
            s = _power_waves(impedance, source, load)
            emit(f"{prefix}stage{number}_gain_db", in_band(frequency, db(s[:, 1, 0]), "min"))
            emit(f"{prefix}stage{number}_s12_db", in_band(frequency, db(s[:, 0, 1]), "max"))
            emit(f"{prefix}stage{number}_z12_z21_db", in_band(frequency, db(impedance[:, 0, 1] / impedance[:, 1, 0]), "max"))


# Stability from 0.1 to 10 GHz

def _lowest(name, frequency, values):
    """Emit the least value, the frequency where it occurs, and the least value from 1 to 10 GHz."""
    values = np.asarray(values, dtype=float)
    if values.shape != frequency.shape or not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: non-finite or misshaped values over frequency")
    index = int(np.argmin(values))
    emit(name, values[index])
    emit(name + "_ghz", frequency[index] / 1e9)
    emit(name + "_1g", measure.band_worst(frequency, values, *UPPER_DECADE, "min"))


def stability(folder):
    # The whole LNA in each mode
    for prefix, record in (("", "stability.txt"), ("lg_", "stability_lg.txt")):
        network = measure.network_from_wrdata(folder / record, PORT_Z0)
        sdd, scc = measure.mixed_mode(network, POSITIVE, NEGATIVE)
        _lowest(prefix + "k_min", network.f, measure.rollett_k(sdd))
        _lowest(prefix + "mu_min", network.f, measure.mu_min(sdd))
        _lowest(prefix + "cm_k_min", network.f, measure.rollett_k(scc))
        _lowest(prefix + "cm_mu_min", network.f, measure.mu_min(scc))

    # Take each stage between the mode's reference impedances, the lower of both stages at each frequency
    for mode, prefix in (("d", "stage_"), ("c", "stage_cm_")):
        reference = 100.0 if mode == "d" else 25.0
        frequency, networks = stage_networks(folder, mode)
        k, mu = np.inf, np.inf
        for impedance, _, _ in networks:
            s = measure.power_wave_s(impedance, [reference, reference])
            k = np.minimum(k, measure.rollett_k(s))
            mu = np.minimum(mu, measure.mu_min(s))
        _lowest(prefix + "k_min", frequency, k)
        _lowest(prefix + "mu_min", frequency, mu)


# Noise figure from .noise

def noise(folder):
    for name, record in (("nf_db", "noise.txt"), ("lg_nf_db", "noise_lg.txt")):
        vectors = measure.read_wrdata(folder / record)
        frequency = vectors["frequency"].real
        density = np.abs(vectors["inoise_spectrum"]) ** 2
        figure = measure.nf_db(density, 100.0, includes_source=True)
        emit(name, in_band(frequency, np.atleast_1d(figure), "max"))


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


def _intermodulation(folder, name, first, second, start):
    """Available input power per tone, the gain and the output power of the larger third-order product, in dBm and dB."""
    time, vectors = _window(folder, name, start)
    lower, upper = 2 * first - second, 2 * second - first
    output = _amplitudes(time, vectors["vout"], [first, second, lower, upper])
    source = _amplitudes(time, vectors["vsource"], [first, second])
    available_dbm = float(np.mean(10 * np.log10(np.abs(source) ** 2 / (8 * 100.0) / 1e-3)))
    output_dbm = 10 * np.log10(np.abs(output) ** 2 / (2 * 200.0) / 1e-3)
    fundamental = float(np.mean(output_dbm[:2]))
    return available_dbm, fundamental - available_dbm, float(np.max(output_dbm[2:]))


def twotone(folder, first=2.44e9, second=2.46e9, start=10e-9):
    intercepts = {}
    for prefix, mode in (("", "high"), ("lg_", "lg")):
        drive, gain, product = _intermodulation(folder, f"twotone_{mode}.txt", first, second, start)
        lower_drive, _, lower_product = _intermodulation(folder, f"twotone_{mode}_low.txt", first, second, start)
        if drive - lower_drive < 1:
            raise ValueError(f"{folder}: the {mode} records are not at two drives")
        intercepts[mode] = drive + (drive + gain - product) / 2
        emit(prefix + "pin_dbm", drive)
        emit(prefix + "gain_db", gain)
        emit(prefix + "im3_dbc", product - drive - gain)
        emit(prefix + "iip3_dbm", intercepts[mode])
        emit(prefix + "im3_slope", (product - lower_product) / (drive - lower_drive))
    emit("lg_iip3_rise_db", intercepts["lg"] - intercepts["high"])


# Mode change with a tone in

def _envelope(time, values, frequency, periods=MODE_PERIODS):
    """Amplitude of one tone in consecutive windows of whole periods: each window's end time and amplitude."""
    span = periods / frequency
    count = int((time[-1] - time[0]) // span)
    ends, amplitudes = [], []
    for index in range(count):
        start = time[0] + index * span
        keep = (time >= start) & (time < start + span)
        if keep.sum() < 4 * periods:
            raise ValueError(f"fewer than {4 * periods} points in the window at {start:g} s")
        ends.append(start + span)
        amplitudes.append(abs(_amplitudes(time[keep], values[keep], [frequency])[0]))
    return np.array(ends), np.array(amplitudes)


def _toggle(time, mode):
    """The mode pin's one crossing of half its swing: its time, and whether it rises."""
    level = 0.5 * (mode.max() + mode.min())
    high = mode > level
    crossings = np.nonzero(high[:-1] != high[1:])[0]
    if crossings.size != 1 or mode.max() - mode.min() < 1.0:
        raise ValueError("the mode pin must cross once by at least 1 V")
    return float(time[crossings[0] + 1]), bool(high[crossings[0] + 1])


def modechange(folder, frequency=2.45e9):
    """One edge of lg in each run: lg_first = 0 gives the rising edge, lg_first = 1 the falling one."""
    vectors = measure.read_wrdata(folder / "modechange.txt")
    time = vectors["time"].real
    edge, rises = _toggle(time, vectors["mode"].real)
    name = "rise" if rises else "fall"
    ends, amplitudes = _envelope(time, vectors["vout"].real, frequency)
    current = vectors["idd"].real
    if edge + MODE_FINAL[1] > time[-1] or edge + MODE_BEFORE[0] < time[0]:
        raise ValueError(f"the record leaves no final window after the {name} of the mode pin")

    # Final amplitude, and the last window outside its band after the edge
    final = float(np.mean(amplitudes[(ends > edge + MODE_FINAL[0]) & (ends <= edge + MODE_FINAL[1])]))
    deviation = np.abs(db(amplitudes / final))
    outside = np.nonzero((ends > edge) & (ends <= edge + MODE_FINAL[1]) & (deviation > MODE_BAND_DB))[0]
    settle = float(ends[outside[-1]] - edge) if outside.size else 0.0
    emit(f"{name}_settle_ns", settle * 1e9)
    emit("settle_ns", settle * 1e9)

    # Supply current before the edge against its final value
    before = _mean(time, current, edge + MODE_BEFORE[0], edge + MODE_BEFORE[1])
    after = _mean(time, current, edge + MODE_FINAL[0], edge + MODE_FINAL[1])
    emit("idd_step_ma", abs(after - before) * 1e3)

    # The step in gain, the high-gain amplitude over the low-gain one, the first from the windows before the edge
    previous = float(np.mean(amplitudes[(ends > edge + MODE_BEFORE[0]) & (ends <= edge + MODE_BEFORE[1])]))
    emit("step_db", float(db(final / previous)) * (-1 if rises else 1))


# Mismatch at 2.45 GHz

def mismatch(folder):
    for prefix, record in (("", "mismatch.txt"), ("lg_", "mismatch_lg.txt")):
        vectors = measure.read_wrdata(folder / record)
        gain, phase = measure.imbalance(vectors["voutp"][0], vectors["voutn"][0])
        emit(prefix + "gain_imbalance_db", gain)
        emit(prefix + "phase_imbalance_deg", phase)


# Start-up sequences

def _vector(vectors, name, path):
    if name not in vectors:
        raise ValueError(f"{path}: no vector {name}")
    return vectors[name].real


def _mean(time, values, start, stop):
    """Time-weighted mean over start <= time <= stop, since the solver's steps are uneven."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))


def _ready(time, values, name):
    """The time after which the values stay at or above 98 % of their final value."""
    final = float(values[-1])
    if not final > 0:
        raise ValueError(f"{name} ends at {final:g}, not above zero")
    level = READY_LEVEL * final
    below = np.nonzero(values < level)[0]
    if not below.size:
        return float(time[0])

    # Interpolate the last upward crossing
    index = below[-1]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def _settle(time, current, ready):
    """Final current over the last microsecond, and the time from ready until it stays within 5 % of it."""
    final = _mean(time, current, time[-1] - FINAL_WINDOW, time[-1])
    outside = np.nonzero(np.abs(current - final) > SETTLE_BAND * abs(final))[0]
    if outside.size and outside[-1] + 1 >= time.size:
        raise ValueError("the current is outside its settling band at the end of the record")
    last = float(time[outside[-1] + 1]) if outside.size else float(time[0])
    return final, max(0.0, last - ready)


def _rising_edge(time, values):
    level = values[-1] / 2
    above = values >= level
    edges = np.nonzero(above[1:] & ~above[:-1])[0]
    if not edges.size:
        raise ValueError("the enable never rises")
    return float(time[edges[-1] + 1])


def _disabled_current(time, current, enable):
    """Mean supply current over the last microsecond before the enable rises again."""
    rise = _rising_edge(time, enable)
    window = (time >= rise - 1e-6) & (time < rise - 0.1e-6)
    if not window.any() or enable[window].max() > 0.1 * enable[-1]:
        raise ValueError("no disabled window before the last enable edge")
    return _mean(time, current, rise - 1e-6, rise - 0.1e-6)


def _crossing(time, values, index, level):
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def _overshoot(time, values, start, name):
    """Peak after start over the final value, and the time from the first rise above 1.5 times the final
    value to the last fall below it."""
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    final = _mean(time, values, time[-1] - FINAL_WINDOW, time[-1])
    if not final > 0:
        raise ValueError(f"{name} ends at {final:g}, not above zero")
    after = time >= start
    if after.sum() < 2:
        raise ValueError(f"{name}: fewer than two points after {start:g} s")
    time, values = time[after], values[after]
    ratio = float(values.max() / final)

    # Time the overshoot from its first upward crossing to its last downward one
    level = OVERSHOOT_LEVEL * final
    above = np.nonzero(values > level)[0]
    if not above.size:
        return ratio, 0.0
    if above[-1] + 1 >= time.size:
        raise ValueError(f"{name} is still above {OVERSHOOT_LEVEL:g} times its final value at the end of the record")
    rise = _crossing(time, values, above[0] - 1, level) if above[0] > 0 else float(time[0])
    fall = _crossing(time, values, above[-1], level)
    return ratio, fall - rise


def _log(folder):
    path = folder / "run.log"
    if not path.exists():
        raise FileNotFoundError(f"{path}: not found")
    return path, path.read_text(errors="replace")


def _number(word, path, name):
    if not measure.NUMBER.fullmatch(word) or not np.isfinite(float(word)):
        raise ValueError(f"{path}: {name} is not a number: {word!r}")
    return float(word)


def _printed(folder, name):
    """The last value that the deck printed under this name in run.log."""
    path, text = _log(folder)
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"{path}: no {name} line")
    return _number(found[-1], path, name)


def _margins(folder):
    """Vds - Vdsat of each bias device that must be saturated, as printed by the deck (last value of each)."""
    path, text = _log(folder)
    margins = {}
    for line in text.splitlines():
        if not line.startswith("margin_"):
            continue
        match = re.fullmatch(r"margin_(\S+?)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}: unparsed margin line: {line!r}")
        margins[match.group(1)] = _number(match.group(2), path, "margin_" + match.group(1))
    if not margins:
        raise ValueError(f"{path}: no margin_* line, so the headroom of the bias devices can't be judged")
    return margins


def startup(folder, sequences=3):
    path = folder / "startup.txt"
    vectors = measure.read_wrdata(path)
    time = _vector(vectors, "time", path)
    supply = float(_vector(vectors, "vdd_final", path)[-1])
    operating = _printed(folder, "idd_op_ma")
    end = (time[-1] - FINAL_WINDOW, time[-1])

    # Time each sequence from the moment its supply pin and its enable are both at 98 %
    finals, times = [], []
    drains, errors = {1: [], 2: []}, {1: [], 2: []}
    for number in range(1, sequences + 1):
        ready = max(_ready(time, _vector(vectors, f"vdd{number}", path), f"vdd{number}"),
                    _ready(time, _vector(vectors, f"en{number}", path), f"en{number}"))
        final, settle = _settle(time, _vector(vectors, f"idd{number}", path), ready)
        finals.append(final)
        times.append(settle)
        emit(f"ready{number}_us", ready * 1e6)
        emit(f"settle{number}_us", settle * 1e6)
        emit(f"idd{number}_ma", final * 1e3)

        # Compare both sides of each stage with its replica
        for stage in (1, 2):
            design = MIRROR_RATIO[stage] * _printed(folder, f"replica{stage}_{number}")
            if not design > 0:
                raise ValueError(f"replica{stage}_{number} is {design:g}, not above zero")
            for side in "pn":
                drain = _mean(time, _vector(vectors, f"id{stage}{side}_{number}", path), *end)
                drains[stage].append(drain)
                errors[stage].append(abs(drain / design - 1) * 100)

    emit("settle_us", max(times) * 1e6)
    emit("idd_ma", min(finals) * 1e3)
    emit("power_mw", max(finals) * supply * 1e3)
    emit("idd_off_ma", _disabled_current(time, _vector(vectors, "idd3", path), _vector(vectors, "en3", path)) * 1e3)
    emit("op_mismatch_pct", max(abs(final * 1e3 - operating) / operating * 100 for final in finals))
    for stage in (1, 2):
        emit(f"stage{stage}_id_ma", min(drains[stage]) * 1e3)
        emit(f"stage{stage}_id_error_pct", max(errors[stage]))

    # Take the peak currents after sequence 2's enable edge
    number = OVERSHOOT_SEQUENCE
    edge = _rising_edge(time, _vector(vectors, f"en{number}", path))
    supply_current = _vector(vectors, f"idd{number}", path)
    if not np.all(np.isfinite(supply_current)):
        raise ValueError(f"idd{number} holds a value that is not finite")
    emit("idd_peak_ma", float(supply_current[time >= edge].max()) * 1e3)
    for stage in (1, 2):
        sides = [_overshoot(time, _vector(vectors, f"id{stage}{side}_{number}", path), edge, f"id{stage}{side}_{number}")
                 for side in "pn"]
        emit(f"stage{stage}_peak_ratio", max(ratio for ratio, _ in sides))
        emit(f"stage{stage}_overshoot_us", max(duration for _, duration in sides) * 1e6)

    # Report the least headroom and the device that has it
    margins = _margins(folder)
    device = min(margins, key=margins.get)
    emit("headroom_mv", margins[device] * 1e3)
    print(f"least headroom: {device}", flush=True)


BENCHES = {"sparam": sparam, "stages": stages, "stability": stability, "noise": noise, "tone": tone,
           "twotone": twotone, "mismatch": mismatch, "startup": startup, "modechange": modechange}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python -m lna.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    BENCHES[argv[1]](folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
