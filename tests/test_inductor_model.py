import json
import math
import os
import re
import shutil
import subprocess

import pytest
from conftest import CASES, ROOT, klayout_environment

from kusrfcells.rf import doherty, spiral
from kusrfcells.rf.spiral import Inductor2, InductorError

LIB = ROOT / "models" / "inductor2.lib"
MU0 = 4e-7 * math.pi


# the PCell's minimum d and its grid

@pytest.mark.parametrize("width,space,turns,least", [
    (2.0, 2.1, 1, 14.76), (5.0, 2.1, 1, 29.25), (8.5, 2.1, 1, 46.15), (5.0, 2.1, 2, 50.585), (3.0, 2.1, 2, 34.095),
])
def test_minimum_diameter_is_the_pcells(width, space, turns, least):
    assert spiral.minimum_diameter(width, space, turns) == pytest.approx(least, abs=1e-9)


def test_diameter_at_and_just_under_the_minimum():
    Inductor2(5.0, 2.1, 29.25)
    with pytest.raises(InductorError, match="d=29.24 um is under the PCell's minimum of 29.25 um"):
        Inductor2(5.0, 2.1, 29.24)
    Inductor2(5.0, 2.1, 50.59, 2)
    with pytest.raises(InductorError, match="the PCell would draw d=50.585 um and label it 50.58 um"):
        Inductor2(5.0, 2.1, 50.58, 2)


@pytest.mark.parametrize("sizes,message", [
    ((-5.0, 2.1, 60.0, 1), "w must be at least 2 um"),
    ((1.99, 2.1, 60.0, 1), "w must be at least 2 um"),
    ((5.0, 2.09, 60.0, 1), "s must be at least 2.1 um"),
    ((5.0, 2.1, -60.0, 1), "d must be at least 0.01 um"),
    ((5.0, 2.1, 0.0, 1), "d must be at least 0.01 um"),
    ((5.0, 2.1, 60.0, 0), "nr_r must be one of"),
    ((5.0, 2.1, 60.0, 3), "nr_r must be one of"),
    ((5.0, 2.1, 60.0, 1.0), "nr_r must be one of"),
    ((5.0, 2.1, 60.0, True), "nr_r must be one of"),
    ((5.0, 2.1, "60u", 1), "d must be a finite size in um"),
    ((5.0, 2.1, math.nan, 1), "d must be a finite size in um"),
    ((5.0, 2.1, 60.005, 1), "off the PCell's 0.01 um step"),
])
def test_garbled_geometry_fails(sizes, message):
    with pytest.raises(InductorError, match=message):
        Inductor2(*sizes)


def _pcell(*sizes):
    text = ";".join(",".join(f"{value:g}" for value in size) for size in sizes)
    result = subprocess.run(["klayout", "-zz", "-r", str(CASES / "inductor_pcell.py"), "-rd", f"sizes={text}"],
                            capture_output=True, text=True, env=klayout_environment(), timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return [json.loads(line) for line in result.stdout.splitlines() if line.startswith("{")]


def test_model_geometry_is_what_the_pcell_draws():
    sizes = [(5, 2.1, 60, 1), (8.5, 2.1, 108.84, 1), (2, 2.1, 14.76, 1), (5, 2.1, 60, 2), (3, 2.1, 40, 2)]
    for drawn in _pcell(*sizes):
        coil = Inductor2(*drawn["asked"][:3], drawn["asked"][3])
        top, under = coil.lengths()
        assert drawn["footprint"] == pytest.approx(coil.footprint, abs=2e-3)
        assert drawn["winding"] == pytest.approx(coil.outer, abs=2e-3)
        # the drawn leads reach 1 um past the pin centres
        if coil.turns == 1:
            assert drawn["top_area"] == pytest.approx((top + 2) * coil.width, rel=0.002)
            assert drawn["under_area"] == 0
        else:
            assert drawn["top_area"] == pytest.approx(top * coil.width, rel=0.03)
            # via landings and the crossover's corners are metal off the current's path
            assert drawn["under_area"] == pytest.approx((under + 2) * coil.width, rel=0.15)


def test_pcell_probe_notes():
    """lEstim never moves, and a d under the minimum is drawn at the minimum under a label of the asked d."""
    small, large, under = _pcell((5, 2.1, 60, 1), (8.5, 2.1, 108.84, 1), (5, 2.1, 29.24, 1))
    assert small["lEstim"] == large["lEstim"] == under["lEstim"] == "33.303pH"
    assert under["label"] == 29.24
    assert under["winding"] == pytest.approx(29.25 + 2 * 5, abs=2e-3)
    assert small["footprint"] - small["winding"] == pytest.approx(60.02, abs=2e-3)


# formulas against hand arithmetic

def test_inductance_against_hand_values():
    coil = Inductor2(5.0, 2.1, 60.0)
    # d_in 60, d_out 70: d_avg 65 um, fill 10 / 130
    fill = 10 / 130
    assert coil.wheeler() == pytest.approx(2.25 * MU0 * 65e-6 / (1 + 3.55 * fill), rel=1e-9)
    assert coil.current_sheet() == pytest.approx(MU0 * 65e-6 * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2),
                                                 rel=1e-9)
    assert coil.wheeler() == pytest.approx(144.35e-12, rel=1e-3)
    assert coil.current_sheet() == pytest.approx(148.4e-12, rel=1e-3)
    # two TopMetal2 bars of 30 x 5 x 3 um at a 7.1 um pitch
    assert coil.lead_inductance() == pytest.approx(14.6e-12, rel=0.01)


