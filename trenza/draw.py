from collections import defaultdict

from trenza import rules
from trenza.geometry import Rect, decompose, merge, to_um
from trenza.layout import Layout, Port

# Paint priority on each Magic plane: a later type covers an earlier one.
PLANES = {
    "well": ["pwell", "nwell"],
    "active": ["ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "scnmos", "scpmos",
               "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont"],
    "locali": ["locali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali"],
    "metal1": ["metal1", "viali"],
}
CONTACTS = {"ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali"}
DIFFUSION = {"n": ("ndiff", "ndiffc", "scnmos"), "p": ("pdiff", "pdiffc", "scpmos")}
HALF_CONTACT = rules.LICON // 2
HALF_GATE = rules.POLY_WIDTH // 2
LEF_CLASSES = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


class DrawError(ValueError):
    pass


class Painter:
    def __init__(self):
        self.rects = defaultdict(list)

    def paint(self, layer, rect):
        self.rects[layer].append(rect)
        return rect

    def tiles(self):
        """Non-overlapping tiles per layer, as Magic stores them."""
        result = defaultdict(set)
        for contact in CONTACTS:
            result[contact].update(merge(self.rects.get(contact, [])))
        for plane, order in PLANES.items():
            shapes = [(rank, rect) for rank, layer in enumerate(order) for rect in self.rects.get(layer, [])]
            if not shapes:
                continue
            for layer, rects in decompose(shapes, order).items():
                if layer not in CONTACTS:
                    result[layer].update(rects)
        return {layer: sorted(rects) for layer, rects in result.items() if rects}


