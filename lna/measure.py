"""LNA measurement functions."""

import re
import warnings
from pathlib import Path

import numpy as np
import skrf
from skrf.frequency import InvalidFrequencyWarning

BOLTZMANN = 1.380649e-23
NUMBER = re.compile(r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf|infinity)", re.IGNORECASE)
S_NAME = re.compile(r"s_(\d+)_(\d+)")
BELOW_SOURCE_TOLERANCE = 1e-9
BAND_EDGE_TOLERANCE = 1e-9
SINGULAR_TOLERANCE = 1e-10


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into {lower-case name: array}."""
    path = Path(path)

    # Read the whole file before parsing anything
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise FileNotFoundError(f"wrdata file not found: {path}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line_number = raw[: error.start].count(b"\n") + 1
        raise ValueError(f"{path}: line {line_number}: not text") from None
    lines = text.splitlines()

    # Check the header
    if not lines or not lines[0].strip():
        if not text.strip():
            raise ValueError(f"{path}: line 1: empty file")
        raise ValueError(f"{path}: line 1: no header of vector names (set wr_vecnames)")
    names = [token.lower() for token in lines[0].split()]
    for token in names:
        if NUMBER.fullmatch(token):
            raise ValueError(f"{path}: line 1: header holds the number {token!r}, not a name (set wr_vecnames)")

    # Group header columns into vectors
    vectors = []
    for column, name in enumerate(names):
        if vectors and vectors[-1][0] == name:
            vectors[-1][2] += 1
        else:
            vectors.append([name, column, 1])
    seen = set()
    for name, column, width in vectors:
        if name in seen:
            raise ValueError(f"{path}: line 1: header names {name!r} twice apart (set wr_singlescale)")
        seen.add(name)
        if width > 2:
            raise ValueError(f"{path}: line 1: header names {name!r} in {width} adjacent columns")
    if vectors[0][2] != 1:
        raise ValueError(f"{path}: line 1: scale {vectors[0][0]!r} must be a single column")

    # Parse every data row
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(names):
            raise ValueError(f"{path}: line {line_number}: {len(tokens)} columns, header has {len(names)}")
        for column, token in enumerate(tokens, start=1):
            if not NUMBER.fullmatch(token):
                raise ValueError(f"{path}: line {line_number}: column {column}: not a number: {token!r}")
        rows.append([float(token) for token in tokens])
    if not rows:
        raise ValueError(f"{path}: line {len(lines) + 1}: no data rows after the header")

    # Build real and complex vectors
    table = np.array(rows, dtype=float)
    result = {}
    for name, column, width in vectors:
        if width == 2:
            result[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            result[name] = table[:, column].copy()
    return result


def network_from_wrdata(path, z0):
    """Build a skrf.Network from wrdata vectors s_i_j (i response port, j driven port)."""
    vectors = read_wrdata(path)

    # Find the frequency scale
    scale = next(iter(vectors))
    if scale != "frequency":
        raise ValueError(f"{path}: scale is {scale!r}, not 'frequency'")
    frequency = vectors[scale].real
    if np.any(np.diff(frequency) <= 0) or np.any(frequency < 0):
        raise ValueError(f"{path}: frequency is not increasing and non-negative")

    # Collect the S-parameter vectors
    entries = {}
    for name, values in vectors.items():
        match = S_NAME.fullmatch(name)
        if match:
            entries[int(match.group(1)), int(match.group(2))] = values
    if not entries:
        raise ValueError(f"{path}: no s_i_j vectors")
    if min(min(key) for key in entries) < 1:
        raise ValueError(f"{path}: port numbers start at 1")
    ports = max(max(key) for key in entries)
    missing = [f"s_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1) if (i, j) not in entries]
    if missing:
        raise ValueError(f"{path}: {ports}-port data lacks {', '.join(missing)}")

    # Check the reference impedances
    impedances = np.asarray(z0, dtype=float).ravel()
    if impedances.size != ports:
        raise ValueError(f"{path}: {ports} ports but {impedances.size} reference impedances")
    if not np.all(np.isfinite(impedances)) or np.any(impedances <= 0):
        raise ValueError(f"{path}: reference impedances must be positive: {impedances.tolist()}")

    # Assemble the network
    s = np.empty((frequency.size, ports, ports), dtype=complex)
    for (i, j), values in entries.items():
        s[:, i - 1, j - 1] = values
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=impedances, name=Path(path).stem
    )


def network_from_touchstone(path):
    """Read a touchstone file into a skrf.Network, with errors that name the file."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"touchstone file not found: {path}")
    if path.stat().st_size == 0:
        raise ValueError(f"{path}: empty touchstone file")

    # Parse as touchstone only (skrf.Network(path) would first try to unpickle)
    network = skrf.Network()
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", InvalidFrequencyWarning)
            network.read_touchstone(str(path))
    except OSError:
        raise
    except Exception as error:
        raise ValueError(f"{path}: not a readable touchstone file: {error}") from error

    # Check the content
    if network.s.shape[0] == 0:
        raise ValueError(f"{path}: touchstone file holds no frequency points")
    if np.any(np.diff(network.f) <= 0):
        raise ValueError(f"{path}: frequencies are not strictly increasing")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: non-finite S-parameters")
    return network


