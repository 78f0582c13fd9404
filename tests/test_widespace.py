"""The width-dependent metal spacing check (kusrfcells.widespace, run by scripts/wide_space.py in KLayout)."""

import re
import shutil
import subprocess

import gdstk
import pytest

from conftest import CASES, ROOT, klayout_environment

METAL1, METAL2, METAL3, METAL5 = (8, 0), (10, 0), (30, 0), (67, 0)
LINE = re.compile(r"^(\S+)/(M\d\.[ef]): (\d+) at (.*)$")
PLACE = re.compile(r"\(([-\d.e]+), ([-\d.e]+)\) at ([\d.e]+) um")

# name: boxes (layer, x1, y1, x2, y2) in um, and the faults expected as {rule: count}
CASES_DRAWN = {
    # the base pad and emitter plate of bias_main before its fix, both wide, 0.235 um apart over 1.03 um
    "m2e_past": ([(METAL2, 0, 0, 1.03, 0.49), (METAL2, 0, 0.725, 3.7, 2.28)], {"M2.e": 1}),
    "m2e_at": ([(METAL2, 0, 0, 1.03, 0.49), (METAL2, 0, 0.73, 3.7, 2.28)], {}),
    # both lines exactly 0.39 um wide, which is not wider than 0.39
    "m2e_width_at": ([(METAL2, 0, 0, 2, 0.39), (METAL2, 0, 0.625, 2, 1.015)], {}),
    # one line 0.395 um wide beside one of 0.2 um, in both orders
    "m2e_wide_below": ([(METAL2, 0, 0, 2, 0.395), (METAL2, 0, 0.63, 2, 0.83)], {"M2.e": 1}),
    "m2e_wide_above": ([(METAL2, 0, 0, 2, 0.2), (METAL2, 0, 0.435, 2, 0.83)], {"M2.e": 1}),
    # a parallel run of exactly 1.0 um, and of 1.005 um
    "m2e_run_at": ([(METAL2, 0, 0, 1.0, 0.5), (METAL2, 0, 0.735, 3, 1.235)], {}),
    "m2e_run_past": ([(METAL2, 0, 0, 1.005, 0.5), (METAL2, 0, 0.735, 3, 1.235)], {"M2.e": 1}),
    # two Metal5 plates 10.005 um wide over 10.005 um, 0.595 and 0.6 um apart, and two exactly 10 um wide
    "m5f_past": ([(METAL5, 0, 0, 10.005, 10.005), (METAL5, 0, 10.6, 10.005, 20.61)], {"M5.f": 1}),
    "m5f_at": ([(METAL5, 0, 0, 10.005, 10.005), (METAL5, 0, 10.605, 10.005, 20.61)], {}),
    "m5f_width_at": ([(METAL5, 0, 0, 12, 10.0), (METAL5, 0, 10.595, 12, 20.595)], {}),
    # Metal1's own values: wider than 0.3 um, 0.22 um
    "m1e_past": ([(METAL1, 0, 0, 1.2, 0.305), (METAL1, 0, 0.52, 1.2, 0.68)], {"M1.e": 1}),
    "m1e_at": ([(METAL1, 0, 0, 1.2, 0.305), (METAL1, 0, 0.525, 1.2, 0.68)], {}),
    # the same plan on two metals
    "layers_apart": ([(METAL2, 0, 0, 2, 0.5), (METAL3, 0, 0.735, 2, 1.235)], {}),
    # a narrow line beside a narrow line that ends in a wide pad: no wide line runs beside the other
    "stub_on_pad": ([(METAL2, 0, 0, 3, 0.2), (METAL2, 0, 0.435, 3, 0.635), (METAL2, 3, 0.435, 5, 2.435)], {}),
}


def run(paths):
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "scripts" / "wide_space.py"),
                             "-rd", "gds=" + " ".join(str(path) for path in paths)],
                            capture_output=True, text=True, encoding="utf-8", env=klayout_environment(), timeout=600)
    return result.returncode, result.stdout + result.stderr