class Drawing:
    def __init__(self, topology, placement, template):
        self.topology = topology
        self.placement = placement
        self.template = template
        self.painter = Painter()
        self.width = placement.sites * template.site_width
        self.height = template.height
        self.net_li1 = defaultdict(list)
        self.gate_poly = {}              # (column, band) -> [y1, y2, net]
        self.straps = {}                 # (column, band) -> [y1, y2, net]

    # COORDINATES
    def x(self, column):
        return column * self.template.site_width // 2

    def y(self, row):
        return self.template.track_y(row)

    # HELPERS
    def li1(self, net, rect):
        self.net_li1[net].append(self.painter.paint("locali", rect))

    def refuse(self, message):
        raise DrawError(f"{self.placement.cell}: {message}")

    def keep_out(self, layer, rect, margin):
        if rect.x1 < margin or rect.x2 > self.width - margin:
            self.refuse(f"{layer} at x {to_um(rect.x1):.3f} to {to_um(rect.x2):.3f} um is within "
                        f"{to_um(margin):.3f} um of a cell side")

    # OUTLINE, RAILS AND WELLS
    def draw_frame(self):
        t = self.template
        paint = self.painter.paint
        half_rail = t.rail_width // 2
        half_li1 = t.rail_li1_width // 2
        for net, y in (("VGND", 0), ("VPWR", self.height)):
            paint("metal1", Rect(0, y - half_rail, self.width, y + half_rail))
            self.li1(net, Rect(0, y - half_li1, self.width, y + half_li1))
            x = t.track_x_offset
            while x + HALF_CONTACT <= self.width:
                paint("viali", Rect.around(x, y, HALF_CONTACT))
                x += t.rail_contact_pitch
        overhang = t.well_overhang
        paint("nwell", Rect(-overhang, t.nwell_bottom, self.width + overhang, self.height + overhang))
        paint("pwell", Rect(0, 0, self.width, t.nwell_bottom))

    # DIFFUSION CHAINS
    def draw_chains(self):
        t = self.template
        used = defaultdict(int)
        for chain in self.placement.chains:
            band = t.bands[chain.band]
            diff_layer, contact_layer, fet_layer = DIFFUSION[chain.band]
            nets = chain.order[0::2]
            names = chain.order[1::2]
            fingers = []
            for index, name in enumerate(names):
                device = self.topology.device(name)
                if device.kind != chain.band:
                    self.refuse(f"{name} is a {device.kind}fet in the {chain.band} band")
                left, right = nets[index], nets[index + 1]
                if {left, right} != {device.drain, device.source}:
                    self.refuse(f"{name} joins {device.source} and {device.drain}, not {left} and {right}")
                if device.length != t.gate_length:
                    self.refuse(f"{name} has L = {to_um(device.length):.3f} um, the template wants "
                                f"{to_um(t.gate_length):.3f} um")
                if device.width > band.height:
                    self.refuse(f"{name} finger of {to_um(device.width):.3f} um is wider than the "
                                f"{chain.band} band of {to_um(band.height):.3f} um")
                if device.width < t.least_finger[chain.band]:
                    self.refuse(f"{name} finger of {to_um(device.width):.3f} um is under the least "
                                f"{chain.band}fet finger of {to_um(t.least_finger[chain.band]):.3f} um")
                used[name] += 1
                toward_rail = chain.align == "rail"
                if (chain.band == "n") == toward_rail:
                    y1, y2 = band.bottom, band.bottom + device.width
                else:
                    y1, y2 = band.top - device.width, band.top
                fingers.append((device, y1, y2))

            # fingers and gates
            for index, (device, y1, y2) in enumerate(fingers):
                left = self.x(chain.column + 2 * index)
                right = self.x(chain.column + 2 * index + 2)
                gate = self.x(chain.column + 2 * index + 1)
                reach = HALF_CONTACT + rules.DIFF_ENCLOSES_LICON
                diffusion = Rect(left - reach, y1, right + reach, y2)
                self.keep_out(diff_layer, diffusion, t.keepout["diff"])
                self.painter.paint(diff_layer, diffusion)
                self.painter.paint(fet_layer, Rect(gate - HALF_GATE, y1, gate + HALF_GATE, y2))
                key = (chain.column + 2 * index + 1, chain.band)
                if key in self.gate_poly:
                    self.refuse(f"two fingers on gate column {key[0]} of the {chain.band} band")
                self.gate_poly[key] = [y1 - rules.POLY_ENDCAP, y2 + rules.POLY_ENDCAP, device.gate]

            # diffusion contacts
            for index, net in enumerate(nets):
                spans = [(y1, y2) for k, (_, y1, y2) in enumerate(fingers) if k in (index - 1, index)]
                low = max(y1 for y1, _ in spans)
                high = min(y2 for _, y2 in spans)
                column = chain.column + 2 * index
                centres = contact_centres(low + rules.DIFF_ENCLOSES_LICON_END,
                                           high - rules.DIFF_ENCLOSES_LICON_END)
                if not centres:
                    self.refuse(f"no room for a contact on column {column} of the {chain.band} band")
                x = self.x(column)
                for y in centres:
                    self.painter.paint(contact_layer, Rect.around(x, y, HALF_CONTACT))
                strap = [centres[0] - HALF_CONTACT - rules.LI_ENCLOSES_LICON_END,
                         centres[-1] + HALF_CONTACT + rules.LI_ENCLOSES_LICON_END, net]
                key = (column, chain.band)
                if key in self.straps and self.straps[key][2] != net:
                    self.refuse(f"column {column} of the {chain.band} band carries {self.straps[key][2]} and {net}")
                self.straps[key] = strap

        for name, device in self.topology.devices.items():
            if used[name] != device.fingers:
                self.refuse(f"{name} has {device.fingers} fingers in the schematic and {used[name]} in the placement")

    # GATE CONTACTS
    def draw_contacts(self):
        t = self.template
        pad_x = HALF_CONTACT + rules.POLY_ENCLOSES_LICON
        pad_y = HALF_CONTACT + rules.POLY_ENCLOSES_LICON_END
        li_x = HALF_CONTACT + rules.LI_ENCLOSES_LICON_END
        for contact in self.placement.contacts:
            y = self.y(contact.row)
            if y not in t.contact_rows:
                self.refuse(f"gate contact of {contact.net} on row {contact.row}, which is not a contact row")
            for column in contact.columns:
                x = self.x(column)
                gates = [key for key, (_, _, net) in self.gate_poly.items() if key[0] == column and net == contact.net]
                if not gates:
                    self.refuse(f"no gate of {contact.net} on column {column}")
                for key in gates:
                    span = self.gate_poly[key]
                    span[0] = min(span[0], y - pad_y)
                    span[1] = max(span[1], y + pad_y)
                self.painter.paint("polycont", Rect.around(x, y, HALF_CONTACT))
                pad = self.painter.paint("poly", Rect(x - pad_x, y - pad_y, x + pad_x, y + pad_y))
                self.keep_out("poly", pad, t.keepout["poly"])
                self.li1(contact.net, Rect(x - li_x, y - HALF_CONTACT, x + li_x, y + HALF_CONTACT))
            columns = sorted(contact.columns)
            for left, right in zip(columns, columns[1:]):
                self.painter.paint("poly", Rect(self.x(left), y - pad_y, self.x(right), y + pad_y))
                self.li1(contact.net, Rect(self.x(left), y - HALF_CONTACT, self.x(right), y + HALF_CONTACT))

        for (column, band), (y1, y2, net) in self.gate_poly.items():
            x = self.x(column)
            self.painter.paint("poly", Rect(x - HALF_GATE, y1, x + HALF_GATE, y2))

    # LI1 ROUTES AND STRAPS
    def draw_routes(self):
        half = rules.LI_WIDTH // 2
        for route in self.placement.routes:
            points = [(self.x(column), self.y(row)) for column, row in route.points]
            for column, row in route.points:
                band = "n" if self.y(row) < self.template.nwell_bottom else "p"
                strap = self.straps.get((column, band))
                if strap and strap[2] == route.net:
                    strap[0] = min(strap[0], self.y(row) - half)
                    strap[1] = max(strap[1], self.y(row) + half)
            if len(points) == 1:
                x, y = points[0]
                self.li1(route.net, Rect.around(x, y, half))
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                rect = Rect(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
                self.keep_out("li1", rect, self.template.keepout["li1"])
                self.li1(route.net, rect)

        for (column, band), (y1, y2, net) in self.straps.items():
            if net == "VGND":
                y1 = 0
            if net == "VPWR":
                y2 = self.height
            x = self.x(column)
            self.li1(net, Rect(x - HALF_CONTACT, y1, x + HALF_CONTACT, y2))

    # TAPS
    def draw_taps(self):
        t = self.template
        for tap in self.placement.taps:
            span = t.ptap if tap.kind == "ptap" else t.ntap
            diff_layer, contact_layer, net = (("psubdiff", "psubdiffcont", "VGND") if tap.kind == "ptap"
                                              else ("nsubdiff", "nsubdiffcont", "VPWR"))
            x = self.x(tap.column)
            diffusion = Rect(x - HALF_CONTACT, span.bottom, x + HALF_CONTACT, span.top)
            self.keep_out(diff_layer, diffusion, t.keepout["diff"])
            self.painter.paint(diff_layer, diffusion)
            centres = contact_centres(span.bottom + rules.TAP_ENCLOSES_LICON_END,
                                       span.top - rules.TAP_ENCLOSES_LICON_END)
            if not centres:
                self.refuse(f"no room for a contact in the {tap.kind}")
            for y in centres:
                self.painter.paint(contact_layer, Rect.around(x, y, HALF_CONTACT))
            top = centres[-1] + HALF_CONTACT + rules.LI_ENCLOSES_LICON_END
            bottom = centres[0] - HALF_CONTACT - rules.LI_ENCLOSES_LICON_END
            if net == "VGND":
                self.li1(net, Rect(x - HALF_CONTACT, 0, x + HALF_CONTACT, top))
            else:
                self.li1(net, Rect(x - HALF_CONTACT, bottom, x + HALF_CONTACT, self.height))

    # PINS
    def pin_labels(self, layout):
        t = self.template
        ports = self.topology.ports
        placed = {pin.name for pin in self.placement.pins}
        for name in ports:
            if name in ("VGND", "VPWR", "VNB", "VPB"):
                continue
            if name not in placed:
                self.refuse(f"port {name} has no pin in the placement")
        for pin in self.placement.pins:
            if pin.name not in ports:
                self.refuse(f"pin {pin.name} is not a port of the schematic")
            x, y = self.x(pin.column), self.y(pin.row)
            if not (t.on_x_track(x) and t.on_y_track(y)):
                self.refuse(f"pin {pin.name} at ({to_um(x):.3f}, {to_um(y):.3f}) um is off the track grid")
            if not any(rect.contains_point(x, y) for rect in self.net_li1[pin.name]):
                self.refuse(f"pin {pin.name} at ({to_um(x):.3f}, {to_um(y):.3f}) um is on no li1 of its net")
            direction = self.topology.directions.get(pin.name, "input")
            layout.label("locali", Rect.around(x, y, HALF_CONTACT), pin.name,
                         Port(ports.index(pin.name) + 1, "signal", direction))

        self.supply_labels(layout)

    def supply_labels(self, layout):
        t = self.template
        ports = self.topology.ports
        for name, layer, y, use in (("VGND", "metal1", 0, "ground"), ("VPWR", "metal1", self.height, "power"),
                                    ("VNB", "pwell", 0, "ground"), ("VPB", "nwell", self.height, "power")):
            if name not in ports:
                continue
            if layer == "metal1":
                half = t.rail_width // 2
                rect = Rect(0, y - half, self.width, y + half)
                layout.label(layer, rect, name, Port(ports.index(name) + 1, use, "bidirectional", abutment=True))
            else:
                box = Rect.around(t.track_x_offset, y, HALF_CONTACT)
                if name == "VNB":
                    box = box.moved(0, HALF_CONTACT)
                else:
                    box = box.moved(0, -HALF_CONTACT)
                layout.label(layer, box, name, Port(ports.index(name) + 1, use, "bidirectional"))

    def layout(self):
        t = self.template
        if self.placement.cell_class == "fill" and self.topology.devices:
            self.refuse(f"a fill cell holds no device, but the schematic has {', '.join(sorted(self.topology.devices))}")
        self.draw_frame()
        if self.placement.cell_class == "tap":
            self.draw_taps()
        self.draw_chains()
        self.draw_contacts()
        self.draw_routes()
        layout = Layout(self.placement.cell, tech=t.tech)
        for layer, rects in self.painter.tiles().items():
            layout.shapes[layer].extend(rects)
        self.pin_labels(layout)
        layout.properties["FIXED_BBOX"] = f"0 0 {self.width} {self.height}"
        layout.properties["LEFclass"] = LEF_CLASSES[self.placement.cell_class]
        layout.properties["LEFsite"] = t.site_name
        layout.properties["LEFsymmetry"] = "X Y"
        return layout


def contact_centres(low, high):
    """Contacts at licon pitch, centred in [low, high] (edges of the contact, not centres)."""
    pitch = rules.LICON + rules.LICON_SPACING
    room = high - low - rules.LICON
    if room < 0:
        return []
    count = room // pitch + 1
    first = low + HALF_CONTACT + (room - (count - 1) * pitch) // 2
    return [first + k * pitch for k in range(count)]


def draw(topology, placement, template):
    if topology.name != placement.cell:
        raise DrawError(f"placement is for {placement.cell}, schematic for {topology.name}")
    return Drawing(topology, placement, template).layout()


def paint_plan(plan, topology, template):
    """A Layout from a Plan: the frame, the plan's shapes, the pin labels and the cell properties."""
    frame = Drawing(topology, _FramePlacement(plan), template)
    frame.draw_frame()
    for layer, rect, net in plan.shapes:
        frame.painter.paint(layer, rect)
        if layer == "locali" and net:
            frame.net_li1[net].append(rect)
    layout = Layout(plan.cell, tech=template.tech)
    for layer, rects in frame.painter.tiles().items():
        layout.shapes[layer].extend(rects)

    # pins
    ports = topology.ports
    placed = {name for name, *_ in plan.pins}
    for name in ports:
        if name not in ("VGND", "VPWR", "VNB", "VPB") and name not in placed:
            raise DrawError(f"{plan.cell}: port {name} has no pin")
    for name, x, y, direction in plan.pins:
        if not (template.on_x_track(x) and template.on_y_track(y)):
            raise DrawError(f"{plan.cell}: pin {name} at ({to_um(x):.3f}, {to_um(y):.3f}) um is off the track grid")
        if not any(rect.contains_point(x, y) for rect in frame.net_li1[name]):
            raise DrawError(f"{plan.cell}: pin {name} at ({to_um(x):.3f}, {to_um(y):.3f}) um is on no li1 of its net")
        layout.label("locali", Rect.around(x, y, HALF_CONTACT), name,
                     Port(ports.index(name) + 1, "signal", direction))
    frame.supply_labels(layout)
    layout.properties["FIXED_BBOX"] = f"0 0 {frame.width} {frame.height}"
    layout.properties["LEFclass"] = "CORE"
    layout.properties["LEFsite"] = template.site_name
    layout.properties["LEFsymmetry"] = "X Y"
    return layout


class _FramePlacement:
    def __init__(self, plan):
        self.cell = plan.cell
        self.cell_class = plan.cell_class
        self.sites = plan.sites
        self.pins = []
        self.chains = self.contacts = self.routes = self.taps = []
