"""Quarter-wave CLC sections of the Doherty stage and the load modulation they give.

A section of impedance Z at f0 is a series L = Z / (2 pi f0) between two
shunt C = 1 / (2 pi f0 Z). Whatever capacitance already sits at a section's
end (a device's output, the inductor's own oxide capacitance, wiring) is
taken off that end's shunt C, and a section whose capacitor would go
negative is refused.
"""

import cmath
import math
from dataclasses import dataclass

import numpy

F0 = 28e9
R_LOAD = 50.0

Z_T1 = R_LOAD
Z_T2 = R_LOAD / math.sqrt(2)
Z_SPLIT = 50.0

# aux current at the combining node against the main's at its output
AUX_PHASE_DEG = -90.0


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Section:
    name: str
    impedance: float
    frequency: float
    inductance: float
    shunt_in: float
    shunt_out: float
    absorbed_in: float = 0.0
    absorbed_out: float = 0.0

    @property
    def full_shunt(self):
        return 1 / (2 * math.pi * self.frequency * self.impedance)


def _number(name, value, zero_allowed=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SizingError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero_allowed):
        kind = "zero or positive" if zero_allowed else "positive"
        raise SizingError(f"{name} must be {kind} and finite, got {value!r}")
    return value


def _positive(name, value):
    return _number(name, value)


def _absorbed(name, value):
    return _number(name, value, zero_allowed=True)


def quarter_wave(name, impedance, frequency=F0, absorbed_in=0.0, absorbed_out=0.0):
    impedance = _positive(f"{name}: impedance", impedance)
    frequency = _positive(f"{name}: frequency", frequency)
    absorbed_in = _absorbed(f"{name}: capacitance at the input", absorbed_in)
    absorbed_out = _absorbed(f"{name}: capacitance at the output", absorbed_out)
    omega = 2 * math.pi * frequency
    full = 1 / (omega * impedance)
    for end, absorbed in (("input", absorbed_in), ("output", absorbed_out)):
        if absorbed >= full:
            raise SizingError(
                f"{name}: {absorbed * 1e15:.1f} fF already at the {end} is more than the "
                f"{full * 1e15:.1f} fF shunt capacitor of a {impedance:g} ohm section at {frequency / 1e9:g} GHz")
    return Section(name, impedance, frequency, impedance / omega, full - absorbed_in, full - absorbed_out,
                   absorbed_in, absorbed_out)


def sections(frequency=F0):
    """The stage's sections without any absorbed capacitance, as the stand-alone cells are drawn."""
    return {
        "t1": quarter_wave("t1", Z_T1, frequency),
        "t2": quarter_wave("t2", Z_T2, frequency),
        "split": quarter_wave("split", Z_SPLIT, frequency),
    }


def inductances(frequency=F0):
    return {name: section.inductance for name, section in sections(frequency).items()}


# two-port algebra

def series(z):
    return numpy.array([[1, z], [0, 1]], dtype=complex)


def shunt(y):
    return numpy.array([[1, 0], [y, 1]], dtype=complex)


def abcd(section, frequency, inductor_q=math.inf):
    """ABCD matrix of one lumped section, the inductor with series R = omega L / Q."""
    frequency = _positive("frequency", frequency)
    omega = 2 * math.pi * frequency
    resistance = 0.0 if math.isinf(inductor_q) else omega * section.inductance / _positive("inductor Q", inductor_q)
    return (shunt(1j * omega * section.shunt_in)
            @ series(resistance + 1j * omega * section.inductance)
            @ shunt(1j * omega * section.shunt_out))


def input_impedance(matrix, load):
    (a, b), (c, d) = matrix
    return (a * load + b) / (c * load + d)


@dataclass(frozen=True)
class Loads:
    ratio: float
    main: complex
    aux: complex
    node: complex


def _ratio(ratio):
    return _number("current ratio", ratio, zero_allowed=True)


