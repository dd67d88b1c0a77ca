"""LNA small-signal model: stages, windings, cascade, noise and distortion."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from . import measure, null, post

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.45e9
T0 = 290.0
PINS = ("in", "in1", "g1", "s1", "d1", "in2", "g2", "s2", "d2", "out")
STAGE_PINS = {1: ("g1", "s1", "d1"), 2: ("g2", "s2", "d2")}
WIRE = 30e-15
SOURCE_OHM = 50.0
LOAD_OHM = 100.0
LOAD_FARAD = 30e-15

# lna_coils.spice: Q of 10 at 2.45 GHz, series loss for a Q of 20, self-resonance at 15 GHz
COIL_OMEGA = 15.393804e9
COIL_Q = 10.0
SERIES_Q = 20.0
SELF_RESONANCE = 15e9

# Transistor sweep of n: nine points, the design in the middle
SWEEP_POINTS = 9
DESIGN_POINT = 4
STEP = {1: 1.0, 2: 0.5}
DECKS = ("model_blocks.sp", "model_lna.sp", "model_sweep.sp", "model_noise1.sp", "model_noise2.sp")

# Pins that the low-gain mode shunts, and how far it may move the rest
LOW_GAIN_PINS = ("in", "d1")
SHUNT_LEAST = 1e-3
SHUNT_SPREAD = 0.05
OPERATING_CHANGE = 1e-3


def emit(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    post.emit(name, value)


# Two-port algebra

def mason_u(z):
    """Mason's unilateral power gain U of a two-port from its Z matrix.

    S. J. Mason, "Power gain in feedback amplifiers", Section 3, in the Z form of M. S. Gupta,
    "Power gain in feedback amplifiers, a classic revisited", Section II.
    """
    z = np.asarray(z, dtype=complex)
    denominator = 4 * (z[0, 0].real * z[1, 1].real - z[0, 1].real * z[1, 0].real)
    return abs(z[1, 0] - z[0, 1]) ** 2 / denominator


def embed(z_device, z_windings):
    """Series sum of a common-source two-port and its gate and source windings.

    P. Sakian et al., "Analysis and Design of a 60 GHz Wideband Voltage-Voltage Transformer Feedback
    LNA", Section III: the source winding adds Ls + M to Z12 and Z21 and the gate winding Lg + M to Z11.
    z_windings is the windings' own Z matrix, gate winding first, currents into the dotted ends.
    """
    w = np.asarray(z_windings, dtype=complex)
    added = np.array([[w[0, 0] + w[0, 1] + w[1, 0] + w[1, 1], w[0, 1] + w[1, 1]],
                      [w[1, 0] + w[1, 1], w[1, 1]]])
    return np.asarray(z_device, dtype=complex) + added


def embed_pins(y_pins, z_windings):
    """The same series sum on the device's gate, source and drain to ground.

    The windings' Z matrix is added to the pins' Z matrix, the source pin is closed by its winding
    (zero volts across the loop), and the gate and drain remain as the two ports. It reduces to
    embed() when nothing ties the gate or the source to ground.
    """
    z = np.linalg.inv(np.asarray(y_pins, dtype=complex))
    w = np.asarray(z_windings, dtype=complex)
    total = z.copy()
    total[0, 0] += w[0, 0]
    total[0, 1] -= w[0, 1]
    total[1, 0] -= w[1, 0]
    total[1, 1] += w[1, 1]
    ports = [0, 2]
    return total[np.ix_(ports, ports)] - np.outer(total[ports, 1], total[1, ports]) / total[1, 1]


def null_turn_ratio(ratio_db, centre, step, points=801):
    """Turn ratio of the least |Y12/Y21| within four grid steps of centre, and that least value."""
    grid = np.linspace(centre - 4 * step, centre + 4 * step, points)
    values = np.array([ratio_db(ratio) for ratio in grid])
    if not np.all(np.isfinite(values)):
        raise ValueError("|Y12/Y21| is not finite over the turn ratios")
    return float(grid[np.argmin(values)]), float(np.min(values))


def common_source(y_pins):
    """Z of the device two-port with its source at ground (gate and drain ports)."""
    y = np.asarray(y_pins, dtype=complex)
    return np.linalg.inv(y[np.ix_([0, 2], [0, 2])])


def abcd_from_y(y):
    y = np.asarray(y, dtype=complex)
    determinant = y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0]
    return np.array([[-y[1, 1], -1], [-determinant, -y[0, 0]]]) / y[1, 0]


def abcd_from_z(z):
    z = np.asarray(z, dtype=complex)
    determinant = z[0, 0] * z[1, 1] - z[0, 1] * z[1, 0]
    return np.array([[z[0, 0], determinant], [1, z[1, 1]]]) / z[1, 0]


def shunt(admittance):
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


def series(impedance):
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def chain(*blocks):
    result = np.eye(2, dtype=complex)
    for block in blocks:
        result = result @ block
    return result


def transducer_s21(abcd, source, load):
    """S21 between real source and load references.

    D. A. Frickey, "Conversions between S, Z, Y, h, ABCD, and T parameters which are valid for
    complex source and load impedances", Table I.
    """
    (a, b), (c, d) = abcd
    return 2 * math.sqrt(source * load) / (a * load + b + c * source * load + d * source)


def output_impedance(abcd, source):
    (a, b), (c, d) = abcd
    return (d * source + b) / (c * source + a)


def input_impedance(abcd, load):
    (a, b), (c, d) = abcd
    return (a * load + b) / (c * load + d)


def available_gain(abcd, source):
    """Available power at the output over available power of a real source."""
    (a, _), (c, _) = abcd
    open_voltage = 1 / (a + c * source)
    return abs(open_voltage) ** 2 * source / output_impedance(abcd, source).real


# Cascades of noise and distortion

def friis(factors, gains):
    """Noise factor of a chain from each stage's factor and available gain.

    H. T. Friis, "Noise figures of radio receivers", equation for networks in cascade.
    """
    total, gain = 0.0, 1.0
    for index, (factor, stage_gain) in enumerate(zip(factors, gains)):
        total += factor if index == 0 else (factor - 1) / gain
        gain *= stage_gain
    return total


def cascade_iip3(intercepts, gains):
    """Input intercept of a chain from each stage's input intercept and available gain, in watts.

    B. Razavi, "RF Microelectronics", Section 2.2, cascaded nonlinear stages: the inverse
    intercepts add in power, each referred to the chain's input by the gain ahead of it.
    """
    inverse, gain = 0.0, 1.0
    for intercept, stage_gain in zip(intercepts, gains):
        inverse += gain / intercept
        gain *= stage_gain
    return 1 / inverse


def intermodulation(first, second, spacing, devices, drive, output):
    """Fundamental and third-order intermodulation (2 w1 - w2) at an output node, for two equal
    tones from a unit source, by the method of nonlinear currents.

    P. Wambacq, W. Sansen, "Distortion Analysis of Analog Integrated Circuits", the method of
    nonlinear currents: the second-order currents are solved at 2 w and at w1 - w2 and mix with
    the fundamental, and every third-order current is solved at w. first, second and spacing are
    nodal admittance matrices at w, 2 w and w1 - w2; devices lists (gate, source, drain, K).
    """
    voltages = np.linalg.solve(first, drive)
    harmonic = np.zeros(first.shape[0], dtype=complex)
    difference = np.zeros(first.shape[0], dtype=complex)
    controls = []
    for gate, source, drain, k in devices:
        g, d = voltages[gate] - voltages[source], voltages[drain] - voltages[source]
        controls.append((g, d))

        # Second-order currents from drain to source at 2 w1 and at w1 - w2
        current = 0.5 * (k[2, 0] * g * g + k[1, 1] * g * d + k[0, 2] * d * d)
        harmonic[drain] -= current
        harmonic[source] += current
        current = k[2, 0] * abs(g) ** 2 + 0.5 * k[1, 1] * (g * np.conj(d) + np.conj(g) * d) + k[0, 2] * abs(d) ** 2
        difference[drain] -= current
        difference[source] += current
    second_voltages = np.linalg.solve(second, harmonic)
    spacing_voltages = np.linalg.solve(spacing, difference)

    third = np.zeros(first.shape[0], dtype=complex)
    for (gate, source, drain, k), (g, d) in zip(devices, controls):
        g2, d2 = second_voltages[gate] - second_voltages[source], second_voltages[drain] - second_voltages[source]
        gs, ds = spacing_voltages[gate] - spacing_voltages[source], spacing_voltages[drain] - spacing_voltages[source]
        current = (0.75 * k[3, 0] * abs(g) ** 2 * g
                   + 0.25 * k[2, 1] * (g * g * np.conj(d) + 2 * abs(g) ** 2 * d)
                   + 0.25 * k[1, 2] * (2 * g * abs(d) ** 2 + np.conj(g) * d * d)
                   + 0.75 * k[0, 3] * abs(d) ** 2 * d
                   + k[2, 0] * g2 * np.conj(g) + 0.5 * k[1, 1] * (g2 * np.conj(d) + d2 * np.conj(g)) + k[0, 2] * d2 * np.conj(d)
                   + k[2, 0] * gs * g + 0.5 * k[1, 1] * (gs * d + ds * g) + k[0, 2] * ds * d)
        third[drain] -= current
        third[source] += current
    return voltages[output], np.linalg.solve(first, third)[output]


def coefficients(vgs, vds, current):
    """Taylor coefficients K[m, n] of the drain current in vgs^m vds^n about the middle of a DC grid.

    A fourth-order surface is fitted so that the third-order terms are not biased by the fourth;
    the terms up to the third order are returned.
    """
    vgs, vds, current = (np.asarray(values, dtype=float) for values in (vgs, vds, current))
    if not (vgs.shape == vds.shape == current.shape) or vgs.size < 25:
        raise ValueError("the DC transfer needs at least 25 points of vgs, vds and current")
    if not np.all(np.isfinite(vgs) & np.isfinite(vds) & np.isfinite(current)):
        raise ValueError("the DC transfer holds a value that is not finite")
    if np.unique(np.round(vgs, 6)).size < 5 or np.unique(np.round(vds, 6)).size < 5:
        raise ValueError("the DC transfer needs at least five values of both vgs and vds")
    middle = vgs.size // 2
    x, y = vgs - vgs[middle], vds - vds[middle]
    terms = [(m, n) for m in range(5) for n in range(5) if m + n <= 4]
    matrix = np.array([x**m * y**n for m, n in terms]).T
    fit, _, rank, _ = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(terms):
        raise ValueError("the DC transfer's grid cannot fix a fourth-order surface")
    return {term: float(value) for term, value in zip(terms, fit) if sum(term) <= 3}


# Windings of lna_coils.spice

def _coil_parallel_r(inductance, series_r, capacitance, reflected_r=0.0, reflected_x=0.0):
    """Parallel loss that brings a winding to Q = 10 at 2.45 GHz (coil_rp)."""
    x = COIL_OMEGA * inductance - reflected_x
    r = series_r + reflected_r
    magnitude = r**2 + x**2
    return 1 / ((x / magnitude - COIL_OMEGA * capacitance) / COIL_Q - r / magnitude)


def _damped_parallel_r(inductance, series_r, capacitance, parallel_r, mutual, other):
    """One damped step of the winding's parallel loss with the other winding's loop reflected in."""
    other_l, other_rs, other_cp, other_rp = other
    conductance = 1 / other_rp
    susceptance = COIL_OMEGA * other_cp
    loop_r = other_rs + conductance / (conductance**2 + susceptance**2)
    loop_x = COIL_OMEGA * other_l - susceptance / (conductance**2 + susceptance**2)
    scale = (COIL_OMEGA * mutual) ** 2 / (loop_r**2 + loop_x**2)
    solved = _coil_parallel_r(inductance, series_r, capacitance, scale * loop_r, scale * loop_x)
    return (parallel_r + solved) / 2


def _winding(inductance):
    series_r = COIL_OMEGA * inductance / SERIES_Q
    capacitance = 1 / ((2 * math.pi * SELF_RESONANCE) ** 2 * inductance)
    return series_r, capacitance


def tank_impedance(inductance, frequency):
    """A single winding of lna_coil."""
    omega = 2 * math.pi * frequency
    series_r, capacitance = _winding(inductance)
    parallel_r = _coil_parallel_r(inductance, series_r, capacitance)
    return 1 / (1 / (1j * omega * inductance + series_r) + 1 / parallel_r + 1j * omega * capacitance)


def transformer_impedance(gate, source, coupling, frequency, lossless=False):
    """Z matrix of the gate and source windings of lna_transformer, gate winding first."""
    omega = 2 * math.pi * frequency
    mutual = coupling * math.sqrt(gate * source)
    if lossless:
        return 1j * omega * np.array([[gate, mutual], [mutual, source]])
    gate_rs, gate_cp = _winding(gate)
    source_rs, source_cp = _winding(source)
    gate_rp = _coil_parallel_r(gate, gate_rs, gate_cp)
    source_rp = _coil_parallel_r(source, source_rs, source_cp)

    # Three damped steps, as the subcircuit takes them
    for _ in range(3):
        gate_rp, source_rp = (
            _damped_parallel_r(gate, gate_rs, gate_cp, gate_rp, mutual, (source, source_rs, source_cp, source_rp)),
            _damped_parallel_r(source, source_rs, source_cp, source_rp, mutual, (gate, gate_rs, gate_cp, gate_rp)))
    branches = np.array([[1j * omega * gate + gate_rs, 1j * omega * mutual],
                         [1j * omega * mutual, 1j * omega * source + source_rs]])
    admittance = np.linalg.inv(branches) + np.diag([1 / gate_rp + 1j * omega * gate_cp,
                                                    1 / source_rp + 1j * omega * source_cp])
    return np.linalg.inv(admittance)


def windings_for(ratio, loop, coupling):
    """Gate and source windings of turn ratio n with Lg + Ls + 2M held at loop."""
    source = loop / (ratio**2 + 1 + 2 * coupling * ratio)
    return ratio**2 * source, source


# Stage parameters

@dataclass(frozen=True)
class Device:
    """Small-signal parameters of one stage half at its gate, source and drain pins, SI units.

    Each branch is a conductance and a capacitance. gm and gmb carry the phase of the channel's
    charge as the transcapacitances cm and cmb. The drain-source branch holds gds and the
    drain-source MIM with the device's own Cds; the branches to ground hold the gate feed, the
    junctions and the wiring.
    """

    gm: float
    cm: float
    gmb: float
    cmb: float
    gds: float
    cds: float
    ggs: float
    cgs: float
    ggd: float
    cgd: float
    gate_g: float
    gate_c: float
    source_g: float
    source_c: float
    drain_g: float
    drain_c: float

    def pins(self, frequency):
        """Admittance matrix at gate, source and drain to ground (currents into the pins)."""
        omega = 2 * math.pi * frequency
        gs = self.ggs + 1j * omega * self.cgs
        gd = self.ggd + 1j * omega * self.cgd
        ds = self.gds + 1j * omega * self.cds
        g0 = self.gate_g + 1j * omega * self.gate_c
        s0 = self.source_g + 1j * omega * self.source_c
        d0 = self.drain_g + 1j * omega * self.drain_c
        gm = self.gm - 1j * omega * self.cm
        gmb = self.gmb - 1j * omega * self.cmb
        return np.array([[gs + gd + g0, -gs, -gd],
                          [-gs - gm, gs + ds + s0 + gm + gmb, -ds],
                          [-gd + gm, -ds - gm - gmb, gd + ds + d0]])


def fit_device(y_pins, frequency):
    """Device parameters from the pins' admittance matrix (gate, source, drain) at one frequency.

    Eight of the nine entries fix the branches and the transconductances; the ninth, Y(s, g), is
    left as the residual that measures how well a single device describes the stage.
    """
    y = np.asarray(y_pins, dtype=complex)
    omega = 2 * math.pi * frequency
    gs, gd, ds = -y[0, 1], -y[0, 2], -y[1, 2]
    gm = y[2, 0] - y[0, 2]
    gmb = -y[2, 1] + y[1, 2] - gm
    g0 = y[0, 0] - gs - gd
    d0 = y[2, 2] - gd - ds
    s0 = y[1, 1] - gs - ds - gm - gmb
    device = Device(gm=gm.real, cm=-gm.imag / omega, gmb=gmb.real, cmb=-gmb.imag / omega,
                    gds=ds.real, cds=ds.imag / omega, ggs=gs.real, cgs=gs.imag / omega,
                    ggd=gd.real, cgd=gd.imag / omega, gate_g=g0.real, gate_c=g0.imag / omega,
                    source_g=s0.real, source_c=s0.imag / omega, drain_g=d0.real, drain_c=d0.imag / omega)
    residual = abs(y[1, 0] - (-gs - gm)) / abs(gm)
    return device, residual


# Records of the block simulations

def read_ports(folder, record="ports", mode="d", pins=PINS):
    """Frequencies and the core's half-circuit admittance matrix over its RF pins, PINS order, in
    differential (d) or common (c) mode. Only the columns of the driven pins are read."""
    folder = Path(folder)
    frequency, matrix = None, None
    for column, pin in enumerate(pins):
        path = folder / f"{record}_{pin}.txt"
        vectors = measure.read_wrdata(path)
        if "frequency" not in vectors:
            raise ValueError(f"{path}: no frequency column")
        if frequency is None:
            frequency = vectors["frequency"].real
            matrix = np.zeros((frequency.size, len(PINS), len(pins)), dtype=complex)
        elif frequency.shape != vectors["frequency"].shape or not np.allclose(frequency, vectors["frequency"].real):
            raise ValueError(f"{path}: frequencies differ from {record}_{pins[0]}.txt")
        for row, other in enumerate(PINS):
            names = [f"i(vdrive_{other}{side})" for side in "pn"]
            for name in names:
                if name not in vectors:
                    raise ValueError(f"{path}: no vector {name}")
                if not np.all(np.isfinite(vectors[name])) or np.isrealobj(vectors[name]):
                    raise ValueError(f"{path}: {name} is not a finite complex vector")

            # The sources read the current leaving each pin. Per volt of drive the pair's difference
            # (differential) or sum (common mode) is the half circuit's admittance.
            sign = -1 if mode == "d" else 1
            matrix[:, row, column] = -(vectors[names[0]] + sign * vectors[names[1]])
    return frequency, matrix


def read_transfer(folder, stage):
    """Gate-source voltage, drain-source voltage and drain current of one stage half from its DC grid."""
    path = Path(folder) / f"transfer_{stage}.txt"
    vectors = measure.read_wrdata(path)
    for name in ("vgs", "vds", "id"):
        if name not in vectors:
            raise ValueError(f"{path}: no vector {name}")
    # The choke reads the current from the drain to the rail
    return vectors["vgs"].real, vectors["vds"].real, -vectors["id"].real


def read_operating(path):
    """Drain currents of both stage halves at the operating point."""
    vectors = measure.read_wrdata(path)
    currents = []
    for name in ("id1", "id2"):
        if name not in vectors or vectors[name].size != 1:
            raise ValueError(f"{path}: expected one value of {name}")
        currents.append(float(vectors[name][0].real))
    if not all(np.isfinite(currents)) or 0.0 in currents:
        raise ValueError(f"{path}: the drain currents are not finite and non-zero: {currents}")
    return np.array(currents)


def check_operating(folder):
    """Fail when lg moves a stage's operating point, since the low-gain mode keeps the DC transfer."""
    high = read_operating(Path(folder) / "operating.txt")
    low = read_operating(Path(folder) / "operating_lg.txt")
    change = np.abs(low / high - 1)
    if np.max(change) > OPERATING_CHANGE:
        raise ValueError(f"lg moves the stage currents by {100 * np.max(change):.3g} %, so the shunts carry DC")


