"""Layout of DeviceStrip (runs inside KLayout).

Every terminal is lifted to Metal4 where it sits and runs up on a Metal4 stub
to its net's Metal3 track in the channel above the row. Metal2 cannot carry the
stubs, because the npn13G2's emitter plate is on Metal2 between its base and
collector bars, and Metal1 holds the substrate rings. Metal5 and TopMetal1 stay
free for the capacitors, which sit over the channel and the row.
"""

import math

from .. import tech
from ..draw import VIA_SIZE, VIA_SPACE, VIAS, Box, _count
from .hbt_array_layout import contacted_ring
from .strip import microns

GAP = 0.6
EDGE = 0.4
COLUMN_MIN = 0.4
COLUMN_SPACE = 0.3
CHANNEL_CLEAR = 0.6
TRACK_SPACE = 0.3
PAD_EXTRA = 0.25
RING_LANDING = 1.0
# capacitors keep TM1.b between their straps across a tile boundary
MIM_EDGE = 1.0
MIM_GAP = 2.0
MIM_ENCLOSURE = 0.6
ANCHOR_WIDTH = 1.0
ISLAND = 1.0
TOP_STUB_MAX = 1.0


class Landing:
    """A terminal's stack up to Metal4; its stub rises from the pad's lower edge."""

    def __init__(self, net, metal, via, pad):
        self.net, self.metal, self.via, self.pad = net, metal, via, pad

    def moved(self, dx, dy):
        via = self.via.moved(dx, dy) if self.via else None
        return Landing(self.net, self.metal, via, self.pad.moved(dx, dy))


def _floor(value):
    return tech.snap(math.floor(round(value / tech.GRID, 6)) * tech.GRID)


def _ceil(value):
    return tech.snap(math.ceil(round(value / tech.GRID, 6)) * tech.GRID)


def npn_parts(device, kit):
    collector, base, emitter, _ = device.nodes
    nx = int(dict(device.params)["Nx"])
    cell = kit.npn13g2(nx)
    _, c_bar = cell.pin("C")
    _, b_bar = cell.pin("B")
    e_plate = cell.metal("Metal2.drawing", cell.pin("E")[1])
    outer, inner = cell.ring()

    # base, emitter and collector columns side by side over the common span of the three bars
    x1 = max(c_bar.x1, b_bar.x1, e_plate.x1)
    x2 = min(c_bar.x2, b_bar.x2, e_plate.x2)
    column = _floor((x2 - x1 - 2 * COLUMN_SPACE) / 3)
    if column < COLUMN_MIN:
        raise tech.KitError(f"npn13G2 Nx={nx}: bars too narrow for three {COLUMN_MIN} um columns")
    middle = tech.snap((x1 + x2) / 2 - column / 2)
    b_cols = (x1, x1 + column)
    e_cols = (middle, middle + column)
    c_cols = (x2 - column, x2)
    # the base and collector pads' Metal2 keeps Mn.e from the emitter plate, since a column and the
    # plate are both wider than Mn_e_w and run side by side over more than Mn_e_cr; the kit's base
    # bar, on Metal1, ends closer to the plate than that, so the pad stops short of the bar's edge
    # while the Via1 cuts stay centred in the bar
    clear = tech.rule("Mn.e")
    base_top = min(b_bar.y2, _floor(e_plate.y1 - clear))
    collector_low = max(c_bar.y1, _ceil(e_plate.y2 + clear))
    enclosure = VIA_SIZE / 2 + tech.rule("Mn.c")
    if base_top < b_bar.cy + enclosure or collector_low > c_bar.cy - enclosure:
        raise tech.KitError(f"npn13G2 Nx={nx}: no room for Metal2 over Via1 on the base or collector bar "
                            "clear of the emitter plate")
    landings = [
        Landing(base, "Metal1", Box(b_cols[0], b_bar.y1, b_cols[1], b_bar.y2),
                Box(b_cols[0], b_bar.y1 - PAD_EXTRA, b_cols[1], base_top)),
        Landing(emitter, "Metal2", None, Box(e_cols[0], e_plate.y1, e_cols[1], e_plate.y2)),
        Landing(collector, "Metal1", Box(c_cols[0], c_bar.y1, c_cols[1], c_bar.y2),
                Box(c_cols[0], collector_low, c_cols[1], c_bar.y2 + PAD_EXTRA)),
    ]

    # substrate ring to VSS on its upper side, right of the collector column
    ring_x2 = inner.x2 - 0.2
    ring_x1 = ring_x2 - RING_LANDING
    if ring_x1 < c_cols[1] + COLUMN_SPACE + 0.1:
        raise tech.KitError(f"npn13G2 Nx={nx}: no room for the ring landing")
    ring_box = Box(ring_x1, inner.y2, ring_x2, outer.y2)
    landings.append(Landing("VSS", "Metal1", ring_box, ring_box))
    return cell, cell.bbox, landings, (outer, inner), None


