"""Common-centroid patterns and centroid arithmetic (standard library only)."""


def cross_quads(quads_per_row, rows):
    """Device names for rows of cross-quads, bottom row first.

    Each quad is B A over A B read bottom-up, so both devices of a quad share
    one centroid.
    """
    grid = []
    for quad_row in range(rows):
        bottom = []
        top = []
        for _ in range(quads_per_row):
            bottom += ["B", "A"]
            top += ["A", "B"]
        grid += [bottom, top]
    return grid


def centroid(points):
    points = list(points)
    if not points:
        raise ValueError("centroid of no points")
    x = sum(point[0] for point in points) / len(points)
    y = sum(point[1] for point in points) / len(points)
    return x, y


def area_centroid(boxes):
    """Area-weighted centroid of (x1, y1, x2, y2) boxes."""
    boxes = list(boxes)
    total = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes)
    if not boxes or total <= 0:
        raise ValueError("centroid of no area")
    x = sum((x2 - x1) * (y2 - y1) * (x1 + x2) / 2 for x1, y1, x2, y2 in boxes) / total
    y = sum((x2 - x1) * (y2 - y1) * (y1 + y2) / 2 for x1, y1, x2, y2 in boxes) / total
    return x, y


def centroid_offset(first, second):
    """Distance between the area centroids of two sets of boxes."""
    ax, ay = area_centroid(first)
    bx, by = area_centroid(second)
    return ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5