def mode_shunts(high, low, pins=LOW_GAIN_PINS):
    """Shunt admittance of the low-gain mode at each of pins, over the records' frequencies.

    high is the core's matrix in the high-gain mode, low the columns of pins with lg high. The
    shunt is the change of the pin's own entry. The shunts sit behind the pins' lines, so the other
    entries of the column move too, by about 1 % of the shunt. A move beyond SHUNT_SPREAD means that
    the mode is more than a shunt at the pin, which the model cannot hold.
    """
    high, low = np.asarray(high, dtype=complex), np.asarray(low, dtype=complex)
    shunts = {}
    for column, pin in enumerate(pins):
        row = PINS.index(pin)
        change = low[:, :, column] - high[:, :, row]
        shunt = change[:, row]

        # A mode that does nothing still differs between the runs in the last digits
        if not np.all(np.isfinite(change)) or np.any(np.abs(shunt) < SHUNT_LEAST * np.abs(high[:, row, row])):
            raise ValueError(f"the low-gain mode leaves no shunt at {pin}")
        spread = np.max(np.abs(np.delete(change, row, axis=1)), axis=1) / np.abs(shunt)
        if np.max(spread) > SHUNT_SPREAD:
            raise ValueError(f"the low-gain mode moves the other entries of the {pin} column by "
                             f"{100 * np.max(spread):.3g} % of its shunt")
        shunts[pin] = shunt
    return shunts