def load_modulation(ratio, t1, t2, load=R_LOAD, frequency=F0, aux_phase_deg=AUX_PHASE_DEG, inductor_q=math.inf):
    """Loads seen by the main (at T1's input) and the auxiliary (at the combining node).

    The main drives T1 with a unit current; the auxiliary injects ratio times that current
    at the combining node, shifted by aux_phase_deg; T2 carries the node to the load.
    The network is solved from the sections' own ABCD matrices, not from the closed form.
    """
    ratio = _ratio(ratio)
    load = _positive("load", load)
    (a1, b1), (c1, d1) = abcd(t1, frequency, inductor_q)
    node_load = input_impedance(abcd(t2, frequency, inductor_q), load)

    # unknowns: main voltage, node voltage, current out of T1 into the node
    main_current = 1.0
    aux_current = ratio * cmath.exp(1j * math.radians(aux_phase_deg))
    system = numpy.array([
        [1, -a1, -b1],
        [0, -c1, -d1],
        [0, 1, -node_load],
    ], dtype=complex)
    rhs = numpy.array([0, -main_current, node_load * aux_current], dtype=complex)
    main_voltage, node_voltage, _ = numpy.linalg.solve(system, rhs)

    aux = complex(math.inf) if ratio == 0 else node_voltage / aux_current
    return Loads(ratio, main_voltage / main_current, aux, node_load)


def closed_form(ratio, z_t1=Z_T1, z_t2=Z_T2, load=R_LOAD):
    """Ideal quarter-wave inverters with the auxiliary in quadrature: (main, auxiliary) loads."""
    ratio = _ratio(ratio)
    main = z_t1 ** 2 * load / z_t2 ** 2 - z_t1 * ratio
    aux = math.inf if ratio == 0 else z_t1 / ratio
    return main, aux


# matching networks of the stage's input

# each branch at the split junction, so the junction sits at half of it
R_BRANCH = 50.0
R_SOURCE = 50.0
INPUT_SECTIONS = 2


@dataclass(frozen=True)
class HighPass:
    """Shunt L at the high-resistance end, series C towards the low one."""
    name: str
    shunt_l: float
    series_c: float


def branch_match(name, conductance, susceptance, resistance=R_BRANCH, frequency=F0):
    """Shunt L across an input of G + jB and a series C ahead of it, so that the pair looks like `resistance`.

    The shunt L also feeds the base bias, and the series C blocks it from the junction. The input's
    parallel resistance 1/G must be above `resistance`.
    """
    conductance = _positive(f"{name}: conductance", conductance)
    susceptance = _number(f"{name}: susceptance", susceptance, zero_allowed=True)
    resistance = _positive(f"{name}: resistance", resistance)
    frequency = _positive(f"{name}: frequency", frequency)
    if conductance * resistance >= 1:
        raise SizingError(f"{name}: a parallel resistance of {1 / conductance:.1f} ohm is not above {resistance:g} ohm")
    omega = 2 * math.pi * frequency
    # the net susceptance left at the input must be inductive, -sqrt(G/R - G^2)
    left = -math.sqrt(conductance / resistance - conductance ** 2)
    shunt_l = 1 / (omega * (susceptance - left))
    reactance = -left / (conductance ** 2 + left ** 2)
    return HighPass(name, shunt_l, 1 / (omega * reactance))


def input_match(high=R_SOURCE, low=R_BRANCH / 2, sections=INPUT_SECTIONS, frequency=F0):
    """High-pass L-sections of equal Q from the source down to the junction; the series Cs block DC."""
    high = _positive("source resistance", high)
    low = _positive("junction resistance", low)
    frequency = _positive("frequency", frequency)
    if not isinstance(sections, int) or sections < 1:
        raise SizingError(f"sections must be a whole number of at least 1, got {sections!r}")
    if low >= high:
        raise SizingError(f"the junction's {low:g} ohm must be below the source's {high:g} ohm")
    omega = 2 * math.pi * frequency
    ratio = (high / low) ** (1 / sections)
    quality = math.sqrt(ratio - 1)
    found = []
    for index in range(sections):
        upper = high / ratio ** index
        lower = upper / ratio
        found.append(HighPass(f"in{index + 1}", upper / (quality * omega), 1 / (omega * quality * lower)))
    return found
