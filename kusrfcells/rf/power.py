import math
import numbers
from dataclasses import dataclass

import numpy

POINTS_PER_PERIOD = 64
DC_CHECK_LIMIT_PCT = 1.0
SETTLE_DB = 0.02
SETTLE_REL = 0.005
THERMAL_TOL_K = 0.5

# a window end may sit this far (in periods) outside the record
_EDGE_SLACK = 1e-6


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value:g}")
    return value


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if not math.isfinite(value) or value != int(value):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    return int(value)


def _periods(periods):
    count = _whole(periods, "period count")
    if count <= 0 or count % 2:
        raise ValueError(f"period count must be a positive even whole number, got {periods!r}")
    return count


def _trace(values, name, length=None):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {values.shape}")
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if length is not None and values.size != length:
        raise ValueError(f"{name} has {values.size} points, time has {length}")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return values


def _time(time):
    time = _trace(time, "time")
    if time.size < 2:
        raise ValueError("time has a single point")
    if numpy.any(numpy.diff(time) <= 0):
        step = int(numpy.argmax(numpy.diff(time) <= 0))
        raise ValueError(f"time is not increasing at point {step + 1} ({time[step]:g} s, then {time[step + 1]:g} s)")
    return time


def _span(time, f0, periods, end):
    f0 = _positive(f0, "f0")
    count = _periods(periods)
    end = _finite(end, "window end")
    length = count / f0
    start = end - length
    slack = _EDGE_SLACK / f0
    if start < time[0] - slack or end > time[-1] + slack:
        raise ValueError(
            f"window of {count} periods from {start:g} s to {end:g} s is not inside the record "
            f"({time[0]:g} s to {time[-1]:g} s)"
        )
    return f0, count, start, end


def _product(voltage, current, length):
    current = _trace(current, "current", length)
    if numpy.ndim(voltage) == 0:
        return _finite(voltage, "voltage") * current
    return _trace(voltage, "voltage", length) * current


def _resample(time, signal, f0, periods, end, points_per_period):
    time = _time(time)
    signal = _trace(signal, "signal", time.size)
    f0, count, start, end = _span(time, f0, periods, end)
    per_period = _whole(points_per_period, "points per period")
    # an even count puts the Nyquist bin on a harmonic
    if per_period < 4 or per_period % 2:
        raise ValueError(f"points per period must be even and at least 4, got {per_period}")
    points = count * per_period
    times = start + (end - start) * numpy.arange(points) / points
    return times, numpy.interp(times, time, signal)


def window(time, signal, f0, periods, end, points_per_period=POINTS_PER_PERIOD):
    """Signal resampled uniformly over whole periods ending at end.

    The samples start at the window's start and stop one step short of its
    end, so the window is one period of the DFT.
    """
    return _resample(time, signal, f0, periods, end, points_per_period)[1]


def phasor(time, signal, f0, periods, end, harmonic=1):
    """Peak complex amplitude of harmonic k, so that signal ~ Re(a exp(j k w0 t)).

    Integrated by trapezoids on the record's own points, because linear
    resampling of a record stepped at a fortieth of a period reads a sine's
    power 0.41 % low. The phase is referred to t = 0, not to the window start.
    """
    order = _whole(harmonic, "harmonic")
    if order < 1:
        raise ValueError(f"harmonic must be 1 or more, got {harmonic!r}; use dc() for the mean")
    time = _time(time)
    signal = _trace(signal, "signal", time.size)
    f0, _, start, end = _span(time, f0, periods, end)
    inside = (time > start) & (time < end)
    edges = numpy.concatenate(([start], time[inside], [end]))
    values = numpy.concatenate(([numpy.interp(start, time, signal)], signal[inside], [numpy.interp(end, time, signal)]))
    product = values * numpy.exp(-2j * numpy.pi * order * f0 * edges)
    area = numpy.sum(0.5 * (product[1:] + product[:-1]) * numpy.diff(edges))
    return 2.0 * area / (end - start)