def rppd_parts(device, kit):
    first, second, _ = device.nodes
    width, length = microns(device, "w"), microns(device, "l")
    cell = kit.resistor(device.model, width, length)
    low, high = cell.heads()
    footprint = cell.bbox
    jog = None
    column = _floor((low.width - COLUMN_SPACE) / 2)
    if column >= COLUMN_MIN:
        low_cols = (low.x1, low.x1 + column)
        high_cols = (high.x2 - column, high.x2)
        low_via = Box(low_cols[0], low.y1, low_cols[1], low.y2)
    else:
        # a narrow resistor takes its lower head out to a column on its left on Metal1
        high_cols = (high.x1, high.x2)
        side_x2 = footprint.x1 - COLUMN_SPACE
        low_cols = (side_x2 - COLUMN_MIN, side_x2)
        low_via = Box(low_cols[0], low.y1, low_cols[1], low.y2)
        jog = Box(low_cols[0], low.y1, low.x1 + 0.1, low.y2)
    landings = [
        Landing(first, "Metal1", low_via, Box(low_cols[0], low.y1 - PAD_EXTRA, low_cols[1], low.y2)),
        Landing(second, "Metal1", Box(high_cols[0], high.y1, high_cols[1], high.y2),
                Box(high_cols[0], high.y1, high_cols[1], high.y2 + PAD_EXTRA)),
    ]
    x1 = min(footprint.x1, low_cols[0])
    y1 = min(footprint.y1, landings[0].pad.y1)
    y2 = max(footprint.y2, landings[1].pad.y2)
    return cell, Box(x1, y1, footprint.x2, y2), landings, None, jog


def via(canvas, lower, upper, box):
    """Canvas.via, but an array of more than three cuts each way keeps Vn.b1 between its cuts."""
    margin_x, margin_y = (0.055, 0.025) if box.width >= box.height else (0.015, 0.065)
    counts = [_count(length, VIA_SIZE, VIA_SPACE, margin) for length, margin in
              ((box.width, margin_x), (box.height, margin_y))]
    if min(counts) <= 3:
        return canvas.via(lower, upper, box)
    space = tech.rule("V1.b1" if lower == "Metal1" else "Vn.b1") + 0.01
    return canvas.cuts(VIAS[(lower, upper)], box, VIA_SIZE, space, margin_x, margin_y)


def draw_landing(canvas, landing):
    pad = landing.pad
    if landing.metal == "Metal1":
        via(canvas, "Metal1", "Metal2", landing.via)
        canvas.rect("Metal2", pad)
    via(canvas, "Metal2", "Metal3", pad)
    canvas.rect("Metal3", pad)
    via(canvas, "Metal3", "Metal4", pad)
    canvas.rect("Metal4", pad)


