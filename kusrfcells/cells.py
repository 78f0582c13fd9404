"""Every cell the project builds, by name."""

from .blocks.cascode import CascodeMain
from .blocks.doherty_pa import DohertyPA
from .primitives.bias import CURRENTS, PORTS, aux_bias, main_bias
from .primitives.hbt_array import HbtArray
from .primitives.section import QuarterWave
from .primitives.line import LineCheck
from .primitives.spiral import Spiral
from .primitives.mim_array import MimArray
from .primitives.strip import DeviceStrip
from .rf import doherty
from .tile import Tile


def catalogue():
    quad = HbtArray(name="hbt_quad")
    strips = [DeviceStrip(name="bias_main", devices=main_bias(), ports=PORTS, currents=CURRENTS),
              DeviceStrip(name="bias_aux", devices=aux_bias(), ports=PORTS, currents=CURRENTS)]
    cells = [
        quad,
        Tile(name="hbt_quad_x2", base=quad, copies=2),
        Tile(name="hbt_quad_x4", base=quad, copies=4),
        # the generator at its limits: widest resistors, and tightest pitch with the narrowest base resistor
        HbtArray(name="hbt_array_wide", quads_per_row=2, rows=2, ballast_w=5.88, base_w=5.88),
        HbtArray(name="hbt_array_tight", quads_per_row=2, pitch=6.51, ballast_w=5.69, base_w=2.2, base_l=0.5),
    ]
    for strip in strips:
        cells += [strip, Tile(name=strip.name + "_x2", base=strip, copies=2),
                  Tile(name=strip.name + "_x4", base=strip, copies=4)]
    coil = Spiral(name="spiral")
    cells += [coil, Tile(name="spiral_x2", base=coil, copies=2), Tile(name="spiral_x4", base=coil, copies=4)]
    mim = MimArray(name="mim_array")
    cells += [mim, Tile(name="mim_array_x2", base=mim, copies=2), Tile(name="mim_array_x4", base=mim, copies=4)]
    sections = doherty.sections()
    # wide windings carry more of each shunt capacitance, which has no corner, so the MIMs' 10 % moves the phase less
    cells += [QuarterWave(name="qw_t1", section=sections["t1"], width=14.0),
              QuarterWave(name="qw_t2", section=sections["t2"], width=16.0)]
    # the width that kusrfcells.rf.spiral.size picks for 284 pH, and about its winding's length
    cells.append(LineCheck(name="tm2_line", width=8.5, long=450.0, short=50.0))
    cells += [
        # the main is sized for the Doherty's gain and Psat at ss_hot, with its stabilisation scaled by 14/10
        CascodeMain(name="cascode_main", emitters_per_side=14, base_nx=7, neutral_size=2.72,
                    output_r_l=7.97, output_c_size=21.6, bias=tuple(main_bias()), bias_currents=CURRENTS),
        CascodeMain(name="cascode_aux", bias=tuple(aux_bias()), bias_currents=CURRENTS),
    ]
    cells.append(DohertyPA(main=cells[-2], aux=cells[-1]))
    return {cell.name: cell for cell in cells}