def dc(time, signal, f0, periods, end, points_per_period=POINTS_PER_PERIOD):
    values = window(time, signal, f0, periods, end, points_per_period)
    return float(numpy.mean(values))


def fundamental_power(time, v_plus, v_minus, f0, periods, end, r_load):
    """Fundamental power of v_plus - v_minus in a differential load r_load (W)."""
    r_load = _positive(r_load, "load resistance")
    time = _time(time)
    differential = _trace(v_plus, "v_plus", time.size) - _trace(v_minus, "v_minus", time.size)
    amplitude = phasor(time, differential, f0, periods, end, 1)
    return abs(amplitude) ** 2 / (2.0 * r_load)


def dc_power_fft(time, voltage, current, f0, periods, end, points_per_period=POINTS_PER_PERIOD):
    """Mean of voltage * current over the window, from DFT bin 0 (W).

    current is what the supply delivers, so ngspice's branch current of a
    voltage source is passed negated. voltage may be a constant.
    """
    time = _time(time)
    power = _product(voltage, current, time.size)
    return dc(time, power, f0, periods, end, points_per_period)


def dc_power_trapz(time, voltage, current, f0, periods, end):
    """Mean of voltage * current over the window by trapezoids on the record's own points (W)."""
    time = _time(time)
    power = _product(voltage, current, time.size)
    f0, _, start, end = _span(time, f0, periods, end)
    inside = (time > start) & (time < end)
    edges = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.concatenate(([numpy.interp(start, time, power)], power[inside], [numpy.interp(end, time, power)]))
    area = numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(edges))
    return float(area / (end - start))


def dc_check_pct(fft, trapz):
    """Difference of the two DC powers in percent of the larger magnitude."""
    fft = _finite(fft, "DC power from the FFT")
    trapz = _finite(trapz, "DC power from integration")
    larger = max(abs(fft), abs(trapz))
    if larger == 0:
        raise ValueError("both DC powers are zero, the supply is not connected or not measured")
    return 100.0 * abs(fft - trapz) / larger


def available_power(v_open_peak, r_source):
    """Available power of a sine of open-circuit peak v_open_peak behind r_source (W)."""
    v_open_peak = _finite(v_open_peak, "open-circuit amplitude")
    r_source = _positive(r_source, "source resistance")
    return v_open_peak**2 / (8.0 * r_source)


def pae_pct(pout, pin_available, pdc):
    pout = _finite(pout, "output power")
    pin_available = _finite(pin_available, "available input power")
    pdc = _finite(pdc, "DC power")
    if pdc <= 0:
        raise ValueError(f"DC power must be positive, got {pdc:g} W")
    return 100.0 * (pout - pin_available) / pdc


def _figures(figures, label):
    if not isinstance(figures, dict):
        raise ValueError(f"{label} window is not a table of figures")
    checked = {}
    for key, value in figures.items():
        if key != "pout" and not (isinstance(key, str) and key.startswith("pdc:") and len(key) > 4):
            raise ValueError(f"{label} window has unknown figure {key!r}")
        if value is None:
            raise ValueError(f"{label} window is missing {key}")
        checked[key] = _finite(value, f"{key} of the {label} window")
    if "pout" not in checked:
        raise ValueError(f"{label} window is missing pout")
    if checked["pout"] <= 0:
        raise ValueError(f"pout of the {label} window must be positive, got {checked['pout']:g} W")
    return checked


def settle_moves(first, second):
    """Movement between two windows: pout in dB, and each supply's DC power as a share of the first window's total.

    A share of the total, not of the supply's own power, because a bias
    supply whose net current passes through zero (a common-base base that
    avalanche reverses) would otherwise never count as settled.
    """
    first = _figures(first, "first")
    second = _figures(second, "second")
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise ValueError(f"windows do not hold the same figures, differing in {', '.join(missing)}")
    moves = {"pout": abs(10.0 * math.log10(second["pout"] / first["pout"]))}
    total = sum(abs(value) for key, value in first.items() if key != "pout")
    for key in sorted(first):
        if key == "pout":
            continue
        before, after = first[key], second[key]
        if before == after:
            moves[key] = 0.0
        elif total == 0:
            moves[key] = math.inf
        else:
            moves[key] = abs(after - before) / total
    return moves


