"""Every cell the project builds, by name."""

from .blocks.cascode import CascodeMain
from .primitives.hbt_array import HbtArray
from .tile import Tile


def catalogue():
    quad = HbtArray(name="hbt_quad")
    cells = [
        quad,
        Tile(name="hbt_quad_x2", base=quad, copies=2),
        Tile(name="hbt_quad_x4", base=quad, copies=4),
        # the generator at its limits: widest resistors, and tightest pitch with the narrowest base resistor
        HbtArray(name="hbt_array_wide", quads_per_row=2, rows=2, ballast_w=5.88, base_w=5.88),
        HbtArray(name="hbt_array_tight", quads_per_row=2, pitch=6.51, ballast_w=5.69, base_w=2.2, base_l=0.5),
        CascodeMain(name="cascode_main"),
        CascodeMain(name="cascode_aux"),
    ]
    return {cell.name: cell for cell in cells}
