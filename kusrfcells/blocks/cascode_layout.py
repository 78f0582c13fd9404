"""Layout of CascodeMain (runs inside KLayout)."""

import pya

from .. import tech
from ..draw import Box, Canvas
from ..primitives.hbt_array_layout import contacted_ring

PAD_HALF = 0.5
BAR_HALF = 0.55
MIM_MARGIN = 0.6
COLLECTOR_LIFT_CLEAR = 0.3
COLLECTOR_LANDING = 0.7
NEUTRAL_GAP = 10.0
STRIP_GAP = 2.0
RISER_WIDTH = 1.0
RISER_SPACE = 1.0
JOIN_WIDTH = 2.0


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

    # collectors to the outputs on Metal4; the bar is raised on Metal1 first, because
    # a stack right on it sat 0.25 um from the emitter plate and coupled 7.7 fF from OUT to CE
    outputs = {}
    for side, group in (("P", placed[:half]), ("N", placed[half:])):
        for x in group:
            bar = collector.moved(x, y)
            lift = Box(bar.x1, bar.y1, bar.x2, y + inner.y2 - COLLECTOR_LIFT_CLEAR)
            landing = Box(bar.x1, lift.y2 - COLLECTOR_LANDING, bar.x2, lift.y2)
            canvas.rect("Metal1", lift)
            canvas.stack("Metal1", "Metal4", landing)
        left = collector.moved(group[0], y)
        right = collector.moved(group[-1], y)
        outputs["OUT_" + side] = canvas.rect("Metal4", Box(left.x1, landing.y1, right.x2, landing.y2))

    draw_bypass(spec, canvas, kit, array, bars, centre)
    draw_neutralisation(spec, canvas, kit, array, centre)

    # collector risers: Metal4 from each side's tracks straight up to the finger stacks, where
    # they clear the bypass ties and the VCB lines. Through the side strap alone the collector
    # path was about 26 pH a side, which took differential K below 1 at 1 and 2 mA an emitter.
    taken = pya.Region(canvas.cell.begin_shapes_rec(canvas._index("Metal4")))
    space = tech.rule("Mn.b") + 0.04
    for group, tracks in ((placed[:half], array["tracks"]["CA"]), (placed[half:], array["tracks"]["CB"])):
        low = min(track.y1 for track in tracks)
        for x in group:
            for finger in fingers:
                riser = free_riser(canvas, taken, x + finger, low, y - PAD_HALF - 0.3, space)
                if riser is None:
                    continue
                canvas.rect("Metal4", Box(riser.x1, low, riser.x2, y + PAD_HALF))
                for track in tracks:
                    canvas.via("Metal3", "Metal4", Box(riser.x1, track.y1, riser.x2, track.y2))

    top = y + outer.y2
    for side, group in (("P", placed[:half]), ("N", placed[half:])):
        top = max(top, draw_output_rc(spec, canvas, kit, side, outputs["OUT_" + side], centre,
                                      y + outer.y2, y + inner.y2, y + outer.y2 + 0.2))

    outline = Box(array["outline"].x1, array["outline"].y1, array["outline"].x2, top + 0.2)
    if spec.strip is not None:
        return draw_biased(spec, canvas, kit, array, vcb, outputs, outline)

    ports = {
        "IN_P": array["ports"]["BA"],
        "IN_N": array["ports"]["BB"],
        "OUT_P": ("Metal4", outputs["OUT_P"]),
        "OUT_N": ("Metal4", outputs["OUT_N"]),
        "VCB": ("Metal3", vcb),
        "VSS": array["ports"]["VSS"],
    }
    return {"ports": ports, "outline": outline}


