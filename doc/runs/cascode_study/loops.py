"""Partial-inductance estimate of the cascode_main loops from the drawn geometry of commit 37a673b.

Self terms: Grover's bar of rectangular cross section (Rosa's form), taken as
two filaments at the geometric mean distance 0.2235 (w + t). Mutual terms:
parallel filaments of any length and offset (Grover, Campbell's form), zero
for perpendicular segments. A loop is the sum over every pair of segments,
each weighted by the current it carries for 1 A of loop current (Ruehli's
partial-inductance method). The stacked MIM plates are taken as a strip
line, because their 2.6 um spacing is far below their 26 um width.
"""

import itertools
import json
import math
import sys

MU = 0.1  # mu0 / 4 pi in pH/um

# centre heights and thicknesses from the kit's ITF stack, um
Z = {"M1": 1.29, "M2": 2.67, "M3": 4.19, "M4": 5.71, "M5": 7.23, "TM1": 9.81}
T = {"M1": 0.42, "M2": 0.49, "M3": 0.49, "M4": 0.49, "M5": 0.49, "TM1": 2.0}


def f(x, d):
    return x * math.asinh(x / d) - math.sqrt(x * x + d * d)


def mutual_filaments(a1, a2, b1, b2, d):
    """Two parallel filaments on [a1, a2] and [b1, b2] a distance d apart, pH."""
    return MU * (f(a2 - b1, d) - f(a2 - b2, d) - f(a1 - b1, d) + f(a1 - b2, d))


class Segment:
    def __init__(self, name, axis, start, end, at, width, thick, current, group):
        self.name, self.axis, self.group = name, axis, group
        self.a1, self.a2 = min(start, end), max(start, end)
        self.sign = 1 if end >= start else -1
        self.at = at  # the two transverse coordinates
        self.width, self.thick, self.current = width, thick, current

    def length(self):
        return self.a2 - self.a1


def self_term(seg):
    gmd = 0.2235 * (seg.width + seg.thick)
    return mutual_filaments(seg.a1, seg.a2, seg.a1, seg.a2, gmd)


def mutual_term(p, q):
    if p.axis != q.axis:
        return 0.0
    d = math.dist(p.at, q.at)
    d = max(d, 0.2235 * (p.width + p.thick + q.width + q.thick) / 2)
    return mutual_filaments(p.a1, p.a2, q.a1, q.a2, d)


RPSQ = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018}


def resistance(segments):
    """Series resistance of a branch from the ITF sheet resistances, weighted by current squared; vias left out."""
    total = 0.0
    for seg in segments:
        if seg.axis == "z":
            continue
        layer = min(RPSQ, key=lambda name: abs(Z[name] - seg.at[1]))
        total += RPSQ[layer] * seg.length() / seg.width * seg.current ** 2
    return total


def loop(segments):
    total = 0.0
    parts = {}
    for p, q in itertools.product(segments, repeat=2):
        term = (self_term(p) if p is q else mutual_term(p, q)) * p.sign * q.sign * p.current * q.current
        total += term
        key = tuple(sorted((p.group, q.group)))
        parts[key] = parts.get(key, 0.0) + term
    return total, parts


def x_seg(name, x1, x2, y, layer, width, current, group, z=None):
    return Segment(name, "x", x1, x2, (y, Z[layer] if z is None else z), width, T[layer], current, group)


def y_seg(name, y1, y2, x, layer, width, current, group, z=None):
    return Segment(name, "y", y1, y2, (x, Z[layer] if z is None else z), width, T[layer], current, group)


def z_seg(name, z1, z2, x, y, width, depth, current, group):
    return Segment(name, "z", z1, z2, (x, y), width, depth, current, group)


def tapered(maker, name, start, end, steps, first, last, **keywords):
    """A run split into steps whose current goes linearly from first to last."""
    out = []
    for step in range(steps):
        a = start + (end - start) * step / steps
        b = start + (end - start) * (step + 1) / steps
        current = first + (last - first) * (step + 0.5) / steps
        out.append(maker(f"{name}{step}", a, b, current=current, **keywords))
    return out


