import heapq
import itertools
from collections import defaultdict

from trenza import rules
from trenza.geometry import Rect
from trenza.notch import notches

LI1, MET1 = "locali", "metal1"
HALF_LI = rules.LI_WIDTH // 2
HALF_MET1 = 14                  # 0.14 um wires
HALF_MCON = rules.MCON // 2
MCON_PAD = (HALF_MCON + rules.MET1_ENCLOSES_MCON_END, HALF_MCON + rules.MET1_ENCLOSES_MCON)
SPACING = {LI1: rules.LI_SPACING, MET1: rules.MET1_SPACING}
MCON_SPACING = rules.MCON_SPACING

# The block router lands on a pin with an mcon at its centre. Its metal1 pad must meet met1.6 alone, so the pin
# keeps room for a 0.29 um square pad, and, because metal1 runs along x in the block's technology LEF and the
# router grows the via's 0.29 x 0.23 um pad along its track to the least area, for a 0.37 x 0.23 um pad too.
HALF_LANDING = HALF_MCON + rules.MET1_ENCLOSES_MCON_END
HALF_LANDING_LONG = -(-rules.MET1_AREA // (4 * (HALF_MCON + rules.MET1_ENCLOSES_MCON)))
DELTAS = {"L": (-1, 0), "R": (1, 0), "U": (0, 1), "D": (0, -1)}
BUCKET = 100

# Costs of a step: metal1 is dearer than li1 so that wires stay low, and a via dearest.
STEP_COST = {LI1: 2, MET1: 3}
VIA_COST = 12
SEARCH_LIMIT = 20000            # states expanded for one connection


class RouteError(RuntimeError):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


class Obstacles:
    """Drawn shapes by layer and net, bucketed for spacing queries."""

    def __init__(self):
        self.buckets = {LI1: defaultdict(list), MET1: defaultdict(list)}
        self.pieces = {LI1: defaultdict(list), MET1: defaultdict(list)}
        self.known = {}
        self.near = {}                  # (layer, rect, net, strict) -> None when blocked, else nearby own pieces

    def add(self, layer, rect, net, strict=False):
        self.known.clear()
        self.near.clear()
        self.pieces[layer][net].append(rect)
        for key in self._keys(rect.grown(SPACING[layer])):
            self.buckets[layer][key].append((rect, net, strict))

    def _keys(self, rect):
        for bx in range(rect.x1 // BUCKET, rect.x2 // BUCKET + 1):
            for by in range(rect.y1 // BUCKET, rect.y2 // BUCKET + 1):
                yield bx, by

    def reserve(self, layer, rect):
        """Keep the shapes of every net a spacing away from rect, which is not drawn."""
        self.known.clear()
        self.near.clear()
        for key in self._keys(rect.grown(SPACING[layer])):
            self.buckets[layer][key].append((rect, None, True))

    def crowded(self, layer, rect, reserved=True):
        """True when a shape of any net, or a reserved area unless reserved is False, lies within the layer's
        spacing of rect."""
        limit = SPACING[layer] ** 2
        return any(_squared_distance(other, rect) < limit
                   for key in self._keys(rect) for other, owner, _ in self.buckets[layer].get(key, ())
                   if reserved or owner is not None)

    def clear(self, layer, rect, net, strict=False, behind=()):
        """True when rect keeps its spacing to every shape of another net and leaves no notch in its own.

        behind holds wires of the path that are not drawn yet. A via pad is strict: a piece of its own net must
        join it or clear it, because a wire one column over leaves a notch beside the wider pad."""
        return self.faults(layer, rect, net, strict, behind) == []

    def faults(self, layer, rect, net, strict=False, behind=()):
        """None when rect comes too close to another net or passes a pad, else the notches it leaves in its own net.

        Magic's spacing rules are geometric, so two pieces of one net that come close without touching leave a
        notch even where a third piece joins them."""
        limit = SPACING[layer] ** 2
        near = self._near(layer, rect, net, strict)
        if near is None:
            return None
        own = list(near) + [other for other in behind if _squared_distance(other, rect) < limit]
        joined = []
        apart = []
        for other in own:
            (joined if _joins(other, rect) else apart).append(other)
        if not apart:
            return []

        # A gap that one joined piece fills is no notch; anything else takes the full check.
        gaps = [_gap(other, rect) for other in apart]
        if all(gap is not None and any(piece.contains(gap) for piece in joined) for gap in gaps):
            return []
        key = (layer, rect, net, tuple(behind))
        if key not in self.known:
            self.known[key] = self._notches(layer, rect, net, behind)
        return self.known[key]

    def _near(self, layer, rect, net, strict):
        """The drawn pieces of net within spacing of rect, or None where another net's shape or a pad of its own
        that rect does not join is that close. The search asks this of one wire many times, so it is kept until
        the next shape is drawn."""
        key = (layer, rect, net, strict)
        if key in self.near:
            return self.near[key]
        limit = SPACING[layer] ** 2
        own = []
        found = own
        for bucket in self._keys(rect):
            for other, owner, pad in self.buckets[layer].get(bucket, ()):
                dx = max(other.x1 - rect.x2, rect.x1 - other.x2, 0)
                dy = max(other.y1 - rect.y2, rect.y1 - other.y2, 0)
                if dx * dx + dy * dy >= limit:
                    continue
                if owner != net or ((pad or strict) and not _joins(other, rect)):
                    found = None
                    break
                own.append(other)
            if found is None:
                break
        self.near[key] = found if found is None else tuple(dict.fromkeys(own))
        return self.near[key]

    def _notches(self, layer, rect, net, behind):
        spacing = SPACING[layer]
        window = rect.grown(spacing)
        material = {rect}
        for key in self._keys(window):
            for other, owner, _ in self.buckets[layer].get(key, ()):
                if owner == net and other.touches(window):
                    material.add(other)
        material.update(other for other in behind if other.touches(window))
        return [fault for fault in notches(material, spacing) if fault.touches(rect)]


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
        self.via_squares = []           # mcons placed so far and the pins' landing cuts, for mcon.2
        self.landings = []              # square landing pads of the pins
        self.via_room = {}              # node: (mcons looked at, whether an mcon still fits there)
        self.wires = {}                 # (layer, node, node) -> Rect
        self.step_cost = step_cost or (lambda net, layer: STEP_COST[layer])

    def block(self, layer, rect, net):
        self.obstacles.add(layer, rect, net)

    def reserve_landing(self, name, x, y):
        """Keep every net's metal1 and mcons, the pin's own among them, clear of the landing at a pin.

        The cell's LEF gives every signal net's metal1 as an obstruction, so the block router keeps its spacing
        from the pin's own metal1 as well."""
        square = Rect.around(x, y, HALF_LANDING)
        cut = Rect.around(x, y, HALF_MCON)
        if not self.inside(square):
            raise RouteError(f"the landing of pin {name} at ({x}, {y}) leaves the cell")
        pad = Rect.around(x, y, HALF_LANDING_LONG, HALF_LANDING).intersection(self.limits)
        if self.obstacles.crowded(MET1, pad, reserved=False):
            raise RouteError(f"the landing of pin {name} at ({x}, {y}) comes within metal1 spacing of a drawn shape")

        # Two landings need only keep the square pads apart, since the router grows one pad or the other.
        if any(_distance(square, other) < rules.MET1_SPACING for other in self.landings):
            raise RouteError(f"the landing of pin {name} at ({x}, {y}) comes within metal1 spacing of another landing")
        if any(_distance(cut, other) < MCON_SPACING for other in self.via_squares):
            raise RouteError(f"the landing of pin {name} at ({x}, {y}) comes within mcon spacing of another mcon")
        self.obstacles.reserve(MET1, pad)
        self.landings.append(square)
        self.via_squares.append(cut)

    # GEOMETRY OF A STEP
    def wire(self, layer, a, b):
        key = (layer, a, b)
        if key not in self.wires:
            half = HALF_LI if layer == LI1 else HALF_MET1
            (x1, y1), (x2, y2) = (self.x_of(a[0]), self.y_of(a[1])), (self.x_of(b[0]), self.y_of(b[1]))
            self.wires[key] = Rect(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        return self.wires[key]

    def pad(self, node):
        x, y = self.x_of(node[0]), self.y_of(node[1])
        return Rect(x - MCON_PAD[0], y - MCON_PAD[1], x + MCON_PAD[0], y + MCON_PAD[1])

    def inside(self, rect):
        return self.limits.contains(rect)

    # SEARCH
    # A state is (layer, node, moves, pending): moves holds the last three steps, each L, R, U, D or "via". Two vias
    # need two straight steps between them (mcon.2), and a metal1 wire must not turn beside a via pad, where it would
    # leave a notch. The last steps also tell which wires lie behind the node, which are not drawn yet when the next
    # step is checked against its own net. A step that stops short of its own net, as one heading into a strap does,
    # leaves a notch that only the next step can fill; pending marks it, and the next step must fill it.
    def connect(self, net, terminals):
        """Join the li1 nodes of each terminal group of a net into one piece."""
        groups = [set(group) for group in terminals if group]
        if len(groups) < 2:
            return []
        first_shape = len(self.shapes)
        tree = {(LI1, node) for node in groups[0]}
        pending = groups[1:]
        routed = []
        while pending:
            path = self._search(net, tree, pending)
            if path is None:
                raise RouteError(f"no route for {net} between {sorted(tree)[:3]} and {[sorted(g)[:3] for g in pending]}",
                                 net)
            self._commit(net, path)
            routed += path
            tree.update(path)
            pending = [group for group in pending if not any((LI1, node) in tree for node in group)]
        self.assert_no_notch(net, self.shapes[first_shape:])
        return routed

    def assert_no_notch(self, net, drawn):
        """Refuse a notch of the net that touches a wire drawn by the router, which the search should not leave."""
        for layer in (LI1, MET1):
            wires = [rect for wire_layer, rect, _ in drawn if wire_layer == layer]
            if not wires:
                continue
            faults = [fault for fault in notches(self.obstacles.pieces[layer][net], SPACING[layer])
                      if any(fault.touches(wire) for wire in wires)]
            if faults:
                fault = faults[0]
                raise RouteError(f"{net} leaves a {layer} notch at ({fault.x1}, {fault.y1}) to ({fault.x2}, {fault.y2})",
                                 net)

    def commit_if_clear(self, net, path):
        """Commit a path found elsewhere when every step of it keeps the rules; False leaves nothing drawn."""
        if any(node[0] not in self.columns or node[1] not in self.rows for _, node in path):
            return False
        wires = {LI1: [], MET1: []}
        for (layer, a), (next_layer, b) in zip(path, path[1:]):
            if layer == next_layer:
                wires[layer].append(self.wire(layer, a, b))
            else:
                wires[LI1].append(self.wire(LI1, a, a))
                wires[MET1].append(self.pad(a))
        for (layer, a), (next_layer, b) in zip(path, path[1:]):
            if layer == next_layer:
                rect = self.wire(layer, a, b)
                if not (self.inside(rect) and self.obstacles.clear(layer, rect, net, behind=wires[layer])):
                    return False
            else:
                square = self.wire(LI1, a, a)
                if (not self._via_room(a, square)
                        or not self.inside(self.pad(a))
                        or not self.obstacles.clear(LI1, square, net, behind=wires[LI1])
                        or not self.obstacles.clear(MET1, self.pad(a), net, strict=True, behind=wires[MET1])):
                    return False
        self._commit(net, path)
        return True

    def _search(self, net, sources, targets):
        goal = set().union(*targets)

        # The cost to the goal in the relaxed graph is a lower bound of what is left (A*); a node that it does not
        # reach cannot reach the goal at all.
        remaining = self._relaxed_costs(net, goal)
        if not any(source in remaining for source in sources):
            return None

        def estimate(layer, node):
            return remaining.get((layer, node))

        starts = [(layer, node, (), False) for layer, node in sorted(sources) if (layer, node) in remaining]
        order = itertools.count()
        frontier = [(estimate(*state[:2]), next(order), 0, state) for state in starts]
        heapq.heapify(frontier)
        cost = {state: 0 for state in starts}
        parent = {}
        expanded = 0
        while frontier:
            _, _, spent, state = heapq.heappop(frontier)
            if spent > cost.get(state, spent):
                continue
            expanded += 1
            if expanded > SEARCH_LIMIT:
                raise RouteError(f"no route for {net} within {SEARCH_LIMIT} states", net)
            layer, node, _, pending = state
            if layer == LI1 and node in goal and (layer, node) not in sources and not pending:
                path = [state]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return [state[:2] for state in reversed(path)]
            for step, price in self._steps(net, state):
                total = spent + price
                left = estimate(*step[:2])
                if left is not None and total < cost.get(step, total + 1):
                    cost[step] = total
                    parent[step] = state
                    heapq.heappush(frontier, (total + left, next(order), total, step))
        return None

    def _relaxed_costs(self, net, goal):
        """The least cost from each (layer, node) to a goal node on li1, keeping only the spacing to other nets.
        Notches, the pending fill and the steps between vias are left out, so every step of the full search is a
        step here at the same price, and these costs never exceed the full search's."""
        costs = {(LI1, node): 0 for node in goal}
        frontier = [(0, LI1, node) for node in sorted(goal)]
        while frontier:
            spent, layer, node = heapq.heappop(frontier)
            if spent > costs[(layer, node)]:
                continue
            column, row = node
            steps = []
            for dx, dy in DELTAS.values():
                step = (column + dx, row + dy)
                if step[0] in self.columns and step[1] in self.rows:
                    rect = self.wire(layer, node, step)
                    if self.inside(rect) and self.obstacles.faults(layer, rect, net) is not None:
                        steps.append((layer, step, self.step_cost(net, layer)))
            square = self.wire(LI1, node, node)
            pad = self.pad(node)
            if (self._via_room(node, square) and self.inside(pad)
                    and self.obstacles.faults(LI1, square, net) is not None
                    and self.obstacles.faults(MET1, pad, net, strict=True) is not None):
                steps.append((MET1 if layer == LI1 else LI1, node, VIA_COST))
            for next_layer, step, price in steps:
                total = spent + price
                if total < costs.get((next_layer, step), total + 1):
                    costs[(next_layer, step)] = total
                    heapq.heappush(frontier, (total, next_layer, step))
        return costs

    def _steps(self, net, state):
        layer, (column, row), moves, pending = state
        last = moves[-1] if moves else None
        behind = self._behind(layer, (column, row), moves)
        for heading, (dx, dy) in DELTAS.items():
            next_column, next_row = column + dx, row + dy
            if next_column not in self.columns or next_row not in self.rows:
                continue
            if layer == MET1 and heading in "UD" and moves[-2:-1] == ("via",) and last in ("L", "R"):
                continue
            rect = self.wire(layer, (column, row), (next_column, next_row))
            if not self.inside(rect):
                continue
            faults = self.obstacles.faults(layer, rect, net, behind=behind)
            if faults is None:
                continue
            if pending and not self.obstacles.clear(layer, behind[0], net, behind=[rect] + behind[1:]):
                continue
            yield (layer, (next_column, next_row), (moves + (heading,))[-3:], bool(faults)), self.step_cost(net, layer)

        # vias
        if pending or "via" in moves[-2:]:
            return
        if moves[:1] == ("via",) and len(moves) == 3 and moves[1] != moves[2]:
            return
        if layer == MET1 and len(moves) >= 2 and moves[-2] in ("U", "D") and last in ("L", "R"):
            return
        square = self.wire(LI1, (column, row), (column, row))
        pad = self.pad((column, row))
        if (self._via_room((column, row), square)
                and self.inside(pad)
                and self.obstacles.clear(LI1, square, net, behind=behind if layer == LI1 else [])
                and self.obstacles.clear(MET1, pad, net, strict=True)):
            other = MET1 if layer == LI1 else LI1
            yield (other, (column, row), (moves + ("via",))[-3:], False), VIA_COST

    def _via_room(self, node, square):
        """Whether an mcon at node stays off the contacts and mcon.2 from every mcon so far. Contacts do not change
        and mcons are only added, so a node is looked at again only against the mcons added since."""
        seen, room = self.via_room.get(node, (0, None))
        if room is None:
            room = not any(square.overlaps(contact) for contact in self.contacts)
        if room:
            room = all(_distance(square, other) >= MCON_SPACING for other in self.via_squares[seen:])
        self.via_room[node] = (len(self.via_squares), room)
        return room

    def _behind(self, layer, node, moves):
        """The wires of the last two steps into node on its layer, newest first; two straight steps make one."""
        if not moves or moves[-1] not in DELTAS:
            return []
        dx, dy = DELTAS[moves[-1]]
        back = (node[0] - dx, node[1] - dy)
        last = self.wire(layer, back, node)
        if len(moves) < 2 or moves[-2] not in DELTAS:
            return [last]
        dx, dy = DELTAS[moves[-2]]
        before = self.wire(layer, (back[0] - dx, back[1] - dy), back)
        if moves[-2] == moves[-1]:
            return [last.union(before)]
        return [last, before]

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


def _gap(first, second):
    """The space between two rectangles that do not touch, or None where it has no area."""
    x1, x2 = sorted((max(first.x1, second.x1), min(first.x2, second.x2)))
    y1, y2 = sorted((max(first.y1, second.y1), min(first.y2, second.y2)))
    if x1 == x2 or y1 == y2:
        return None
    return Rect(x1, y1, x2, y2)


def _squared_distance(first, second):
    dx = max(first.x1 - second.x2, second.x1 - first.x2, 0)
    dy = max(first.y1 - second.y2, second.y1 - first.y2, 0)
    return dx * dx + dy * dy


def _distance(first, second):
    dx = max(first.x1 - second.x2, second.x1 - first.x2, 0)
    dy = max(first.y1 - second.y2, second.y1 - first.y2, 0)
    return (dx * dx + dy * dy) ** 0.5
