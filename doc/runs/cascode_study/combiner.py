import math

import numpy

F0 = 28e9
OMEGA = 2 * math.pi * F0
R_LOAD = 50.0
MIM_SERIES_OHM = 0.055
Z_T1, L_T1, C_T1 = 50.0, 284e-12, 114e-15
Z_T2, L_T2, C_T2 = 35.36, 201e-12, 161e-15


def coil(inductance, q):
    return OMEGA * inductance * (1j + 1 / q)


def mim(capacitance):
    # cap_cmim in the kit is the plate capacitance behind 55 mohm, nothing more
    return 1 / (1j * OMEGA * capacitance) + MIM_SERIES_OHM


def series(z):
    return numpy.array([[1, z], [0, 1]], dtype=complex)


def shunt(y):
    return numpy.array([[1, 0], [y, 1]], dtype=complex)


def chain(*parts):
    total = numpy.eye(2, dtype=complex)
    for part in parts:
        total = total @ part
    return total


def delivered_ratio(abcd, z_load):
    """Power into z_load over the power into the network's input, for any drive."""
    (a, b), (c, d) = abcd
    v2 = 1.0
    i2 = v2 / z_load
    v1 = a * v2 + b * i2
    i1 = c * v2 + d * i2
    p_in = (v1 * i1.conjugate()).real / 2
    p_out = (v2 * i2.conjugate()).real / 2
    return p_out / p_in, v1 / i1


def db(ratio):
    return 10 * math.log10(ratio)


def sections(q_coil, c_out_main=0.0, c_out_aux=0.0, y_aux_off=0.0, l_feed=None, q_feed=15.0):
    """ABCD of T1 (main side to node) and of the node shunt plus T2 and the output block (node to load)."""
    t1_input = mim(C_T1 - c_out_main) if C_T1 > c_out_main else None
    t1 = chain(shunt(1 / t1_input) if t1_input is not None else numpy.eye(2), series(coil(L_T1, q_coil)))
    node_c = C_T1 + C_T2 - c_out_aux
    y_node = 1 / mim(node_c) + y_aux_off
    if l_feed is not None:
        # the centre-tapped VCC feed is a shunt coil a side, and extra node C cancels it
        y_node += 1 / coil(l_feed, q_feed) + 1 / mim(1 / (OMEGA ** 2 * l_feed))
    block = series(mim(2e-12) - 1 / (1j * OMEGA * 2e-12))
    t2 = chain(shunt(y_node), series(coil(L_T2, q_coil)), shunt(1 / mim(C_T2)), block)
    return t1, t2


def back_off(q_coil, **options):
    """Main alone: loss of T1, of the node and T2, and the impedance that the main sees."""
    t1, t2 = sections(q_coil, **options)
    eta_t2, z_node = delivered_ratio(t2, R_LOAD)
    eta_t1, z_main = delivered_ratio(t1, z_node)
    return {"t1_db": -db(eta_t1), "t2_db": -db(eta_t2), "total_db": -db(eta_t1 * eta_t2),
            "z_node": z_node, "z_main": z_main}


def saturation(q_coil, aux_ratio=1.0, **options):
    """Main and auxiliary as current sources, the auxiliary 90 degrees behind; losses at full drive.

    aux_ratio is the auxiliary's fundamental current over the main's.
    """
    t1, t2 = sections(q_coil, **{key: value for key, value in options.items() if key != "y_aux_off"})
    (a1, b1), (c1, d1) = t1
    (a2, b2), (c2, d2) = t2
    y_t2 = (c2 * R_LOAD + d2) / (a2 * R_LOAD + b2)
    # node voltage vn, main voltage vm: T1 gives vm = a1 vn + b1 i_out, im = c1 vn + d1 i_out
    main_current = 1.0

    def state(phase):
        aux_current = aux_ratio * main_current * complex(math.cos(phase), math.sin(phase))
        # i_out = (main_current - c1 vn) / d1 flows into the node with the auxiliary's current
        vn = (main_current / d1 + aux_current) / (y_t2 + c1 / d1)
        i_out = (main_current - c1 * vn) / d1
        vm = a1 * vn + b1 * i_out
        return (phase, vm / main_current, vn, i_out, aux_current, vm)

    # the auxiliary lags by about 90 degrees; the other real solution, near +90, is the anti-phase one
    coarse = min((state(math.radians(-150 + step)) for step in range(121)), key=lambda item: abs(item[1].imag))
    best = min((state(coarse[0] + math.radians(-1 + 0.02 * step)) for step in range(101)),
               key=lambda item: abs(item[1].imag))
    phase, z_main, vn, i_out, aux_current, vm = best
    (a, b), (c, d) = t2
    i_load = vn / (a * R_LOAD + b)
    p_load = abs(i_load) ** 2 * R_LOAD / 2
    p_main = (vm * main_current.conjugate()).real / 2 if isinstance(main_current, complex) else (vm * main_current).real / 2
    p_aux = (vn * aux_current.conjugate()).real / 2
    p_t1_out = (vn * i_out.conjugate()).real / 2
    return {"aux_phase_deg": math.degrees(phase), "z_main": z_main, "z_aux": vn / aux_current,
            "t1_db": -db(p_t1_out / p_main), "t2_db": -db(p_load / (p_t1_out + p_aux)),
            "total_db": -db(p_load / (p_main + p_aux)), "p_load_per_main_a2": p_load,
            "p_main_share": p_main / (p_main + p_aux)}


def input_match(q_coil, r_high=50.0, r_low=25.0, block=1e-12):
    """Two low-pass L sections from r_high to r_low through their geometric mean, behind a DC block."""
    middle = math.sqrt(r_high * r_low)
    parts = [series(mim(block))]
    # the DC block's reactance is taken out of the first series coil
    extra = 1 / (OMEGA * block)
    for high, low in ((r_high, middle), (middle, r_low)):
        q = math.sqrt(high / low - 1)
        capacitance = q / (high * OMEGA)
        inductance = q * low / OMEGA + extra / OMEGA
        extra = 0.0
        parts += [shunt(1 / mim(capacitance)), series(coil(inductance, q_coil))]
    abcd = chain(*parts)
    eta, z_in = delivered_ratio(abcd, r_low)
    gamma = (z_in - r_high) / (z_in + r_high)
    return {"loss_db": -db(eta), "mismatch_db": -db(1 - abs(gamma) ** 2), "z_in": z_in}


def split_branch(q_coil):
    """Quarter-wave CLC to the auxiliary, terminated in 50 ohm at its base: its own loss."""
    abcd = chain(shunt(1 / mim(C_T1)), series(coil(L_T1, q_coil)), shunt(1 / mim(C_T1)))
    eta, z_in = delivered_ratio(abcd, 50.0)
    return {"loss_db": -db(eta), "z_in": z_in}


if __name__ == "__main__":
    for q in (10, 15, 20, 30):
        bo = back_off(q)
        sat = saturation(q)
        print(f"Q {q}: back-off T1 {bo['t1_db']:.3f} T2 {bo['t2_db']:.3f} total {bo['total_db']:.3f} dB, "
              f"main sees {bo['z_main']:.1f}; Psat T1 {sat['t1_db']:.3f} T2 {sat['t2_db']:.3f} "
              f"total {sat['total_db']:.3f} dB, main sees {sat['z_main']:.1f}, aux at {sat['aux_phase_deg']:.0f} deg; "
              f"input {input_match(q)['loss_db']:.3f} dB; split branch {split_branch(q)['loss_db']:.3f} dB")
