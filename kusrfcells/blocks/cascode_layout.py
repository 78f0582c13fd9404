"""Layout of CascodeMain (runs inside KLayout)."""

from .. import tech
from ..draw import Box, Canvas
from ..primitives.hbt_array_layout import contacted_ring

PAD_HALF = 0.5
BAR_HALF = 0.55


def draw_cascode(spec, canvas, kit):
    child = canvas.layout.create_cell(spec.array.name)
    array = spec.array.draw(Canvas(canvas.layout, child), kit)
    canvas.place(child, 0.0, 0.0)
    straps = array["straps"]

    device = kit.npn13g2(spec.base_nx)
    outer, inner = device.ring()
    _, base = device.pin("B")
    _, collector = device.pin("C")
    emitter = device.metal("Metal2.drawing", device.pin("E")[1])
    fingers = device.fingers()

    # common-base row: P devices on the left, N on the right, rings abutting at Act.b plus margin
    pitch = tech.snap(outer.width + 0.4)
    count = 2 * spec.base_devices_per_side
    first, last = array["device_x"]
    centre = (first + last) / 2
    row_width = count * pitch - 0.4
    device_span = (last + array["ring"].x2) - (first + array["ring"].x1)
    if row_width > device_span:
        raise ValueError(f"common-base row ({row_width:.2f} um) is wider than the common-emitter array "
                         f"({device_span:.2f} um); use more emitters or fewer common-base devices")
    y = array["rail_high"].y2 - outer.y1
    x0 = tech.snap(centre - row_width / 2 - outer.x1)
    placed = []
    for index in range(count):
        x = x0 + index * pitch
        canvas.place(device.cell, x, y)
        ring_outer, ring_inner = outer.moved(x, y), inner.moved(x, y)
        contacted_ring(canvas, ring_outer, ring_inner)
        placed.append(x)
    for left, right in zip(placed, placed[1:]):
        a, b = outer.moved(left, y), outer.moved(right, y)
        canvas.rect("Metal1", Box(a.x2, a.y1, b.x1, a.y2))

    # bases to VCB on Metal3
    bars = [base.moved(x, y) for x in placed]
    for bar in bars:
        # the pad stops short of the bar's top edge to keep M2.e from the emitter plate
        canvas.via("Metal1", "Metal2", bar)
        canvas.rect("Metal2", Box(bar.x1, bar.y1 - 0.45, bar.x2, bar.y2 - 0.01))
        canvas.via("Metal2", "Metal3", Box(bar.x1, bar.y1 - 0.45, bar.x2, bar.y1))
    vcb = canvas.rect("Metal3", Box(bars[0].x1, bars[0].y1 - 0.6, bars[-1].x2, bars[0].y2))

    # emitters: stacks on every finger up to a Metal5 bar that meets the collector strap
    half = spec.base_devices_per_side
    for side, group, strap in (("P", placed[:half], straps["CA"]), ("N", placed[half:], straps["CB"])):
        for x in group:
            for finger in fingers:
                fx = x + finger
                canvas.stack("Metal2", "Metal5", Box(fx - PAD_HALF, y - PAD_HALF, fx + PAD_HALF, y + PAD_HALF))
        span_x1 = min(strap.x1, group[0] + emitter.x1)
        span_x2 = max(strap.x2, group[-1] + emitter.x2)
        canvas.rect("Metal5", Box(span_x1, y - BAR_HALF, span_x2, y + BAR_HALF))
        canvas.rect("Metal4", Box(strap.x1, strap.y2 - 0.1, strap.x2, y + BAR_HALF))
        canvas.via("Metal4", "Metal5", Box(strap.x1, y - BAR_HALF, strap.x2, y + BAR_HALF))

    # collectors to the outputs on Metal4
    outputs = {}
    for side, group in (("P", placed[:half]), ("N", placed[half:])):
        for x in group:
            bar = collector.moved(x, y)
            canvas.via("Metal1", "Metal2", bar)
            canvas.rect("Metal2", bar)
            canvas.via("Metal2", "Metal3", bar)
            canvas.rect("Metal3", bar)
            canvas.via("Metal3", "Metal4", bar)
        left = collector.moved(group[0], y)
        right = collector.moved(group[-1], y)
        outputs["OUT_" + side] = canvas.rect("Metal4", Box(left.x1, left.y1, right.x2, left.y2 + 1.2))

    ports = {
        "IN_P": array["ports"]["BA"],
        "IN_N": array["ports"]["BB"],
        "OUT_P": ("Metal4", outputs["OUT_P"]),
        "OUT_N": ("Metal4", outputs["OUT_N"]),
        "VCB": ("Metal3", vcb),
        "VSS": array["ports"]["VSS"],
    }
    top = y + outer.y2 + 0.2
    outline = Box(array["outline"].x1, array["outline"].y1, array["outline"].x2, max(top, array["outline"].y2))
    return {"ports": ports, "outline": outline}
