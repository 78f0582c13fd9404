import itertools
import subprocess

import gdstk
import pytest
from conftest import ROOT, klayout_environment

from kusrfcells import tech
from kusrfcells.cells import catalogue
from kusrfcells.netlist import render
from kusrfcells.primitives.spiral import Spiral


def test_netlist_line():
    text = render(catalogue()["spiral"])
    assert ".subckt spiral LA LB VSS" in text
    assert "XL LA LB VSS inductor2 w=5u s=2.1u d=60u nr_r=1" in text


@pytest.mark.parametrize("sizes,message", [
    ({"width": 1.99}, "w must be at least 2 um"),
    ({"space": 2.09}, "s must be at least 2.1 um"),
    ({"diameter": 60.005}, "d must lie on the 0.01 um grid"),
    ({"diameter": "60u"}, "d must be a size in um"),
    ({"turns": 0}, "turns must be a whole number of at least 1"),
    ({"turns": 1.0}, "turns must be a whole number"),
])
def test_size_limits(sizes, message):
    Spiral(name="edge", width=2.0, space=2.1, diameter=60.01, turns=1)
    with pytest.raises(ValueError, match=message):
        Spiral(name="bad", **sizes)


def _flat(name, folder="gds"):
    path = ROOT / "build" / folder / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'make extracted' first")
    library = gdstk.read_gds(str(path))
    top = library.top_level()
    assert len(top) == 1, [cell.name for cell in top]
    return top[0].flatten()


def _polygons(cell, name):
    number, datatype = tech.layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def _boxes(cell, name):
    return [polygon.bounding_box() for polygon in _polygons(cell, name)]


def _overlap(a, b):
    return min(a[1][0], b[1][0]) - max(a[0][0], b[0][0]) > 0 and min(a[1][1], b[1][1]) - max(a[0][1], b[0][1]) > 0


@pytest.mark.parametrize("name,copies", [("spiral", 1), ("spiral_x2", 2), ("spiral_x4", 4)])
def test_tiles_respect_the_keepout(name, copies):
    cell = _flat(name)
    keepouts = _boxes(cell, "IND.drawing")
    assert len(keepouts) == copies
    (x1, y1), (x2, y2) = cell.bounding_box()
    for box in keepouts:
        assert x1 < box[0][0] and box[1][0] < x2 and y1 < box[0][1] and box[1][1] < y2
    for a, b in itertools.combinations(keepouts, 2):
        assert not _overlap(a, b)
    marker = _polygons(cell, "IND.drawing")
    for layer in ("Activ.drawing", "Metal1.drawing", "pSD.drawing", "Cont.drawing"):
        assert not gdstk.boolean(_polygons(cell, layer), marker, "and"), layer


def test_cut_layout_labels_terminals():
    cell = _flat("spiral_x2_cut", "cut")
    assert not _boxes(cell, "IND.drawing") and not _boxes(cell, "PWell.block")
    labels = {label.text for label in cell.labels}
    assert {"LA_0", "LB_0", "LA_1", "LB_1", "VSS"} <= labels


def _kit_case(case):
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "cases" / "kit_inductor.py"), "-rd", f"case={case}"],
                          capture_output=True, text=True, env=klayout_environment(), timeout=120)


def test_pcell_at_its_minimum_diameter():
    result = _kit_case("minimum")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "d=29.250" in result.stdout
    assert "LA=TopMetal2:Box(-6.050, -1.000, -1.050, 1.000)" in result.stdout
    assert "keepout=Box(-49.635, 0.000, 49.635, 99.270)" in result.stdout


def test_two_turns_bring_terminals_on_topmetal1():
    result = _kit_case("two_turns")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "d=60.000" in result.stdout and "LB=TopMetal1:" in result.stdout


@pytest.mark.parametrize("case,message", [
    ("under", "asked for d=29.24u, the PCell drew 29.25u"),
    ("off_grid", "d=60.005 is off the PCell's 0.01 um grid"),
    ("garbled", "d must be a positive size in um, got '60u'"),
    ("no_turns", "turns must be a whole number of at least 1, got 0"),
    ("cut_bare", "no TopMetal2 left under the M terminal"),
    ("cut_undeclared", "1 inductor PCells drawn, 2 declared"),
])
def test_kit_refuses(case, message):
    result = _kit_case(case)
    assert result.returncode == 1 and message in result.stdout, result.stdout + result.stderr


def test_cut_removes_every_pcell():
    result = _kit_case("cut")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ports=['A', 'B', 'M'] inductor2 cells left=[]" in result.stdout
    # each winding stays, opened opposite its terminals: two halves a coil, each on its own lead's net
    assert "topmetal2 pieces=4" in result.stdout
    assert "height=110.00" in result.stdout


def test_cut_takes_a_two_turn_coil_out_whole():
    result = _kit_case("cut_two_turns")
    assert result.returncode == 0, result.stdout + result.stderr
    # its terminals and leads are on TopMetal1, so no TopMetal2 is left
    assert "inductor2 cells left=[] topmetal2 pieces=0" in result.stdout