def mixed_mode_network(network, positive_ports, negative_ports):
    """Convert to a mixed-mode skrf.Network with ports ordered d1..dN, c1..cN."""
    positive = [int(port) for port in positive_ports]
    negative = [int(port) for port in negative_ports]
    pairs = len(positive)

    # Check the pairing
    if pairs == 0 or len(negative) != pairs:
        raise ValueError(f"need equal, non-zero numbers of positive and negative ports: {positive}, {negative}")
    if network.nports != 2 * pairs:
        raise ValueError(f"{pairs} port pairs need a {2 * pairs}-port network, got {network.nports} ports")
    order = [port for pair in zip(positive, negative) for port in pair]
    if sorted(order) != list(range(network.nports)):
        raise ValueError(f"ports must each appear once in 0..{network.nports - 1}: {positive}, {negative}")
    z0 = network.z0
    for plus, minus in zip(positive, negative):
        if not np.allclose(z0[:, plus], z0[:, minus]):
            raise ValueError(f"ports {plus} and {minus} have different reference impedances")

    # Reorder into skrf's pairing (p0, n0, p1, n1, ...) and convert
    reordered = skrf.Network(
        frequency=network.frequency,
        s=network.s[:, order][:, :, order],
        z0=z0[:, order],
        s_def=network.s_def,
    )
    reordered.se2gmm(p=pairs)
    return reordered


def mixed_mode(network, positive_ports, negative_ports):
    """Return (sdd, scc), each (F, N, N), with differential reference 2*z0 and common z0/2."""
    converted = mixed_mode_network(network, positive_ports, negative_ports)
    pairs = len(positive_ports)
    return converted.s[:, :pairs, :pairs].copy(), converted.s[:, pairs:, pairs:].copy()


def power_wave_s(z, z_ref):
    """Kurokawa power-wave S from Z (F, N, N) or (N, N) against complex references z_ref (N)."""
    impedance = np.asarray(z, dtype=complex)
    single = impedance.ndim == 2
    if single:
        impedance = impedance[np.newaxis]
    if impedance.ndim != 3 or impedance.shape[1] != impedance.shape[2]:
        raise ValueError(f"z must have shape (F, N, N) or (N, N), got {np.shape(z)}")
    ports = impedance.shape[1]

    # Check the references
    reference = np.asarray(z_ref, dtype=complex)
    if reference.shape != (ports,):
        raise ValueError(f"z_ref must hold {ports} impedances, got shape {reference.shape}")
    if not np.all(np.isfinite(reference)) or np.any(reference.real <= 0):
        raise ValueError(f"reference impedances need a positive real part: {reference.tolist()}")

    # Form (Z - R*) (Z + R)^-1 by solving (Z + R)^T X^T = (Z - R*)^T
    numerator = impedance - np.diag(reference.conj())
    denominator = impedance + np.diag(reference)
    try:
        product = np.swapaxes(np.linalg.solve(np.swapaxes(denominator, 1, 2), np.swapaxes(numerator, 1, 2)), 1, 2)
    except np.linalg.LinAlgError:
        raise ValueError("Z + R is singular") from None

    # Scale by F and F^-1
    scale = 1 / (2 * np.sqrt(reference.real))
    s = product * scale[:, np.newaxis] / scale[np.newaxis, :]
    return s[0] if single else s


