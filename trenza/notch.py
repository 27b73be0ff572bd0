from bisect import bisect_left

from trenza.geometry import Rect


class NotchError(ValueError):
    pass


def notches(rects, spacing):
    """Gaps narrower than spacing in the union of rects, as Magic's edge spacing rule with Euclidean corners sees
    them.

    Give the shapes of one net on one layer. Rectangles that overlap or share an edge are one shape, so a gap
    between two pieces that a third piece joins is still a notch. The result holds one box per fault, the empty
    space between the two edges or corners; two shapes that meet only at a corner give a box of no size there."""
    rects = _checked(rects, spacing)
    xs = sorted({value for rect in rects for value in (rect.x1, rect.x2)})
    ys = sorted({value for rect in rects for value in (rect.y1, rect.y2)})

    # cells between the coordinates, with an empty border
    grid = [[False] * (len(xs) + 1) for _ in range(len(ys) + 1)]
    for rect in rects:
        first_column, last_column = bisect_left(xs, rect.x1) + 1, bisect_left(xs, rect.x2) + 1
        for j in range(bisect_left(ys, rect.y1) + 1, bisect_left(ys, rect.y2) + 1):
            row = grid[j]
            for i in range(first_column, last_column):
                row[i] = True
    faults = set()

    # gaps across each strip
    for j in range(1, len(ys)):
        for first, second in _bounded_gaps(grid[j]):
            if xs[second - 1] - xs[first - 1] < spacing:
                faults.add(Rect(xs[first - 1], ys[j - 1], xs[second - 1], ys[j]))
    for i in range(1, len(xs)):
        for first, second in _bounded_gaps([row[i] for row in grid]):
            if ys[second - 1] - ys[first - 1] < spacing:
                faults.add(Rect(xs[i - 1], ys[first - 1], xs[i], ys[second - 1]))

    # corners, each named by the one quadrant around it that is filled
    corners = {"SW": [], "SE": [], "NW": [], "NE": []}
    for j, y in enumerate(ys):
        below, above = grid[j], grid[j + 1]
        for i, x in enumerate(xs):
            south_west, south_east, north_west, north_east = below[i], below[i + 1], above[i], above[i + 1]
            count = south_west + south_east + north_west + north_east
            if count == 1:
                quadrant = ("SW" if south_west else "SE" if south_east else "NW" if north_west else "NE")
                corners[quadrant].append((x, y))
            elif count == 2 and south_west == north_east:
                faults.add(Rect(x, y, x, y))
    for low_side, high_side, leftward in (("SW", "NE", False), ("SE", "NW", True)):
        for ax, ay in corners[low_side]:
            for bx, by in corners[high_side]:
                dx = ax - bx if leftward else bx - ax
                dy = by - ay
                if dx < 0 or dy < 0 or dx * dx + dy * dy >= spacing * spacing:
                    continue
                box = Rect(min(ax, bx), ay, max(ax, bx), by)
                if not any(rect.overlaps(box) for rect in rects):
                    faults.add(box)
    return sorted(faults)


def _checked(rects, spacing):
    if rects is None:
        raise NotchError("no shapes given")
    rects = list(rects)
    if not rects:
        raise NotchError("no shapes given")
    if not isinstance(spacing, int) or isinstance(spacing, bool) or spacing <= 0:
        raise NotchError(f"spacing {spacing!r} is not a positive whole number of grid units")
    for rect in rects:
        if not isinstance(rect, Rect):
            raise NotchError(f"{rect!r} is not a rectangle")
        if rect.width == 0 or rect.height == 0:
            raise NotchError(f"{rect} has no area")
    return rects


def _bounded_gaps(cells):
    """Index pairs (first empty, next full) of every empty run with a full cell at each end."""
    last = None
    for index, is_full in enumerate(cells):
        if not is_full:
            continue
        if last is not None and index - last > 1:
            yield last + 1, index
        last = index
