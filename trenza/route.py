import heapq
import itertools
from collections import defaultdict

from trenza import rules
from trenza.geometry import Rect

LI1, MET1 = "locali", "metal1"
HALF_LI = rules.LI_WIDTH // 2
HALF_MET1 = 14                  # 0.14 um wires
MCON_PAD = (29, 23)             # metal1 around an mcon, half sizes (met1.4, met1.5)
SPACING = {LI1: rules.LI_SPACING, MET1: rules.MET1_SPACING}
MCON_SPACING = 38               # mcon.2, 0.19 um
BUCKET = 100

# Costs of a step: metal1 is dearer than li1 so that wires stay low, and a via dearest.
STEP_COST = {LI1: 2, MET1: 3}
VIA_COST = 12


class RouteError(RuntimeError):
    pass


class Obstacles:
    """Drawn shapes by layer and net, bucketed for spacing queries."""

    def __init__(self):
        self.buckets = {LI1: defaultdict(list), MET1: defaultdict(list)}

    def add(self, layer, rect, net, strict=False):
        for key in self._keys(rect.grown(SPACING[layer])):
            self.buckets[layer][key].append((rect, net, strict))

    def _keys(self, rect):
        for bx in range(rect.x1 // BUCKET, rect.x2 // BUCKET + 1):
            for by in range(rect.y1 // BUCKET, rect.y2 // BUCKET + 1):
                yield bx, by

    def clear(self, layer, rect, net, strict=False):
        """True when rect keeps its spacing to every shape of another net, and joins or clears its own.

        Magic's spacing rules are geometric, so a piece of the same net that comes close without joining is a notch
        or a corner fault too, unless it joins a piece that rect joins. A via pad is strict: a piece of its own net
        must join it or clear it, because a wire one column over leaves a notch beside the wider pad."""
        spacing = SPACING[layer]
        near = set()
        for key in self._keys(rect):
            for other, owner, pad in self.buckets[layer].get(key, ()):
                dx = max(other.x1 - rect.x2, rect.x1 - other.x2, 0)
                dy = max(other.y1 - rect.y2, rect.y1 - other.y2, 0)
                if dx * dx + dy * dy >= spacing * spacing:
                    continue
                if owner != net:
                    return False
                if (pad or strict) and not _joins(other, rect):
                    return False
                near.add(other)
        joined = [other for other in near if _joins(other, rect)]
        return all(other in joined or any(_joins(other, piece) for piece in joined) for other in near)



class Router:
    """A maze router on the li1 pin tracks and the metal1 grid of one cell."""

    def __init__(self, columns, rows, x_of, y_of, limits, step_cost=None):
        self.columns = columns          # half-site columns
        self.rows = rows
        self.x_of = x_of
        self.y_of = y_of
        self.limits = limits            # Rect that wires must stay inside
        self.obstacles = Obstacles()
        self.shapes = []                # (layer, rect, net) drawn by the router
        self.vias = []                  # (x, y, net)
        self.contacts = []              # licon squares, where Magic cannot stack an mcon
        self.via_squares = []           # mcons placed so far, for mcon.2
        self.step_cost = step_cost or (lambda net, layer: STEP_COST[layer])

    def block(self, layer, rect, net):
        self.obstacles.add(layer, rect, net)

    # GEOMETRY OF A STEP
    def wire(self, layer, a, b):
        half = HALF_LI if layer == LI1 else HALF_MET1
        (x1, y1), (x2, y2) = (self.x_of(a[0]), self.y_of(a[1])), (self.x_of(b[0]), self.y_of(b[1]))
        return Rect(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def pad(self, node):
        x, y = self.x_of(node[0]), self.y_of(node[1])
        return Rect(x - MCON_PAD[0], y - MCON_PAD[1], x + MCON_PAD[0], y + MCON_PAD[1])

    def inside(self, rect):
        return self.limits.contains(rect)

    # SEARCH
    # A state is (layer, node, moves, last via): moves holds the last two metal1 steps ("H", "V" or "via"), because a
    # metal1 wire must not turn beside a via pad, and two vias need two grid steps between them (mcon.2).
    def connect(self, net, terminals):
        """Join the li1 nodes of each terminal group of a net into one piece."""
        groups = [set(group) for group in terminals if group]
        if len(groups) < 2:
            return
        tree = {(LI1, node) for node in groups[0]}
        pending = groups[1:]
        while pending:
            path = self._search(net, tree, pending)
            if path is None:
                raise RouteError(f"no route for {net} between {sorted(tree)[:3]} and {[sorted(g)[:3] for g in pending]}")
            self._commit(net, path)
            tree.update(path)
            pending = [group for group in pending if not any((LI1, node) in tree for node in group)]

    def _search(self, net, sources, targets):
        goal = set().union(*targets)
        starts = [(layer, node, (), None) for layer, node in sorted(sources)]
        order = itertools.count()
        frontier = [(0, next(order), state) for state in starts]
        heapq.heapify(frontier)
        cost = {state: 0 for state in starts}
        parent = {}
        while frontier:
            spent, _, state = heapq.heappop(frontier)
            if spent > cost.get(state, spent):
                continue
            layer, node, _, _ = state
            if layer == LI1 and node in goal and (layer, node) not in sources:
                path = [state]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return [(layer, node) for layer, node, _, _ in reversed(path)]
            for step, price in self._steps(net, state):
                total = spent + price
                if total < cost.get(step, total + 1):
                    cost[step] = total
                    parent[step] = state
                    heapq.heappush(frontier, (total, next(order), step))
        return None

    def _steps(self, net, state):
        layer, (column, row), moves, last_via = state
        for next_column, next_row in ((column + 1, row), (column - 1, row), (column, row + 1), (column, row - 1)):
            if next_column not in self.columns or next_row not in self.rows:
                continue
            heading = "H" if next_row == row else "V"
            if layer == MET1 and heading == "V" and moves[-2:] == ("via", "H"):
                continue
            rect = self.wire(layer, (column, row), (next_column, next_row))
            if self.inside(rect) and self.obstacles.clear(layer, rect, net):
                next_moves = (moves + (heading,))[-2:] if layer == MET1 else ()
                yield (layer, (next_column, next_row), next_moves, last_via), self.step_cost(net, layer)
        if layer == MET1 and (moves[-1:] == ("via",) or moves[-2:] in (("via", "H"), ("via", "V"), ("V", "H"))):
            return
        if last_via and abs(last_via[0] - column) < 2 and abs(last_via[1] - row) < 2:
            return
        square = self.wire(LI1, (column, row), (column, row))
        pad = self.pad((column, row))
        if (not any(square.overlaps(contact) for contact in self.contacts)
                and all(_distance(square, other) >= MCON_SPACING for other in self.via_squares)
                and self.inside(pad)
                and self.obstacles.clear(LI1, square, net)
                and self.obstacles.clear(MET1, pad, net, strict=True)):
            other = MET1 if layer == LI1 else LI1
            yield (other, (column, row), ("via",) if other == MET1 else (), (column, row)), VIA_COST

    def _commit(self, net, path):
        for (layer, a), (next_layer, b) in zip(path, path[1:]):
            if layer == next_layer:
                rect = self.wire(layer, a, b)
                self.shapes.append((layer, rect, net))
                self.block(layer, rect, net)
            else:
                x, y = self.x_of(a[0]), self.y_of(a[1])
                square = self.wire(LI1, a, a)
                self.vias.append((x, y, net))
                self.via_squares.append(square)
                self.shapes.append((LI1, square, net))
                self.shapes.append((MET1, self.pad(a), net))
                self.block(LI1, square, net)
                self.obstacles.add(MET1, self.pad(a), net, strict=True)


def _joins(first, second):
    """Overlapping or sharing an edge, not only a corner."""
    across = min(first.x2, second.x2) - max(first.x1, second.x1)
    along = min(first.y2, second.y2) - max(first.y1, second.y1)
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def _distance(first, second):
    dx = max(first.x1 - second.x2, second.x1 - first.x2, 0)
    dy = max(first.y1 - second.y2, second.y1 - first.y2, 0)
    return (dx * dx + dy * dy) ** 0.5
