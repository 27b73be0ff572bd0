from dataclasses import dataclass, field, replace

from trenza import progress, rules
from trenza.draw import contact_centres
from trenza.geometry import Rect, merge, to_um
from trenza.route import HALF_LANDING, HALF_LANDING_LONG, HALF_MCON, HALF_MET1, LI1, MCON_PAD, MET1, Router, RouteError
from trenza.symmetry import BREAK, SymmetryError, arrange, latch_of

HALF_CONTACT = rules.LICON // 2
HALF_GATE = rules.POLY_WIDTH // 2
DIFF_REACH = HALF_CONTACT + rules.DIFF_ENCLOSES_LICON          # from a contact centre to the diffusion edge
PAD_HALF = (HALF_CONTACT + rules.POLY_ENCLOSES_LICON, HALF_CONTACT + rules.POLY_ENCLOSES_LICON_END)
LI_PAD_HALF = (HALF_CONTACT + rules.LI_ENCLOSES_LICON_END, HALF_CONTACT)
CENTRE_PAD_SHIFT = 4            # 0.02 um apart from the centre, where two pads share a row
STAGE_ROW = 7                   # gate contact row of the output stages
LATCH_ROW = 11                  # gate contact row of the latch pfets
GATE_CONTACT_CLEARANCE = rules.POLY_LICON_TO_DIFF
ORDER_LIMIT = 6                 # net orders the router tries before the planner gives up
PIN_ROOM = rules.LI_SPACING     # from a free pin to other li1
STUB_LIMIT = 12                 # grid steps of a matched stub
STUB_COUNT = 3                  # matched stubs on one latch node
DIRECTIONS = ((1, 0), (-1, 0), (0, 1), (0, -1))

# Area (aF/um2) and fringe (aF/um) capacitance to the substrate, from the kit's Magic extraction rules
WIRING_CAPACITANCE = {"locali": (36.99, 40.70), "metal1": (25.78, 40.57)}


class PlanError(ValueError):
    pass


class UnroutedError(PlanError):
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
    return build_dcvsl(topology, template, fold, drive)[0]


def build_dcvsl(topology, template, fold=1, drive=None):
    """The plan and the builder that made it, which can add stubs to the plan afterwards."""
    if not _whole(fold):
        raise PlanError(f"{topology.name}: fold {fold!r}, expected a whole number of 1 or more")
    if drive is not None and not _whole(drive):
        raise PlanError(f"{topology.name}: drive {drive!r}, expected a whole number of 1 or more")

    # Where the repeated order of a folded tree does not route, the search over all its copies is tried.
    built = Builder(topology, template, fold, drive)
    try:
        return built.plan(), built
    except UnroutedError:
        if not built.copied:
            raise
    built = Builder(topology, template, fold, drive, repeat=False)
    return built.plan(), built


