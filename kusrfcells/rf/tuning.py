"""Ideal bench matching of a differential cell at one frequency.

The bench elements sit on each side to ground: an output inductor that
cancels the cell's output susceptance and, at each input, a lossless
L-section (shunt C at the 50 ohm source, series L towards the base) that
conjugately matches the input. Both are found from the cell's own
differential two-port, so the schematic and every extracted view get their
own tuning.
"""

import math
from dataclasses import dataclass

import numpy

R_SIDE = 50.0
R_DIFF = 2 * R_SIDE
ITERATIONS = 8


class TuningError(ValueError):
    pass


@dataclass
class Tuning:
    frequency: float
    ltank_side: float
    lmatch_side: float
    cmatch_side: float
    gain_db: float
    zin_side: complex


def _y(s, z0):
    identity = numpy.eye(2)
    return numpy.linalg.solve((identity + s).T, (identity - s).T).T / z0


def transducer_gain(y, source, load):
    """G_T of a two-port in Y parameters between source and load admittances."""
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    denominator = abs((y11 + source) * (y22 + load) - y12 * y21) ** 2
    return 4 * source.real * load.real * abs(y21) ** 2 / denominator


def tune(s_dd, frequency, z0=R_DIFF, series_block=None):
    """Tank and input match for the differential S matrix s_dd (reference z0) at frequency.

    series_block is a DC-blocking capacitor in the series arm of each input
    match; its reactance is taken back out of the series inductor.
    """
    s = numpy.asarray(s_dd, dtype=complex)
    if s.shape != (2, 2) or not numpy.all(numpy.isfinite(s)):
        raise TuningError(f"expected a finite 2x2 S matrix, got {s!r}")
    if frequency <= 0:
        raise TuningError(f"frequency must be positive, got {frequency}")
    omega = 2 * math.pi * frequency
    y = _y(s, z0)
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]

    # the tank and the matched source depend on each other through y12
    source = 1 / R_DIFF + 0j
    load = 1 / R_DIFF + 0j
    for _ in range(ITERATIONS):
        output = y22 - y12 * y21 / (y11 + source)
        load = 1 / R_DIFF - 1j * output.imag
        entry = y11 - y12 * y21 / (y22 + load)
        if entry.real <= 0:
            raise TuningError(f"input conductance is not positive ({entry.real:.4g} S): no passive match")
        source = entry.conjugate()
    if output.imag <= 0:
        raise TuningError(f"output susceptance is inductive ({output.imag:.4g} S): a tank inductor cannot cancel it")

    # a grounded element on each side looks half as large across the pair
    ltank_side = 1 / (omega * output.imag) / 2
    zin_side = 1 / entry / 2
    resistance, reactance = zin_side.real, zin_side.imag
    if resistance >= R_SIDE:
        raise TuningError(f"input resistance {resistance:.3g} ohm a side is not below the {R_SIDE:g} ohm source")
    q = math.sqrt(R_SIDE / resistance - 1)
    series = q * resistance - reactance
    if series_block is not None:
        series += 1 / (omega * series_block)
    if series <= 0:
        raise TuningError(f"the input match needs a series capacitor ({series:.3g} ohm), not an inductor")
    gain = transducer_gain(y, source, load)
    return Tuning(frequency, ltank_side, series / omega, q / (R_SIDE * omega), 10 * math.log10(gain), zin_side)
