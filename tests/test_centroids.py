import json
import shutil

import gdstk
import pytest

from conftest import CASES
from kusrfcells import centroids
from kusrfcells.place import area_centroid, centroid_offset, cross_quads

ARRAYS = ["hbt_quad", "hbt_quad_x2", "hbt_quad_x4", "hbt_array_wide", "hbt_array_tight", "cascode_main", "cascode_aux"]


def write_case(name, folder):
    case = json.loads((CASES / name).read_text())
    library = gdstk.Library()
    device = library.new_cell("npn13G2")
    device.add(gdstk.rectangle((-0.035, -0.45), (0.035, 0.45), layer=33, datatype=0))
    top = library.new_cell("case")
    for entry in case["devices"]:
        reference = gdstk.Reference(device, (entry["x"], entry["y"]), x_reflection=entry.get("mirror", False))
        reference.set_gds_property(1, entry["side"])
        reference.set_gds_property(2, entry["quad"])
        top.add(reference)
    path = folder / (name.replace(".json", ".gds"))
    library.write_gds(str(path))
    return path, case


@pytest.mark.parametrize("cell", ARRAYS)
def test_built_quads_share_centroids(cell, built_gds):
    worst, quads = centroids.check(built_gds(cell))
    assert quads >= 1
    assert worst <= 1.0


def test_hand_placed_quad(tmp_path):
    path, case = write_case("hand_quad.json", tmp_path)
    found = centroids.emitters(path)
    (sides,) = found.values()
    for side in ("A", "B"):
        x, y = area_centroid(sides[side])
        assert x == pytest.approx(case["centroid"][0], abs=1e-6)
        assert y == pytest.approx(case["centroid"][1], abs=1e-6)
    worst, _ = centroids.check(path)
    assert worst == pytest.approx(0.0, abs=1e-6)


def test_unbalanced_placement_fails(tmp_path):
    path, _ = write_case("unbalanced_quad.json", tmp_path)
    with pytest.raises(centroids.CentroidError, match="10840.000 nm apart"):
        centroids.check(path)


def test_offset_inside_tolerance_passes(tmp_path):
    path, _ = write_case("near_quad.json", tmp_path)
    worst, _ = centroids.check(path)
    assert worst == pytest.approx(0.5, abs=0.01)


def test_offset_just_past_tolerance_fails(tmp_path):
    path, _ = write_case("past_quad.json", tmp_path)
    with pytest.raises(centroids.CentroidError, match="1.500 nm apart"):
        centroids.check(path)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(centroids.CentroidError, match="no such layout"):
        centroids.check(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled_layout.txt", path)
    with pytest.raises(centroids.CentroidError, match="not a readable GDS"):
        centroids.check(path)


def test_untagged_layout_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("empty").add(gdstk.rectangle((0, 0), (1, 1), layer=33))
    path = tmp_path / "untagged.gds"
    library.write_gds(str(path))
    with pytest.raises(centroids.CentroidError, match="no tagged"):
        centroids.check(path)


def test_command_exit_status(tmp_path, built_gds):
    bad, _ = write_case("unbalanced_quad.json", tmp_path)
    assert centroids.main([str(built_gds("hbt_quad"))]) == 0
    assert centroids.main([str(built_gds("hbt_quad")), str(bad)]) == 1


def test_pattern_is_balanced_in_both_orders():
    grid = cross_quads(3, 2)
    assert len(grid) == 4 and all(len(row) == 6 for row in grid)
    a = [(x, y, x + 1, y + 1) for y, row in enumerate(grid) for x, side in enumerate(row) if side == "A"]
    b = [(x, y, x + 1, y + 1) for y, row in enumerate(grid) for x, side in enumerate(row) if side == "B"]
    assert centroid_offset(a, b) == pytest.approx(0.0)
    assert centroid_offset(b, a) == pytest.approx(0.0)
    moved = a[:-1] + [(a[-1][0] + 2, a[-1][1], a[-1][2] + 2, a[-1][3])]
    assert centroid_offset(moved, b) == centroid_offset(b, moved) > 0