def strip_line(length, width, spacing, current=1.0):
    """Loop inductance of two stacked plates fed at one end, current falling linearly to zero, pH."""
    per_um = 4 * math.pi * MU * spacing / (width + 2 * spacing)
    return per_um * length / 3 * current ** 2


# drawn geometry, um (GDS of cascode_main at 37a673b)
CB_X = [5.3, 19.4, 33.5, 47.6]           # common-base device origins, Nx = 5, fingers at +0 to +7.4
RISER_X = [9.0, 23.1, 37.2, 51.3]
VCB_Y = 20.74                             # Metal3 base bar centre
STRAP_Y = 20.86                           # TopMetal1 strap centre, 1.64 wide
PLATE_TOP, PLATE_BOTTOM = 19.06, -3.62    # TopMetal1 plate of each bypass
PLATE_WIDTH = 26.46
LEFT_PLATE = (-2.33, 24.13)
RAIL_HIGH_Y, RAIL_LOW_Y = 18.55, -4.08    # Metal1 rails, 1 um high
TIES_LEFT = [-1.85, 4.15, 10.15, 16.15, 22.15]   # tie stack centres, 2 um wide
COLUMN_LEFT_X, COLUMN_RIGHT_X = -3.45, 63.75     # Metal1 columns, 0.6 um wide
BUS_Y = 7.235                             # emitter bus, Metal1 + Metal2 + Metal3, 0.9 um high
DEVICE_X = [6.7 * column for column in range(10)]
LOWER_ROW_Y, UPPER_ROW_Y = 0.0, 14.47
CA_TRACKS = [-1.85, 16.32]                # Metal3 collector tracks of side A (P)
CA_STRAP_X = -3.65                        # Metal4 strap of side A, 1 um wide
CB_ROW_Y = 22.18                          # Metal5 emitter bar of the common-base row, 1.1 wide


def bypass_branch(ties="high"):
    """P half: the two P common-base bases through the left bypass to its ties, 1 A."""
    segments = []
    for x in RISER_X[:2]:
        segments.append(z_seg(f"riser{x}", Z["M3"], Z["TM1"], x, VCB_Y, 2.0, 0.9, 0.5, "bypass"))
        segments.append(y_seg(f"drop{x}", STRAP_Y, PLATE_TOP, x, "TM1", 2.0, 0.5, "bypass"))
    if ties == "high":
        for x in TIES_LEFT:
            segments.append(z_seg(f"tie{x}", Z["M5"], Z["M1"], x, RAIL_HIGH_Y, 2.0, 0.8, 0.2, "bypass"))
    else:
        # top plate and bottom plate both run down to the far rail, then the ties
        segments += tapered(y_seg, "plate", PLATE_TOP, PLATE_BOTTOM, 8, 1.0, 0.0, x=sum(LEFT_PLATE) / 2,
                            layer="TM1", width=PLATE_WIDTH, group="bypass")
        segments += tapered(y_seg, "bottom", PLATE_TOP, PLATE_BOTTOM, 8, 0.0, 1.0, x=sum(LEFT_PLATE) / 2,
                            layer="M5", width=28.5, group="bypass")
        for x in TIES_LEFT:
            segments.append(z_seg(f"tie{x}", Z["M5"], Z["M1"], x, RAIL_LOW_Y, 2.0, 0.8, 0.2, "bypass"))
    return segments


def vss_branch(ties="high"):
    """P half: ties along the rail to the left column, down to the bus, along the bus to the emitters."""
    rail_y = RAIL_HIGH_Y if ties == "high" else RAIL_LOW_Y
    segments = []
    for x in TIES_LEFT:
        segments.append(x_seg(f"rail{x}", x, COLUMN_LEFT_X, rail_y, "M1", 1.0, 0.2, "vss"))
    segments.append(y_seg("column", rail_y, BUS_Y, COLUMN_LEFT_X, "M1", 0.6, 1.0, "vss"))
    # the bus feeds the ten emitters of the left half, P and N alike, so the P half's 1 A
    # is taken as the common-mode current of that half and falls to zero at the middle
    segments += tapered(x_seg, "bus", COLUMN_LEFT_X, 30.15, 5, 1.0, 0.0, y=BUS_Y, layer="M2", width=0.9,
                        group="vss", z=Z["M2"])
    return segments