def faults(output):
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            places = [tuple(float(value) for value in place) for place in PLACE.findall(match.group(4))]
            found[(match.group(1), match.group(2))] = (int(match.group(3)), places)
    return found


def write(path, name, boxes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for (layer, datatype), x1, y1, x2, y2 in boxes:
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("widespace")
    paths = [write(folder / f"{name}.gds", name, boxes) for name, (boxes, _) in CASES_DRAWN.items()]
    return run(paths)


@pytest.mark.parametrize("name", list(CASES_DRAWN))
def test_drawn_case(drawn, name):
    status, output = drawn
    expected = CASES_DRAWN[name][1]
    found = {rule: count for (cell, rule), (count, _) in faults(output).items() if cell == name}
    assert found == expected, output
    assert output.rstrip().endswith("WIDE SPACING FAIL")
    assert status == 1


def test_place_and_space_by_hand(drawn):
    # the pad's top edge at y = 0.49 and the plate's lower edge at 0.725 face each other from x = 0 to 1.03
    count, places = faults(drawn[1])[("m2e_past", "M2.e")]
    x, y, space = places[0]
    assert count == 1
    assert space == pytest.approx(0.235, abs=1e-4)
    assert y == pytest.approx((0.49 + 0.725) / 2, abs=1e-3)
    assert 0 < x < 1.03 + 0.05


def test_clean_layouts_pass(tmp_path):
    paths = [write(tmp_path / f"{name}.gds", name, CASES_DRAWN[name][0]) for name in ("m2e_at", "m5f_at", "m1e_at")]
    status, output = run(paths)
    assert status == 0, output
    assert output.rstrip().endswith("WIDE SPACING PASS")


def test_missing_layout_fails(tmp_path):
    clean = write(tmp_path / "m2e_at.gds", "m2e_at", CASES_DRAWN["m2e_at"][0])
    status, output = run([clean, tmp_path / "absent.gds"])
    assert status == 1
    assert "no such layout" in output
    assert output.rstrip().endswith("WIDE SPACING FAIL")


def test_garbled_layout_fails():
    status, output = run([CASES / "garbled_layout.txt"])
    assert status == 1
    assert "not a readable layout" in output


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    for name in ("one", "two"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=10))
    library.write_gds(str(tmp_path / "two.gds"))
    status, output = run([tmp_path / "two.gds"])
    assert status == 1
    assert "2 top cells" in output


def test_no_layouts_fail():
    status, output = run([])
    assert status == 1
    assert "no layouts given" in output


def test_library_is_clean():
    paths = sorted((ROOT / "build" / "gds").glob("*.gds"))
    if not paths:
        pytest.fail("build/gds holds no layouts; run 'make gds' first")
    status, output = run(paths)
    assert status == 0, output
    assert f"{len(paths)} layouts, 0 faults, 0 unreadable" in output


@pytest.mark.parametrize("patch, cell, rule, count", [
    ("base_pad_to_bar.patch", "bias_main", "M2.e", 2),
    ("output_caps_close.patch", "cascode_main", "M5.f", 1),
])
def test_planted_fault(tmp_path, patch, cell, rule, count):
    copy = tmp_path / "copy"
    copy.mkdir()
    for folder in ("kusrfcells", "scripts"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(CASES / "widespace" / patch)], cwd=copy, check=True)
    subprocess.run(["klayout", "-zz", "-r", str(copy / "scripts" / "build_gds.py"), "-rd", f"outdir={copy / 'gds'}",
                    "-rd", f"cells={cell}"], cwd=copy, check=True, capture_output=True, env=klayout_environment(), timeout=600)
    status, output = run([copy / "gds" / f"{cell}.gds"])
    found = faults(output)
    assert status == 1
    assert set(found) == {(cell, rule)}, output
    assert found[(cell, rule)][0] == count, output
