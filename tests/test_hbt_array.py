import pytest

from kusrfcells.blocks.cascode import CascodeMain
from kusrfcells.primitives.hbt_array import HbtArray


@pytest.mark.parametrize("key,value", [
    ("quads_per_row", 0), ("quads_per_row", -1), ("quads_per_row", 1.5), ("quads_per_row", True),
    ("rows", 0), ("rows", "2"),
])
def test_counts_must_be_whole_and_positive(key, value):
    with pytest.raises(ValueError, match=f"{key} must be a whole number of at least 1"):
        HbtArray(**{key: value})


@pytest.mark.parametrize("key", ["ballast_w", "ballast_l"])
def test_resistor_under_pcell_minimum(key):
    HbtArray(**{key: 0.5})
    with pytest.raises(ValueError, match=f"{key} must be at least 0.5 um"):
        HbtArray(**{key: 0.495})


@pytest.mark.parametrize("key,value", [("ballast_w", 4.002), ("ballast_l", 0.503), ("pitch", 6.7001)])
def test_off_grid_sizes(key, value):
    with pytest.raises(ValueError, match=f"{key} must lie on the 0.005 um grid"):
        HbtArray(**{key: value})


def test_pitch_that_breaks_act_b():
    HbtArray(pitch=6.51)
    for pitch in (6.505, 6.5):
        with pytest.raises(ValueError, match=r"pitch must be at least 6.51 um \(ring width plus Act.b\)"):
            HbtArray(pitch=pitch)


def test_widest_ballast():
    assert HbtArray().widest_ballast() == pytest.approx(5.88)
    HbtArray(ballast_w=5.88)
    with pytest.raises(ValueError, match="ballast_w must be at most 5.88 um"):
        HbtArray(ballast_w=5.885)
    narrow = HbtArray(pitch=6.51, ballast_w=2.0)
    assert narrow.widest_ballast() == pytest.approx(5.69)
    with pytest.raises(ValueError, match="ballast_w must be at most 5.69 um at pitch 6.51"):
        HbtArray(pitch=6.51, ballast_w=5.695)


def test_emitter_net():
    assert "E" not in HbtArray(emitter="VSS").ports
    with pytest.raises(ValueError, match="emitter must be"):
        HbtArray(emitter="GND")


def test_schematic_has_one_ballast_and_one_base_resistor_per_emitter():
    devices = HbtArray(quads_per_row=3, rows=2).schematic().devices
    npn = [device for device in devices if device.model == "npn13G2"]
    ballast = [device for device in devices if device.model == "rppd" and device.name.startswith("R") and device.nodes[1] == "E"]
    series = [device for device in devices if device.model == "rppd" and device.nodes[0] in ("BA", "BB")]
    assert len(npn) == len(ballast) == len(series) == 24
    assert sum(device.nodes[0] == "CA" for device in npn) == 12
    emitters = {device.nodes[2] for device in npn}
    assert emitters == {device.nodes[0] for device in ballast}
    assert len(emitters) == 24
    bases = {device.nodes[1] for device in npn}
    assert bases == {device.nodes[1] for device in series} and len(bases) == 24
    assert sum(device.nodes[0] == "BA" for device in series) == 12


def test_base_resistor_limits():
    HbtArray(base_w=2.2)
    with pytest.raises(ValueError, match="base_w must be at least 2.2 um"):
        HbtArray(base_w=2.195)
    with pytest.raises(ValueError, match="base_l must be at least 0.5 um"):
        HbtArray(base_l=0.495)
    with pytest.raises(ValueError, match="base_w must be at most 5.88 um"):
        HbtArray(base_w=5.885)


def test_cascode_sizes():
    cell = CascodeMain()
    devices = cell.schematic().devices
    assert sum(device.model == "npn13G2" and device.params[0] == ("Nx", "1") for device in devices) == 20
    assert sum(device.model == "npn13G2" and device.params[0] == ("Nx", "5") for device in devices) == 4
    with pytest.raises(ValueError, match="emitters_per_side must be an even"):
        CascodeMain(emitters_per_side=9)
    with pytest.raises(ValueError, match="base_nx must be a whole number from 1 to 10"):
        CascodeMain(base_nx=11)
