import math
from pathlib import Path

import numpy
import skrf

PORTS = ("IN_P", "OUT_P", "IN_N", "OUT_N")
Z0 = 50.0

CENTRE_HZ = 28e9
BAND_HZ = (26.5e9, 29.5e9)
BAND_STEP_HZ = 100e6
RANGE_HZ = (1e9, 80e9)
RANGE_STEP_HZ = 1e9
WIDE_FROM_HZ = 80e9

# a point within EDGE_HZ of a band edge or of another point is taken to sit
# on it, because ngspice rounds the printed frequency
EDGE_HZ = 1.0
DUPLICATE_TOLERANCE = 1e-6


class SparamError(ValueError):
    pass


def _names(count):
    return [f"S_{row}_{column}" for row in range(1, count + 1) for column in range(1, count + 1)]


def _parse_header(path, words, count):
    if not words or words[0].lower() != "frequency":
        raise SparamError(f"{path}: expected a header starting with 'frequency', found {' '.join(words[:3])!r}")
    names = [word.upper() for word in words[1:]]
    expected = _names(count)
    if len(names) != 2 * len(expected):
        raise SparamError(f"{path}: header names {len(names)} columns, expected {2 * len(expected)} (real and imaginary part of {count * count} vectors)")
    columns = {}
    for index in range(0, len(names), 2):
        name = names[index]
        if names[index + 1] != name or name not in expected or name in columns:
            raise SparamError(f"{path}: header column {index + 2} is {names[index]!r}, not a real and imaginary pair of one S vector")
        columns[name] = index + 1
    return columns


def read_sweep(path, count=4, z0=Z0):
    """Network of `count` ports from a wrdata file of S_i_j vectors, one or more sweeps, in z0 a port."""
    path = Path(path)
    if not path.is_file():
        raise SparamError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SparamError(f"{path}: not a text file") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SparamError(f"{path}: empty")

    frequencies, matrices = [], []
    columns = None
    for number, words in enumerate(lines, start=1):
        try:
            values = [float(word) for word in words]
        except ValueError:
            columns = _parse_header(path, words, count)
            continue
        if columns is None:
            raise SparamError(f"{path}: data before any header, line {number}")
        if len(values) != 1 + 2 * count * count:
            raise SparamError(f"{path}: line {number} has {len(values)} columns, expected {1 + 2 * count * count}")
        if not all(math.isfinite(value) for value in values):
            raise SparamError(f"{path}: line {number} holds a value that is not finite")
        matrix = numpy.empty((count, count), dtype=complex)
        for row in range(count):
            for column in range(count):
                start = columns[f"S_{row + 1}_{column + 1}"]
                matrix[row, column] = complex(values[start], values[start + 1])
        frequencies.append(values[0])
        matrices.append(matrix)

    if len(frequencies) < 2:
        raise SparamError(f"{path}: {len(frequencies)} frequency points, too short for a sweep")
    frequencies = numpy.array(frequencies)
    matrices = numpy.array(matrices)
    if numpy.any(frequencies <= 0):
        raise SparamError(f"{path}: frequencies must be positive")

    # merge sweeps
    order = numpy.argsort(frequencies, kind="stable")
    frequencies, matrices = frequencies[order], matrices[order]
    keep = [0]
    for index in range(1, len(frequencies)):
        if frequencies[index] - frequencies[keep[-1]] > EDGE_HZ:
            keep.append(index)
        elif numpy.max(numpy.abs(matrices[index] - matrices[keep[-1]])) > DUPLICATE_TOLERANCE:
            raise SparamError(f"{path}: two sweeps disagree at {frequencies[index] / 1e9:.6g} GHz")
    frequency = skrf.Frequency.from_f(frequencies[keep], unit="Hz")
    network = skrf.Network(frequency=frequency, s=matrices[keep], z0=z0, name=path.stem)
    if count == len(PORTS):
        network.port_names = list(PORTS)
    return network


def modes(network):
    """Mixed-mode four-port of a four-port in PORTS order: d_in, d_out, c_in, c_out."""
    if network.nports != 4:
        raise SparamError(f"expected a four-port, got {network.nports} ports")

    # se2gmm pairs adjacent ports, (0, 1) and (2, 3), with the first of each
    # pair as the positive side, so the inputs and the outputs are put next to
    # each other first
    paired = network.copy()
    paired.renumber([0, 1, 2, 3], [0, 2, 1, 3])
    paired.se2gmm(p=2)
    return paired