class Builder:
    def __init__(self, topology, template, fold, drive, repeat=True):
        self.topology = topology
        self.repeat = repeat            # order one copy of a folded tree and nest its copies
        self.copied = False
        self.copies = 1
        self.template = template
        self.fold = fold
        self.source_drive = source_drive(topology.name)
        self.drive = self.source_drive * fold if drive is None else drive
        self.name = target_name(topology.name, template, self.drive)
        self.shapes = []
        self.contacts = []              # squares of diffusion and poly contacts, where no mcon may go
        self.terminals = {}             # net -> list of li1 rects to join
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
        self.inputs = {rail for pair in topology.pairs for rail in pair}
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

    def strips(self, device, height, least_columns=1):
        """Columns and strip height of a device on the target. The fingers of one column are one strip as tall as
        their summed width, and a device taller than height folds side by side into more columns."""
        total = device.width * device.fingers * self.drive
        count = device.fingers * self.fold
        if total % self.source_drive:
            self.refuse(f"{device.name}: {to_um(total / self.source_drive):.3f} um is off the 5 nm grid")
        total //= self.source_drive
        least = self.template.least_finger[device.kind]
        if total < least * count:
            self.refuse(f"{device.name}: finger of {to_um(total / count):.3f} um is under the least {device.kind}fet "
                        f"finger of {to_um(least):.3f} um")
        columns = max(-(-total // height), least_columns)
        while total % columns:
            columns += 1
        return columns, total // columns

    def units(self):
        """The tree's devices as strips, one a column; the columns of a folded device are parallel copies, so that
        the mirror search places them like parallel devices."""
        units = {}
        for name in self.tree:
            device = self.topology.devices[name]
            columns, height = self.strips(device, self.template.bands["n"].height)
            for index in range(columns):
                unit = f"{name}.{index}" if columns > 1 else name
                units[unit] = replace(device, name=unit, width=height, fingers=1)
        return units

    def size(self):
        """Size every device for the drive and refuse what does not fit, before the order search and the router."""
        self.devices = self.units()
        heights = {device.width for device in self.devices.values()}
        if len(heights) > 1:
            sizes = ", ".join(f"{to_um(height):.3f} um" for height in sorted(heights))
            self.refuse(f"the tree mixes strip heights ({sizes}); each chain must be one height")
        self.tree_height = heights.pop()

        # The output nfet and pfet share their gates, so they take equal column counts.
        bands = self.template.bands
        self.stage_sizes = {}
        for output in self.outputs:
            nfet, pfet = self.inverters[(output, "n")], self.inverters[(output, "p")]
            columns = max(self.strips(nfet, bands["n"].height)[0], self.strips(pfet, bands["p"].height)[0])
            n_columns, n_height = self.strips(nfet, bands["n"].height, columns)
            p_columns, p_height = self.strips(pfet, bands["p"].height, columns)
            if n_columns != p_columns:
                self.refuse(f"the output nfet of {output} takes {n_columns} columns and its pfet {p_columns}; "
                            "they share their gates")
            self.stage_sizes[output] = (n_columns, n_height, p_height)
        if len(set(self.stage_sizes.values())) > 1:
            self.refuse("the two output stages differ in size")

        # Latch pfets stand over the trees, clear of their gate contact row.
        room = bands["p"].top - (self.y(LATCH_ROW) + HALF_CONTACT + rules.POLY_LICON_TO_DIFF)
        sizes = {self.strips(device, room) for device in self.latch.values()}
        if len(sizes) > 1:
            self.refuse("the two latch pfets differ in size")
        self.latch_columns, self.latch_height = sizes.pop()

    def band_rows(self, kind, height):
        """The strip of one column: n strips stand on the bottom of the n band, p strips hang from the top of the
        p band."""
        band = self.template.bands[kind]
        return [(band.bottom, band.bottom + height)] if kind == "n" else [(band.top - height, band.top)]

    # SHAPES
    def finger(self, kind, left, gate, right, rows):
        diff_layer, fet_layer = ("ndiff", "scnmos") if kind == "n" else ("pdiff", "scpmos")
        for bottom, top in rows:
            self.add(diff_layer, Rect(left, bottom, right, top))
            self.add(fet_layer, Rect(gate - HALF_GATE, bottom, gate + HALF_GATE, top))

    def contact_column(self, kind, x, rows, net, single=False, terminal=True):
        """Contacts of one column; single puts one contact at the top of each strip, which leaves the strip's lower
        part to li1 wires across it."""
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
        high = max(centres) + HALF_CONTACT + rules.LI_ENCLOSES_LICON_END
        if net == "VGND":
            low = 0
        if net == "VPWR":
            high = self.template.height
        strap = self.add(LI1, Rect(x - HALF_CONTACT, low, x + HALF_CONTACT, high), net)
        if terminal:
            self.terminals.setdefault(net, []).append(strap)
        return strap

    def gate_contact(self, x, y, net, terminal=True):
        self.add("polycont", Rect.around(x, y, HALF_CONTACT), net)
        self.contacts.append(Rect.around(x, y, HALF_CONTACT))
        self.add("poly", Rect.around(x, y, *PAD_HALF), net)
        pad = self.add(LI1, Rect.around(x, y, *LI_PAD_HALF), net)
        if terminal:
            self.terminals.setdefault(net, []).append(pad)
        return pad

    # LAYOUT
    def plan(self):
        self.classify()
        self.size()
        progress.say(f"{self.name}: ordering the trees of {len(self.devices)} devices")
        order, shared = self.arrangement()
        self.order = order

        # columns: stage, tree, stage; a shared VGND contact joins a stage to the tree
        stage_span = 2 * self.stage_sizes[self.outputs[0]][0]
        gap = 0 if shared else 4
        tree_span = sum(4 if slot is BREAK else 2 if slot in self.devices else 0 for slot in order.slots)
        first_column = 2 + stage_span + gap
        self.stage_end = 2 + stage_span
        self.sites = (first_column + tree_span + gap + stage_span + 2) // 2
        self.width = self.sites * self.template.site_width
        centre = self.sites            # half-site column of the centre line

        self.trees(order, first_column)
        self.stage(side=-1)
        self.stage(side=1)
        self.latches()
        self.route(order, centre)
        return self.result()

    def result(self):
        plan = Plan(self.name, "logic", self.sites, list(self.shapes), list(self.pins))
        for layer, rect, net in self.shapes:
            if layer == LI1 and net:
                plan.nets.setdefault(net, []).append(rect)
        return plan

    def arrangement(self):
        """The tree order, and whether its ends share the stages' VGND contacts. Sharing needs a stage that ends
        on VGND and a tree as tall as the output nfet, and saves a diffusion break on each side."""
        # Where every device folds into the same number of columns, one copy is ordered and repeated, because the
        # search over all copies at once takes seconds at drive 4.
        def copy(name):
            return name.rpartition(".")[2] if "." in name else ""

        copies = {copy(name) for name in self.devices}
        single = {name: device for name, device in self.devices.items() if copy(name) == min(copies)}
        if not self.repeat or len(single) * len(copies) != len(self.devices):
            single, copies = self.devices, {""}
        self.copied = len(copies) > 1
        self.copies = len(copies)
        view = _TreeView(self.topology.name, self.topology.pairs, single)
        try:
            loose = arrange(view, sorted(single))
            n_columns, n_height, _ = self.stage_sizes[self.outputs[0]]
            joined = None
            if n_columns % 2 and n_height == self.tree_height:
                joined = arrange(view, sorted(single), edge="VGND")
        except SymmetryError as error:
            raise PlanError(str(error)) from None
        order, shared = (joined, True) if joined is not None and joined.breaks < loose.breaks + 2 else (loose, False)
        if len(copies) > 1:
            order = replace(order, slots=_nested(order.slots, sorted(copies), single))

        # Q_N's contacts go to the left half, beside the stage whose gate is Q_N.
        middle = (len(order.slots) - 1) / 2
        lean = sum(index - middle for index, slot in enumerate(order.slots) if slot == self.q_n)
        lean -= sum(index - middle for index, slot in enumerate(order.slots) if slot == self.q)
        if lean > 0:
            order = replace(order, slots=order.slots[::-1])
        return order, shared

    def trees(self, order, first_column):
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
        rows = self.band_rows("n", self.tree_height)
        self.tree_top = rows[0][1]

        # strips
        for slot, column in placed:
            if slot in self.devices:
                self.finger("n", self.x(column - 1) - DIFF_REACH, self.x(column), self.x(column + 1) + DIFF_REACH, rows)

        # contacts
        for slot, column in placed:
            if slot not in self.devices:
                self.contact_column("n", self.x(column), rows, slot, single=slot != "VGND")

        # Gate contacts alternate between two rows, the outermost gates on the lower one, where the stage's own
        # gate contact beside them is on the upper.
        low_row = next(row for row in range(self.template.track_count)
                       if self.y(row) - HALF_CONTACT - rules.POLY_LICON_TO_DIFF >= self.tree_top)
        centre = self.sites
        gates = [column for slot, column in placed if slot in self.devices]
        phase = (abs(gates[0] - centre) // 2) % 2
        self.tree_gate_rows = (low_row, low_row + 2)
        self.gate_rows = {}
        for slot, column in placed:
            if slot not in self.devices:
                continue
            device = self.devices[slot]
            distance = abs(column - centre)
            row = low_row + 2 * ((distance // 2 + phase) % 2)
            x = self.x(column)
            shift = 0
            if distance == 1:
                shift = CENTRE_PAD_SHIFT if column > centre else -CENTRE_PAD_SHIFT
            y = self.y(row)
            bottom = rows[0][0] - rules.POLY_ENDCAP
            self.add("poly", Rect(x - HALF_GATE, bottom, x + HALF_GATE, y), device.gate)
            self.gate_contact(x + shift, y, device.gate)
            self.gate_rows[slot] = (column, row)

    def stage(self, side):
        """Output inverter on one side, mirrored on the other: the nfet and the pfet above it share their gates.

        From the cell side inwards the contacts take the output and the supply in turn. The gates are joined by a
        poly bar on the stage row with its contact on the first supply column, where the supply straps stop short
        of the row; a contact on the gate itself would sit between two full-height straps."""
        output = self.outputs[0] if side < 0 else self.outputs[1]
        gate_net = self.q_n if side < 0 else self.q
        columns, n_height, p_height = self.stage_sizes[output]

        def column(offset):
            return 2 + offset if side < 0 else 2 * self.sites - 2 - offset

        def x(offset):
            return self.x(column(offset))

        n_rows = self.band_rows("n", n_height)
        p_rows = self.band_rows("p", p_height)
        stage_y = self.y(STAGE_ROW)
        if not (n_rows[0][1] + GATE_CONTACT_CLEARANCE <= stage_y - HALF_CONTACT
                and stage_y + HALF_CONTACT + GATE_CONTACT_CLEARANCE <= p_rows[0][0]):
            self.refuse(f"the output stage of {output} leaves no room for its gate contact at "
                        f"{to_um(stage_y):.3f} um")

        # devices
        for index in range(columns):
            gate = x(2 * index + 1)
            left, right = sorted((x(2 * index), x(2 * index + 2)))
            self.finger("n", left - DIFF_REACH, gate, right + DIFF_REACH, n_rows)
            self.finger("p", left - DIFF_REACH, gate, right + DIFF_REACH, p_rows)
            self.add("poly", Rect(gate - HALF_GATE, n_rows[0][0] - rules.POLY_ENDCAP,
                                  gate + HALF_GATE, p_rows[0][1] + rules.POLY_ENDCAP), gate_net)

        # contacts
        straps = []
        for offset in range(0, 2 * columns + 1, 2):
            if (offset // 2) % 2 == 0:
                n_strap = self.contact_column("n", x(offset), n_rows, output)
                p_strap = self.contact_column("p", x(offset), p_rows, output)
                straps.append(self.add(LI1, n_strap.union(p_strap), output))
            else:
                self.contact_column("n", x(offset), n_rows, "VGND")
                self.contact_column("p", x(offset), p_rows, "VPWR")
        self.terminals[output] = straps

        # gate bar and its contact
        low, high = sorted((x(1), x(2 * columns - 1)))
        low, high = min(low, x(2)), max(high, x(2))
        self.add("poly", Rect(low - HALF_GATE, stage_y - PAD_HALF[1], high + HALF_GATE, stage_y + PAD_HALF[1]), gate_net)
        self.gate_contact(x(2), stage_y, gate_net)

        # output pin one track outside the strap
        pin_x = self.x(column(-1))
        self.add(LI1, Rect(min(pin_x, x(0)) - HALF_CONTACT, stage_y - HALF_CONTACT,
                           max(pin_x, x(0)) + HALF_CONTACT, stage_y + HALF_CONTACT), output)
        direction = self.topology.directions.get(output, "output")
        self.pins.append((output, pin_x, stage_y, direction))

    def latches(self):
        """The cross-coupled pfets over the trees, mirrored about the centre line with VPWR between them.

        The pfet that pulls Q_N up stands on the left, beside the f tree. With an odd site count the centre line
        falls on a gate column, so each pfet has a VPWR contact of its own and the diffusion between them is
        joined. The two gates are contacted on one row and the cross-coupling is drawn here, Q in li1 under the
        Q_N gate contact and Q_N in metal1 above it, because the router would take one crossing and block the
        other."""
        centre = self.sites
        inner = 0 if centre % 2 == 0 else 1           # half-columns from the centre to the first VPWR contact
        rows = self.band_rows("p", self.latch_height)
        latch_y = self.y(LATCH_ROW)
        if inner:
            self.add("pdiff", Rect(self.x(centre - inner), rows[0][0], self.x(centre + inner), rows[0][1]))
        drains = {}
        self.joined = {self.q: [], self.q_n: []}
        for side, drain_net, gate_net in ((-1, self.q_n, self.q), (1, self.q, self.q_n)):
            def column(offset):
                return centre + side * (inner + offset)

            gates = []
            for index in range(self.latch_columns):
                gate = self.x(column(2 * index + 1))
                left, right = sorted((self.x(column(2 * index)), self.x(column(2 * index + 2))))
                self.finger("p", left - DIFF_REACH, gate, right + DIFF_REACH, rows)
                self.add("poly", Rect(gate - HALF_GATE, latch_y, gate + HALF_GATE, rows[0][1] + rules.POLY_ENDCAP),
                         gate_net)
                gates.append(gate)
            for offset in range(0, 2 * self.latch_columns + 1, 2):
                if (offset // 2) % 2 == 0:
                    self.contact_column("p", self.x(column(offset)), rows, "VPWR", single=True)
                else:
                    strap = self.contact_column("p", self.x(column(offset)), rows, drain_net, terminal=offset != 2)
                    drains.setdefault(drain_net, strap)
                    if offset == 2:
                        self.joined[drain_net].append(strap)

            # At an even site count the two inner contacts sit 0.02 um outward, so that they clear each other.
            shift = side * CENTRE_PAD_SHIFT if not inner else 0
            self.add("poly", Rect(min(gates) - HALF_GATE, latch_y - PAD_HALF[1], max(gates) + HALF_GATE,
                                  latch_y + PAD_HALF[1]), gate_net)
            self.gate_contact(gates[0] + shift, latch_y, gate_net, terminal=False)

        # CROSS-COUPLING
        gate, drain = inner + 1, inner + 2
        below, above = LATCH_ROW - 1, LATCH_ROW + 1

        def node(column, row):
            return Rect.around(self.x(column), self.y(row), HALF_CONTACT)

        def up_to(rect, strap):
            return Rect(rect.x1, rect.y1, rect.x2, max(rect.y2, strap.y1 + HALF_CONTACT))

        # Q: down from its gate contact, along the row below, up beside Q_N's contact and into its drain
        turn = centre + drain + 2
        for rect in (node(centre - gate, below).union(node(centre - gate, LATCH_ROW)),
                     node(centre - gate, below).union(node(turn, below)),
                     node(turn, below).union(node(turn, above)),
                     node(centre + drain, above).union(node(turn, above)),
                     up_to(node(centre + drain, above), drains[self.q])):
            self.joined[self.q].append(self.add(LI1, rect, self.q))

        # Q_N: a via beside its gate contact, metal1 over the centre, a via on its drain
        for column, row in ((centre + drain, LATCH_ROW), (centre - drain, above)):
            self.joined[self.q_n].append(self.add(LI1, node(column, row), self.q_n))
            self.add("viali", node(column, row), self.q_n)
            self.add(MET1, Rect.around(self.x(column), self.y(row), *MCON_PAD), self.q_n)
        self.joined[self.q_n].append(self.add(LI1, up_to(node(centre - drain, above), drains[self.q_n]), self.q_n))
        self.add(MET1, Rect(self.x(centre + drain) - HALF_MET1, self.y(LATCH_ROW), self.x(centre + drain) + HALF_MET1,
                            self.y(above) + HALF_MET1), self.q_n)
        self.add(MET1, Rect(self.x(centre - drain) - HALF_MET1, self.y(above) - HALF_MET1,
                            self.x(centre + drain) + HALF_MET1, self.y(above) + HALF_MET1), self.q_n)

    def input_pins(self, order, centre, between):
        self.free_pin_squares = []
        for true, complement in self.topology.pairs:
            if (true, complement) not in order.swapped:
                self.free_pins(true, complement, centre, between)
                continue
            columns = {net: {column: row for slot, (column, row) in self.gate_rows.items()
                             if self.devices[slot].gate == net} for net in (true, complement)}
            column = min(column for column in columns[true] if 2 * centre - column in columns[complement])
            row = columns[true][column]
            self.pins.append((true, self.x(column), self.y(row), "input"))
            self.pins.append((complement, self.x(2 * centre - column), self.y(row), "input"))

    def free_pins(self, true, complement, centre, between):
        """Pins of a pair whose gates do not mirror, on the free mirrored places nearest their gates, routed to
        their nets. A place keeps room for a wire between it and any other li1."""
        occupied = [rect for layer, rect, net in self.shapes if layer == LI1]
        reach = self.template.rail_width // 2 + rules.MET1_SPACING + HALF_LANDING
        lowest = min(self.tree_gate_rows) if between else max(self.tree_gate_rows) + 1
        rows = [row for row in range(lowest, self.template.track_count - 1)
                if reach <= self.y(row) <= self.template.height - reach]
        gates = {net: [self.gate_rows[slot] for slot in self.gate_rows if self.devices[slot].gate == net]
                 for net in (true, complement)}

        def detour(net, column, row):
            return min(abs(column - gate_column) + abs(row - gate_row) for gate_column, gate_row in gates[net])

        # The pins may stand one track off the mirror image.
        places = []
        for row in rows:
            for column in range(self.stage_end + 1, 2 * centre - self.stage_end, 2):
                for mirror in (2 * centre - column, 2 * centre - column - 2, 2 * centre - column + 2):
                    if column != mirror and self.stage_end < mirror < 2 * centre - self.stage_end:
                        places.append((detour(true, column, row) + detour(complement, mirror, row), row, column, mirror))
        # Each pin keeps room for the landing of the block router, as reserve_landing asks later.
        metal = [rect for layer, rect, net in self.shapes if layer == MET1]
        landings = [Rect.around(x, y, HALF_LANDING) for _, x, y, _ in self.pins]
        cuts = [rect for layer, rect, net in self.shapes if layer == "viali"]
        cuts += [Rect.around(x, y, HALF_MCON) for _, x, y, _ in self.pins]

        def landing_free(square):
            x, y = (square.x1 + square.x2) // 2, (square.y1 + square.y2) // 2
            return (_spaced(Rect.around(x, y, HALF_LANDING_LONG, HALF_LANDING), metal, rules.MET1_SPACING)
                    and _spaced(Rect.around(x, y, HALF_LANDING), landings, rules.MET1_SPACING)
                    and _spaced(Rect.around(x, y, HALF_MCON), cuts, rules.MCON_SPACING))

        # A pin must have a way out in li1, three steps long, since metal1 keeps away from its landing.
        def free_step(first, second):
            (x1, y1), (x2, y2) = (self.x(first[0]), self.y(first[1])), (self.x(second[0]), self.y(second[1]))
            wire = Rect(min(x1, x2) - HALF_CONTACT, min(y1, y2) - HALF_CONTACT,
                        max(x1, x2) + HALF_CONTACT, max(y1, y2) + HALF_CONTACT)
            return (keep <= wire.x1 and wire.x2 <= self.width - keep and second[1] in rows
                    and _spaced(wire, occupied, rules.LI_SPACING))

        def escapes(column, row):
            reached = {(column, row)}
            edge = [(column, row)]
            for _ in range(3):
                edge = [step for node in edge for step in ((node[0] + 1, node[1]), (node[0] - 1, node[1]),
                                                           (node[0], node[1] + 1), (node[0], node[1] - 1))
                        if step not in reached and free_step(node, step)]
                reached.update(edge)
            return bool(edge)

        keep = self.template.keepout["li1"]
        for _, row, column, mirror in sorted(places):
            squares = [Rect.around(self.x(column), self.y(row), HALF_CONTACT),
                       Rect.around(self.x(mirror), self.y(row), HALF_CONTACT)]
            if (all(_spaced(square, occupied, PIN_ROOM) and landing_free(square)
                    and _spaced(square, self.free_pin_squares, rules.LI_SPACING + 2 * rules.LI_WIDTH)
                    for square in squares)
                    and escapes(column, row) and escapes(mirror, row)):
                self.free_pin_squares += squares
                for net, square, x in zip((true, complement), squares, (self.x(column), self.x(mirror))):
                    self.add(LI1, square, net)
                    self.terminals.setdefault(net, []).append(square)
                    self.pins.append((net, x, self.y(row), "input"))
                return
        self.refuse(f"no free mirrored place for the pins {true} and {complement}")

    # ROUTES
    def route(self, order, centre):
        """Place the input pins and route every net that has more than one piece. The inputs go first, then the
        internal nodes, then the latch nodes, and a net that finds no route moves to the front of the order for
        the next try. Free pins keep above the tree's gate contacts in one set of tries and may stand between
        them in the other, and the two sets take turns, because which of them routes depends on the cell."""
        shapes, pins = len(self.shapes), len(self.pins)
        terminals = {net: list(rects) for net, rects in self.terminals.items()}
        sessions = [{"between": between, "first": [], "tried": set(), "order": None} for between in (False, True)]
        failures = []
        for attempt in range(1, ORDER_LIMIT + 1):
            for session in [session for session in sessions if session["order"] is not False]:
                del self.shapes[shapes:], self.pins[pins:]
                self.terminals = {net: list(rects) for net, rects in terminals.items()}
                self.input_pins(order, centre, session["between"])
                pieces = {net: len(rects) + bool(self.joined.get(net)) for net, rects in self.terminals.items()}
                nets = sorted((net for net, count in pieces.items() if count > 1 and net not in ("VGND", "VPWR")),
                              key=lambda net: (net not in self.inputs, net in (self.q, self.q_n),
                                               _span(self.terminals[net]), net))
                session["order"] = session["order"] or nets
                session["tried"].add(tuple(session["order"]))
                progress.say(f"{self.name}: routing {len(nets)} nets, net order {attempt} of at most {ORDER_LIMIT}"
                             f"{' with pins between the gate contacts' if session['between'] else ''}")
                try:
                    router = self._route(session["order"])
                except RouteError as error:
                    failures.append(str(error))
                    session["order"] = _promoted(nets, session["first"], error.net, session["tried"]) or False
                    continue
                for layer, rect, net in router.shapes:
                    self.add(layer, rect, net)
                for x, y, net in router.vias:
                    self.add("viali", Rect.around(x, y, HALF_CONTACT), net)
                self.router = router            # add_stubs asks it for room, now and after extraction
                self.match_latch_nodes()
                return
            if all(session["order"] is False for session in sessions):
                break
        hint = ""
        if self.copied:
            hint = (f"; each tree device stands in {self.copies} columns at drive {self.drive}, and --drive "
                    f"{self.drive // self.copies} keeps every device in one column")
        raise UnroutedError(f"{self.topology.name} -> {self.name}: no net order of {len(failures)} tried routes the "
                            f"cell ({failures[-1]}){hint}")

    def match_latch_nodes(self):
        """Matched stubs on the lighter latch node, for the difference in wiring capacitance estimated from the kit's
        area and fringe values."""
        wiring = {net: _wiring_attofarads([(layer, rect) for layer, rect, owner in self.shapes if owner == net])
                  for net in (self.q, self.q_n)}
        lighter, heavier = sorted(wiring, key=wiring.get)
        self.add_stubs(lighter, wiring[heavier] - wiring[lighter])

    def add_stubs(self, net, attofarads):
        """Straight li1 stubs on net from its li1 nodes, each the one whose estimated capacitance comes nearest to
        what is still missing of attofarads."""
        router = self.router
        missing = attofarads
        for _ in range(STUB_COUNT):
            own = [(layer, rect) for layer, rect, owner in self.shapes if owner == net]
            before = _wiring_attofarads(own)
            starts = set().union(*(self._nodes(rect) for layer, rect in own if layer == LI1))
            best = None
            for start in sorted(starts):
                for dx, dy in DIRECTIONS:
                    for length in range(1, STUB_LIMIT + 1):
                        end = (start[0] + dx * length, start[1] + dy * length)
                        if end[0] not in router.columns or end[1] not in router.rows:
                            break
                        rect = router.wire(LI1, start, end)
                        if not router.inside(rect) or router.obstacles.faults(LI1, rect, net) != []:
                            break
                        added = _wiring_attofarads(own + [(LI1, rect)]) - before
                        if best is None or abs(missing - added) < best[0]:
                            best = (abs(missing - added), rect, added)
            if best is None or best[0] >= missing:
                return
            self.add(LI1, best[1], net)
            router.block(LI1, best[1], net)
            missing -= best[2]

    def _route(self, order):
        template = self.template
        keep = template.keepout["li1"]

        # Inputs keep to li1, so that the pins stay reachable from above. The latch nodes run the length of the
        # cell, so they take metal1 and leave li1 to the short nets.
        def step_cost(net, layer):
            if net in self.inputs:
                return 2 if layer == LI1 else 3
            if net in (self.q, self.q_n):
                return 4 if layer == LI1 else 2
            return 2

        router = Router(range(1, 2 * self.sites), range(1, template.track_count - 1), self.x, self.y,
                        Rect(keep, 0, self.width - keep, template.height), step_cost)
        for layer, rect, net in self.shapes:
            if layer in (LI1, "ndiffc", "pdiffc", "polycont"):
                router.block(LI1, rect, net)
            elif layer == MET1:
                router.obstacles.add(MET1, rect, net, strict=True)
            elif layer == "viali":
                router.via_squares.append(rect)
        rail = template.rail_width // 2
        for y in (0, template.height):
            router.block(MET1, Rect(0, y - rail, self.width, y + rail), "VGND" if y == 0 else "VPWR")
        router.contacts = list(self.contacts)
        for name, x, y, _ in self.pins:
            router.reserve_landing(name, x, y)

        for done, net in enumerate(order, start=1):
            groups = [self._nodes(rect) for rect in self.terminals[net]]
            if self.joined.get(net):
                groups.append(set().union(*(self._nodes(rect) for rect in self.joined[net])))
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


def _promoted(nets, first, net, tried):
    """The next net order after net found no route. A net that fails for the first time goes to the front of the
    nets that failed before; one that fails again moves one place earlier among them. None when the order was
    tried already or the failure names no net."""
    if net not in nets:
        return None
    if net not in first:
        first.insert(0, net)
    else:
        index = first.index(net)
        if index == 0:
            return None
        first[index - 1], first[index] = first[index], first[index - 1]
    order = first + [other for other in nets if other not in first]
    return None if tuple(order) in tried else order


def _nested(slots, copies, single):
    """The copies of a mirror-symmetric order, nested: the left halves of all copies stand left of the centre,
    outermost first, and the right halves mirror them, so that the copies of a device stand a quarter of the tree
    apart and every gate keeps its mirror partner. Halves whose ends differ are joined by a break on both sides at
    once, and every other copy may stand reversed where that saves breaks. An order whose centre is a gate or a break
    is repeated whole instead."""
    def renamed(part, copy):
        return [f"{slot.rpartition('.')[0]}.{copy}" if slot in single else slot for slot in part]

    middle = len(slots) // 2
    if not (len(slots) % 2 and slots[middle] is not BREAK and slots[middle] not in single):
        result = []
        for copy in copies:
            piece = renamed(slots, copy)
            if result and result[-1] == piece[0]:
                piece = piece[1:]
            elif result:
                result.append(BREAK)
            result += piece
        return result

    # Each half is read from the outside in, so that position k of the left half mirrors position k of the right.
    outside_in = (slots[:middle + 1], slots[middle:][::-1])
    best = None
    for flips in ([False] * len(copies), [index % 2 == 1 for index in range(len(copies))]):
        halves = ([], [])
        for copy, flip in zip(copies, flips):
            pieces = [renamed(half[::-1] if flip else half, copy) for half in outside_in]
            if halves[0]:
                if all(built[-1] == piece[0] for built, piece in zip(halves, pieces)):
                    pieces = [piece[1:] for piece in pieces]
                else:
                    for built in halves:
                        built.append(BREAK)
            for built, piece in zip(halves, pieces):
                built += piece
        left, right = halves
        joined = left + right[::-1][1:] if left[-1] == right[-1] else left + [BREAK] + right[::-1]
        if best is None or joined.count(BREAK) < best.count(BREAK):
            best = joined
    return best


def _wiring_attofarads(shapes):
    """Area and fringe capacitance to the substrate of li1 and metal1 shapes, with the kit's extraction values."""
    total = 0.0
    for layer, (area_cap, fringe_cap) in WIRING_CAPACITANCE.items():
        pieces = merge([rect for shape_layer, rect in shapes if shape_layer == layer])
        area = sum(piece.width * piece.height for piece in pieces)
        perimeter = sum(2 * (piece.width + piece.height) for piece in pieces)
        # merge() gives horizontal strips, so pieces share only top and bottom edges.
        for index, first in enumerate(pieces):
            for second in pieces[index + 1:]:
                if first.y2 == second.y1 or second.y2 == first.y1:
                    perimeter -= 2 * max(0, min(first.x2, second.x2) - max(first.x1, second.x1))
        total += to_um(to_um(area)) * area_cap + to_um(perimeter) * fringe_cap
    return total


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
