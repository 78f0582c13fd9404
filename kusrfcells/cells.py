"""Every cell the project builds, by name."""

from .blocks.cascode import CascodeMain
from .primitives.bias import CURRENTS, PORTS, bias_devices
from .primitives.hbt_array import HbtArray
from .primitives.strip import DeviceStrip
from .tile import Tile


def catalogue():
    quad = HbtArray(name="hbt_quad")
    strip = DeviceStrip(name="bias_strip_test", devices=bias_devices(), ports=PORTS, currents=CURRENTS)
    cells = [
        quad,
        Tile(name="hbt_quad_x2", base=quad, copies=2),
        Tile(name="hbt_quad_x4", base=quad, copies=4),
        # the generator at its limits: widest resistors, and tightest pitch with the narrowest base resistor
        HbtArray(name="hbt_array_wide", quads_per_row=2, rows=2, ballast_w=5.88, base_w=5.88),
        HbtArray(name="hbt_array_tight", quads_per_row=2, pitch=6.51, ballast_w=5.69, base_w=2.2, base_l=0.5),
        strip,
        Tile(name="bias_strip_test_x2", base=strip, copies=2),
        Tile(name="bias_strip_test_x4", base=strip, copies=4),
        CascodeMain(name="cascode_main"),
        CascodeMain(name="cascode_aux"),
        CascodeMain(name="cascode_biased_test", bias=tuple(bias_devices()), bias_currents=CURRENTS),
    ]
    return {cell.name: cell for cell in cells}
