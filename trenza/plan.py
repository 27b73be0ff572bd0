import itertools
from dataclasses import dataclass, field, replace

from trenza import progress, rules
from trenza.draw import contact_centres
from trenza.geometry import Rect, to_um
from trenza.route import HALF_LANDING, LI1, MET1, Router, RouteError
from trenza.symmetry import BREAK, SymmetryError, arrange, latch_of

HALF_CONTACT = rules.LICON // 2
HALF_GATE = rules.POLY_WIDTH // 2
DIFF_REACH = HALF_CONTACT + rules.DIFF_ENCLOSES_LICON          # from a contact centre to the diffusion edge
STACK_GAP = rules.DIFF_SPACING                                  # between stacked fingers of one column
PAD_HALF = (HALF_CONTACT + rules.POLY_ENCLOSES_LICON, HALF_CONTACT + rules.POLY_ENCLOSES_LICON_END)
LI_PAD_HALF = (HALF_CONTACT + rules.LI_ENCLOSES_LICON_END, HALF_CONTACT)
CENTRE_PAD_SHIFT = 4            # 0.02 um apart from the centre, where two pads share a row
LATCH_OFFSET = 3                # 0.015 um; see stage()
STAGE_ROW = 7                   # gate contact row of the output stage
GATE_CONTACT_CLEARANCE = rules.POLY_LICON_TO_DIFF
ORDER_LIMIT = 12                # net orders the router tries before the planner gives up


class PlanError(ValueError):
    pass


@dataclass
class Plan:
    """Everything that draw() paints for one cell, in 5 nm units."""
    cell: str
    cell_class: str
    sites: int
    shapes: list = field(default_factory=list)      # (layer, Rect, net)
    pins: list = field(default_factory=list)        # (name, x, y, direction)
    nets: dict = field(default_factory=dict)        # net -> li1 rects, for the pin checks


def source_drive(name):
    tail = name.rpartition("_")[2]
    if not tail.isdigit():
        raise PlanError(f"{name}: no drive suffix (_1, _2, ...) in the cell name")
    return int(tail)


def target_name(name, template, drive):
    base = name.rpartition("_")[0]
    for prefix in ("trz16_", "trz_"):
        if base.startswith(prefix):
            base = base[len(prefix):]
            break
    return f"{template.prefix}{base}_{drive}"


def plan_dcvsl(topology, template, fold=1, drive=None):
    if not _whole(fold):
        raise PlanError(f"{topology.name}: fold {fold!r}, expected a whole number of 1 or more")
    if drive is not None and not _whole(drive):
        raise PlanError(f"{topology.name}: drive {drive!r}, expected a whole number of 1 or more")
    built = Builder(topology, template, fold, drive)
    return built.plan()