def draw_biased(spec, canvas, kit, array, vcb, outputs, outline):
    """The bias strip under the array: VSS up to the lower rail, VCB up the left side to the bases' bar."""
    child = canvas.layout.create_cell(spec.strip.name)
    strip = spec.strip.draw(Canvas(canvas.layout, child), kit)
    rail = array["rail_low"]
    dx = outline.x1 - strip["outline"].x1
    dy = rail.y1 - STRIP_GAP - strip["outline"].y2
    canvas.place(child, dx, dy)
    tracks = {net: box.moved(dx, dy) for net, box in strip["tracks"].items()}

    # VSS track up to the lower rail on Metal3, where the rail has no cuts of its own
    vss = tracks["VSS"]
    joins = 0
    x = vss.x1 + 1.0
    while x + JOIN_WIDTH <= min(vss.x2, rail.x2) - 1.0:
        pad = Box(x, rail.y1 + 0.1, x + JOIN_WIDTH, rail.y2 - 0.1)
        if not occupied(canvas, ("Via1", "Via2", "Metal2", "Metal3"), pad.grown(0.3)):
            canvas.stack("Metal1", "Metal3", pad)
            canvas.rect("Metal3", Box(x, vss.y1, x + JOIN_WIDTH, pad.y2))
            joins += 1
            x += JOIN_WIDTH + 4.0
        else:
            x += 0.5
    if not joins:
        raise ValueError(f"{spec.name}: no room on the lower rail to join the bias strip's VSS")

    # VCB riser on Metal4 left of the array, from the strip's track to the bases' Metal3 bar
    track = tracks["VCB"]
    riser = Box(outline.x1 - RISER_SPACE - RISER_WIDTH, track.y1, outline.x1 - RISER_SPACE, vcb.y2)
    canvas.rect("Metal4", riser)
    canvas.rect("Metal3", Box(riser.x1, track.y1, track.x1 + 1.0, track.y2))
    canvas.via("Metal3", "Metal4", Box(riser.x1, track.y1, riser.x2, track.y2))
    canvas.rect("Metal3", Box(riser.x1, vcb.y1, vcb.x1 + 1.0, vcb.y2))
    canvas.via("Metal3", "Metal4", Box(riser.x1, vcb.y1, riser.x2, vcb.y2))
    canvas.label("Metal3", "VCB", vcb.cx, vcb.cy)

    # supply and reference tracks out to the cell's left edge
    left = riser.x1 - 0.5
    ports = {
        "IN_P": array["ports"]["BA"],
        "IN_N": array["ports"]["BB"],
        "OUT_P": ("Metal4", outputs["OUT_P"]),
        "OUT_N": ("Metal4", outputs["OUT_N"]),
        "VSS": array["ports"]["VSS"],
    }
    for net in ("VCC", "IREF", "VBB"):
        box = tracks[net]
        canvas.rect("Metal3", Box(left, box.y1, box.x1 + 1.0, box.y2))
        ports[net] = ("Metal3", Box(left, box.y1, left + 1.0, box.y2))
    bottom = strip["outline"].y1 + dy
    return {"ports": ports, "outline": Box(left, bottom, outline.x2, outline.y2)}


def occupied(canvas, layers, box):
    """True when the cell or its children hold a shape on any of the layers within box."""
    search = canvas._ibox(box)
    for name in layers:
        region = pya.Region(canvas.cell.begin_shapes_rec_touching(canvas._index(name), pya.Box(search)))
        if not (region & pya.Region(search)).is_empty():
            return True
    return False


def free_riser(canvas, taken, centre, y1, y2, space):
    """The widest span of 0.6 to 1 um inside the finger's pad that keeps space from every other Metal4."""
    for width in (1.0, 0.8, 0.6):
        for step in range(int(round((1.0 - width) / 0.05)) + 1):
            x1 = tech.snap(centre - PAD_HALF + step * 0.05)
            box = Box(x1, y1, x1 + width, y2)
            if (pya.Region(canvas._ibox(box)).sized(round(space / canvas.dbu)) & taken).is_empty():
                return box
    return None


def place_mim(canvas, kit, width, length, x1, y1):
    """A cap_cmim whose MIM layer starts at (x1, y1); returns its plates (Metal5, TopMetal1) and MIM box."""
    cap = kit.cmim(width, length)
    bottom, top = cap.plates()
    # the PCell's MIM starts at its origin
    canvas.place(cap.cell, x1, y1)
    return bottom.moved(x1, y1), top.moved(x1, y1), Box(x1, y1, x1 + width, y1 + length)