def mixed_mode(network):
    """Differential (dd) and common-mode (cc) two-ports of a four-port in PORTS order."""
    paired = modes(network)
    differential = skrf.Network(frequency=paired.frequency, s=paired.s[:, 0:2, 0:2], z0=paired.z0[:, 0:2], name="dd")
    common = skrf.Network(frequency=paired.frequency, s=paired.s[:, 2:4, 2:4], z0=paired.z0[:, 2:4], name="cc")
    return differential, common


def _two_port(network):
    s = network.s if isinstance(network, skrf.Network) else numpy.asarray(network, dtype=complex)
    if s.ndim == 2:
        s = s[numpy.newaxis]
    if s.shape[1:] != (2, 2):
        raise SparamError(f"expected a two-port, got S of shape {s.shape[1:]}")
    return s


def delta(network):
    """|det S| of a two-port at each frequency."""
    s = _two_port(network)
    return numpy.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rollett_k(network):
    """Rollett K of a two-port at each frequency; infinite where S12 S21 is zero."""
    s = _two_port(network)
    determinant = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    numerator = 1 - numpy.abs(s[:, 0, 0]) ** 2 - numpy.abs(s[:, 1, 1]) ** 2 + numpy.abs(determinant) ** 2
    loop = 2 * numpy.abs(s[:, 0, 1] * s[:, 1, 0])
    with numpy.errstate(divide="ignore", invalid="ignore"):
        return numpy.where(loop > 0, numerator / numpy.where(loop > 0, loop, 1), numpy.inf)


def mason_u(network):
    """Mason's unilateral gain U of a two-port at each frequency.

    From U = |S21 - S12|^2 / (1 - |S11|^2 - |S22|^2 + |delta|^2 - 2 Re(S21 S12*)),
    which holds at S12 = 0 too. A passive two-port has 0 <= U <= 1 and a
    positive denominator, so where the denominator is not positive the
    two-port is active and U is taken as infinite. A reciprocal two-port
    (S21 = S12) has U = 0.
    """
    s = _two_port(network)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    determinant = s11 * s22 - s12 * s21
    numerator = numpy.abs(s21 - s12) ** 2
    denominator = (1 - numpy.abs(s11) ** 2 - numpy.abs(s22) ** 2 + numpy.abs(determinant) ** 2
                   - 2 * (s21 * numpy.conj(s12)).real)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        gain = numpy.where(denominator > 0, numerator / numpy.where(denominator > 0, denominator, 1), numpy.inf)
    return numpy.where(numerator == 0, 0.0, gain)


def passive(network, tolerance=1e-9):
    """True where I - S^H S has no negative eigenvalue, so the two-port cannot deliver power."""
    s = _two_port(network)
    hermitian = numpy.eye(2) - numpy.conj(numpy.transpose(s, (0, 2, 1))) @ s
    return numpy.linalg.eigvalsh(hermitian).min(axis=1) >= -tolerance


def wide_fail_points(frequencies, modes_k_u, above=WIDE_FROM_HZ):
    """Points above `above` where any mode is not unconditionally stable while U >= 1, and the least K there.

    modes_k_u holds one (K, U) or (K, U, delta) group of arrays for each mode,
    on frequencies. With delta given, abs delta >= 1 fails a point as K <= 1
    does, because a two-port with K > 1 and abs delta > 1 is still unstable.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not numpy.all(numpy.isfinite(frequencies)):
        raise SparamError("frequencies must be a finite, non-empty list")
    wide = frequencies > above + EDGE_HZ
    if not numpy.any(wide):
        raise SparamError(f"sweep ends at {frequencies.max() / 1e9:.6g} GHz, no point above {above / 1e9:.6g} GHz "
                          f"for the wide stability check")
    failing = numpy.zeros(frequencies.size, dtype=bool)
    least = math.inf
    for group in modes_k_u:
        k, u, *rest = group
        k = numpy.asarray(k, dtype=float)
        u = numpy.asarray(u, dtype=float)
        d = numpy.asarray(rest[0], dtype=float) if rest else numpy.zeros_like(k)
        if k.shape != frequencies.shape or u.shape != frequencies.shape or d.shape != frequencies.shape:
            raise SparamError(f"K, U and delta have {k.shape}, {u.shape} and {d.shape} points, "
                              f"the sweep {frequencies.shape}")
        if numpy.any(numpy.isnan(k[wide])) or numpy.any(numpy.isnan(u[wide])) or numpy.any(numpy.isnan(d[wide])):
            raise SparamError("K, U or delta is not a number above the range")
        failing |= wide & ((k <= 1) | (d >= 1)) & (u >= 1)
        least = min(least, float(numpy.min(k[wide])))
    return int(numpy.count_nonzero(failing)), least


def wide_figures(network):
    """Stability figures of a four-port in PORTS order above the 1 to 80 GHz range, up to the sweep's top."""
    differential, common = mixed_mode(network)
    # U below 1 excuses a point only where the two-port is passive; abs S11 > 1 can leave U below 1
    groups = [(rollett_k(two_port), numpy.where(passive(two_port), mason_u(two_port), numpy.inf), delta(two_port))
              for two_port in (differential, common)]
    count, least = wide_fail_points(network.f, groups)
    return {"k_wide_fail_points": count, "k_wide_min": least, "wide_top_ghz": float(numpy.max(network.f) / 1e9)}