def read_noise(path):
    """Input-referred noise density in V^2/Hz from a one-point .noise record."""
    vectors = measure.read_wrdata(path)
    if "inoise_spectrum" not in vectors or vectors["inoise_spectrum"].size != 1:
        raise ValueError(f"{path}: expected one inoise_spectrum value")
    return float(abs(vectors["inoise_spectrum"][0]) ** 2)


# The model

@dataclass
class Model:
    frequency: np.ndarray
    ports: np.ndarray
    windings: dict
    coupling: float
    devices: dict
    residuals: dict
    transfers: dict
    common: dict
    shunts: dict = field(default_factory=dict)

    @classmethod
    def from_records(cls, folder, text=None):
        folder = Path(folder)
        text = text if text is not None else (ROOT / "spice" / "lna.spice").read_text()
        windings, coupling = lna_windings(text)
        frequency, ports = read_ports(folder)
        index = design_index(frequency)
        devices, residuals, transfers = {}, {}, {}
        for stage in (1, 2):
            devices[stage], residuals[stage] = fit_device(stage_pins_measured(ports[index], stage), frequency[index])
            transfers[stage] = coefficients(*read_transfer(folder, stage))

        # Even-order products are common mode, so the stages there are fitted from the common-mode drive
        common = {}
        for record in ("harmonic", "spacing"):
            found, matrix = read_ports(folder, record, "c")
            if found.size != 1:
                raise ValueError(f"{folder}: {record} records must hold one frequency")
            stages = {stage: fit_device(stage_pins_measured(matrix[0], stage), found[0])[0] for stage in (1, 2)}
            common[record] = (float(found[0]), matrix[0], stages)
        return cls(frequency, ports, windings, coupling, devices, residuals, transfers, common)

    def low_gain(self, folder):
        """The same model with the low-gain mode's shunts at the input pins and the stage-1 drains.

        The shunts are the change of the core's own admittance at those pins between the modes, at
        the same corner. The stages keep their high-gain fit, because the shunts carry no DC, and a
        second fit would fold the stage-1 shunt into the device's drain branch rather than its load.
        """
        folder = Path(folder)
        check_operating(folder)
        frequency, low = read_ports(folder, "ports_lg", "d", LOW_GAIN_PINS)
        if frequency.shape != self.frequency.shape or not np.allclose(frequency, self.frequency):
            raise ValueError(f"{folder}: the low-gain ports records are at other frequencies")
        shunts = {"ports": mode_shunts(self.ports, low)}

        # The common-mode records give the shunts at 2 w and at w1 - w2
        for record in ("harmonic", "spacing"):
            found, low = read_ports(folder, f"{record}_lg", "c", LOW_GAIN_PINS)
            expected, matrix, _ = self.common[record]
            if found.size != 1 or abs(found[0] - expected) > 1e3:
                raise ValueError(f"{folder}: the low-gain {record} records are not at {expected:g} Hz")
            shunts[record] = {pin: value[0] for pin, value in mode_shunts(matrix[None], low).items()}
        return replace(self, shunts=shunts)

    def shunt(self, pin, frequency, record="ports"):
        """The low-gain mode's shunt admittance at a core pin, none in the high-gain mode."""
        if not self.shunts:
            return 0.0
        if record == "ports":
            return self.shunts[record][pin][design_index(self.frequency, frequency)]
        return self.shunts[record][pin]

    def core(self, frequency):
        return self.ports[design_index(self.frequency, frequency)]

    def entry(self, frequency, row, column):
        return self.core(frequency)[PINS.index(row), PINS.index(column)]

    # Blocks of the half circuit

    def input_network(self, frequency):
        """The input DC block of the core from the input pin to the gate winding, with its pin wire."""
        y = np.array([[self.entry(frequency, "in", "in") + self.shunt("in", frequency), self.entry(frequency, "in", "in1")],
                      [self.entry(frequency, "in1", "in"), self.entry(frequency, "in1", "in1")]])
        y[1, 1] += 2j * math.pi * frequency * WIRE
        return abcd_from_y(y)

    def stage_pins(self, stage, frequency):
        """The stage's device at its pins, with the wire loads of its gate and source pins."""
        y = self.devices[stage].pins(frequency)
        y[0, 0] += 2j * math.pi * frequency * WIRE
        y[1, 1] += 2j * math.pi * frequency * WIRE
        return y

    def stage_windings(self, stage, frequency, ratio=None, coupling=None, lossless=False):
        coupling = self.coupling if coupling is None else coupling
        gate, source = self.windings[f"lg{stage}"], self.windings[f"ls{stage}"]
        if ratio is not None:
            loop = gate + source + 2 * self.coupling * math.sqrt(gate * source)
            gate, source = windings_for(ratio, loop, coupling)
        return transformer_impedance(gate, source, coupling, frequency, lossless)

    def embedded(self, stage, frequency, ratio=None, coupling=None, lossless=False):
        """Z of the stage in its transformer, from the gate winding's outer end to the drain."""
        windings = self.stage_windings(stage, frequency, ratio, coupling, lossless)
        return embed_pins(self.stage_pins(stage, frequency), windings)

    def interstage(self, frequency):
        """Tank 1, the low-gain shunt and the coupling MIM from the stage-1 drain to the stage-2 gate winding."""
        omega = 2 * math.pi * frequency
        coupling = -self.entry(frequency, "d1", "in2")
        load = 1 / tank_impedance(self.windings["lt1"], frequency) + self.shunt("d1", frequency)
        y = np.array([[coupling + load + 1j * omega * WIRE,
                       self.entry(frequency, "d1", "in2")],
                      [self.entry(frequency, "in2", "d1"), self.entry(frequency, "in2", "in2") + 1j * omega * WIRE]])
        return abcd_from_y(y)

    def output_network(self, frequency):
        """Tank 2 and the output MIM into the output pin, with the mixer's capacitance."""
        omega = 2 * math.pi * frequency
        coupling = -self.entry(frequency, "d2", "out")
        y = np.array([[coupling + 1 / tank_impedance(self.windings["lt2"], frequency) + 1j * omega * WIRE,
                       self.entry(frequency, "d2", "out")],
                      [self.entry(frequency, "out", "d2"), self.entry(frequency, "out", "out") + 1j * omega * LOAD_FARAD]])
        return abcd_from_y(y)

    def first_half(self, frequency):
        """Source side up to the stage-2 gate winding: input network, stage 1 and interstage."""
        return chain(self.input_network(frequency), abcd_from_z(self.embedded(1, frequency)),
                     self.interstage(frequency))

    def second_half(self, frequency):
        return chain(abcd_from_z(self.embedded(2, frequency)), self.output_network(frequency))

    def s21(self, frequency):
        return transducer_s21(chain(self.first_half(frequency), self.second_half(frequency)), SOURCE_OHM, LOAD_OHM)

    def gain_db(self, frequency=FREQUENCY):
        return 20 * math.log10(abs(self.s21(frequency)))

    def stage2_source(self, frequency=FREQUENCY):
        """Impedance seen back from the stage-2 gate winding, and the part that the source must
        add to the core's own shunt at that pin to make it."""
        total = output_impedance(self.first_half(frequency), SOURCE_OHM)
        shunt = self.entry(frequency, "in2", "in2") + 2j * math.pi * frequency * WIRE
        return total, 1 / (1 / total - shunt)

    # Z12 null

    def ratio_db(self, stage, ratio, frequency=FREQUENCY):
        """|Y12/Y21| of the embedded stage, which shunt loads at its ports leave unchanged."""
        z = self.embedded(stage, frequency, ratio)
        return 20 * math.log10(abs(z[0, 1] / z[1, 0]))

    def null(self, stage, centre, step, frequency=FREQUENCY):
        return null_turn_ratio(lambda ratio: self.ratio_db(stage, ratio, frequency), centre, step)

    # Mason's U

    def u_spread(self, stage, ratios, couplings, frequency=FREQUENCY):
        """Largest relative change of U between the device two-port and its embedding in lossless
        windings, over the turn ratios and couplings, and U with the Q = 10 windings at the design."""
        device = common_source(self.stage_pins(stage, frequency))
        reference = mason_u(device)
        spread = 0.0
        for ratio in ratios:
            for coupling in couplings:
                windings = self.stage_windings(stage, frequency, ratio, coupling, lossless=True)
                spread = max(spread, abs(mason_u(embed(device, windings)) / reference - 1))
        lossy = mason_u(embed(device, self.stage_windings(stage, frequency)))
        return reference, spread, lossy

    # Whole half circuit, node by node

    def network(self, frequency, mode="d"):
        """Nodal admittance matrix of the half circuit between its source and load, PINS order.

        In common mode (the records "harmonic" at 2 w and "spacing" at w1 - w2) the core and the
        stages come from the common-mode drive at that record's own frequency.
        """
        omega = 2 * math.pi * frequency
        if mode == "d":
            core, devices, record = self.core(frequency), self.devices, "ports"
        else:
            found, core, devices = self.common[mode]
            record = mode
            if abs(found - frequency) > 1e3:
                raise ValueError(f"the {mode} records are at {found:g} Hz, not {frequency:g} Hz")
        index = {pin: number for number, pin in enumerate(PINS)}
        y = np.zeros((len(PINS), len(PINS)), dtype=complex)

        # Passive blocks of the core, each drain without its series MIM, which the blocks hold
        for row, column in (("in", "in"), ("in", "in1"), ("in1", "in"), ("in1", "in1"), ("d1", "in2"),
                            ("in2", "d1"), ("in2", "in2"), ("d2", "out"), ("out", "d2"), ("out", "out")):
            y[index[row], index[column]] += core[index[row], index[column]]
        y[index["d1"], index["d1"]] -= core[index["d1"], index["in2"]]
        y[index["d2"], index["d2"]] -= core[index["d2"], index["out"]]

        # Shunts of the low-gain mode
        for pin in LOW_GAIN_PINS:
            y[index[pin], index[pin]] += self.shunt(pin, frequency, record)

        # Stages in their windings
        for stage, pins in STAGE_PINS.items():
            nodes = [index[pin] for pin in pins]
            y[np.ix_(nodes, nodes)] += devices[stage].pins(frequency)
            incidence = np.zeros((2, len(PINS)))
            incidence[0, index[f"in{stage}"]], incidence[0, nodes[0]], incidence[1, nodes[1]] = 1, -1, 1
            y += incidence.T @ np.linalg.inv(self.stage_windings(stage, frequency)) @ incidence

        # Wire loads, tanks, source and mixer
        for pin in ("in1", "g1", "s1", "d1", "in2", "g2", "s2", "d2"):
            y[index[pin], index[pin]] += 1j * omega * WIRE
        y[index["d1"], index["d1"]] += 1 / tank_impedance(self.windings["lt1"], frequency)
        y[index["d2"], index["d2"]] += 1 / tank_impedance(self.windings["lt2"], frequency)
        y[index["in"], index["in"]] += 1 / SOURCE_OHM
        y[index["out"], index["out"]] += 1 / LOAD_OHM + 1j * omega * LOAD_FARAD
        return y

    def network_s21(self, frequency=FREQUENCY):
        """S21 from the nodal solution, for a check against the cascade."""
        drive = np.zeros(len(PINS), dtype=complex)
        drive[PINS.index("in")] = 1 / SOURCE_OHM
        output = np.linalg.solve(self.network(frequency), drive)[PINS.index("out")]
        return 2 * output * math.sqrt(SOURCE_OHM / LOAD_OHM)

    # Distortion

    def intercept(self, stages, frequency=FREQUENCY):
        """Input intercept in watts of the half circuit's available power, with the third-order
        coefficients of the given stages and the others linear."""
        spacing = self.common["spacing"][0]
        drive = np.zeros(len(PINS), dtype=complex)
        drive[PINS.index("in")] = 1 / SOURCE_OHM
        devices = [tuple(PINS.index(pin) for pin in STAGE_PINS[stage]) + (self.transfers[stage],) for stage in stages]
        fundamental, product = intermodulation(self.network(frequency), self.network(2 * frequency, "harmonic"),
                                               self.network(spacing, "spacing"), devices, drive, PINS.index("out"))
        return abs(fundamental) / abs(product) / (8 * SOURCE_OHM)

    def iip3(self, frequency=FREQUENCY):
        """Each stage's intercept at its own input, the available gain ahead of stage 2, their
        cascade in power, and the intercept of both stages acting together, in watts."""
        gain = available_gain(self.first_half(frequency), SOURCE_OHM)
        first = self.intercept([1], frequency)

        # Stage 2 alone is referred to the input through the gain ahead of it, so take that out
        second = self.intercept([2], frequency) * gain
        return first, second, gain, cascade_iip3([first, second], [gain, 1.0]), self.intercept([1, 2], frequency)