def free_x(occupied, y1, y2, width, low, high, from_right=False):
    """Left edge of a Metal4 column of width in [low, high], clear of every shape between y1 and y2."""
    blocked = [(box.x1 - COLUMN_SPACE - width, box.x2 + COLUMN_SPACE) for box, _ in occupied
               if box.y1 < y2 + COLUMN_SPACE and box.y2 > y1 - COLUMN_SPACE]
    x = high - width if from_right else low
    moved = True
    while moved:
        moved = False
        for start, end in blocked:
            if start < x < end:
                x, moved = (start if from_right else end), True
    x = _floor(x) if from_right else _ceil(x)
    if x < low - 1e-9 or x + width > high + 1e-9:
        return None
    return x


def draw_strip(spec, canvas, kit):
    occupied = []
    stubs = []

    # devices in one row, bottoms on y = 0
    cursor = EDGE
    row_top = 0.0
    for device in spec.row():
        parts = npn_parts if device.model == "npn13G2" else rppd_parts
        cell, footprint, landings, ring, jog = parts(device, kit)
        dx = tech.snap(cursor - footprint.x1)
        dy = tech.snap(-footprint.y1)
        canvas.place(cell.cell, dx, dy)
        if ring:
            contacted_ring(canvas, ring[0].moved(dx, dy), ring[1].moved(dx, dy))
        if jog:
            canvas.rect("Metal1", jog.moved(dx, dy))
        for landing in landings:
            landing = landing.moved(dx, dy)
            draw_landing(canvas, landing)
            stubs.append((landing.net, landing.pad))
        cursor = dx + footprint.x2 + GAP
        row_top = max(row_top, dy + footprint.y2)
    row_right = cursor - GAP

    # one track per net, bottom up: plain nets, floating bottom plates, top plates, VSS last;
    # a bottom plate off VSS must lie under its own MIM, so its track sits just below the tops
    tops = [device.nodes[0] for device in spec.capacitors()]
    bottoms = [device.nodes[1] for device in spec.capacitors() if device.nodes[1] != "VSS"]
    nets = spec.nets()
    order = [net for net in nets if net != "VSS" and net not in tops and net not in bottoms]
    order += [net for net in nets if net in bottoms and net not in tops]
    order += [net for net in nets if net in tops and net != "VSS"] + ["VSS"]
    tracks = {}
    y = tech.snap(row_top + CHANNEL_CLEAR)
    for net in order:
        width = spec.track_width(net)
        tracks[net] = (y, tech.snap(y + width))
        y = tech.snap(y + width + TRACK_SPACE)
    channel_top = tracks["VSS"][1]

    for net, pad in stubs:
        occupied.append((Box(pad.x1, pad.y1, pad.x2, tracks[net][1]), net))

    # capacitors over the channel and the row, tops level with the VSS track
    caps = []
    x = MIM_EDGE
    for device in spec.capacitors():
        width, length = microns(device, "w"), microns(device, "l")
        mim_y1 = tech.snap(channel_top - length)
        cap = kit.cmim(width, length)
        bottom, top = cap.plates()
        caps.append((device, cap, x, mim_y1, bottom.moved(x, mim_y1), top.moved(x, mim_y1)))
        x = tech.snap(x + width + MIM_GAP)
    caps_right = x - MIM_GAP + MIM_EDGE if caps else 0.0
    right = tech.snap(max(row_right + EDGE, caps_right))

    top_edge = channel_top
    bottom_edge = 0.0
    extra = []
    for device, cap, x, mim_y1, bottom, top in caps:
        canvas.place(cap.cell, x, mim_y1)
        plate_net, top_net = device.nodes[1], device.nodes[0]
        bottom_edge = min(bottom_edge, bottom.y1)

        # top plate: a TopMetal1 strap up to an island above the Metal5 plate, and a stub down to its track
        stub_width = max(COLUMN_MIN, min(TOP_STUB_MAX, spec.track_width(top_net)))
        island_y1 = tech.snap(bottom.y2 + MIM_ENCLOSURE)
        island_y2 = island_y1 + ISLAND
        reach = max(0.35, (tech.rule("TM1.a") - ISLAND) / 2) + (ISLAND - stub_width) / 2
        stub_x = free_x(occupied, tracks[top_net][0], island_y2, stub_width,
                        top.x1 + reach, top.x2 - reach)
        if stub_x is None:
            raise ValueError(f"{spec.name}: no free Metal4 column over {device.name} for its top plate ({top_net})")
        stub = Box(stub_x, tracks[top_net][0], stub_x + stub_width, island_y2)
        occupied.append((stub, top_net))
        extra.append((top_net, stub))
        island = Box(stub.cx - ISLAND / 2, island_y1, stub.cx + ISLAND / 2, island_y2)
        canvas.rect("Metal4", stub)
        via(canvas, "Metal4", "Metal5", Box(stub.x1, island.y1, stub.x2, island.y2))
        pad = canvas.top_stack(island)
        canvas.rect("TopMetal1", Box(top.x1, top.y2 - 1.0, top.x2, pad.y2))
        top_edge = max(top_edge, pad.y2)

        # Metal5 plate down to its track at both ends of the plate
        track = tracks[plate_net]
        if not (bottom.y1 + 0.1 <= track[0] and track[1] <= bottom.y2 - 0.1):
            raise ValueError(f"{spec.name}: {device.name}'s Metal5 plate does not cover the {plate_net} track")
        anchors = 0
        for from_right in (False, True):
            anchor_x = free_x(occupied, track[0], track[1], ANCHOR_WIDTH, bottom.x1 + 0.2, bottom.x2 - 0.2, from_right)
            if anchor_x is None:
                continue
            anchor = Box(anchor_x, track[0], anchor_x + ANCHOR_WIDTH, track[1])
            occupied.append((anchor, plate_net))
            extra.append((plate_net, anchor))
            canvas.rect("Metal4", anchor)
            via(canvas, "Metal4", "Metal5", anchor)
            anchors += 1
        if not anchors:
            raise ValueError(f"{spec.name}: no free Metal4 column under {device.name} for its {plate_net} plate")

    # tracks: a port reaches the left edge, VSS both edges so that tiles share it
    drawn = {}
    for net, (y1, y2) in tracks.items():
        spans = [pad for other, pad in stubs if other == net] + [box for other, box in extra if other == net]
        x1 = min((box.x1 for box in spans), default=0.0)
        x2 = max((box.x2 for box in spans), default=right)
        if net in spec.ports:
            x1 = 0.0
        if net == "VSS":
            x2 = right
        drawn[net] = canvas.rect("Metal3", Box(x1, y1, x2, y2))

    for net, pad in stubs:
        y1, y2 = tracks[net]
        canvas.rect("Metal4", Box(pad.x1, pad.y1, pad.x2, y2))
        via(canvas, "Metal3", "Metal4", Box(pad.x1, y1, pad.x2, y2))
    for net, box in extra:
        y1, y2 = tracks[net]
        via(canvas, "Metal3", "Metal4", Box(box.x1, y1, box.x2, y2))

    check_columns(spec, occupied)

    ports = {net: ("Metal3", Box(0.0, drawn[net].y1, 1.0, drawn[net].y2)) for net in spec.ports}
    outline = Box(0.0, bottom_edge - 0.3 if bottom_edge < 0 else 0.0, right, top_edge + 0.3)
    return {"ports": ports, "outline": outline, "tracks": drawn}


def check_columns(spec, occupied):
    """Every pair of Metal4 shapes of different nets keeps COLUMN_SPACE; a clash is a topology the row cannot hold."""
    for index, (a, net_a) in enumerate(occupied):
        for b, net_b in occupied[index + 1:]:
            if net_a == net_b:
                continue
            apart_x = max(b.x1 - a.x2, a.x1 - b.x2)
            apart_y = max(b.y1 - a.y2, a.y1 - b.y2)
            if apart_x < COLUMN_SPACE - 1e-6 and apart_y < COLUMN_SPACE - 1e-6:
                raise ValueError(f"{spec.name}: Metal4 of {net_a} and {net_b} clash at {a} and {b}")