class Builder:
    def __init__(self, topology, template, fold, drive):
        self.topology = topology
        self.template = template
        self.fold = fold
        self.source_drive = source_drive(topology.name)
        self.drive = self.source_drive * fold if drive is None else drive
        self.name = target_name(topology.name, template, self.drive)
        self.shapes = []
        self.contacts = []              # squares of diffusion and poly contacts, where no mcon may go
        self.terminals = {}             # net -> list of li1 rects to join
        self.stage_pieces = {}          # latch node -> its gate pad and latch drain in the two stages
        self.pins = []

    # COORDINATES
    def x(self, column):
        return column * self.template.site_width // 2

    def y(self, row):
        return self.template.track_y(row)

    def add(self, layer, rect, net=None):
        self.shapes.append((layer, rect, net))
        return rect

    def refuse(self, message):
        raise PlanError(f"{self.topology.name} -> {self.name}: {message}")

    # DEVICES
    def classify(self):
        topology = self.topology
        try:
            first, second, first_node, second_node = latch_of(topology)
        except SymmetryError as error:
            raise PlanError(str(error)) from None
        outputs = getattr(topology, "outputs", None) or _outputs(topology)
        true_output, complement_output = outputs
        inverters = {}
        for output in outputs:
            for kind in ("n", "p"):
                found = [device for device in topology.devices.values() if device.kind == kind
                         and output in (device.drain, device.source) and device.gate in (first_node, second_node)]
                if len(found) != 1:
                    self.refuse(f"expected one {kind}fet of the inverter that drives {output}, found {len(found)}")
                inverters[(output, kind)] = found[0]
        self.q_n = inverters[(true_output, "n")].gate
        self.q = second_node if self.q_n == first_node else first_node
        self.outputs = outputs
        self.inverters = inverters
        self.latch = {first_node: topology.devices[first], second_node: topology.devices[second]}
        used = {device.name for device in inverters.values()} | {first, second}
        self.tree = sorted(name for name, device in topology.devices.items() if name not in used)
        for name in self.tree:
            device = topology.devices[name]
            if device.kind != "n":
                self.refuse(f"{name} is a pfet outside the latch and the output inverters")
            if "VPWR" in (device.drain, device.source):
                self.refuse(f"{name} touches VPWR, so it belongs to no pull-down tree")

    def fingers(self, device, band, columns=1):
        """Finger count and width of a device on the target, stacked in at most columns columns."""
        total = device.width * device.fingers * self.drive
        count = device.fingers * self.fold
        if total % (self.source_drive * count):
            self.refuse(f"{device.name}: {to_um(total / self.source_drive):.3f} um in {count} fingers is off the 5 nm grid")
        width = total // (self.source_drive * count)
        least = self.template.least_finger[device.kind]
        if width < least:
            self.refuse(f"{device.name}: finger of {to_um(width):.3f} um is under the least {device.kind}fet "
                        f"finger of {to_um(least):.3f} um")
        if width > band.height:
            self.refuse(f"{device.name}: finger of {to_um(width):.3f} um is wider than the {device.kind} band of "
                        f"{to_um(band.height):.3f} um")
        rows = -(-count // columns)
        height = rows * width + (rows - 1) * STACK_GAP
        if height > band.height:
            self.refuse(f"{device.name}: {count} fingers of {to_um(width):.3f} um stack to {to_um(height):.3f} um, "
                        f"more than the {device.kind} band of {to_um(band.height):.3f} um")
        return count, width

    def units(self):
        """The tree's devices as columns of stacked fingers: a device whose fingers do not stack in the band takes
        more columns, each a parallel copy, so that the mirror search places them like parallel devices."""
        band = self.template.bands["n"]
        units = {}
        for name in self.tree:
            device = self.topology.devices[name]
            count, width = self.fingers(device, band, columns=device.fingers * self.fold)
            most = (band.height + STACK_GAP) // (width + STACK_GAP)
            columns = -(-count // most)
            while count % columns:
                columns += 1
            self.fingers(device, band, columns=columns)
            rows = count // columns
            for index in range(columns):
                unit = f"{name}.{index}" if columns > 1 else name
                units[unit] = replace(device, name=unit, width=width, fingers=rows)
        return units

    def size(self):
        """Size every device for the drive and fold and refuse any that does not fit the bands, before the order
        search and the router, which take minutes on a cell with many columns."""
        self.devices = self.units()
        heights = {(device.fingers, device.width) for device in self.devices.values()}
        if len(heights) > 1:
            sizes = ", ".join(f"{count} x {to_um(width):.3f} um" for count, width in sorted(heights))
            self.refuse(f"the tree mixes finger sizes ({sizes}); each chain must be one size")

        # The output stage holds each device in one column.
        self.stage_sizes = {}
        for output in self.outputs:
            latch = self.latch[self.q if output == self.outputs[0] else self.q_n]
            n_count, n_width = self.fingers(self.inverters[(output, "n")], self.template.bands["n"])
            p_count, p_width = self.fingers(self.inverters[(output, "p")], self.template.bands["p"])
            latch_count, latch_width = self.fingers(latch, self.template.bands["p"])
            if latch_count != p_count:
                self.refuse(f"the latch pfet has {latch_count} fingers and the output pfet {p_count}; "
                            "the stage stacks them row by row")
            self.stage_sizes[output] = (n_count, n_width, p_count, p_width, latch_width)

    def rows_up(self, count, width):
        bottom = self.template.bands["n"].bottom
        return [(bottom + index * (width + STACK_GAP), bottom + index * (width + STACK_GAP) + width)
                for index in range(count)]

    def rows_down(self, count, width, top=None):
        top = self.template.bands["p"].top if top is None else top
        return sorted((top - index * (width + STACK_GAP) - width, top - index * (width + STACK_GAP))
                      for index in range(count))

    # SHAPES
    def finger(self, kind, left, gate, right, rows):
        diff_layer, fet_layer = ("ndiff", "scnmos") if kind == "n" else ("pdiff", "scpmos")
        for bottom, top in rows:
            self.add(diff_layer, Rect(left, bottom, right, top))
            self.add(fet_layer, Rect(gate - HALF_GATE, bottom, gate + HALF_GATE, top))

    def contact_column(self, kind, x, rows, net, single=False):
        """Contacts of one column; single puts one contact at the top of each finger, so that vias fit between."""
        layer = "ndiffc" if kind == "n" else "pdiffc"
        centres = []
        for bottom, top in rows:
            found = contact_centres(bottom + rules.DIFF_ENCLOSES_LICON_END, top - rules.DIFF_ENCLOSES_LICON_END)
            if single and found:
                found = [top - rules.DIFF_ENCLOSES_LICON_END - HALF_CONTACT]
            centres += found
        if not centres:
            self.refuse(f"no room for a contact of {net} at x {to_um(x):.3f} um")
        for y in centres:
            square = Rect.around(x, y, HALF_CONTACT)
            self.add(layer, square, net)
            self.contacts.append(square)
        low = min(centres) - HALF_CONTACT - rules.LI_ENCLOSES_LICON_END
        if single:
            low = min(low, rows[0][0])
        high = max(centres) + HALF_CONTACT + rules.LI_ENCLOSES_LICON_END
        if net == "VGND":
            low = 0
        if net == "VPWR":
            high = self.template.height
        strap = self.add(LI1, Rect(x - HALF_CONTACT, low, x + HALF_CONTACT, high), net)
        self.terminals.setdefault(net, []).append(strap)
        return strap

    def gate_contact(self, x, y, net):
        self.add("polycont", Rect.around(x, y, HALF_CONTACT), net)
        self.contacts.append(Rect.around(x, y, HALF_CONTACT))
        self.add("poly", Rect.around(x, y, *PAD_HALF), net)
        pad = self.add(LI1, Rect.around(x, y, *LI_PAD_HALF), net)
        self.terminals.setdefault(net, []).append(pad)
        return pad

    # LAYOUT
    def plan(self):
        self.classify()
        template = self.template
        self.size()
        progress.say(f"{self.name}: ordering the trees of {len(self.devices)} devices")
        view = _TreeView(self.topology.name, self.topology.pairs, self.devices)
        try:
            order = arrange(view, sorted(self.devices))
        except SymmetryError as error:
            raise PlanError(str(error)) from None
        self.order = order

        # columns: stage (3 contacts), tree, stage
        tree_contacts = sum(1 for slot in order.slots if slot is BREAK or slot not in self.devices)
        self.sites = tree_contacts + 7
        self.width = self.sites * template.site_width
        centre = self.sites            # half-site column of the centre line

        self.stage(side=-1)
        self.stage(side=1)
        self.trees(order, first_column=8)
        self.input_pins(order, centre)
        self.route()

        plan = Plan(self.name, "logic", self.sites, self.shapes, self.pins)
        for layer, rect, net in self.shapes:
            if layer == LI1 and net:
                plan.nets.setdefault(net, []).append(rect)
        return plan

    def trees(self, order, first_column):
        template = self.template
        band = template.bands["n"]
        column = first_column
        placed = []                       # (slot, column)
        for slot in order.slots:
            if slot is BREAK:
                column += 4
                continue
            if slot in self.devices:
                placed.append((slot, column + 1))
                column += 2
            else:
                placed.append((slot, column))
        self.tree_columns = placed
        self.last_tree_column = max(column for _, column in placed)

        # fingers
        rows_of = {}
        for index, (slot, column) in enumerate(placed):
            if slot not in self.devices:
                continue
            device = self.devices[slot]
            rows = self.rows_up(device.fingers, device.width)
            rows_of[slot] = rows
            self.finger("n", self.x(column - 1) - DIFF_REACH, self.x(column), self.x(column + 1) + DIFF_REACH, rows)
        self.tree_top = max(top for rows in rows_of.values() for _, top in rows)

        # contacts
        for index, (slot, column) in enumerate(placed):
            if slot in self.devices:
                continue
            neighbours = [rows_of[other] for other, other_column in placed
                          if other in self.devices and abs(other_column - column) == 1]
            rows = [(max(spans[0] for spans in group), min(spans[1] for spans in group))
                    for group in zip(*neighbours)]
            self.contact_column("n", self.x(column), rows, slot, single=slot != "VGND")

        # gates and their contacts
        low_row = next(row for row in range(template.track_count)
                       if self.y(row) - HALF_CONTACT - GATE_CONTACT_CLEARANCE >= self.tree_top)
        centre = self.sites
        self.gate_rows = {}
        for slot, column in placed:
            if slot not in self.devices:
                continue
            device = self.devices[slot]
            distance = abs(column - centre)
            row = low_row + 2 * ((distance // 2) % 2)
            x = self.x(column)
            shift = 0
            if distance == 1:
                shift = CENTRE_PAD_SHIFT if column > centre else -CENTRE_PAD_SHIFT
            y = self.y(row)
            bottom = rows_of[slot][0][0] - rules.POLY_ENDCAP
            self.add("poly", Rect(x - HALF_GATE, bottom, x + HALF_GATE, y), device.gate)
            self.gate_contact(x + shift, y, device.gate)
            self.gate_rows[slot] = (column, row)

    def stage(self, side):
        """Output inverter and latch pfet on one side, mirrored on the other.

        From the cell side inwards: output contact, output gate, supply contact, latch gate, latch drain. The latch
        gate sits 0.015 um off its track, away from the output pfet, so that it clears that pfet's diffusion by
        poly.4 while the diffusion keeps its poly.7 overhang; its contact sits 0.235 um from the output pfet."""
        template = self.template
        true_output, complement_output = self.outputs
        output = true_output if side < 0 else complement_output
        gate_net = self.q_n if side < 0 else self.q
        drain_net = self.q if side < 0 else self.q_n

        def column(offset):
            return 2 + offset if side < 0 else 2 * self.sites - 2 - offset

        def x(offset):
            return self.x(column(offset))

        n_count, n_width, p_count, p_width, latch_width = self.stage_sizes[output]
        n_rows = self.rows_up(n_count, n_width)
        p_rows = self.rows_down(p_count, p_width)
        latch_rows = sorted((top - latch_width, top) for _, top in p_rows)

        output_gate = x(1)
        latch_gate = x(3) - side * LATCH_OFFSET
        overhang = HALF_GATE + rules.DIFF_EXTENDS_GATE

        # devices
        self.finger("n", min(x(0), x(2)) - DIFF_REACH, output_gate, max(x(0), x(2)) + DIFF_REACH, n_rows)
        p_outer, p_inner = x(0) + side * DIFF_REACH, output_gate - side * overhang
        self.finger("p", min(p_outer, p_inner), output_gate, max(p_outer, p_inner), p_rows)
        self.finger("p", min(x(2), x(4)) - DIFF_REACH, latch_gate, max(x(2), x(4)) + DIFF_REACH, latch_rows)

        # gates
        stage_y = self.y(STAGE_ROW)
        self.add("poly", Rect(output_gate - HALF_GATE, n_rows[0][0] - rules.POLY_ENDCAP,
                              output_gate + HALF_GATE, p_rows[-1][1] + rules.POLY_ENDCAP), gate_net)
        self.add("poly", Rect(latch_gate - HALF_GATE, stage_y - PAD_HALF[1],
                              latch_gate + HALF_GATE, latch_rows[-1][1] + rules.POLY_ENDCAP), gate_net)
        self.add("poly", Rect(min(output_gate, latch_gate), stage_y - PAD_HALF[1],
                              max(output_gate, latch_gate), stage_y + PAD_HALF[1]), gate_net)
        self.stage_pieces.setdefault(gate_net, []).append(self.gate_contact(latch_gate, stage_y, gate_net))

        # contacts
        output_strap_n = self.contact_column("n", x(0), n_rows, output)
        output_strap_p = self.contact_column("p", x(0), p_rows, output)
        self.terminals[output] = [self.add(LI1, output_strap_n.union(output_strap_p), output)]
        self.contact_column("n", x(2), n_rows, "VGND")
        self.contact_column("p", x(2), latch_rows, "VPWR")
        self.stage_pieces.setdefault(drain_net, []).append(self.contact_column("p", x(4), latch_rows, drain_net))

        # output pin one track outside the strap
        pin_x = self.x(column(-1))
        self.add(LI1, Rect(min(pin_x, x(0)) - HALF_CONTACT, stage_y - HALF_CONTACT,
                           max(pin_x, x(0)) + HALF_CONTACT, stage_y + HALF_CONTACT), output)
        direction = self.topology.directions.get(output, "output")
        self.pins.append((output, pin_x, stage_y, direction))

    def input_pins(self, order, centre):
        mirrored = {pair for pair in order.swapped}
        for true, complement in self.topology.pairs:
            if (true, complement) in mirrored:
                true_slot = min((slot for slot in self.gate_rows if self.devices[slot].gate == true),
                                key=lambda slot: self.gate_rows[slot][0])
                column, row = self.gate_rows[true_slot]
                self.pins.append((true, self.x(column), self.y(row), "input"))
                self.pins.append((complement, self.x(2 * centre - column), self.y(row), "input"))
                continue
            self.free_pins(true, complement, centre)

    def free_pins(self, true, complement, centre):
        """Pins of a pair whose gates do not mirror, on a free row above the trees, routed to their nets."""
        occupied = [rect for layer, rect, net in self.shapes if layer == LI1]
        reach = self.template.rail_width // 2 + rules.MET1_SPACING + HALF_LANDING
        rows = [row for row in range(self.template.track_count - 2, 0, -1)
                if reach <= self.y(row) <= self.template.height - reach]
        for row in rows:
            for column in range(centre - 1 if centre % 2 == 0 else centre - 2, 8, -2):
                squares = [Rect.around(self.x(column), self.y(row), HALF_CONTACT),
                           Rect.around(self.x(2 * centre - column), self.y(row), HALF_CONTACT)]
                if all(_spaced(square, occupied, rules.LI_SPACING + 2 * rules.LI_WIDTH) for square in squares):
                    for net, square, x in zip((true, complement), squares,
                                              (self.x(column), self.x(2 * centre - column))):
                        self.add(LI1, square, net)
                        self.terminals.setdefault(net, []).append(square)
                        self.pins.append((net, x, self.y(row), "input"))
                    return
        self.refuse(f"no free mirrored place for the pins {true} and {complement}")

    # ROUTES
    def route(self):
        """Route every net that has more than one piece, trying net orders, first with the mirrored crossing of the
        latch nodes and then without it, before giving up."""
        nets = sorted((net for net, rects in self.terminals.items() if len(rects) > 1 and net not in ("VGND", "VPWR")),
                      key=lambda net: (net in (self.q, self.q_n), _span(self.terminals[net]), net))
        inputs = {rail for pair in self.topology.pairs for rail in pair}
        routed_inputs = [net for net in nets if net in inputs]
        inner = [net for net in nets if net not in inputs]
        latch = [net for net in nets if net in (self.q, self.q_n)]
        others = [net for net in inner if net not in latch]
        orders = [nets, latch + others + routed_inputs]
        for permutation in itertools.islice(itertools.permutations(routed_inputs), 24):
            orders += [list(permutation) + inner, inner + list(permutation), latch + list(permutation) + others]
        # Each net order is tried with the mirrored crossing of the latch nodes and then without it.
        half = ORDER_LIMIT // 2
        attempts = [(order, mirror) for order in orders[:half] for mirror in (True, False)]
        failures = []
        for attempt, (order, mirror) in enumerate(attempts, start=1):
            progress.say(f"{self.name}: routing {len(order)} nets, net order {attempt} of at most {len(attempts)}")
            try:
                router = self._route(order, inputs, mirror)
            except RouteError as error:
                failures.append(str(error))
                continue
            for layer, rect, net in router.shapes:
                self.add(layer, rect, net)
            for x, y, net in router.vias:
                self.add("viali", Rect.around(x, y, HALF_CONTACT), net)
            return
        self.refuse(f"no net order routes the cell ({failures[0]})")

    def _route(self, order, inputs, mirror=True):
        template = self.template
        keep = template.keepout["li1"]

        # Inputs keep to li1, so that the pins stay reachable from above.
        def step_cost(net, layer):
            if net in inputs:
                return 2 if layer == LI1 else 3
            return 2

        router = Router(range(1, 2 * self.sites), range(1, template.track_count - 1), self.x, self.y,
                        Rect(keep, 0, self.width - keep, template.height), step_cost)
        for layer, rect, net in self.shapes:
            if layer in (LI1, "ndiffc", "pdiffc", "polycont"):
                router.block(LI1, rect, net)
        rail = template.rail_width // 2
        for y in (0, template.height):
            router.block(MET1, Rect(0, y - rail, self.width, y + rail), "VGND" if y == 0 else "VPWR")
        router.contacts = list(self.contacts)
        for name, x, y, _ in self.pins:
            router.reserve_landing(name, x, y)

        # The latch nodes cross the cell between the two stages; Q takes the mirror image of Q_N's crossing where
        # it is free, so that the two carry the same wire.
        joined = {}
        crossing = []
        if mirror:
            pieces = self.stage_pieces[self.q_n]
            crossing = router.connect(self.q_n, [self._nodes(rect) for rect in pieces])
        mirrored = [(layer, (2 * self.sites - column, row)) for layer, (column, row) in crossing]
        if mirrored and router.commit_if_clear(self.q, mirrored):
            joined[self.q] = {node for layer, node in mirrored if layer == LI1}
        joined[self.q_n] = {node for layer, node in crossing if layer == LI1}

        for done, net in enumerate(order, start=1):
            groups = [self._nodes(rect) for rect in self.terminals[net]]
            if joined.get(net):
                groups.append(joined[net])
            router.connect(net, _merge_touching(groups))
            progress.say(f"{self.name}: routed {net}, {done} of {len(order)} nets")
        return router

    def _nodes(self, rect):
        found = set()
        for column in range(1, 2 * self.sites):
            for row in range(1, self.template.track_count - 1):
                square = Rect.around(self.x(column), self.y(row), HALF_CONTACT)
                if square.overlaps(rect):
                    found.add((column, row))
        return found


# HELPERS
def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def _outputs(topology):
    outputs = [port for port in topology.ports if topology.directions.get(port) == "output"]
    true = [port for port in outputs if not port.endswith("_N")]
    if len(outputs) != 2 or len(true) != 1 or f"{true[0]}_N" not in outputs:
        raise PlanError(f"{topology.name}: expected outputs P and P_N, found {outputs}")
    return true[0], f"{true[0]}_N"


def _spaced(square, others, spacing):
    return all(max(other.x1 - square.x2, square.x1 - other.x2, other.y1 - square.y2, square.y1 - other.y2) >= spacing
               for other in others)


def _span(rects):
    return max(rect.x2 for rect in rects) - min(rect.x1 for rect in rects)


def _merge_touching(groups):
    merged = []
    for group in groups:
        for existing in merged:
            if existing & group:
                existing |= group
                break
        else:
            merged.append(set(group))
    return merged


@dataclass
class _TreeView:
    name: str
    pairs: list
    devices: dict