def test_resistance_against_hand_values():
    coil = Inductor2(5.0, 2.1, 60.0)
    centre = 8 * (math.sqrt(2) - 1) * 65 - 2.1 + 60
    assert coil.resistance(0.0) == pytest.approx(11e-3 * centre / 5, rel=1e-9)
    assert coil.resistance(0.0, 85.0) == pytest.approx(11e-3 * centre / 5 * (1 + 3.8e-3 * 58), rel=1e-9)
    # well into the skin effect the factor is t / (2 delta)
    delta = math.sqrt(3.3e-8 / (math.pi * 1e12 * MU0))
    assert spiral.skin_factor(1e12 / spiral.transition(11e-3, 3.0)) == pytest.approx(3e-6 / (2 * delta), rel=1e-3)
    assert spiral.skin_factor(0.0) == 1.0
    # a few percent above DC while the skin is deeper than the metal
    assert 1.0 < spiral.skin_factor(0.1) < 1.01


def test_two_turns_add_underpass_and_vias():
    coil = Inductor2(5.0, 2.1, 60.0, 2)
    top, under, vias = coil.dc_parts()
    # four TopVia2 arrays of 2 x 2 cuts, 1.1 ohm a cut
    assert coil.vias == 4
    assert vias == pytest.approx(4 * 1.1 / 4)
    assert under == pytest.approx(18e-3 * coil.lengths()[1] / 5)
    assert coil.series_capacitance() > Inductor2(5.0, 2.1, 60.0).series_capacitance()


def test_oxide_capacitance_against_magics_area_term():
    stack = spiral.kit_stack()
    height, permittivity = stack.below("TopMetal2")
    # the kit's Magic extraction takes 3.233 aF/um2 from TopMetal2 to the substrate
    assert spiral.EPS0 * permittivity / (height * 1e-6) == pytest.approx(3.233e-6, rel=1e-3)
    assert stack.between("TopMetal2", "TopMetal1") == pytest.approx((2.8, 4.1))


# the skin ladder

@pytest.mark.parametrize("metal", [0, 1])
def test_ladder_follows_the_skin_formula(metal):
    coil = Inductor2(5.0, 2.1, 60.0, 2)
    top, under, _ = coil.dc_parts()
    corner = coil.transitions()[metal]
    part = (top, under)[metal]
    _, branches, _ = coil.ladder()
    own = branches[3 * metal:3 * metal + 3]
    for step in range(1, 121):
        frequency = step * 0.5 * corner
        omega = 2 * math.pi * frequency
        ladder = part + sum((r * 1j * omega * l / (r + 1j * omega * l)).real for r, l in own)
        assert ladder == pytest.approx(part * spiral.skin_factor(frequency / corner), rel=1e-3)


def test_ladder_holds_the_low_frequency_inductance():
    coil = Inductor2(8.5, 2.1, 108.84)
    impedance = coil.series_impedance(1e6)
    assert impedance.imag / (2 * math.pi * 1e6) == pytest.approx(coil.inductance(), rel=1e-6)
    assert impedance.real == pytest.approx(coil.resistance(0.0), rel=1e-6)
    assert coil.series_impedance(spiral.F0).real == pytest.approx(coil.resistance(spiral.F0), rel=1e-3)


# the two formulas

@pytest.mark.parametrize("first,second", [(1.15, 1.0), (1.0, 1.15), (1.0, 1.0), (0.87, 1.0)])
def test_spread_within_the_limit(first, second):
    assert spiral.formula_spread(first, second) <= 0.15


@pytest.mark.parametrize("first,second", [(1.151, 1.0), (1.0, 1.151)])
def test_spread_just_past_the_limit_fails(first, second):
    with pytest.raises(InductorError, match="differ by 15.1 %"):
        spiral.formula_spread(first, second)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, "284p", None, True])
def test_spread_of_garbled_values_fails(value):
    with pytest.raises(InductorError, match="positive and finite"):
        spiral.formula_spread(value, 284e-12)
    with pytest.raises(InductorError, match="positive and finite"):
        spiral.formula_spread(284e-12, value)


