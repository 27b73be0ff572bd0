import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from trenza import rules
from trenza.geometry import Rect
from trenza.template import Template, TemplateError

# GDS LAYERS
BOUNDARY = (235, 4)         # prBoundary, Magic's FIXED_BBOX
CELL_AREA = (81, 4)         # areaid.standardc, drawn over the same box
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
LICON = (66, 44)
POLY = (66, 20)
DIFFUSION = (65, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)

RAILS = ("VGND", "VPWR")
WELLS = ("VNB", "VPB")
PARTNER = "_N"
WIDTH_TOLERANCE = 1         # 5 nm units


def landing_pads():
    """Half sizes of the metal1 pads that must fit around an mcon, in 5 nm units.

    The block router lands with the kit's L1M1_PR via, whose 0.29 x 0.23 um pad keeps met1.4 and met1.5, and
    grows the pad along its metal1 track, which runs along x in the block's technology LEF, until it meets met1.6.
    A pin that keeps room only for a square or an upright pad found no access point in slice4 (DRT-0073)."""
    narrow = rules.MCON // 2 + rules.MET1_ENCLOSES_MCON
    long = rules.MCON // 2 + rules.MET1_ENCLOSES_MCON_END
    while 4 * narrow * long < rules.MET1_AREA:
        long += 1
    return [(long, narrow)]


def via_pads():
    """Half sizes of the metal1 pad of a via to metal2, both ways round, in 5 nm units.

    A landing that passes with its mcon pad alone can still leave the block router no way up: trz_slice4's first
    routes kept six metal1 spacing faults at two pins of ao221 whose via pad met the metal1 under the pin."""
    narrow = rules.VIA // 2 + rules.MET1_ENCLOSES_VIA
    long = rules.VIA // 2 + rules.MET1_ENCLOSES_VIA_END
    return [(long, narrow), (narrow, long)]


class PinCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gate:
    kind: str               # n or p
    width: float            # database units
    x: float
    y: float


@dataclass
class Cell:
    name: str
    path: Path
    dbu: float              # um per database unit
    scale: int              # database units per 5 nm
    outline: object         # klayout Box
    pins: dict = field(default_factory=dict)
    rails: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    pin_li1: dict = field(default_factory=dict)     # pin -> boxes of the li1 under its label
    pin_nets: dict = field(default_factory=dict)    # pin -> net id
    met1: list = field(default_factory=list)        # (box, net id, net name)
    mcons: list = field(default_factory=list)       # boxes

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    @property
    def pairs(self):
        return sorted((name, name + PARTNER) for name in self.pins if name + PARTNER in self.pins)


# READING
def find_layouts(paths, template):
    found = []
    for path in map(Path, paths):
        if path.is_dir():
            files = sorted(path.glob(f"{template.prefix}*.gds"))
            if not files:
                raise PinCheckError(f"{path}: no {template.prefix}*.gds to check")
            found.extend(files)
        elif path.is_file():
            found.append(path)
        else:
            raise PinCheckError(f"{path}: no such file or folder")
    return found


