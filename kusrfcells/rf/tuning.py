"""Bench matching of a differential cell at one frequency.

The bench elements sit on each side to ground: an output inductor that
cancels the cell's output susceptance and, at each input, an L-section
(shunt C at the 50 ohm source, series L towards the base) that matches the
input to the source. Both are found from the cell's own differential
two-port, so the schematic and every extracted view get their own tuning.
With a finite inductor Q, each inductor carries a series resistance of
omega L / Q and the elements are solved with it in place.
"""

import math
from dataclasses import dataclass

import numpy

R_SIDE = 50.0
R_DIFF = 2 * R_SIDE
INDUCTOR_Q = 15.0
ITERATIONS = 50
CONVERGED = 1e-12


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
    q: float = math.inf
    rtank_side: float = 0.0
    rmatch_side: float = 0.0


def _y(s, z0):
    identity = numpy.eye(2)
    return numpy.linalg.solve((identity + s).T, (identity - s).T).T / z0


def _series(z):
    return numpy.array([[1, z], [0, 1]], dtype=complex)


def _shunt(y):
    return numpy.array([[1, 0], [y, 1]], dtype=complex)


def _quality(q):
    try:
        q = float(q)
    except (TypeError, ValueError):
        raise TuningError(f"inductor Q is not a number: {q!r}") from None
    if math.isnan(q) or q <= 0:
        raise TuningError(f"inductor Q must be positive (infinite for lossless), got {q:g}")
    return q


def _l_section(zin_side, omega, block, q):
    """Series inductor reactance and shunt capacitor susceptance that match zin_side to R_SIDE.

    The inductor's loss X / q sits in the series arm, so its reactance X is
    the larger root of |R + X/q + j(Xin - block + X)|^2 = R_SIDE (R + X/q),
    the condition for a shunt C at the source to bring the arm to R_SIDE.
    """
    resistance, reactance = zin_side.real, zin_side.imag
    if resistance >= R_SIDE:
        raise TuningError(f"input resistance {resistance:.3g} ohm a side is not below the {R_SIDE:g} ohm source")
    loss = 1 / q
    offset = reactance - block
    centre = (resistance - R_SIDE / 2) * loss
    # the discriminant is written without the offset^2 terms that cancel, to keep its precision
    quarter = (resistance * (R_SIDE - resistance) * (1 + loss ** 2) + 2 * offset * centre
               + (centre ** 2 - (offset * loss) ** 2))
    if quarter < 0:
        raise TuningError(f"the series inductor's loss leaves no match of {zin_side:.3g} ohm a side to {R_SIDE:g} ohm")
    inductor = (-(offset + centre) + math.sqrt(quarter)) / (1 + loss ** 2)
    if inductor <= 0:
        raise TuningError(f"the input match needs a series capacitor ({inductor - block:.3g} ohm), not an inductor")
    arm = complex(resistance + inductor * loss, offset + inductor)
    if arm.imag <= 0:
        raise TuningError(f"the input match needs a shunt inductor at the source ({arm:.3g} ohm a side)")
    return inductor, arm.imag / abs(arm) ** 2