def draw_bypass(spec, canvas, kit, array, bars, centre):
    """Two MIMs over the common-emitter quads, Metal5 plate on VSS, TopMetal1 plate on VCB."""
    rail = array["rail_low"]
    x_left = array["device_x"][0] + array["ring"].x1 - 0.2 + MIM_MARGIN
    y_low = rail.y1 + MIM_MARGIN
    vcb_pad_low = bars[0].y1 - 0.55
    if y_low + spec.bypass_l + MIM_MARGIN > vcb_pad_low - 0.3:
        raise ValueError(f"bypass_l {spec.bypass_l} um does not fit under the common-base bases")
    if x_left + spec.bypass_w + MIM_MARGIN > centre - NEUTRAL_GAP / 2:
        raise ValueError(f"bypass_w {spec.bypass_w} um leaves no room for the neutralisation capacitors")
    tops = []
    plates = []
    for x in (x_left, 2 * centre - x_left - spec.bypass_w):
        bottom, top, mim = place_mim(canvas, kit, spec.bypass_w, spec.bypass_l, x, y_low)
        tops.append(mim)
        plates.append(top)

        # Metal5 plate down to both rails; the top rail ties it beside the common-base bases,
        # because a few pH in the bypass branch took common-mode K below 1 in a review run
        for edge in (rail, array["rail_high"]):
            for step in range(int((bottom.width - 2.0) // 6.0) + 1):
                x1 = bottom.x1 + 0.5 + step * 6.0
                canvas.stack("Metal1", "Metal5", Box(x1, edge.y1 + 0.1, x1 + 2.0, edge.y2 - 0.1))

    # VCB line up to TopMetal1, with a strap over both top plates
    # the TopMetal1 strap keeps MIM.e above the plates, and joins each plate over its whole width
    pads = []
    for bar in bars:
        line = Box(bar.cx - 1.0, vcb_pad_low, bar.cx + 1.0, vcb_pad_low + 0.7)
        canvas.rect("Metal4", line)
        canvas.via("Metal3", "Metal4", line)
        pad = Box(line.x1, line.y1 + 0.05, line.x2, line.y2 + 0.25)
        canvas.via("Metal4", "Metal5", Box(pad.x1, pad.y1, line.x2, line.y2))
        pads.append(canvas.top_stack(pad))
    strap_low = max(mim.y2 for mim in tops) + MIM_MARGIN + 0.02
    if min(pad.y1 for pad in pads) < strap_low:
        raise ValueError("the VCB pads sit too close to the bypass MIMs")
    canvas.rect("TopMetal1", Box(pads[0].x1, strap_low, pads[-1].x2, strap_low + 1.64))
    for top_plate in plates:
        canvas.rect("TopMetal1", Box(top_plate.x1, top_plate.y2 - 1.0, top_plate.x2, strap_low + 0.1))


def draw_neutralisation(spec, canvas, kit, array, centre):
    """Cross-coupled MIMs between the middle of the quads' tracks: CE_N to IN_P and CE_P to IN_N.

    Each capacitor's Metal5 plate is on the input, which hangs on the base track
    beside it; the TopMetal1 plate reaches the collector track of the same half
    of the pair through a Metal5 pad.
    """
    tracks = array["tracks"]
    lower = (min(tracks["CB"], key=lambda box: box.y1), min(tracks["BA"], key=lambda box: box.y1))
    upper = (max(tracks["CA"], key=lambda box: box.y1), max(tracks["BB"], key=lambda box: box.y1))
    neutraliser(canvas, kit, spec.neutral_size, centre, *lower, upward=True)
    neutraliser(canvas, kit, spec.neutral_size, centre, *upper, upward=False)


def neutraliser(canvas, kit, size, centre, collector, base, upward):
    """One MIM between a collector track and a base track; upward when the base track is above.

    The TopMetal1 strap runs over the whole top plate, because a small cmim's own
    plate is narrower than TM1.a.
    """
    sign = 1 if upward else -1
    near = collector.y2 if upward else collector.y1
    pad = Box(centre - 0.4, near + sign * 0.05, centre + 0.4, near + sign * 0.85)
    edge = pad.y2 if upward else pad.y1
    mim_low = edge + 0.3 + MIM_MARGIN if upward else edge - 0.3 - MIM_MARGIN - size
    bottom, top, mim = place_mim(canvas, kit, size, size, centre - size / 2, mim_low)
    if (bottom.y2 + 0.3 > base.y1) if upward else (bottom.y1 - 0.3 < base.y2):
        raise ValueError("neutralisation capacitor does not fit between its tracks")

    riser = canvas.rect("Metal4", Box(centre - 0.5, min(collector.y1, pad.y1), centre + 0.5, max(collector.y2, pad.y2)))
    canvas.via("Metal3", "Metal4", Box(riser.x1, collector.y1, riser.x2, collector.y2))
    canvas.via("Metal4", "Metal5", pad)
    canvas.top_stack(pad)
    if upward:
        canvas.rect("TopMetal1", Box(centre - 0.82, pad.y1 - 0.35, centre + 0.82, top.y2))
        landing = Box(centre - 0.5, mim.y2 + 0.1, centre + 0.5, bottom.y2)
    else:
        canvas.rect("TopMetal1", Box(centre - 0.82, top.y1, centre + 0.82, pad.y2 + 0.35))
        landing = Box(centre - 0.5, bottom.y1, centre + 0.5, mim.y1 - 0.1)
    drop = canvas.rect("Metal4", Box(landing.x1, min(landing.y1, base.y1), landing.x2, max(landing.y2, base.y2)))
    canvas.via("Metal3", "Metal4", Box(drop.x1, base.y1, drop.x2, base.y2))
    canvas.via("Metal4", "Metal5", landing)


def draw_output_rc(spec, canvas, kit, side, output, centre, ring_top, ring_inner_top, psd_top):
    """500 ohm and 0.5 pF from one output to VSS, above that side's common-base devices."""
    resistor = kit.rppd(spec.output_r_w, spec.output_r_l)
    low_head, high_head = resistor.heads()
    y = psd_top + tech.rule("EXTB.c") + 0.09 - resistor.bbox.y1
    # the two Metal5 plates, each wider than Mn_f_w, face each other over their whole length across the centre
    half_gap = tech.rule("Mn.f") / 2
    cap_x1 = centre + half_gap + MIM_MARGIN if side == "N" else centre - half_gap - MIM_MARGIN - spec.output_c_size
    bottom, top, mim = place_mim(canvas, kit, spec.output_c_size, spec.output_c_size, cap_x1, psd_top + 0.3 + MIM_MARGIN)
    if side == "P":
        x = bottom.x1 - 1.0 - spec.output_r_w - 0.2
    else:
        x = bottom.x2 + 1.0 + 0.2
    canvas.place(resistor.cell, x, y)
    low = low_head.moved(x, y)
    high = high_head.moved(x, y)

    # output bar up to the resistor's lower head
    riser = Box(max(low.x1 + 0.3, output.x1), output.y1, min(low.x2 - 0.3, output.x2), low.y2)
    if riser.width < 1.0:
        raise ValueError(f"output resistor of side {side} does not sit over its output bar")
    canvas.rect("Metal4", riser)
    canvas.stack("Metal1", "Metal4", Box(riser.x1, low.y1, riser.x2, low.y2))

    # upper head to the top plate
    pad = Box(high.x1 + 0.3, high.y1, high.x2 - 0.3, high.y2)
    canvas.stack("Metal1", "Metal4", pad)
    land = Box(pad.x1, pad.y1, pad.x2, pad.y1 + 0.8)
    canvas.rect("Metal4", land)
    canvas.via("Metal4", "Metal5", land)
    strap = canvas.top_stack(land)
    reach = top.x1 + 2.0 if side == "P" else top.x2 - 2.0
    canvas.rect("TopMetal1", Box(min(strap.x1, reach), strap.y1, max(strap.x2, reach), strap.y2))

    # Metal5 plate down to the common-base rings
    tab = Box(bottom.x1 + 1.0, ring_inner_top + 0.05, bottom.x2 - 1.0, bottom.y1 + 0.1)
    canvas.rect("Metal5", tab)
    for step in range(int((tab.width - 2.0) // 4.0) + 1):
        x1 = tab.x1 + step * 4.0
        canvas.stack("Metal1", "Metal5", Box(x1, ring_inner_top + 0.05, x1 + 2.0, ring_top - 0.05))
    return max(mim.y2 + MIM_MARGIN, high.y2 + 0.6, strap.y2)