def settled(first, second, db_tol=SETTLE_DB, rel_tol=SETTLE_REL):
    db_tol = _positive(db_tol, "dB tolerance")
    rel_tol = _positive(rel_tol, "relative tolerance")
    moves = settle_moves(first, second)
    return all(move < (db_tol if key == "pout" else rel_tol) for key, move in moves.items())


def thermal_target(temperature_start, temperature_end, window_s, tau_s):
    """Steady temperature of a first-order node from two samples window_s apart.

    Works on scalars or arrays, and on temperatures or rises alike.
    """
    window_s = _positive(window_s, "window length")
    tau_s = _positive(tau_s, "thermal time constant")
    start = numpy.asarray(temperature_start, dtype=float)
    end = numpy.asarray(temperature_end, dtype=float)
    if start.shape != end.shape:
        raise ValueError(f"start and end temperatures differ in shape, {start.shape} and {end.shape}")
    if not (numpy.all(numpy.isfinite(start)) and numpy.all(numpy.isfinite(end))):
        raise ValueError("temperatures contain NaN or infinite values")
    target = end + (end - start) / numpy.expm1(window_s / tau_s)
    return float(target) if target.ndim == 0 else target


def thermal_converged(targets, present, tol_k=THERMAL_TOL_K):
    """True when every device's present temperature is within tol_k of its target."""
    tol_k = _positive(tol_k, "temperature tolerance")
    if not isinstance(targets, dict) or not isinstance(present, dict):
        raise ValueError("targets and present temperatures must be tables by device")
    if not targets:
        raise ValueError("no device temperatures given")
    if set(targets) != set(present):
        differing = sorted(map(str, set(targets) ^ set(present)))
        raise ValueError(f"devices differ between targets and present temperatures: {', '.join(differing)}")
    worst = max(
        abs(_finite(targets[name], f"target of {name}") - _finite(present[name], f"temperature of {name}"))
        for name in targets
    )
    return worst <= tol_k


def spur_dbc(time, v_diff, f0, periods, end, points_per_period=POINTS_PER_PERIOD, v_common=None):
    """Largest line of the window away from DC and the harmonics, in dB below the fundamental.

    Only the harmonic bins themselves are left out. A coherent window has no
    leakage from a steady harmonic, so the bins beside it are lines like any
    other. With v_common, the lines of the common-mode voltage count too,
    against the same differential fundamental, so that a common-mode
    oscillation is not missed. Returns -inf when every other bin is exactly zero.
    """
    count = _periods(periods)
    spectrum = numpy.abs(numpy.fft.rfft(window(time, v_diff, f0, periods, end, points_per_period)))
    fundamental = spectrum[count]
    if fundamental == 0:
        raise ValueError("the window holds no fundamental")
    spectra = [spectrum]
    if v_common is not None:
        spectra.append(numpy.abs(numpy.fft.rfft(window(time, v_common, f0, periods, end, points_per_period))))
    largest = 0.0
    for values in spectra:
        bins = numpy.arange(values.size)
        others = values[(bins > 0) & (bins % count != 0)]
        if others.size:
            largest = max(largest, others.max())
    if largest == 0:
        return -math.inf
    return 20.0 * math.log10(largest / fundamental)