def read_cell(path, template):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PinCheckError(f"{path}: not a readable GDS ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise PinCheckError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    top.flatten(True)

    # UNITS
    scale = Fraction(5, 1000) / Fraction(repr(layout.dbu))
    if scale.denominator != 1:
        raise PinCheckError(f"{path}: database unit {layout.dbu} um does not divide the 5 nm grid")
    scale = int(scale)

    def region(pair):
        return db.Region(top.shapes(layout.layer(*pair)))

    # OUTLINE
    outline = region(BOUNDARY).merged()
    if outline.is_empty():
        outline = region(CELL_AREA).merged()
    if outline.is_empty():
        raise PinCheckError(f"{path}: {top.name} has no outline (no prBoundary 235/4 or areaid.standardc 81/4)")
    if outline.count() != 1 or not outline.is_box():
        raise PinCheckError(f"{path}: the outline of {top.name} is not one rectangle")
    box = outline.bbox()
    if box.height() != template.height * scale:
        raise PinCheckError(f"{path}: {top.name} is {box.height() * layout.dbu:.3f} um high, "
                            f"not the {template.name} height {template.height / 200:.3f} um")
    cell = Cell(top.name, Path(path), layout.dbu, scale, box)

    # LABELS
    pin_shapes = [shape.polygon for shape in top.shapes(layout.layer(*LI1_PIN)).each() if shape.polygon]
    labels = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            labels += 1
            name, position = shape.text_string, shape.text_pos
            if name in RAILS:
                cell.rails.append(name)
            elif name in WELLS:
                cell.wells.append(name)
            elif (info.layer, info.datatype) != LI1_LABEL:
                cell.problems.append(f"{cell.name} {name} is a label on {info.layer}/{info.datatype}, not an li1 pin")
            elif name in cell.pins and cell.pins[name] != position:
                first = cell.pins[name]
                raise PinCheckError(f"{path}: {cell.name} {name} has labels at ({cell.um(first.x)}, {cell.um(first.y)}) "
                                    f"and ({cell.um(position.x)}, {cell.um(position.y)}) um, and the check "
                                    f"takes one centre per pin")
            else:
                cell.pins[name] = position
                if not any(polygon.inside(position) for polygon in pin_shapes):
                    cell.problems.append(f"{cell.name} {name} has no li1 pin shape (67/16) under its label")
    if labels == 0:
        raise PinCheckError(f"{path}: {cell.name} has no labels")

    # GATES
    poly, diffusion = region(POLY), region(DIFFUSION)
    terminals = (diffusion - poly).edges()
    nsdm, psdm, nwell = region(NSDM), region(PSDM), region(NWELL)
    for polygon in (poly & diffusion).merged().each():
        gate = db.Region(polygon)
        in_n, in_p = not gate.inside(nsdm).is_empty(), not gate.inside(psdm).is_empty()
        if in_n != in_p:
            kind = "p" if in_p else "n"
        else:
            kind = "p" if not gate.interacting(nwell).is_empty() else "n"
        width = (db.Edges(polygon) & terminals).length() / 2
        centre = polygon.bbox().center()
        cell.gates.append(Gate(kind, width, centre.x, centre.y))
    if cell.gates and not cell.pins:
        cell.problems.append(f"{cell.name} has {len(cell.gates)} transistor gates but no signal pins")

    read_connectivity(cell, layout, top)
    return cell


def _boxes(region):
    """Boxes that tile a Manhattan region without overlap, as Rects in database units."""
    found = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise PinCheckError(f"a shape at {polygon.bbox()} is not Manhattan")
        box = polygon.bbox()
        found.append(Rect(box.left, box.bottom, box.right, box.top))
    return found


def read_connectivity(cell, layout, top):
    """The li1 under each pin label and the net of every metal1 shape, through mcons, contacts, poly and
    diffusion."""
    import klayout.db as db

    cell.mcons = _boxes(db.Region(top.shapes(layout.layer(*MCON))))
    pieces = db.Region(top.shapes(layout.layer(*LI1))).merged()
    for name, position in cell.pins.items():
        under = [polygon for polygon in pieces.each() if polygon.inside(position)]
        cell.pin_li1[name] = _boxes(db.Region(under)) if under else []

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    li1 = netlist.make_layer(layout.layer(*LI1), "li1")
    mcon = netlist.make_layer(layout.layer(*MCON), "mcon")
    met1 = netlist.make_layer(layout.layer(*MET1), "met1")
    licon = netlist.make_layer(layout.layer(*LICON), "licon")
    poly = netlist.make_layer(layout.layer(*POLY), "poly")
    diffusion = netlist.make_layer(layout.layer(*DIFFUSION), "diffusion")
    li1_labels = netlist.make_text_layer(layout.layer(*LI1_LABEL), "li1_labels")
    met1_labels = netlist.make_text_layer(layout.layer(*MET1_LABEL), "met1_labels")
    terminals = diffusion - poly
    netlist.register(terminals, "terminals")
    for layer in (li1, mcon, met1, licon, poly, terminals):
        netlist.connect(layer)
    for lower, upper in ((li1, mcon), (mcon, met1), (licon, li1), (licon, poly), (licon, terminals),
                         (li1, li1_labels), (met1, met1_labels)):
        netlist.connect(lower, upper)
    netlist.extract_netlist()

    circuit = netlist.netlist().circuit_by_name(top.name)
    for net in (circuit.each_net() if circuit else ()):
        name = net.name or net.expanded_name()
        for box in _boxes(netlist.shapes_of_net(net, met1, True)):
            cell.met1.append((box, net.cluster_id, name))
    drawn = db.Region(top.shapes(layout.layer(*MET1))).merged().area()
    if sum(box.area for box, _, _ in cell.met1) != drawn:
        raise PinCheckError(f"{cell.path}: extraction gave a net to only part of the metal1 of {top.name}")
    for name, position in cell.pins.items():
        net = netlist.probe_net(li1, db.DPoint(position.x * layout.dbu, position.y * layout.dbu))
        cell.pin_nets[name] = net.cluster_id if net else None


# TRACK GRID
def nearest_track(value, offset, pitch, count):
    """A value half way between two tracks takes the lower one."""
    index = (value - offset + (pitch - 1) // 2) // pitch
    index = min(max(index, 0), max(count - 1, 0))
    return offset + index * pitch


def off_grid(cell, template):
    offenders = []
    x_offset, x_pitch = template.track_x_offset * cell.scale, template.track_x_pitch * cell.scale
    y_offset, y_pitch = template.track_y_offset * cell.scale, template.track_y_pitch * cell.scale
    x_count = (cell.outline.width() - x_offset) // x_pitch + 1
    for name, position in sorted(cell.pins.items()):
        x = position.x - cell.outline.left
        y = position.y - cell.outline.bottom
        dx = x - nearest_track(x, x_offset, x_pitch, x_count)
        dy = y - nearest_track(y, y_offset, y_pitch, template.track_count)
        if dx or dy:
            offenders.append(f"{cell.name} {name} off grid by {cell.um(dx)}, {cell.um(dy)} um")
    return offenders


# PIN MIRROR
def unmirrored_pins(cell, template):
    offenders = []
    step = template.track_x_pitch * cell.scale
    centre_twice = cell.outline.left + cell.outline.right
    for true, complement in cell.pairs:
        image = cell.pins[true]
        partner = cell.pins[complement]
        dx = partner.x - (centre_twice - image.x)
        dy = partner.y - image.y
        if abs(dx) > step or dy:
            offenders.append(f"{cell.name} {complement} is {cell.um(dx)}, {cell.um(dy)} um from the mirror image "
                             f"of {true} (limit {cell.um(step)} um in x, the same y track)")
    for name in sorted(cell.pins):
        if name.endswith(PARTNER) and name[:-len(PARTNER)] not in cell.pins:
            offenders.append(f"{cell.name} {name} has no partner {name[:-len(PARTNER)]}")
    return offenders


# DEVICE MIRROR
def unmirrored_gates(cell, template):
    step = template.track_x_pitch * cell.scale
    tolerance = WIDTH_TOLERANCE * cell.scale
    centre_twice = cell.outline.left + cell.outline.right

    def distance(gate, other):
        return math.hypot(gate.x - (centre_twice - other.x), gate.y - other.y)

    def alike(gate, other):
        return gate.kind == other.kind and abs(gate.width - other.width) <= tolerance

    candidates = [[index for index, other in enumerate(cell.gates) if alike(gate, other) and distance(gate, other) <= step]
                  for gate in cell.gates]
    matched = _match(candidates)

    offenders = []
    for index, gate in enumerate(cell.gates):
        if index in matched:
            continue
        where = f"{cell.name} {gate.kind} gate {cell.um(gate.width)} um wide at ({cell.um(gate.x)}, {cell.um(gate.y)}) um"
        nearest = min(distance(gate, other) for other in cell.gates if alike(gate, other))
        offenders.append(f"{where} has no mirror partner within {cell.um(step)} um "
                         f"(nearest mirror image of its type and width {cell.um(nearest)} um)")
    return offenders


def _match(candidates):
    """Gates that get a partner of their own in the largest one-to-one matching.

    Two fingers may not share one mirror image, so partners are matched one to one rather than merely looked up."""
    owner = {}

    def claim(index, seen):
        for other in candidates[index]:
            if other in seen:
                continue
            seen.add(other)
            if other not in owner or claim(owner[other], seen):
                owner[other] = index
                return True
        return False

    for index in range(len(candidates)):
        claim(index, set())
    return set(owner.values())


# PIN ACCESS
# The block router lands on an li1 pin with an mcon cut wholly on the pin's li1 and a metal1 pad around it. The LEF
# gives the metal1 of every signal net as an obstruction, so the pad keeps its spacing from the pin's own metal1
# too, and a cut on the pin's own mcon is no place either.
def _distance(first, second):
    dx = max(first.x1 - second.x2, second.x1 - first.x2, 0)
    dy = max(first.y1 - second.y2, second.y1 - first.y2, 0)
    return math.hypot(dx, dy)


def _covered(square, pieces):
    area = 0
    for piece in pieces:
        if piece.overlaps(square):
            part = piece.intersection(square)
            area += part.area
    return area == square.area


def _landing_fault(cell, name, x, y, near_met1, near_mcons):
    """None when an mcon at (x, y) on the pin has a legal pad, else why not."""
    scale = cell.scale
    half = rules.MCON // 2 * scale
    cut = Rect.around(x, y, half)
    if not _covered(cut, cell.pin_li1[name]):
        return "the cut does not fit on its li1"
    for other in near_mcons:
        gap = _distance(cut, other)
        if gap < rules.MCON_SPACING * scale:
            return (f"an mcon {cell.um(gap)} um from the cut, under the mcon spacing of "
                    f"{cell.um(rules.MCON_SPACING * scale)} um")
    spacing = rules.MET1_SPACING * scale
    reasons = []
    for half_x, half_y in landing_pads():
        pad = Rect.around(x, y, half_x * scale, half_y * scale)
        blocking = _blocking([pad], near_met1, spacing)
        if not blocking:
            return _way_up_fault(cell, name, x, y, near_met1)
        reasons.append(f"{_owner(cell, name, blocking)} from the {cell.um(pad.width)} x {cell.um(pad.height)} "
                       f"um pad, under the spacing of {cell.um(spacing)} um")
    return reasons[0]


def _blocking(shapes, near_met1, spacing):
    """The nearest metal1 under the spacing from any of the shapes, as (gap, net, net name), or None."""
    found = [(_distance(shape, box), net, net_name) for shape in shapes for box, net, net_name in near_met1
             if _distance(shape, box) < spacing]
    return min(found, key=lambda entry: (entry[0], entry[2])) if found else None


def _owner(cell, name, blocking):
    gap, net, net_name = blocking
    owner = f"its own net {net_name}" if net == cell.pin_nets.get(name) else net_name
    return f"metal1 of {owner} {cell.um(gap)} um"


def _way_up_fault(cell, name, x, y, near_met1):
    """None when a via to metal2 fits on the landing, or one metal1 track above or below it, else why not. The gap
    between the landing's pad and a via pad one track away is under the metal1 spacing, so nothing else fits in it
    and a wire there needs no check of its own."""
    scale = cell.scale
    spacing = rules.MET1_SPACING * scale
    first = None
    for step in (0, 1, -1):
        for half_x, half_y in via_pads():
            pad = Rect.around(x, y + step * rules.MET1_TRACK * scale, half_x * scale, half_y * scale)
            blocking = _blocking([pad], near_met1, spacing)
            if not blocking:
                return None
            first = first or (pad, blocking)
    pad, blocking = first
    return (f"no way up to metal2: {_owner(cell, name, blocking)} from the {cell.um(pad.width)} x "
            f"{cell.um(pad.height)} um via pad on the landing, and no via pad one metal1 track above or below it")


def _on_grid(low, step):
    return -(-low // step) * step


def unreachable_pins(cell):
    """Pins with no mcon place: the label first, then every 5 nm grid point of the pin's li1, nearest first."""
    offenders = []
    scale = cell.scale
    half = rules.MCON // 2 * scale
    reach = (rules.MET1_TRACK + max(max(pad) for pad in landing_pads() + via_pads()) + rules.MET1_SPACING) * scale
    for name, position in sorted(cell.pins.items()):
        pieces = cell.pin_li1.get(name)
        if not pieces:
            offenders.append(f"{cell.name} {name} has no mcon place: no li1 (67/20) under its label")
            continue
        x1 = min(piece.x1 for piece in pieces)
        y1 = min(piece.y1 for piece in pieces)
        x2 = max(piece.x2 for piece in pieces)
        y2 = max(piece.y2 for piece in pieces)
        window = Rect(x1, y1, x2, y2).grown(reach)
        near_met1 = [entry for entry in cell.met1 if entry[0].overlaps(window)]
        near_mcons = [box for box in cell.mcons if box.overlaps(window)]
        centre_fault = _landing_fault(cell, name, position.x, position.y, near_met1, near_mcons)
        if centre_fault is None:
            continue
        xs = range(_on_grid(x1 + half, scale), x2 - half + 1, scale)
        ys = range(_on_grid(y1 + half, scale), y2 - half + 1, scale)
        points = sorted(((x, y) for x in xs for y in ys),
                        key=lambda point: ((point[0] - position.x) ** 2 + (point[1] - position.y) ** 2, point))
        if any(_landing_fault(cell, name, x, y, near_met1, near_mcons) is None for x, y in points):
            continue
        offenders.append(f"{cell.name} {name} has no mcon place on its li1 (at its centre, {centre_fault})")
    return offenders


# CELL REPORT
def check_cell(cell, template, mirror=True):
    offenders = list(cell.problems)
    offenders += off_grid(cell, template)
    offenders += unreachable_pins(cell)
    notes = [f"{len(cell.pins)} signal pins, mcon places checked"]
    if not mirror:
        notes.append("mirror not checked, the halves stand in sequence on this template")
    elif cell.pairs or any(name.endswith(PARTNER) for name in cell.pins):
        offenders += unmirrored_pins(cell, template)
        offenders += unmirrored_gates(cell, template)
        notes.append(f"{len(cell.pairs)} pin pairs and {len(cell.gates)} gates mirror-checked")
    else:
        notes.append("single rail, no mirror check")
    if cell.rails:
        notes.append(f"rails {' '.join(sorted(set(cell.rails)))} not track pins")
    if cell.wells:
        notes.append(f"well labels {' '.join(sorted(set(cell.wells)))} skipped, not track pins")
    return offenders, notes


def check(paths, template, mirror=True):
    """Each cell's offenders and notes, and the files that could not be checked."""
    results, failures = [], []
    for path in find_layouts(paths, template):
        try:
            cell = read_cell(path, template)
        except PinCheckError as error:
            failures.append(str(error))
            continue
        offenders, notes = check_cell(cell, template, mirror)
        results.append((cell.name, offenders, notes))
    return results, failures


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trenza.checks.pins",
                                     description="pin grid, mirror and mcon place check of built GDS layouts")
    parser.add_argument("paths", nargs="+", help="GDS files, or folders whose PREFIX*.gds are all checked")
    parser.add_argument("--template", default="t16")
    parser.add_argument("--cells", nargs="*", default=[], help="cells that must be among those checked")
    parser.add_argument("--no-mirror", action="store_true",
                        help="grid and mcon places only, for the source rows, whose halves stand in sequence")
    arguments = parser.parse_args(argv)

    try:
        template = Template.load(arguments.template)
        results, failures = check(arguments.paths, template, not arguments.no_mirror)
    except (PinCheckError, TemplateError) as error:
        print(f"check-pins: cannot run: {error}", file=sys.stderr)
        return 1

    for name, offenders, notes in results:
        print(f"{name}: {'; '.join(notes)}")
        for offender in offenders:
            print(f"  {offender}")
    for failure in failures:
        print(f"cannot check {failure}", file=sys.stderr)
    missing = sorted(set(arguments.cells) - {name for name, _, _ in results})
    for name in missing:
        print(f"cannot check {name}: not among the layouts read", file=sys.stderr)

    count = sum(len(offenders) for _, offenders, _ in results)
    unchecked = len(failures) + len(missing)
    print(f"check-pins: {len(results)} cells, {count} offenders, {unchecked} not checked")
    return 1 if count or unchecked else 0


if __name__ == "__main__":
    sys.exit(main())