def collector_branch():
    """P half: collectors along the side A tracks, up the strap, along the Metal5 bar to the P common-base emitters."""
    segments = []
    for y in CA_TRACKS:
        segments += tapered(x_seg, f"track{y}", 60.3, CA_STRAP_X, 9, 0.5 / 9, 0.5, y=y, layer="M3", width=0.5,
                            group="collector")
    segments.append(y_seg("strap_low", CA_TRACKS[0], CA_TRACKS[1], CA_STRAP_X, "M4", 1.0, 0.5, "collector"))
    segments.append(y_seg("strap_high", CA_TRACKS[1], CB_ROW_Y, CA_STRAP_X, "M4", 1.0, 1.0, "collector"))
    segments += tapered(x_seg, "cbbar", CA_STRAP_X, CB_X[1] + 7.4, 6, 1.0, 0.1, y=CB_ROW_Y, layer="M5",
                        width=1.1, group="collector")
    for x in CB_X[:2]:
        for finger in range(5):
            segments.append(z_seg(f"stack{x}_{finger}", Z["M5"], Z["M1"], x + 1.85 * finger, CB_ROW_Y, 1.0, 1.0,
                                  0.1, "collector"))
    return segments


def collector_branch_risers():
    """P half with Metal4 risers at the outer fingers of the P common-base devices (the proposed change)."""
    risers = [5.3, 12.7, 19.4, 26.8]
    share = {5.3: 9.0, 12.7: 7.05, 19.4: 7.05, 26.8: 37.2}
    segments = []
    for y in CA_TRACKS:
        # collectors right of the last riser run left along the track to it
        segments += tapered(x_seg, f"track{y}", 60.3, risers[-1], 6, 0.0, 0.5 * 33.5 / 60.3, y=y, layer="M3",
                            width=0.5, group="collector")
    for x in risers:
        part = 0.5 * share[x] / 60.3
        segments.append(y_seg(f"riser_low{x}", CA_TRACKS[0], CA_TRACKS[1], x, "M4", 1.0, part, "collector"))
        segments.append(y_seg(f"riser_high{x}", CA_TRACKS[1], CB_ROW_Y, x, "M4", 1.0, 2 * part, "collector"))
    # the last riser carries more than its device takes, the rest runs along the Metal5 bar
    segments.append(x_seg("cbbar", 26.8, 19.4, CB_ROW_Y, "M5", 1.1, 2 * 0.5 * 37.2 / 60.3 - 0.5, "collector"))
    for x in CB_X[:2]:
        for finger in range(5):
            segments.append(z_seg(f"stack{x}_{finger}", Z["M5"], Z["M1"], x + 1.85 * finger, CB_ROW_Y, 1.0, 1.0,
                                  0.1, "collector"))
    return segments


def emitter_differential():
    """One emitter's own trunk and ballast heads: Metal2, 0.5 um wide, about 3.1 um from bus to device."""
    return [y_seg("trunk", BUS_Y - 1.2, 3.0, 0.0, "M2", 0.5, 1.0, "trunk")]


def main():
    report = {}
    for ties in ("high", "low"):
        segments = bypass_branch(ties) + vss_branch(ties) + collector_branch()
        total, parts = loop(segments)
        plate = strip_line(PLATE_TOP - PLATE_BOTTOM, PLATE_WIDTH, Z["TM1"] - Z["M5"]) if ties == "high" else 0.0
        report[ties] = {"loop_ph": total + plate, "plate_ph": plate,
                        "parts_ph": {"+".join(key): value for key, value in parts.items()}}
    segments = bypass_branch("high") + vss_branch("high") + collector_branch_risers()
    total, parts = loop(segments)
    report["risers"] = {"loop_ph": total, "parts_ph": {"+".join(key): value for key, value in parts.items()}}
    report["resistance_ohm"] = {"bypass": resistance(bypass_branch("high")), "vss": resistance(vss_branch("high")),
                                "collector": resistance(collector_branch()),
                                "collector_risers": resistance(collector_branch_risers())}
    trunk, _ = loop(emitter_differential())
    report["trunk_ph"] = trunk
    json.dump(report, sys.stdout, indent=1)
    print()


if __name__ == "__main__":
    main()