def design_index(frequency, target=FREQUENCY):
    index = int(np.argmin(np.abs(np.asarray(frequency) - target)))
    if abs(frequency[index] - target) > 1e3:
        raise ValueError(f"the records hold no point at {target / 1e9:g} GHz")
    return index


def stage_pins_measured(ports, stage):
    """The stage's pins from the core's matrix, its drain without the series MIM to the next block."""
    index = [PINS.index(pin) for pin in STAGE_PINS[stage]]
    y = ports[np.ix_(index, index)].copy()
    neighbour = PINS.index("in2" if stage == 1 else "out")
    drain = PINS.index(STAGE_PINS[stage][2])
    y[2, 2] += ports[drain, neighbour]
    return y


def lna_windings(text):
    """Windings (H) and coupling of lna.spice, with the tanks lt1 and lt2."""
    values, coupling = null.lna_windings(text)
    for name in ("lt1", "lt2"):
        found = re.search(rf"(?m)^\.param .*\b{name} = ([\d.]+)n\b", text)
        if not found:
            raise ValueError(f"lna.spice: no .param {name} in nH")
        values[name] = float(found[1]) * 1e-9
    return values, coupling


# Transistor references

def transistor_ratios(folder):
    """|Y12/Y21| in dB of each stage at each point of the transistor sweep."""
    found = null.ratios(folder, range(SWEEP_POINTS), "sweep")
    return {stage: [found[stage, point] for point in range(SWEEP_POINTS)] for stage in (1, 2)}