def backoff_pae(levels, backoff_db=6.0):
    """PAE at Psat - backoff_db, interpolated in pout_dbm on the levels below Psat.

    levels holds (pout_dbm, pae_pct) pairs in any order.
    """
    backoff_db = _positive(backoff_db, "back-off")
    table = []
    for entry in levels:
        try:
            pout, pae = entry
        except (TypeError, ValueError):
            raise ValueError(f"level {entry!r} is not a (pout_dbm, pae_pct) pair") from None
        table.append((_finite(pout, "pout_dbm"), _finite(pae, "pae_pct")))
    if not table:
        raise ValueError("no drive levels given")
    psat = max(pout for pout, _ in table)
    target = psat - backoff_db
    below = [level for level in table if level[0] <= target]
    if not below:
        lowest = min(pout for pout, _ in table)
        raise ValueError(
            f"the sweep's lowest output {lowest:.2f} dBm is above Psat - {backoff_db:g} dB = {target:.2f} dBm"
        )
    under = max(pout for pout, _ in below)
    over = min(pout for pout, _ in table if pout >= target)
    lower = {pae for pout, pae in table if pout == under}
    upper = {pae for pout, pae in table if pout == over}
    if len(lower) > 1 or len(upper) > 1:
        raise ValueError("two levels share one output power with different PAE")
    (lower,), (upper,) = lower, upper
    if over == under:
        return lower
    return lower + (upper - lower) * (target - under) / (over - under)


def peak_abs(values_by_name):
    """(name, value) of the largest magnitude over several waveforms, with its sign."""
    if not isinstance(values_by_name, dict) or not values_by_name:
        raise ValueError("no waveforms given")
    best = None
    for name, values in values_by_name.items():
        values = _trace(numpy.atleast_1d(values), f"waveform {name}")
        index = int(numpy.argmax(numpy.abs(values)))
        if best is None or abs(values[index]) > abs(best[1]):
            best = (name, float(values[index]))
    return best


@dataclass(frozen=True)
class Saturation:
    psat_dbm: float
    pae_peak_pct: float
    level: int
    pin_dbm: float
    curve: tuple


def saturation(levels, compression_db=4.0):
    """Psat: the largest output up to compression_db of gain compression against the first level.

    levels holds (pin_dbm, pout_dbm, pae_pct) in rising drive. The output
    and PAE at exactly compression_db are interpolated linearly in dB on the
    segment where the compression first crosses it, and level is the index
    of the first level at or past it. curve holds the (pout_dbm, pae_pct)
    points up to that crossing, for the back-off interpolation.
    """
    limit = _positive(compression_db, "compression")
    table = []
    for entry in levels:
        try:
            pin, pout, pae = entry
        except (TypeError, ValueError):
            raise ValueError(f"level {entry!r} is not a (pin_dbm, pout_dbm, pae_pct) triple") from None
        table.append((_finite(pin, "pin_dbm"), _finite(pout, "pout_dbm"), _finite(pae, "pae_pct")))
    if len(table) < 2:
        raise ValueError(f"{len(table)} drive levels, at least two are needed to find the compression")
    for index in range(1, len(table)):
        if table[index][0] <= table[index - 1][0]:
            raise ValueError(f"drive does not rise at level {index} ({table[index - 1][0]:g} dBm, "
                             f"then {table[index][0]:g} dBm)")

    gain_ss = table[0][1] - table[0][0]
    compression = [gain_ss - (pout - pin) for pin, pout, _ in table]
    crossing = next((index for index, value in enumerate(compression) if value >= limit), None)
    if crossing is None:
        worst = max(range(len(table)), key=lambda index: compression[index])
        raise ValueError(f"gain compression reaches only {compression[worst]:.3f} dB (level {worst}, "
                         f"{table[worst][0]:g} dBm), short of {limit:g} dB")

    before, after = table[crossing - 1], table[crossing]
    if compression[crossing] == limit:
        pin, pout, pae = after
    else:
        fraction = (limit - compression[crossing - 1]) / (compression[crossing] - compression[crossing - 1])
        pin, pout, pae = (low + fraction * (high - low) for low, high in zip(before, after))
    curve = tuple((level[1], level[2]) for level in table[:crossing]) + ((pout, pae),)
    return Saturation(
        psat_dbm=max(point[0] for point in curve),
        pae_peak_pct=max(point[1] for point in curve),
        level=crossing,
        pin_dbm=pin,
        curve=curve,
    )