def renormalise(s, z_from, z_to):
    """S (F, N, N) against real references z_from (N), renormalised to real references z_to (N)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2]:
        raise ValueError(f"s must have shape (F, N, N), got {s.shape}")
    ports = s.shape[1]

    # Check the references
    references = []
    for label, values in (("z_from", z_from), ("z_to", z_to)):
        values = np.asarray(values, dtype=float).ravel()
        if values.shape != (ports,):
            raise ValueError(f"{label} must hold {ports} impedances, got shape {values.shape}")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"{label} must be positive: {values.tolist()}")
        references.append(values)
    old, new = references

    # Each port's wave transform: a' = t (a - r b), b' = t (b - r a)
    reflection = np.diag((new - old) / (new + old))
    scale = (old + new) / (2 * np.sqrt(old * new))

    # S' = T (S - R) (I - R S)^-1 T^-1, solved as (I - R S)^T X^T = (S - R)^T
    numerator = s - reflection
    denominator = np.eye(ports) - reflection @ s
    try:
        product = np.swapaxes(np.linalg.solve(np.swapaxes(denominator, 1, 2), np.swapaxes(numerator, 1, 2)), 1, 2)
    except np.linalg.LinAlgError:
        raise ValueError("I - R S is singular") from None
    return product * scale[:, np.newaxis] / scale[np.newaxis, :]


def z_from_two_excitations(v_a, i_a, v_b, i_b):
    """Two-port Z (F, 2, 2) = V I^-1 from port voltages and currents of excitations a and b."""
    quantities = []
    for label, pair in (("v_a", v_a), ("i_a", i_a), ("v_b", v_b), ("i_b", i_b)):
        if len(pair) != 2:
            raise ValueError(f"{label} must hold two ports, got {len(pair)}")
        quantities.extend(np.atleast_1d(np.asarray(value, dtype=complex)) for value in pair)
    try:
        quantities = np.broadcast_arrays(*quantities)
    except ValueError:
        raise ValueError("port voltages and currents differ in length") from None
    if quantities[0].ndim != 1:
        raise ValueError("voltages and currents must be one-dimensional over frequency")
    if not all(np.all(np.isfinite(values)) for values in quantities):
        raise ValueError("voltages and currents must be finite")
    voltage_a1, voltage_a2, current_a1, current_a2, voltage_b1, voltage_b2, current_b1, current_b2 = quantities

    # Stack excitations as columns
    voltages = np.stack([np.stack([voltage_a1, voltage_b1], -1), np.stack([voltage_a2, voltage_b2], -1)], -2)
    currents = np.stack([np.stack([current_a1, current_b1], -1), np.stack([current_a2, current_b2], -1)], -2)

    # Reject dependent excitations
    singular_values = np.linalg.svd(currents, compute_uv=False)
    dependent = singular_values[:, 1] <= SINGULAR_TOLERANCE * singular_values[:, 0]
    if np.any(dependent):
        index = int(np.argmax(dependent))
        raise ValueError(f"excitation currents are not independent (first at point {index})")

    # Solve Z I = V as I^T Z^T = V^T
    return np.swapaxes(np.linalg.solve(np.swapaxes(currents, 1, 2), np.swapaxes(voltages, 1, 2)), 1, 2)


def _two_port(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim < 2 or s.shape[-2:] != (2, 2):
        raise ValueError(f"need two-port S of shape (..., 2, 2), got {s.shape}")
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


def _plain(values):
    values = np.asarray(values)
    return values.item() if values.ndim == 0 else values


def rollett_k(s):
    """Rollett K; inf for a unilateral two-port whose numerator is positive, nan for 0/0."""
    s11, s12, s21, s22 = _two_port(s)
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return _plain(numerator / (2 * np.abs(s12 * s21)))


def mu(s):
    """Edwards-Sinsky mu (distance to the unstable region of the load plane)."""
    s11, s12, s21, s22 = _two_port(s)
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return _plain((1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)))


def mu_prime(s):
    """Edwards-Sinsky mu' (distance to the unstable region of the source plane)."""
    s11, s12, s21, s22 = _two_port(s)
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return _plain((1 - np.abs(s22) ** 2) / (np.abs(s11 - np.conj(s22) * delta) + np.abs(s12 * s21)))


