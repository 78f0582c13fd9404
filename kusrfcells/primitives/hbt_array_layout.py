"""Layout of HbtArray (runs inside KLayout)."""

import pya

from .. import tech
from ..draw import Box
from .hbt_array import RING_WIDTH

TRUNK_HALF = 0.25
BASE_TRACK_HALF = 0.2
BASE_TRACK_STEP = 0.65
STRAP_WIDTH = 1.0
STRAP_SPACE = 0.4
SHIELD_WIDTH = 0.6
RAIL_HEIGHT = 1.0
COLUMN_WIDTH = 0.6
EDGE = 0.2
# GDS instance properties that name each device's side and quad for the centroid check
SIDE_TAG = 1
QUAD_TAG = 2


class Frame:
    """Placement of one device: local PCell coordinates to cell coordinates."""

    def __init__(self, x, y, mirror):
        self.x, self.y, self.mirror = x, y, mirror

    def box(self, local):
        if self.mirror:
            local = local.mirrored_y()
        return local.moved(self.x, self.y)

    def band(self, y1, y2):
        """A horizontal band given in local y, as absolute (low, high)."""
        if self.mirror:
            y1, y2 = -y2, -y1
        return tech.snap(self.y + y1), tech.snap(self.y + y2)


def contacted_ring(canvas, outer, inner):
    """Metal1 and contacts on a PCell's substrate ring."""
    region = pya.Region(canvas._ibox(outer)) - pya.Region(canvas._ibox(inner))
    canvas.region("Metal1", region)
    enclosure = tech.rule("Cnt.c") + 0.1
    sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2)]
    for side in sides:
        canvas.cuts("Cont", side, 0.16, 0.2, enclosure + 0.05, 0.0)
    sides = [Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
    for side in sides:
        canvas.cuts("Cont", side, 0.16, 0.2, 0.0, 0.25)


def side_straps(names, edge, step, bottom, top):
    """Metal4 straps side by side from edge outward, to the left for step -1; the far edge too."""
    placed = []
    for index, name in enumerate(names):
        width = SHIELD_WIDTH if name == "shield" else STRAP_WIDTH
        near = edge + step * (STRAP_SPACE if index else 0.0)
        far = near + step * width
        placed.append((name, Box(min(near, far), bottom, max(near, far), top)))
        edge = far
    return placed, edge


def draw_array(spec, canvas, kit):
    npn = kit.npn13g2(1)
    ballast = kit.rppd(spec.ballast_w, spec.ballast_l)
    series = kit.rppd(spec.base_w, spec.base_l)

    outer, inner = npn.ring()
    if abs(outer.width - RING_WIDTH) > 1e-6:
        raise tech.KitError(f"npn13G2 ring is {outer.width} um wide, the array assumes {RING_WIDTH} um")
    _, base = npn.pin("B")
    _, collector = npn.pin("C")
    emitter = npn.metal("Metal2.drawing", npn.pin("E")[1])
    low, high = npn.bbox.y1, npn.bbox.y2
    ballast_heads = ballast.heads()
    series_heads = series.heads()
    ballast_poly = ballast.extent("GatPoly.drawing")
    series_poly = series.extent("GatPoly.drawing")

    # the strip of one pair of rows, bottom up: base resistor, ballast, emitter bus, ballast,
    # base resistor; offsets from the mirrored lower row, whose top is -low
    gap = tech.rule("EXTB.c") + 0.09
    space = tech.rule("Gat.b") + 0.12
    series_bottom = -low + gap - series.bbox.y1
    ballast_bottom = series_bottom + series_poly[1] + space - ballast_poly[0]
    ballast_top = ballast_bottom + ballast_poly[1] + space - ballast_poly[0]
    series_top = ballast_top + ballast_poly[1] + space - series_poly[0]
    upper_row = series_top + series.bbox.y2 + gap - low
    pair_pitch = upper_row + 2 * high

    columns = 2 * spec.quads_per_row
    pattern = spec.pattern()
    frames = []
    for index, row in enumerate(pattern):
        pair, upper = divmod(index, 2)
        y = pair * pair_pitch + (upper_row if upper else 0.0)
        frames.append([Frame(column * spec.pitch, y, mirror=not upper) for column in range(columns)])

    first_x = 0.0
    last_x = (columns - 1) * spec.pitch
    bottom_ring = frames[0][0].box(outer).y1
    top_ring = frames[-1][0].box(outer).y2
    bottom = bottom_ring - RAIL_HEIGHT
    top = top_ring + RAIL_HEIGHT

    # side straps: collectors innermost, a VSS shield, then bases, then the emitter bus;
    # without the shield the collector and base straps coupled 3.3 fF on each side
    left_column = Box(first_x + outer.x1 - COLUMN_WIDTH, bottom, first_x + outer.x1, top)
    right_column = Box(last_x + outer.x2, bottom, last_x + outer.x2 + COLUMN_WIDTH, top)
    left_names = ["CA", "shield", "BA"] + (["E"] if spec.emitter == "E" else [])
    right_names = ["CB", "shield", "BB"]
    left, edge = side_straps(left_names, left_column.x2, -1, bottom, top)
    left_edge = edge - EDGE
    right, edge = side_straps(right_names, right_column.x1, 1, bottom, top)
    straps = {name: box for name, box in left + right if name != "shield"}
    shields = [box for name, box in left + right if name == "shield"]
    right_edge = max(edge + EDGE, right_column.x2 + EDGE)
    rail_low = Box(left_edge, bottom, right_edge, bottom_ring)
    rail_high = Box(left_edge, top_ring, right_edge, top)

    for strap in list(straps.values()) + shields:
        canvas.rect("Metal4", strap)
    for box in (rail_low, rail_high, left_column, right_column):
        canvas.rect("Metal1", box)
    for shield in shields:
        for rail in (rail_low, rail_high):
            canvas.stack("Metal1", "Metal4", Box(shield.x1, rail.y1 + 0.1, shield.x2, rail.y2 - 0.1))

    # devices, their rings and the bridges between rings
    for index, (row_frames, row) in enumerate(zip(frames, pattern)):
        for column, (frame, side) in enumerate(zip(row_frames, row)):
            instance = canvas.place(npn.cell, frame.x, frame.y, mirror=frame.mirror)
            instance.set_property(SIDE_TAG, side)
            instance.set_property(QUAD_TAG, f"{index // 2}.{column // 2}")
            contacted_ring(canvas, frame.box(outer), frame.box(inner))
        for left, right in zip(row_frames, row_frames[1:]):
            a, b = left.box(outer), right.box(outer)
            canvas.rect("Metal1", Box(a.x2, a.y1, b.x1, a.y2))
    for index in range(1, len(frames) - 1, 2):
        below = frames[index][0].box(inner).y2
        above = frames[index + 1][0].box(inner).y1
        canvas.rect("Metal1", Box(frames[index][0].box(outer).x1, below,
                                  frames[index][-1].box(outer).x2, above))

    reach = {
        "CA": (straps["CA"].x1, last_x + 1.0),
        "BA": (straps["BA"].x1, last_x + spec.base_w / 2 + 0.3),
        "CB": (first_x - 1.0, straps["CB"].x2),
        "BB": (first_x - 1.0, straps["BB"].x2),
    }

    drawn_tracks = {name: [] for name in reach}

    def track(name, y1, y2):
        x1, x2 = reach[name]
        box = canvas.rect("Metal3", Box(x1, y1, x2, y2))
        canvas.via("Metal3", "Metal4", Box(straps[name].x1, box.y1, straps[name].x2, box.y2))
        drawn_tracks[name].append(box)
        return box

    # collector tracks on Metal3 inside each row's rings
    def collector_tracks(frame):
        return {"CA": frame.band(collector.y2 + 0.35, collector.y2 + 0.85),
                "CB": frame.band(collector.y2 + 1.15, collector.y2 + 1.65)}

    for row_frames in frames:
        for name, (y1, y2) in collector_tracks(row_frames[0]).items():
            track(name, y1, y2)

    jog_right = -TRUNK_HALF - (tech.rule("Mn.e") + 0.02)
    pad_left = TRUNK_HALF + tech.rule("Mn.e") + 0.02
    for pair in range(spec.rows):
        lower_frames, upper_frames = frames[2 * pair], frames[2 * pair + 1]
        base_y = lower_frames[0].y

        # base tracks on Metal3 across the base resistors' inner heads: A on the head, B beside it over the body
        inner_heads = {
            "lower": series_heads[1].moved(0, base_y + series_bottom),
            "upper": series_heads[0].moved(0, base_y + series_top),
        }
        base_tracks = {}
        for where, head in inner_heads.items():
            offset = -BASE_TRACK_STEP if where == "lower" else BASE_TRACK_STEP
            base_tracks[where] = {
                "A": track("BA", head.cy - BASE_TRACK_HALF, head.cy + BASE_TRACK_HALF),
                "B": track("BB", head.cy + offset - BASE_TRACK_HALF, head.cy + offset + BASE_TRACK_HALF),
            }

        for column, (lower, upper) in enumerate(zip(lower_frames, upper_frames)):
            x_ballast = lower.x - spec.ballast_w / 2
            x_series = lower.x - spec.base_w / 2
            canvas.place(series.cell, x_series, base_y + series_bottom)
            canvas.place(ballast.cell, x_ballast, base_y + ballast_bottom)
            canvas.place(ballast.cell, x_ballast, base_y + ballast_top)
            canvas.place(series.cell, x_series, base_y + series_top)
            ends = {
                "lower": (lower, pattern[2 * pair][column], series_heads[0].moved(x_series, base_y + series_bottom),
                          series_heads[1].moved(x_series, base_y + series_bottom),
                          ballast_heads[0].moved(x_ballast, base_y + ballast_bottom)),
                "upper": (upper, pattern[2 * pair + 1][column], series_heads[1].moved(x_series, base_y + series_top),
                          series_heads[0].moved(x_series, base_y + series_top),
                          ballast_heads[1].moved(x_ballast, base_y + ballast_top)),
            }
            for where, (frame, side, outer_head, inner_head, ballast_head) in ends.items():

                # base bar to the base resistor's outer head
                base_pad = frame.box(Box(base.x1, base.y1, jog_right, base.y2))
                canvas.via("Metal1", "Metal2", base_pad)
                jog = Box(base_pad.x1, min(base_pad.y1, outer_head.y1), base_pad.x2, max(base_pad.y2, outer_head.y2))
                canvas.rect("Metal2", jog)
                canvas.via("Metal1", "Metal2", Box(jog.x1, outer_head.y1, jog.x2, outer_head.y2))

                # inner head to this side's base track
                own = base_tracks[where][side]
                pad = Box(frame.x + pad_left, min(inner_head.y1, own.y1), inner_head.x2 - 0.05,
                          max(inner_head.y2, own.y2))
                canvas.rect("Metal2", pad)
                canvas.via("Metal1", "Metal2", Box(pad.x1, inner_head.y1, pad.x2, inner_head.y2))
                canvas.via("Metal2", "Metal3", Box(pad.x1, own.y1, pad.x2, own.y2))

                # emitter trunk over the base resistor to the ballast
                reach_box = frame.box(emitter)
                trunk_x1, trunk_x2 = frame.x - TRUNK_HALF, frame.x + TRUNK_HALF
                if frame.mirror:
                    trunk = Box(trunk_x1, reach_box.y2 - 0.1, trunk_x2, ballast_head.y2)
                else:
                    trunk = Box(trunk_x1, ballast_head.y1, trunk_x2, reach_box.y1 + 0.1)
                canvas.rect("Metal2", trunk)
                canvas.via("Metal1", "Metal2", Box(trunk_x1, ballast_head.y1, trunk_x2, ballast_head.y2))

                # collector block up to this side's collector track
                y1, y2 = collector_tracks(frame)["C" + side]
                bar = frame.box(collector)
                canvas.via("Metal1", "Metal2", bar)
                block = Box(bar.x1, min(bar.y1, y1), bar.x2, max(bar.y2, y2))
                canvas.rect("Metal2", block)
                canvas.via("Metal2", "Metal3", Box(block.x1, y1, block.x2, y2))

        # emitter bus between the two ballasts of every column
        bus_low = base_y + ballast_bottom + ballast_heads[1].y1
        bus_high = base_y + ballast_top + ballast_heads[0].y2
        heads_x1 = first_x - spec.ballast_w / 2 + ballast_heads[0].x1
        heads_x2 = last_x - spec.ballast_w / 2 + ballast_heads[0].x2
        if spec.emitter == "VSS":
            bus = Box(left_column.x1, bus_low, right_column.x2, bus_high)
        else:
            bus = Box(heads_x1, bus_low, heads_x2, bus_high)
        canvas.rect("Metal1", bus)
        upper_bus = Box(heads_x1, bus_low, heads_x2, bus_high)
        canvas.rect("Metal2", upper_bus)
        canvas.via("Metal1", "Metal2", upper_bus)
        if spec.emitter == "E":
            band = Box(straps["E"].x1, bus_low, heads_x2, bus_high)
        else:
            band = upper_bus
        canvas.rect("Metal3", band)
        canvas.via("Metal2", "Metal3", upper_bus)
        if spec.emitter == "E":
            canvas.via("Metal3", "Metal4", Box(straps["E"].x1, bus_low, straps["E"].x2, bus_high))

    ports = {name: ("Metal4", strap) for name, strap in straps.items()}
    ports["VSS"] = ("Metal1", rail_low)
    outline = Box(left_edge, rail_low.y1, right_edge, rail_high.y2)
    return {"ports": ports, "outline": outline, "rail_high": rail_high, "rail_low": rail_low, "straps": straps,
            "device_x": (first_x, last_x), "ring": outer, "tracks": drawn_tracks, "pitch": spec.pitch}
