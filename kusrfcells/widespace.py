"""Width-dependent metal spacing in a built GDS: rules M1.e, M1.f and Mn.e, Mn.f of Metal2 to Metal5.

Each rule sets a larger space between two lines where at least one of them is
wider than a width W and the two run side by side over more than a length R.
signoff's drc check runs the kit's KLayout deck, which separates each metal
from its own part wider than W. A run of that deck here (run_drc.py on
bias_main before the fix of its base pads, deep and flat) reported no M2.e for
a 0.49 um pad 0.235 um from a 1.55 um emitter plate over 1.03 um, where both
lines are wide. This check stands in for the eight rules.

It takes every pair of edges of the merged metal closer than the rule's space
whose facing parts project onto each other over more than R, and keeps the
pair where the facing part of one edge lies on the metal's part wider than W
over more than R. Runs in KLayout's Python and in any Python with klayout.db.
"""

from collections import namedtuple
from pathlib import Path

import klayout.db as db

from . import tech

Rule = namedtuple("Rule", "name layer space width run")
Fault = namedtuple("Fault", "cell rule x y space")


class WideSpaceError(Exception):
    pass


def rules():
    """The eight rules, their values from the kit's rule table."""
    found = []
    for metal, prefix, name in [("Metal1", "M1", "M1")] + [(f"Metal{n}", "Mn", f"M{n}") for n in range(2, 6)]:
        for letter in "ef":
            key = f"{prefix}.{letter}"
            found.append(Rule(f"{name}.{letter}", tech.layer(metal), tech.rule(key),
                              tech.rule(f"{key}_w"), tech.rule(f"{key}_cr")))
    return found


def _dbu(value, dbu):
    return int(round(value / dbu))


def check_region(metal, rule, dbu):
    """Edge pairs of one merged metal region that break one rule; coordinates in database units."""
    space, half, run = _dbu(rule.space, dbu), _dbu(rule.width / 2, dbu), _dbu(rule.run, dbu)
    merged = metal.merged()
    # the part wider than W: a line exactly W wide vanishes when shrunk by W/2
    wide = merged.sized(-half).sized(half)
    if wide.is_empty():
        return []
    # one database unit more, so that an edge on the wide part's boundary counts as inside it
    wide_grown = wide.sized(1)
    pairs = merged.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None)
    found = []
    for pair in pairs.each():
        if any(db.Edges([edge]).inside_part(wide_grown).length() > run for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def check_cell(layout, cell):
    """Faults of one cell and everything under it, in micrometres, sorted by rule and place."""
    faults = []
    for rule in rules():
        index = layout.find_layer(*rule.layer)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index))
        for pair in check_region(metal, rule, layout.dbu):
            centre = pair.bbox().center()
            faults.append(Fault(cell.name, rule.name, round(centre.x * layout.dbu, 4), round(centre.y * layout.dbu, 4),
                                round(pair.distance() * layout.dbu, 4)))
    return sorted(faults, key=lambda fault: (fault.rule, fault.x, fault.y))


def check_file(path):
    """Faults of the single top cell of one GDS; a missing, unreadable or ambiguous file is an error."""
    path = Path(path)
    if not path.is_file():
        raise WideSpaceError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise WideSpaceError(f"{path}: not a readable layout ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise WideSpaceError(f"{path}: {len(tops)} top cells, expected one")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise WideSpaceError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    return check_cell(layout, tops[0])


def report(faults):
    """One line per rule and cell: the count and up to three places, as in a DRC summary."""
    groups = {}
    for fault in faults:
        groups.setdefault((fault.cell, fault.rule), []).append(fault)
    lines = []
    for (cell, rule), group in sorted(groups.items()):
        places = ", ".join(f"({fault.x:g}, {fault.y:g}) at {fault.space:g} um" for fault in group[:3])
        more = f" and {len(group) - 3} more" if len(group) > 3 else ""
        lines.append(f"{cell}/{rule}: {len(group)} at {places}{more}")
    return lines
