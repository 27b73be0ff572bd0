from bisect import bisect_left
from collections import defaultdict
from dataclasses import dataclass

# Magic's sky130A units with magscale 1 2: one unit is 5 nm.
UNITS_PER_UM = 200


class GridError(ValueError):
    pass


def to_units(value_um, what="value"):
    scaled = round(value_um * UNITS_PER_UM, 6)
    if scaled != int(scaled):
        raise GridError(f"{what} = {value_um} um is off the 5 nm grid")
    return int(scaled)


def to_um(units):
    return units / UNITS_PER_UM


def um_text(units):
    return f"{units / UNITS_PER_UM:.3f}"


@dataclass(frozen=True, order=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @classmethod
    def around(cls, x, y, half_width, half_height=None):
        if half_height is None:
            half_height = half_width
        return cls(x - half_width, y - half_height, x + half_width, y + half_height)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def centre(self):
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)

    @property
    def area(self):
        return self.width * self.height

    def grown(self, dx, dy=None):
        if dy is None:
            dy = dx
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def mirrored(self, axis_x2):
        """Mirror about the vertical line x = axis_x2 / 2 (axis given doubled to stay integral)."""
        return Rect(axis_x2 - self.x2, self.y1, axis_x2 - self.x1, self.y2)

    def flipped(self, axis_y2):
        return Rect(self.x1, axis_y2 - self.y2, self.x2, axis_y2 - self.y1)

    def touches(self, other):
        return (self.x1 <= other.x2 and other.x1 <= self.x2
                and self.y1 <= other.y2 and other.y1 <= self.y2)

    def overlaps(self, other):
        return (self.x1 < other.x2 and other.x1 < self.x2
                and self.y1 < other.y2 and other.y1 < self.y2)

    def contains(self, other):
        return (self.x1 <= other.x1 and self.y1 <= other.y1
                and other.x2 <= self.x2 and other.y2 <= self.y2)

    def contains_point(self, x, y):
        return self.x1 <= x <= self.x2 and self.y1 <= y <= self.y2

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def intersection(self, other):
        if not self.touches(other):
            return None
        return Rect(max(self.x1, other.x1), max(self.y1, other.y1),
                    min(self.x2, other.x2), min(self.y2, other.y2))


def bounding(rects):
    rects = list(rects)
    if not rects:
        return None
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def decompose(shapes, order):
    """Non-overlapping rectangles of (rank, rect) shapes; the higher rank wins where they overlap."""
    xs = sorted({value for _, r in shapes for value in (r.x1, r.x2)})
    ys = sorted({value for _, r in shapes for value in (r.y1, r.y2)})
    owner = [[-1] * (len(xs) - 1) for _ in range(len(ys) - 1)]
    for rank, r in shapes:
        for j in range(bisect_left(ys, r.y1), bisect_left(ys, r.y2)):
            row = owner[j]
            for i in range(bisect_left(xs, r.x1), bisect_left(xs, r.x2)):
                if rank > row[i]:
                    row[i] = rank

    # ROWS INTO RUNS
    runs_by_row = []
    for j, row in enumerate(owner):
        runs = []
        i = 0
        while i < len(row):
            if row[i] < 0:
                i += 1
                continue
            start = i
            while i + 1 < len(row) and row[i + 1] == row[start]:
                i += 1
            runs.append((xs[start], xs[i + 1], row[start]))
            i += 1
        runs_by_row.append(runs)

    # RUNS INTO RECTANGLES
    result = defaultdict(list)
    open_runs = {}
    for j, runs in enumerate(runs_by_row + [[]]):
        current = set(runs)
        for run in list(open_runs):
            if run not in current:
                x1, x2, rank = run
                result[order[rank]].append(Rect(x1, ys[open_runs.pop(run)], x2, ys[j]))
        for run in runs:
            open_runs.setdefault(run, j)
    return result


def merge(rects):
    rects = list(rects)
    return decompose([(0, r) for r in rects], ["only"]).get("only", []) if rects else []


def connected(rects, joined):
    """Groups of rectangles that joined() links, directly or through others."""
    parent = list(range(len(rects)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(rects)), key=lambda index: rects[index].x1)
    for position, first in enumerate(order):
        for second in order[position + 1:]:
            if rects[second].x1 > rects[first].x2:
                break
            if joined(rects[first], rects[second]):
                parent[find(second)] = find(first)
    groups = defaultdict(list)
    for index, rect in enumerate(rects):
        groups[find(index)].append(rect)
    return list(groups.values())
