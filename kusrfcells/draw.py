"""Shape drawing on a klayout.db cell in micrometres (runs inside KLayout)."""

import math

import pya

from . import tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
VIA_SIZE = 0.19
VIA_SPACE = 0.22
CONT_SIZE = 0.16
CONT_SPACE = 0.2


class Box:
    """Axis-aligned box in micrometres."""

    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((tech.snap(x1), tech.snap(x2)))
        self.y1, self.y2 = sorted((tech.snap(y1), tech.snap(y2)))

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def mirrored_y(self):
        return Box(self.x1, -self.y2, self.x2, -self.y1)

    def contains(self, x, y):
        return self.x1 <= x <= self.x2 and self.y1 <= y <= self.y2

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


def from_dbox(box, dbu):
    return Box(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def _count(length, size, space, margin):
    return max(0, int(math.floor((length - 2 * margin + space) / (size + space) + 1e-9)))


class Canvas:
    """Draws into one cell; every coordinate is in micrometres."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def _index(self, name):
        number, datatype = tech.layer(name)
        return self.layout.layer(number, datatype)

    def _ibox(self, box):
        d = self.dbu
        return pya.Box(round(box.x1 / d), round(box.y1 / d), round(box.x2 / d), round(box.y2 / d))

    def rect(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty box on {layer}: {box}")
        self.cell.shapes(self._index(layer)).insert(self._ibox(box))
        return box

    def region(self, layer, region):
        self.cell.shapes(self._index(layer)).insert(region)

    def label(self, metal, text, x, y):
        d = self.dbu
        self.cell.shapes(self._index(metal + ".text")).insert(
            pya.Text(text, pya.Trans(round(x / d), round(y / d))))

    def pin(self, metal, text, box):
        self.rect(metal + ".pin", box)
        self.label(metal, text, box.cx, box.cy)

    def place(self, child, x, y, mirror=False):
        d = self.dbu
        trans = pya.Trans(0, bool(mirror), round(x / d), round(y / d))
        return self.cell.insert(pya.CellInstArray(child.cell_index(), trans))

    def cuts(self, layer, box, size, space, margin_x, margin_y):
        """An array of square cuts centred in box, keeping the given margins."""
        nx = _count(box.width, size, space, margin_x)
        ny = _count(box.height, size, space, margin_y)
        if nx == 0 or ny == 0:
            raise ValueError(f"no room for {layer} in {box}")
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        x0 = tech.snap(box.cx - span_x / 2)
        y0 = tech.snap(box.cy - span_y / 2)
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(layer, Box(x, y, x + size, y + size))
        return nx * ny

    def via(self, lower, upper, box):
        """Cuts between two adjacent metals over box; the caller draws the metals."""
        name = VIAS[(lower, upper)]
        margin_x, margin_y = (0.05, 0.01) if box.width >= box.height else (0.01, 0.05)
        if lower != "Metal1":
            margin_x, margin_y = max(margin_x, 0.005), max(margin_y, 0.005)
        return self.cuts(name, box, VIA_SIZE, VIA_SPACE, margin_x + 0.005, margin_y + 0.015)

    def stack(self, lower, upper, box):
        """Metal pads and vias from lower to upper metal over box."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            self.rect(METALS[index], box)
        for index in range(first, last):
            self.via(METALS[index], METALS[index + 1], box)

    def top_stack(self, box):
        """Metal5 pad, TopVia1 cuts and a TopMetal1 pad that encloses them by TV1.d."""
        self.rect("Metal5", box)
        self.cuts("TopVia1", box, 0.42, 0.42, 0.105, 0.105)
        grow = max(0.35, (1.64 - box.width) / 2), max(0.35, (1.64 - box.height) / 2)
        return self.rect("TopMetal1", box.grown(*grow))

    def contacts(self, box):
        return self.cuts("Cont", box, CONT_SIZE, CONT_SPACE, 0.0, 0.0)
