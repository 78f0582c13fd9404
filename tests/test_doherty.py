import math

import pytest

from kusrfcells.rf import doherty

RATIOS = (0.0, 0.25, 0.5, 0.75, 1.0)


def test_sections_against_hand_values():
    # 28 GHz: 50 ohm gives 284 pH and 114 fF, 35.36 ohm gives 201 pH and 161 fF
    sections = doherty.sections()
    assert sections["t1"].inductance == pytest.approx(284.2e-12, rel=1e-3)
    assert sections["t1"].shunt_in == pytest.approx(113.7e-15, rel=1e-3)
    assert sections["t2"].inductance == pytest.approx(201.0e-12, rel=1e-3)
    assert sections["t2"].shunt_out == pytest.approx(160.8e-15, rel=1e-3)
    assert sections["split"].impedance == 50.0
    assert doherty.inductances()["t2"] == sections["t2"].inductance


def test_absorbed_capacitance_is_subtracted_at_its_own_end():
    section = doherty.quarter_wave("t1", 50.0, absorbed_in=30e-15, absorbed_out=10e-15)
    assert section.shunt_in == pytest.approx(section.full_shunt - 30e-15)
    assert section.shunt_out == pytest.approx(section.full_shunt - 10e-15)
    swapped = doherty.quarter_wave("t1", 50.0, absorbed_in=10e-15, absorbed_out=30e-15)
    assert swapped.shunt_in == pytest.approx(section.shunt_out)
    assert swapped.shunt_out == pytest.approx(section.shunt_in)


def test_absorbed_capacitance_just_under_and_past_the_shunt():
    full = doherty.quarter_wave("t1", 50.0).full_shunt
    assert doherty.quarter_wave("t1", 50.0, absorbed_out=0.999 * full).shunt_out > 0
    with pytest.raises(doherty.SizingError, match="output"):
        doherty.quarter_wave("t1", 50.0, absorbed_out=1.001 * full)
    with pytest.raises(doherty.SizingError, match="input"):
        doherty.quarter_wave("t1", 50.0, absorbed_in=full)


@pytest.mark.parametrize("impedance", [0, -50, math.nan, math.inf, "fifty", None])
def test_garbled_impedance_fails(impedance):
    with pytest.raises(doherty.SizingError):
        doherty.quarter_wave("t1", impedance)


@pytest.mark.parametrize("absorbed", [-1e-15, math.nan, "x"])
def test_garbled_absorbed_capacitance_fails(absorbed):
    with pytest.raises(doherty.SizingError):
        doherty.quarter_wave("t1", 50.0, absorbed_in=absorbed)


def test_load_modulation_from_the_lumped_network():
    sections = doherty.sections()
    first = doherty.load_modulation(0.0, sections["t1"], sections["t2"])
    last = doherty.load_modulation(1.0, sections["t1"], sections["t2"])
    assert first.main == pytest.approx(100.0, abs=1e-9)
    assert math.isinf(first.aux.real)
    assert first.node == pytest.approx(25.0, abs=1e-9)
    assert last.main == pytest.approx(50.0, abs=1e-9)
    assert last.aux == pytest.approx(50.0, abs=1e-9)

    previous_main, previous_aux = math.inf, math.inf
    for ratio in RATIOS:
        loads = doherty.load_modulation(ratio, sections["t1"], sections["t2"])
        main, aux = doherty.closed_form(ratio)
        assert loads.main == pytest.approx(main, abs=1e-9)
        assert abs(loads.main.imag) < 1e-9
        if ratio:
            assert loads.aux == pytest.approx(aux, rel=1e-9)
        assert loads.main.real < previous_main and loads.aux.real <= previous_aux
        previous_main, previous_aux = loads.main.real, loads.aux.real


def test_exchanged_sections_change_the_back_off_load():
    sections = doherty.sections()
    right = doherty.load_modulation(0.0, sections["t1"], sections["t2"])
    exchanged = doherty.load_modulation(0.0, sections["t2"], sections["t1"])
    assert exchanged.main == pytest.approx(25.0, abs=1e-9)
    assert abs(exchanged.main - right.main) > 50


def test_auxiliary_in_the_wrong_quadrature_raises_the_main_load():
    sections = doherty.sections()
    wrong = doherty.load_modulation(1.0, sections["t1"], sections["t2"], aux_phase_deg=90.0)
    assert wrong.main == pytest.approx(150.0, abs=1e-9)


