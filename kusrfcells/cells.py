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
        CascodeMain(name="cascode_main"),
    ]
    return {cell.name: cell for cell in cells}
