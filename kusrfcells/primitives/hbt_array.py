"""Differential HBT pair in common-centroid cross-quads with rppd emitter ballast
and an rppd series resistor in each base.

Rows come in pairs around a resistor strip. The lower row of a pair is
mirrored, so both rows turn their bases and emitter trunks towards the strip,
and the collector tracks sit on the outer sides. Every device keeps its own
PCell substrate ring, contacted and tied to VSS on Metal1.
"""

import math
from dataclasses import dataclass

from .. import place, tech
from ..devices import Schematic, npn13g2, rppd

# npn13G2 (Nx = 1) substrate ring on Activ and the rppd PCell's limits; the
# drawing code checks the first against the PCell's own shapes
RING_WIDTH = 6.3
RPPD_MIN_W = 0.5
RPPD_MIN_L = 0.5

# rppd SalBlock and EXTBlock overhang on each side of the body width
SALBLOCK_OVERHANG = 0.2

# narrowest base resistor whose heads hold the jog and a pad clear of the emitter trunk
BASE_W_MIN = 2.2

PORTS = ["CA", "CB", "BA", "BB", "E", "VSS"]


@dataclass
class HbtArray:
    name: str = "hbt_quad"
    quads_per_row: int = 1
    rows: int = 1
    ballast_w: float = 4.0
    ballast_l: float = 0.5
    base_w: float = 4.0
    base_l: float = 0.655
    pitch: float = 6.7
    emitter: str = "E"

    def __post_init__(self):
        self.validate()

    def validate(self):
        for key in ("quads_per_row", "rows"):
            value = getattr(self, key)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{key} must be a whole number of at least 1, got {value!r}")
        for key, least in (("ballast_w", RPPD_MIN_W), ("ballast_l", RPPD_MIN_L),
                           ("base_w", RPPD_MIN_W), ("base_l", RPPD_MIN_L)):
            value = getattr(self, key)
            if not isinstance(value, (int, float)) or value < least:
                raise ValueError(f"{key} must be at least {least} um (rppd PCell minimum), got {value!r}")
            if not tech.on_grid(value):
                raise ValueError(f"{key} must lie on the {tech.GRID} um grid, got {value!r}")
        if not isinstance(self.pitch, (int, float)) or not tech.on_grid(self.pitch):
            raise ValueError(f"pitch must lie on the {tech.GRID} um grid, got {self.pitch!r}")
        least_pitch = round(RING_WIDTH + tech.rule("Act.b"), 6)
        if self.pitch < least_pitch:
            raise ValueError(f"pitch must be at least {least_pitch} um (ring width plus Act.b), got {self.pitch!r}")
        widest = self.widest_ballast()
        for key in ("ballast_w", "base_w"):
            if getattr(self, key) > widest:
                raise ValueError(f"{key} must be at most {widest} um at pitch {self.pitch} um, got {getattr(self, key)!r}")
        # the base pads sit on the resistor heads beside the emitter trunk
        if self.base_w < BASE_W_MIN:
            raise ValueError(f"base_w must be at least {BASE_W_MIN} um to hold the base pads, got {self.base_w!r}")
        if self.emitter not in ("E", "VSS"):
            raise ValueError(f"emitter must be 'E' or 'VSS', got {self.emitter!r}")

    def widest_ballast(self):
        # neighbouring resistors keep Sal.b between their SalBlocks, and a
        # separate emitter bus keeps M1.b from the VSS column beside the first ring
        by_pitch = self.pitch - 2 * SALBLOCK_OVERHANG - max(tech.rule("EXTB.b"), tech.rule("Sal.b"))
        by_column = RING_WIDTH - 2 * (tech.rule("M1.b") + 0.02)
        return math.floor(round(min(by_pitch, by_column) / tech.GRID, 6)) * tech.GRID

    def pattern(self):
        return place.cross_quads(self.quads_per_row, self.rows)

    @property
    def ports(self):
        return [port for port in PORTS if not (port == "E" and self.emitter == "VSS")]

    def schematic(self):
        devices = []
        counts = {"A": 0, "B": 0}
        emitter = "VSS" if self.emitter == "VSS" else "E"
        for row in self.pattern():
            for side in row:
                index = counts[side]
                counts[side] += 1
                inner = f"EM{side}{index}"
                base = f"BI{side}{index}"
                devices.append(npn13g2(f"Q{side}{index}", "C" + side, base, inner, "VSS"))
                devices.append(rppd(f"R{side}{index}", inner, emitter, "VSS", self.ballast_w, self.ballast_l))
                devices.append(rppd(f"RB{side}{index}", "B" + side, base, "VSS", self.base_w, self.base_l))
        return Schematic(self.name, self.ports, devices)

    def draw(self, canvas, kit):
        from .hbt_array_layout import draw_array

        return draw_array(self, canvas, kit)