def mu_min(s):
    """Elementwise min(mu, mu')."""
    return _plain(np.minimum(mu(s), mu_prime(s)))


def band_worst(freq, values_db, f_low, f_high, worst):
    """Max or min of values over f_low <= freq <= f_high (edges widened by 1e-9 relative)."""
    if worst not in ("max", "min"):
        raise ValueError(f"worst must be 'max' or 'min', got {worst!r}")
    frequency = np.asarray(freq, dtype=float)
    values = np.asarray(values_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise ValueError(f"freq and values must be 1-D of equal length, got {frequency.shape} and {values.shape}")
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or f_low > f_high:
        raise ValueError(f"bad band [{f_low}, {f_high}]")

    # Select the points in band
    low = f_low - BAND_EDGE_TOLERANCE * abs(f_low)
    high = f_high + BAND_EDGE_TOLERANCE * abs(f_high)
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise ValueError(f"no frequency point in [{f_low:g}, {f_high:g}] Hz")
    selected = values[inside]
    if not np.all(np.isfinite(selected)):
        raise ValueError(f"non-finite value in [{f_low:g}, {f_high:g}] Hz")
    return float(selected.max() if worst == "max" else selected.min())


def nf_db(input_noise_v2_per_hz, source_ohm, t0=290.0, includes_source=True):
    """Noise figure (dB) from an input-referred noise voltage density S (V^2/Hz) of a source of source_ohm."""
    density = np.asarray(input_noise_v2_per_hz, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError(f"noise density must be finite and non-negative: {density}")
    if not (np.isfinite(source_ohm) and source_ohm > 0):
        raise ValueError(f"source resistance must be positive: {source_ohm}")
    if not (np.isfinite(t0) and t0 > 0):
        raise ValueError(f"reference temperature must be positive: {t0}")

    # Compare with the source's own noise 4 k T0 R
    ratio = density / (4 * BOLTZMANN * t0 * source_ohm)
    if includes_source:
        if np.any(ratio < 1 - BELOW_SOURCE_TOLERANCE):
            raise ValueError(f"noise density below the source's own noise (ratio {np.min(ratio):.6g})")
        return _plain(10 * np.log10(np.maximum(ratio, 1.0)))
    return _plain(10 * np.log10(1 + ratio))


def transducer_gain_db(v_load, r_load, v_source_open, r_source):
    """Load power over available source power in dB; both phasors in the same convention (peak, as ngspice AC).

    With peak phasors P_load = |v_load|^2 / (2 r_load) and P_available = |v_source_open|^2 / (8 r_source);
    with rms phasors both lose the factor 2, so the ratio is the same.
    """
    if not (np.isfinite(r_load) and r_load > 0 and np.isfinite(r_source) and r_source > 0):
        raise ValueError(f"resistances must be positive: r_load={r_load}, r_source={r_source}")
    load = np.abs(np.asarray(v_load, dtype=complex))
    source = np.abs(np.asarray(v_source_open, dtype=complex))
    if not (np.all(np.isfinite(load)) and np.all(np.isfinite(source))):
        raise ValueError("voltages must be finite")
    if np.any(source == 0):
        raise ValueError("source open-circuit voltage is zero")

    # Form the power ratio
    load_power = load**2 / (2 * r_load)
    available_power = source**2 / (8 * r_source)
    with np.errstate(divide="ignore"):
        return _plain(10 * np.log10(load_power / available_power))


def imbalance(v_positive, v_negative):
    """(|gain imbalance| dB, |phase deviation from 180| deg) of a differential output pair."""
    positive = np.asarray(v_positive, dtype=complex)
    negative = np.asarray(v_negative, dtype=complex)
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise ValueError("voltages must be finite")
    if np.any(positive == 0) or np.any(negative == 0):
        raise ValueError("an output voltage is zero; imbalance is undefined")

    # Compare magnitudes and phases
    gain = np.abs(20 * np.log10(np.abs(positive) / np.abs(negative)))
    phase = 180 - np.abs(np.angle(positive * np.conj(negative), deg=True))
    return _plain(gain), _plain(phase)