def test_formulas_agree_over_every_size_the_design_uses():
    coils = spiral.design()
    assert set(doherty.inductances()) | {"spiral"} <= set(coils)
    assert (coils["spiral"].width, coils["spiral"].space, coils["spiral"].diameter, coils["spiral"].turns) == \
        (5.0, 2.1, 60.0, 1)
    for name, coil in coils.items():
        assert spiral.formula_spread(coil.current_sheet(), coil.wheeler()) <= 0.15, name


# sizing

@pytest.mark.parametrize("name", ["t1", "t2"])
def test_size_holds_the_section_inductance(name):
    target = doherty.inductances()[name]
    coil = spiral.size(target)
    assert coil.turns == 1
    assert coil.effective_inductance() == pytest.approx(target, rel=1e-3)
    assert abs(coil.diameter / spiral.STEP - round(coil.diameter / spiral.STEP)) < 1e-6
    # the narrowest width that reaches the Q; half a micrometre less misses it
    assert coil.arm_quality() >= spiral.QUALITY_AIM
    narrower = spiral.fit_diameter(target, coil.width - 0.5)
    assert narrower.arm_quality() < spiral.QUALITY_AIM


def test_two_turns_cannot_reach_the_sections():
    for target in doherty.inductances().values():
        with pytest.raises(InductorError, match="under the smallest coil"):
            spiral.fit_diameter(target, 3.0, turns=2)


def test_line_check_has_the_width_for_284_ph():
    from kusrfcells.cells import catalogue

    line = catalogue()["tm2_line"]
    coil = spiral.size(doherty.inductances()["t1"])
    assert line.width == coil.width
    assert line.long == pytest.approx(coil.lengths()[0], rel=0.05)


@pytest.mark.parametrize("target,message", [
    (1e-12, "under the smallest coil"), (1e-6, "past the self-resonance|needs d above"),
    (0.0, "positive and finite"), (-284e-12, "positive and finite"), (math.nan, "positive and finite"),
    ("284p", "positive and finite"),
])
def test_size_refuses(target, message):
    with pytest.raises(InductorError, match=message):
        spiral.size(target, width=5.0)


# the stack reader

def test_stack_reader_on_a_trimmed_stack():
    stack = spiral.read_stack((CASES / "itf" / "good.itf").read_text())
    height, permittivity = stack.below("TopMetal2")
    assert height == pytest.approx(7.2)
    assert permittivity == pytest.approx(7.2 / (4.8 / 4.1 + 2.0 / 2.0 + 0.4 / 4.0))
    assert stack.below("TopMetal1")[0] == pytest.approx(2.4)
    assert stack.around("TopMetal2") == 4.1


@pytest.mark.parametrize("case,message", [
    ("garbled", "line 5 is garbled"), ("no_permittivity", "lacks a THICKNESS or an ER"),
    ("negative", "impossible value"), ("no_topmetal1", "no TopMetal1"), ("no_substrate", "no fox"),
    ("empty", "no DIELECTRIC or CONDUCTOR"),
])
def test_stack_reader_refuses(case, message):
    with pytest.raises(InductorError, match=message):
        spiral.read_stack((CASES / "itf" / f"{case}.itf").read_text())


def test_stack_agrees_with_the_process_specification():
    stack = spiral.kit_stack()
    assert stack.conductor("TopMetal2").thickness == 3.0 and stack.conductor("TopMetal2").sheet == spiral.SHEET_TM2
    assert stack.conductor("TopMetal1").thickness == 2.0 and stack.conductor("TopMetal1").sheet == spiral.SHEET_TM1


# models/inductor2.lib

def _lib_params():
    return dict(re.findall(r"^\.param (\w+) = ([-+0-9.e]+)$", LIB.read_text(), re.M))


def test_lib_constants_are_the_models():
    found = {key: float(value) for key, value in _lib_params().items()}
    stack = spiral.kit_stack()
    assert found["tm2_sheet"] == spiral.SHEET_TM2 and found["tm1_sheet"] == spiral.SHEET_TM1
    assert found["topvia2"] == spiral.TOPVIA2 and found["lead"] == spiral.LEAD
    assert found["tm2_thickness"] == stack.conductor("TopMetal2").thickness
    assert found["tm1_thickness"] == stack.conductor("TopMetal1").thickness
    for metal in ("tm2", "tm1"):
        height, permittivity = stack.below({"tm2": "TopMetal2", "tm1": "TopMetal1"}[metal])
        assert found[f"{metal}_height"] == pytest.approx(height, rel=1e-6)
        assert found[f"{metal}_permittivity"] == pytest.approx(permittivity, rel=1e-5)
    assert (found["crossing_gap"], found["crossing_permittivity"]) == stack.between("TopMetal2", "TopMetal1")
    for index, (share, ratio) in enumerate(spiral.LADDER, 1):
        assert (found[f"a{index}"], found[f"x{index}"]) == (share, ratio)
    head = re.search(r"^\.subckt inductor2 (.*)$", LIB.read_text(), re.M).group(1)
    assert head == "LA LB SUB w=2u s=2.1u d=15.48u nr_r=1 cstack=1"
    assert "tc1=3.8e-3" in LIB.read_text() and spiral.TC1 == 3.8e-3