def _window(frequencies, low, high, step, what):
    covered = frequencies[0] <= low + EDGE_HZ and frequencies[-1] >= high - EDGE_HZ
    if not covered:
        raise SparamError(
            f"sweep {frequencies[0] / 1e9:.6g} to {frequencies[-1] / 1e9:.6g} GHz does not cover the {what} {low / 1e9:.6g} to {high / 1e9:.6g} GHz"
        )
    inside = (frequencies >= low - EDGE_HZ) & (frequencies <= high + EDGE_HZ)
    points = frequencies[inside]
    edges = numpy.concatenate(([low], points, [high]))
    gap = numpy.max(numpy.diff(edges))
    if gap > step + EDGE_HZ:
        raise SparamError(f"the {what} {low / 1e9:.6g} to {high / 1e9:.6g} GHz has a gap of {gap / 1e9:.6g} GHz, more than {step / 1e9:.6g} GHz")
    return inside


def _db(magnitude):
    with numpy.errstate(divide="ignore"):
        return 20 * numpy.log10(magnitude)


def gain_at(network, frequency):
    """|S21| in dB at one frequency, linear in dB between the two nearest points."""
    frequencies = network.f
    magnitude = _db(numpy.abs(_two_port(network)[:, 1, 0]))
    if frequency < frequencies[0] - EDGE_HZ or frequency > frequencies[-1] + EDGE_HZ:
        raise SparamError(f"{frequency / 1e9:.6g} GHz is outside the sweep {frequencies[0] / 1e9:.6g} to {frequencies[-1] / 1e9:.6g} GHz")
    nearest = int(numpy.argmin(numpy.abs(frequencies - frequency)))
    if abs(frequencies[nearest] - frequency) <= EDGE_HZ:
        return float(magnitude[nearest])
    return float(numpy.interp(frequency, frequencies, magnitude))


def _at_centre(network, frequency, what):
    frequencies = network.f
    index = int(numpy.argmin(numpy.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > EDGE_HZ:
        raise SparamError(f"no point at {frequency / 1e9:.6g} GHz for the {what}")
    return index


def section_figures(network, centre=CENTRE_HZ, band=BAND_HZ, delay_deg=90.0):
    """Figures of a differential quarter-wave section, a four-port in PORTS order in its own z0.

    The transmission phase is that of S21dd at the centre (a delay of 90 degrees reads -90),
    and the return loss is the worse end's over the band.
    """
    differential, _ = mixed_mode(network)
    frequencies = network.f
    inside = _window(frequencies, *band, BAND_STEP_HZ, "band")
    index = _at_centre(differential, centre, "transmission phase")
    transmission = differential.s[index, 1, 0]
    if transmission == 0:
        raise SparamError(f"no transmission at {centre / 1e9:.6g} GHz")
    phase = math.degrees(numpy.angle(transmission))
    error = (phase + delay_deg + 180.0) % 360.0 - 180.0
    reflection = numpy.maximum(numpy.abs(differential.s[:, 0, 0]), numpy.abs(differential.s[:, 1, 1]))
    return {
        "phase_deg": phase,
        "phase_error_deg": abs(error),
        "loss_db": float(-_db(abs(transmission))),
        "s11_db": float(numpy.max(_db(reflection[inside]))),
    }


def figures(network):
    """The sp bench's figures of a four-port in PORTS order."""
    differential, common = mixed_mode(network)
    frequencies = network.f

    band = _window(frequencies, *BAND_HZ, BAND_STEP_HZ, "band")
    span = _window(frequencies, *RANGE_HZ, RANGE_STEP_HZ, "range")

    s11 = _db(numpy.abs(differential.s[:, 0, 0]))
    return {
        "gain_db": gain_at(differential, CENTRE_HZ),
        "s11_db": float(numpy.max(s11[band])),
        "k_min": float(numpy.min(rollett_k(differential)[span])),
        "delta_max": float(numpy.max(delta(differential)[span])),
        "k_cm_min": float(numpy.min(rollett_k(common)[span])),
        "delta_cm_max": float(numpy.max(delta(common)[span])),
    }
