import pytest

from kusrfcells.cells import catalogue
from kusrfcells.devices import Schematic, npn13g2
from kusrfcells.netlist import GENERATOR, main, render


def test_first_line_names_generator():
    text = render(catalogue()["hbt_quad"])
    first = text.splitlines()[0]
    assert first.startswith("* hbt_quad") and GENERATOR in first
    assert ".subckt hbt_quad CA CB BA BB E VSS" in text
    assert text.rstrip().endswith(".ends hbt_quad")


def test_only_kit_devices_and_own_cells_are_instantiated():
    kit = {"npn13G2", "rppd", "rhigh", "cap_cmim", "inductor2", "sg13_lv_nmos", "sg13_hv_pmos"}
    for spec in catalogue().values():
        text = render(spec)
        # a block's own cells come with it in the same file
        own = {line.split()[1] for line in text.splitlines() if line.startswith(".subckt")}
        for line in text.splitlines():
            if line.startswith("X"):
                words = line.split()
                models = [word for word in words if "=" not in word][1:]
                assert models[-1] in kit | (own - {spec.name}), line


def test_tiles_keep_copies_apart():
    tile = catalogue()["hbt_quad_x2"]
    assert tile.ports == ["CA_0", "CB_0", "BA_0", "BB_0", "E_0", "CA_1", "CB_1", "BA_1", "BB_1", "E_1", "VSS"]
    nodes = {node for device in tile.schematic().devices for node in device.nodes}
    assert {"CA_0", "CA_1", "VSS"} <= nodes and "CA" not in nodes


def test_unconnected_port_fails():
    class Broken:
        name = "broken"

        def schematic(self):
            return Schematic("broken", ["A", "B"], [npn13g2("Q0", "A", "A", "A", "A")])

    with pytest.raises(ValueError, match=r"ports without a device: \['B'\]"):
        render(Broken())


def test_unknown_cell_fails(capsys):
    with pytest.raises(SystemExit):
        main(["--out", "unused", "nokit_cell"])