def _ngspice(tmp_path, coil, temperature=27.0, frequencies=(1e8, spiral.F0), extra=""):
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    control = []
    for frequency in frequencies:
        control += [f"ac lin 1 {frequency:g} {frequency:g}", "print i(V1) i(V2)"]
    (tmp_path / "two_port.sp").write_text("\n".join([
        "inductor2 two-port", f".include {LIB}", f".temp {temperature:g}",
        f"X1 a b 0 inductor2 {coil.params} {extra}", "V1 a 0 dc 0 ac 1", "V2 b 0 dc 0",
        ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "two_port.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=environment, timeout=120)
    number = r"([-+0-9.e]+),\s*([-+0-9.e]+)"
    found = re.findall(rf"i\(v1\) = {number}\s+i\(v2\) = {number}", result.stdout)
    assert result.returncode == 0 and len(found) == len(frequencies), result.stdout + result.stderr
    # Y11 and Y21 with port 2 shorted: the currents into the two-port are -i(V1) and -i(V2)
    return [(-complex(float(a), float(b)), -complex(float(c), float(d))) for a, b, c, d in found]


@pytest.mark.parametrize("sizes", [(8.5, 2.1, 108.84, 1), (5.0, 2.1, 60.0, 1), (5.0, 2.1, 60.0, 2)])
def test_lib_in_ngspice_holds_the_model(tmp_path, sizes):
    coil = Inductor2(*sizes[:3], sizes[3])
    (low_y11, low_y21), (high_y11, high_y21) = _ngspice(tmp_path, coil)
    omega = 2 * math.pi * 1e8
    assert (-1 / low_y21).imag / omega == pytest.approx(coil.inductance(), rel=0.01)
    # the series arm at 28 GHz, with the series capacitance taken back off it
    omega = 2 * math.pi * spiral.F0
    series = 1 / (-high_y21 - 1j * omega * coil.series_capacitance())
    assert series.real == pytest.approx(coil.resistance(spiral.F0), rel=0.01)
    assert -1 / high_y21 == pytest.approx(coil.arm(spiral.F0), rel=1e-3)
    assert ((high_y11 + high_y21) / (1j * omega)).real == pytest.approx(coil.oxide_capacitance() / 2, rel=0.01)


def test_own_extraction_switches_the_winding_capacitance_off(tmp_path):
    coil = Inductor2(8.5, 2.1, 108.84)
    (_, _), (high_y11, high_y21) = _ngspice(tmp_path, coil, extra="cstack=0")
    omega = 2 * math.pi * spiral.F0
    assert abs(((high_y11 + high_y21) / (1j * omega)).real) < 1e-18
    series = 1 / -high_y21
    assert series.imag / omega == pytest.approx(coil.series_impedance(spiral.F0).imag / omega, rel=1e-3)


def test_lib_in_ngspice_at_85_c(tmp_path):
    coil = Inductor2(8.5, 2.1, 108.84)
    (low_y11, low_y21), (high_y11, high_y21) = _ngspice(tmp_path, coil, temperature=85.0)
    assert (-1 / low_y21).real == pytest.approx(coil.resistance(0.0, 85.0), rel=0.01)
    omega = 2 * math.pi * spiral.F0
    series = 1 / (-high_y21 - 1j * omega * coil.series_capacitance())
    assert series.real == pytest.approx(coil.resistance(spiral.F0, 85.0), rel=0.01)


@pytest.mark.parametrize("params,guard", [
    ("w=5u s=2.1u d=29.24u nr_r=1", "rd_under_the_pcell_minimum"),
    ("w=5u s=2.1u d=60u nr_r=3", "rnr_r_is_not_1_or_2"),
    ("w=1.5u s=2.1u d=60u nr_r=1", "rw_under_2u_or_s_under_2p1u"),
    ("w=5u s=2.1u d=60u nr_r=1 cstack=0.5", "rcstack_is_not_0_or_1"),
])
def test_lib_stops_outside_the_pcells_range(tmp_path, params, guard):
    (tmp_path / "guard.sp").write_text("\n".join([
        "inductor2 guard", f".include {LIB}", f"X1 a 0 0 inductor2 {params}", "V1 a 0 dc 0 ac 1",
        ".control", "set num_threads=1", "ac lin 1 1e9 1e9", "print i(V1)", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", "guard.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    assert result.returncode != 0
    assert guard in (result.stdout + result.stderr).lower()