def sweep_minimum(ratios, values):
    """Turn ratio of the least value, refined by a parabola through it and its neighbours."""
    ratios, values = np.asarray(ratios, dtype=float), np.asarray(values, dtype=float)
    index = int(np.argmin(values))
    if index in (0, len(values) - 1):
        return float(ratios[index])
    x, y = ratios[index - 1:index + 2], values[index - 1:index + 2]
    curvature = (y[2] - 2 * y[1] + y[0]) / (x[1] - x[0]) ** 2
    if curvature <= 0:
        return float(ratios[index])
    slope = (y[2] - y[0]) / (x[2] - x[0])
    return float(x[1] - slope / curvature)


def transistor_gain_db(folder, record="sparam.txt", frequency=FREQUENCY):
    network = measure.network_from_wrdata(Path(folder) / record, post.PORT_Z0)
    sdd, _ = measure.mixed_mode(network, post.POSITIVE, post.NEGATIVE)
    index = design_index(network.f, frequency)
    return float(post.db(sdd[index, 1, 0])), network.f, post.db(sdd[:, 1, 0])


# Simulation of the blocks

def prepare(folder):
    """Copy the decks and their includes into the run folder; the drawn cells come from cells.spice."""
    folder = Path(folder)
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).exists():
            raise FileNotFoundError(f"{folder / name} is missing")
    text = (ROOT / "spice" / "lna.spice").read_text()
    coils = (ROOT / "spice" / "lna_coils.spice").read_text()
    lines = (ROOT / "spice" / "lna_parasitics.spice").read_text()
    text = text.replace(".include lna_body.spice", "* the body and the devices come from cells.spice")
    text = text.replace(".include lna_parasitics.spice", lines)
    text = text.replace(".include lna_coils.spice", coils)
    (folder / "lna.spice").write_text(text)
    for name in ("supply.spice", "probed.spice", *DECKS):
        shutil.copy(ROOT / "benches" / name, folder / name)
    values, coupling = lna_windings((ROOT / "spice" / "lna.spice").read_text())
    params = [f".param {name} = {value:.6e}" for name, value in values.items()] + [f".param k = {coupling}"]
    (folder / "windings.spice").write_text("* windings of lna.spice\n" + "\n".join(params) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")


def simulate(folder, deck, outputs):
    """Run one deck with ngspice; fail on an error line or a missing output."""
    folder = Path(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    print(f"model: running {deck}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"{deck} failed (exit {done.returncode}): {'; '.join(errors[:3]) or log[-400:]}")
    for name in outputs:
        if not (folder / name).exists():
            raise RuntimeError(f"{deck} wrote no {name}")
    return log


def write_source(folder, impedances, frequency=FREQUENCY):
    """The stage-2 noise source of each mode (high, low): its resistance and the series inductance
    and capacitance that complete it at frequency, the one of the other sign a short."""
    omega = 2 * math.pi * frequency
    lines = ["* stage-2 noise source of each mode, written by lna.model"]
    for mode, impedance in impedances.items():
        if impedance.real <= 0:
            raise ValueError(f"the {mode}-gain stage-2 source has no positive resistance: {impedance:.4g}")
        inductance = max(impedance.imag, 1e-6) / omega
        capacitance = -1 / (omega * impedance.imag) if impedance.imag < 0 else 1.0
        lines.append(f".param rsource_{mode} = {impedance.real:.6e} lsource_{mode} = {inductance:.6e} "
                     f"csource_{mode} = {capacitance:.6e}")
    (Path(folder) / "source2.spice").write_text("\n".join(lines) + "\n")


def read_source(folder, mode):
    """Resistance of one side of the stage-2 noise source that source2.spice gave the deck."""
    path = Path(folder) / "source2.spice"
    found = re.search(rf"\brsource_{mode} = (\S+)", path.read_text())
    if not found:
        raise ValueError(f"{path}: no rsource_{mode}")
    return float(found[1])


def friis_nf_db(folder, model, mode="high"):
    """Noise figure of the chain by Friis, from each stage's .noise record in one mode (high, low)."""
    folder = Path(folder)
    suffix = "_lg" if mode == "low" else ""
    first = 10 ** (measure.nf_db(read_noise(folder / f"noise1{suffix}.txt"), 2 * SOURCE_OHM) / 10)
    second = 10 ** (measure.nf_db(read_noise(folder / f"noise2{suffix}.txt"), 2 * read_source(folder, mode)) / 10)
    gain = available_gain(model.first_half(FREQUENCY), SOURCE_OHM)
    return first, second, gain, 10 * math.log10(friis([first, second], [gain, 1.0]))


def run(folder):
    folder = Path(folder)
    prepare(folder)
    records = [f"{record}_{pin}.txt" for record in ("ports", "harmonic", "spacing") for pin in PINS]
    records += [f"{record}_lg_{pin}.txt" for record in ("ports", "harmonic", "spacing") for pin in LOW_GAIN_PINS]
    simulate(folder, "model_blocks.sp", records + ["transfer_1.txt", "transfer_2.txt", "operating.txt", "operating_lg.txt"])
    simulate(folder, "model_lna.sp", ["sparam.txt", "sparam_lg.txt"])
    log = simulate(folder, "model_sweep.sp", [f"sweep_{point}_{side}.txt" for point in range(SWEEP_POINTS) for side in ("in", "out")])
    (folder / "run.log").write_text(log)
    null.check_design(folder, (ROOT / "spice" / "lna.spice").read_text())
    simulate(folder, "model_noise1.sp", ["noise1.txt", "noise1_lg.txt"])
    model = Model.from_records(folder)
    write_source(folder, {"high": model.stage2_source()[1], "low": model.low_gain(folder).stage2_source()[1]})
    simulate(folder, "model_noise2.sp", ["noise2.txt", "noise2_lg.txt"])
    return model


# Figures

def figures(folder, model):
    folder = Path(folder)
    record = {"parameters": {stage: asdict(device) for stage, device in model.devices.items()}}

    # Gain against the transistors
    transistors, frequency, transistor_curve = transistor_gain_db(folder)
    gain = model.gain_db()
    emit("gain_db", gain)
    emit("transistor_gain_db", transistors)
    emit("gain_error_db", abs(gain - transistors))
    record["gain"] = {"frequency": list(frequency), "transistors_db": list(transistor_curve),
                      "model_db": [model.gain_db(f) for f in frequency]}

    # Stage parameters and how well one device describes each stage
    for stage, device in model.devices.items():
        emit(f"stage{stage}_gm_ms", device.gm * 1e3)
        emit(f"stage{stage}_gds_ms", device.gds * 1e3)
        emit(f"stage{stage}_cgs_ff", device.cgs * 1e15)
        emit(f"stage{stage}_cgd_ff", device.cgd * 1e15)
        emit(f"stage{stage}_cds_ff", device.cds * 1e15)
        emit(f"stage{stage}_fit_residual", model.residuals[stage])

    # U of each stage before and after embedding
    changes = []
    for stage in (1, 2):
        centre, step = design_ratio(model, stage), STEP[stage]
        ratios = centre + step * np.arange(-4, 5)
        reference, spread, lossy = model.u_spread(stage, ratios, (0.5, 0.7, 0.9, 1.0))
        emit(f"stage{stage}_u_db", 10 * math.log10(reference))
        emit(f"stage{stage}_u_q10_db", 10 * math.log10(lossy))
        changes.append(spread)
    emit("u_lossless_change", max(changes))

    # Z12 null against the transistor sweep
    measured = transistor_ratios(folder)
    record["null"] = {}
    for stage in (1, 2):
        centre, step = design_ratio(model, stage), STEP[stage]
        points = centre + step * (np.arange(SWEEP_POINTS) - DESIGN_POINT)
        predicted, depth = model.null(stage, centre, step)
        found = sweep_minimum(points, measured[stage])
        emit(f"null{stage}_n", predicted)
        emit(f"null{stage}_db", depth)
        emit(f"null{stage}_transistor_n", found)
        emit(f"null{stage}_error_steps", abs(predicted - found) / step)
        fine = np.linspace(points[0], points[-1], 161)
        record["null"][stage] = {"n": list(points), "transistors_db": measured[stage],
                                 "model_n": list(fine), "model_db": [model.ratio_db(stage, r) for r in fine]}

    # Noise, Friis
    first, second, gain, record["nf_db"] = friis_nf_db(folder, model)
    emit("stage1_nf_db", 10 * math.log10(first))
    emit("stage2_nf_db", 10 * math.log10(second))
    emit("stage1_available_gain_db", 10 * math.log10(gain))
    emit("nf_db", record["nf_db"])

    # Distortion; the differential input carries twice the half circuit's power
    first, second, gain, chain_iip3, together = model.iip3()
    differential = 10 * math.log10(2)
    for stage, value in ((1, first), (2, second)):
        emit(f"stage{stage}_a3_ratio", model.transfers[stage][3, 0] / model.transfers[stage][1, 0])
        emit(f"stage{stage}_iip3_dbm", 10 * math.log10(value / 1e-3) + differential)
    emit("iip3_dbm", 10 * math.log10(chain_iip3 / 1e-3) + differential)
    emit("iip3_together_dbm", 10 * math.log10(together / 1e-3) + differential)
    emit("network_gain_db", 20 * math.log10(abs(model.network_s21())))
    record["iip3_dbm"] = 10 * math.log10(chain_iip3 / 1e-3) + differential
    record["gain_db"] = model.gain_db()
    record["transistor_gain_db"] = transistors
    record["low_gain"] = low_gain_figures(folder, model)
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float) + "\n")


def low_gain_figures(folder, model):
    """The low-gain mode's cascade against the transistors' S21 in that mode, and its record."""
    low = model.low_gain(folder)
    transistors, frequency, transistor_curve = transistor_gain_db(folder, "sparam_lg.txt")
    gain = low.gain_db()
    emit("lg_gain_db", gain)
    emit("lg_transistor_gain_db", transistors)
    emit("lg_gain_error_db", abs(gain - transistors))

    # Distortion and noise in the same cascade
    *_, chain_iip3, _ = low.iip3()
    iip3 = 10 * math.log10(chain_iip3 / 1e-3) + 10 * math.log10(2)
    emit("lg_iip3_dbm", iip3)
    *_, nf = friis_nf_db(folder, low, "low")
    emit("lg_nf_db", nf)

    # Each shunt as an impedance at 2.45 GHz, real and imaginary
    impedances = {pin: 1 / low.shunt(pin, FREQUENCY) for pin in LOW_GAIN_PINS}
    return {"gain_db": gain, "transistor_gain_db": transistors, "iip3_dbm": iip3, "nf_db": nf,
            "shunt_ohm": {pin: [value.real, value.imag] for pin, value in impedances.items()},
            "gain": {"frequency": list(frequency), "transistors_db": list(transistor_curve),
                     "model_db": [low.gain_db(f) for f in frequency]}}


def design_ratio(model, stage):
    gate, source = model.windings[f"lg{stage}"], model.windings[f"ls{stage}"]
    return math.sqrt(gate / source)


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] != "--records"):
        print("usage: python -m lna.model [--records]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        model = Model.from_records(folder) if len(argv) == 2 else run(folder)
        figures(folder, model)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