def tune(s_dd, frequency, z0=R_DIFF, series_block=None, q=math.inf):
    """Tank and input match for the differential S matrix s_dd (reference z0) at frequency.

    series_block is a DC-blocking capacitor in the series arm of each input
    match; its reactance is taken back out of the series inductor. q is the
    quality factor of both inductors; the default is lossless.
    """
    s = numpy.asarray(s_dd, dtype=complex)
    if s.shape != (2, 2) or not numpy.all(numpy.isfinite(s)):
        raise TuningError(f"expected a finite 2x2 S matrix, got {s!r}")
    if frequency <= 0:
        raise TuningError(f"frequency must be positive, got {frequency}")
    q = _quality(q)
    loss = 1 / q
    omega = 2 * math.pi * frequency
    block = 0.0 if series_block is None else 1 / (omega * series_block)
    y = _y(s, z0)
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    if y21 == 0:
        raise TuningError("the cell has no forward transfer (y21 = 0)")

    # the tank and the match depend on each other through y12, so both are iterated to a fixed point
    source = 1 / R_DIFF + 0j
    for _ in range(ITERATIONS):
        output = y22 - y12 * y21 / (y11 + source)
        if output.imag <= 0:
            raise TuningError(f"output susceptance is inductive ({output.imag:.4g} S): a tank inductor cannot cancel it")
        # R + jwL with R = wL/q cancels the susceptance B when wL (1 + 1/q^2) = 1/B, and adds B/q
        tank = output.imag * (loss - 1j)
        load = 1 / R_DIFF + tank
        entry = y11 - y12 * y21 / (y22 + load)
        if entry.real <= 0:
            raise TuningError(f"input conductance is not positive ({entry.real:.4g} S): no passive match")
        zin_side = 1 / entry / 2
        inductor, shunt = _l_section(zin_side, omega, block, q)
        arm = complex(inductor * loss, inductor - block)
        # a grounded element on each side looks twice as large across the pair
        previous, source = source, 1 / (2 * (arm + 1 / (1 / R_SIDE + 1j * shunt)))
        if abs(source - previous) <= CONVERGED * abs(source):
            break
    else:
        raise TuningError(f"the tank and the input match did not converge in {ITERATIONS} passes")

    # transducer gain of the whole chain between 100 ohm terminations
    cell = -numpy.array([[y22, 1], [y11 * y22 - y12 * y21, y11]]) / y21
    chain = _shunt(1j * shunt / 2) @ _series(2 * arm) @ cell @ _shunt(tank)
    gain = abs(2 / (chain[0, 0] + chain[0, 1] / R_DIFF + chain[1, 0] * R_DIFF + chain[1, 1])) ** 2

    ltank_side = 1 / (omega * output.imag * (1 + loss ** 2)) / 2
    return Tuning(frequency, ltank_side, inductor / omega, shunt / omega, 10 * math.log10(gain), zin_side,
                  q, omega * ltank_side * loss, inductor * loss)


def transfer(s_dd, frequency, tuned, z0=R_DIFF, series_block=None):
    """Complex transducer voltage ratio of the tuned chain at `frequency`, its elements fixed at their tuning.

    The chain is the one that tune() solves at its own frequency: shunt C and series L (with a series block)
    at each input, the cell's differential two-port s_dd, and the tank inductor on each output side, between
    100 ohm terminations. At the tuning frequency its magnitude squared is the tuned gain.
    """
    s = numpy.asarray(s_dd, dtype=complex)
    if s.shape != (2, 2) or not numpy.all(numpy.isfinite(s)):
        raise TuningError(f"expected a finite 2x2 S matrix, got {s!r}")
    if frequency <= 0:
        raise TuningError(f"frequency must be positive, got {frequency}")
    omega = 2 * math.pi * frequency
    y = _y(s, z0)
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    if y21 == 0:
        raise TuningError("the cell has no forward transfer (y21 = 0)")
    cell = -numpy.array([[y22, 1], [y11 * y22 - y12 * y21, y11]]) / y21
    tank = 1 / (2 * complex(tuned.rtank_side, omega * tuned.ltank_side))
    arm = complex(tuned.rmatch_side, omega * tuned.lmatch_side)
    if series_block is not None:
        arm += 1 / (1j * omega * series_block)
    chain = _shunt(1j * omega * tuned.cmatch_side / 2) @ _series(2 * arm) @ cell @ _shunt(tank)
    return 2 / (chain[0, 0] + chain[0, 1] / R_DIFF + chain[1, 0] * R_DIFF + chain[1, 1])


def group_delay(below, above, tuned, z0=R_DIFF, series_block=None):
    """Group delay in seconds of the tuned chain, from its transfer at two (frequency, s_dd) points either side.

    The envelope of a tuned chain with one dominant resonance settles with a time constant equal to its group
    delay at the centre, 2 Q / omega.
    """
    (f_low, s_low), (f_high, s_high) = below, above
    if not 0 < f_low < f_high:
        raise TuningError(f"the two frequencies must rise, got {f_low} and {f_high}")
    ratio = transfer(s_high, f_high, tuned, z0, series_block) / transfer(s_low, f_low, tuned, z0, series_block)
    return -math.atan2(ratio.imag, ratio.real) / (2 * math.pi * (f_high - f_low))
