"""Centroid check of common-centroid HBT quads in a built GDS.

Each npn13G2 instance of a quad array carries two GDS properties: 1 is its
side (A or B) and 2 is its quad. The emitter windows (EmWind) of A and of B
must share one centroid in every quad and in every array.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import gdstk
import numpy

from . import tech
from .place import centroid_offset

SIDE_TAG = 1
QUAD_TAG = 2
TOLERANCE_NM = 1.0


class CentroidError(Exception):
    pass


def _transform(reference, points):
    points = numpy.asarray(points, dtype=float) * (reference.magnification or 1.0)
    if reference.x_reflection:
        points = points * numpy.array([1.0, -1.0])
    angle = reference.rotation or 0.0
    if angle:
        cos, sin = numpy.cos(angle), numpy.sin(angle)
        points = points @ numpy.array([[cos, sin], [-sin, cos]])
    return points + numpy.asarray(reference.origin, dtype=float)


def _tag(reference, key):
    value = reference.get_gds_property(key)
    if isinstance(value, bytes):
        value = value.decode()
    # GDS pads odd-length strings with a NUL
    return value.rstrip("\x00") if isinstance(value, str) else value


def emitters(path):
    """Emitter boxes of every tagged device: {(array path, quad): {side: [boxes]}}."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such layout")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise CentroidError(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise CentroidError(f"{path}: expected one top cell, found {len(tops)}")
    layer, datatype = tech.layer("EmWind.drawing")
    found = defaultdict(lambda: defaultdict(list))

    def walk(cell, chain, names):
        for index, reference in enumerate(cell.references):
            if reference.repetition.size > 1:
                raise CentroidError(f"{path}: arrayed reference to {reference.cell_name} is not supported")
            child = reference.cell
            if isinstance(child, str):
                raise CentroidError(f"{path}: reference to missing cell {child}")
            side = _tag(reference, SIDE_TAG)
            if side is None:
                walk(child, chain + [reference], names + (index,))
                continue
            if side not in ("A", "B"):
                raise CentroidError(f"{path}: device tagged {side!r}, expected A or B")
            quad = _tag(reference, QUAD_TAG)
            if quad is None:
                raise CentroidError(f"{path}: device in {cell.name} has a side but no quad")
            windows = [polygon for polygon in child.get_polygons(layer=layer, datatype=datatype)]
            if not windows:
                raise CentroidError(f"{path}: tagged device {child.name} has no emitter window")
            for polygon in windows:
                points = _transform(reference, polygon.points)
                for parent in reversed(chain):
                    points = _transform(parent, points)
                x1, y1 = points.min(axis=0)
                x2, y2 = points.max(axis=0)
                found[(names, quad)][side].append((x1, y1, x2, y2))

    walk(tops[0], [], ())
    if not found:
        raise CentroidError(f"{path}: no tagged npn13G2 devices")
    return found


def check(path, tolerance_nm=TOLERANCE_NM):
    """Worst A-to-B centroid offset in nm over quads and arrays; raises past the tolerance."""
    found = emitters(path)
    arrays = defaultdict(lambda: {"A": [], "B": []})
    worst = 0.0
    problems = []
    for (names, quad), sides in sorted(found.items()):
        counts = {side: len(sides.get(side, [])) for side in ("A", "B")}
        if counts["A"] != counts["B"] or counts["A"] == 0:
            problems.append(f"quad {quad}: {counts['A']} A and {counts['B']} B emitters")
            continue
        offset = centroid_offset(sides["A"], sides["B"]) * 1000.0
        worst = max(worst, offset)
        if offset > tolerance_nm:
            problems.append(f"quad {quad}: centroids {offset:.3f} nm apart")
        for side in ("A", "B"):
            arrays[names][side] += sides[side]
    for names, sides in arrays.items():
        offset = centroid_offset(sides["A"], sides["B"]) * 1000.0
        worst = max(worst, offset)
        if offset > tolerance_nm:
            problems.append(f"array {names}: centroids {offset:.3f} nm apart")
    if problems:
        raise CentroidError(f"{path}: " + "; ".join(problems))
    return worst, len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid check of HBT cross-quads in GDS files")
    parser.add_argument("layouts", nargs="+")
    args = parser.parse_args(argv)
    failed = 0
    for layout in args.layouts:
        try:
            worst, quads = check(layout)
            print(f"{layout}: {quads} quads, worst centroid offset {worst:.3f} nm")
        except CentroidError as error:
            print(f"FAIL {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