def test_off_centre_the_lumped_sections_leave_the_closed_form():
    sections = doherty.sections()
    loads = doherty.load_modulation(0.0, sections["t1"], sections["t2"], frequency=26.5e9)
    assert abs(loads.main - 100.0) > 5


def test_inductor_loss_lowers_the_back_off_load():
    sections = doherty.sections()
    lossy = doherty.load_modulation(0.0, sections["t1"], sections["t2"], inductor_q=15)
    # T2's loss adds to the node's 25 ohm, which T1 inverts into less than 100 ohm
    assert 80 < lossy.main.real < 100


@pytest.mark.parametrize("ratio", [-0.1, math.nan, math.inf, "half", None])
def test_garbled_current_ratio_fails(ratio):
    sections = doherty.sections()
    with pytest.raises(doherty.SizingError):
        doherty.load_modulation(ratio, sections["t1"], sections["t2"])
    with pytest.raises(doherty.SizingError):
        doherty.closed_form(ratio)


def test_garbled_load_fails():
    sections = doherty.sections()
    with pytest.raises(doherty.SizingError):
        doherty.load_modulation(0.5, sections["t1"], sections["t2"], load=0)


def _network_input(elements, load, frequency=doherty.F0):
    """Input impedance of a ladder of ('shunt_l' | 'series_c', value) from the input side onto a load."""
    omega = 2 * math.pi * frequency
    impedance = load
    for kind, value in reversed(elements):
        if kind == "series_c":
            impedance = impedance + 1 / (1j * omega * value)
        else:
            impedance = 1 / (1 / impedance + 1 / (1j * omega * value))
    return impedance


def test_input_match_against_hand_values():
    # Q = sqrt(sqrt(2) - 1) = 0.6436 a section; 50 ohm / (Q omega) = 441.6 pH, 1 / (omega Q 35.36 ohm) = 249.8 fF
    first, second = doherty.input_match()
    assert first.shunt_l == pytest.approx(441.6e-12, rel=1e-3)
    assert first.series_c == pytest.approx(249.8e-15, rel=1e-3)
    assert second.shunt_l == pytest.approx(312.3e-12, rel=1e-3)
    assert second.series_c == pytest.approx(353.3e-15, rel=1e-3)
    chain = [("shunt_l", first.shunt_l), ("series_c", first.series_c),
             ("shunt_l", second.shunt_l), ("series_c", second.series_c)]
    assert _network_input(chain, 25.0) == pytest.approx(50.0, abs=1e-6)


def test_branch_match_brings_the_input_to_the_branch_resistance():
    # G = 2.51 mS and B = 18.4 mS: the net susceptance left is -sqrt(G/50 - G^2) = -6.63 mS,
    # so 1 / (omega L) = 25.03 mS (227.1 pH) and the series C cancels 132.2 ohm (43.0 fF)
    match = doherty.branch_match("main", 2.51e-3, 18.4e-3)
    assert match.shunt_l == pytest.approx(227.1e-12, rel=2e-3)
    assert match.series_c == pytest.approx(43.07e-15, rel=2e-3)
    omega = 2 * math.pi * doherty.F0
    load = 1 / complex(2.51e-3, 18.4e-3)
    seen = _network_input([("series_c", match.series_c), ("shunt_l", match.shunt_l)], load)
    assert seen == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("conductance, fits", [(0.999 / 50, True), (1.001 / 50, False)])
def test_branch_match_needs_a_parallel_resistance_above_the_branch(conductance, fits):
    if fits:
        assert doherty.branch_match("main", conductance, 10e-3).series_c > 0
    else:
        with pytest.raises(doherty.SizingError, match="not above 50 ohm"):
            doherty.branch_match("main", conductance, 10e-3)


@pytest.mark.parametrize("conductance, susceptance", [(0.0, 1e-3), (-1e-3, 1e-3), ("x", 1e-3), (1e-3, float("nan"))])
def test_garbled_branch_input_fails(conductance, susceptance):
    with pytest.raises(doherty.SizingError):
        doherty.branch_match("main", conductance, susceptance)


@pytest.mark.parametrize("high, low, sections", [(25.0, 50.0, 2), (50.0, 50.0, 2), (50.0, 25.0, 0), (50.0, 25.0, 1.5)])
def test_input_match_refuses_a_step_up_or_no_sections(high, low, sections):
    with pytest.raises(doherty.SizingError):
        doherty.input_match(high, low, sections)
