import copy
import sys
import tempfile
from pathlib import Path

from trenza import magic, progress
from trenza.checks import pins
from trenza.checks.balance import BalanceError, nets, wiring
from trenza.checks.margin import MarginError, read_netlist
from trenza.draw import paint_plan
from trenza.plan import PlanError, build_dcvsl
from trenza.route import LI1
from trenza.topology import topology

MATCH_ROUNDS = 3                # extractions of one cell while its latch nodes are matched
MATCH_SHARE = 0.02              # difference left to the stubs, as a share of the heavier node


def retarget(layout, template, fold=1, drive=None, match_rails=False):
    """Draw a DCVSL cell again on another template from the devices, nets and pairs of its layout.

    Taps of the source are not carried over: the target template says where taps go, and t16 is tapless. With
    match_rails the latch nodes are extracted in Magic and the lighter one gets stubs until the two differ by
    under MATCH_SHARE."""
    progress.say(f"{layout.name}: reading devices, nets and pairs")
    found = topology(layout)
    progress.say(f"{layout.name}: {len(found.devices)} devices, {len(found.pairs)} input pairs; planning for fold {fold}")
    plan, builder = build_dcvsl(found, template, fold, drive)
    progress.say(f"{plan.cell}: drawing {plan.sites} sites")
    drawn = matched(builder, found, template)[0] if match_rails else paint_plan(plan, found, template)
    offenders = unmirrored(drawn, template)
    if offenders:
        raise PlanError(f"{drawn.name}: the drawn cell breaks the mirror rule, so it is not written: "
                        f"{'; '.join(offenders)}")
    return drawn


def unmirrored(layout, template):
    """What the pin check's mirror rule finds in a drawn cell: pins and gates without a partner at their mirror
    image."""
    import klayout.db as db

    found = topology(layout)
    frame = found.frame
    cell = pins.Cell(layout.name, None, 1 / 200, 1, db.Box(frame.x1, frame.y1, frame.x2, frame.y2))
    for name, rects in found.pins.items():
        if rects and found.directions.get(name) in ("input", "output"):
            rect = rects[0]
            cell.pins[name] = db.Point((rect.x1 + rect.x2) // 2, (rect.y1 + rect.y2) // 2)
    cell.gates = [pins.Gate(kind, width, (rect.x1 + rect.x2) / 2, (rect.y1 + rect.y2) / 2)
                  for kind, width, rect in found.gates]
    return pins.unmirrored_pins(cell, template) + pins.unmirrored_gates(cell, template)


def matched(builder, found, template):
    """The drawn cell after stubs on the lighter latch node, and the difference of the two nodes in each
    extraction, as a share of the heavier."""
    shares = []
    for _ in range(MATCH_ROUNDS):
        plan = builder.result()
        painted = paint_plan(plan, found, template)
        nodes = (builder.q, builder.q_n)
        try:
            lighter, heavier, farads = latch_wiring(painted, {node: plan.nets[node][0] for node in nodes})
        except PlanError as error:
            # A layout whose latch nodes Magic cannot tell apart keeps the estimated stubs; the balance bench
            # judges it like any other.
            print(f"trenza: {plan.cell}: the latch nodes were not extracted ({error}); the stubs stay as estimated",
                  file=sys.stderr)
            break
        shares.append((farads[heavier] - farads[lighter]) / farads[heavier])
        progress.say(f"{plan.cell}: {lighter} {farads[lighter] * 1e15:.3f} fF, {heavier} "
                     f"{farads[heavier] * 1e15:.3f} fF extracted")
        if shares[-1] < MATCH_SHARE:
            break
        builder.add_stubs(lighter, (farads[heavier] - farads[lighter]) * 1e18)
    return painted, shares


def latch_wiring(layout, labels):
    """The two latch nodes of a drawn cell, lighter first, and the wiring capacitance of each, from Magic's
    extraction with every coupling capacitor, as the balance bench counts it. labels gives an li1 rectangle of each
    node; the copy that Magic extracts carries a label there, so that its nets take those names."""
    nodes = tuple(labels)
    labelled = copy.deepcopy(layout)
    for node, rect in labels.items():
        labelled.label(LI1, rect, node)
    with tempfile.TemporaryDirectory(prefix="trenza-match-") as folder:
        mag = labelled.write_mag(Path(folder) / f"{layout.name}.mag")
        netlist = Path(folder) / f"{layout.name}.spice"
        magic.run("\n".join([
            f"path search [concat {{{folder}}} [path search]]",
            f"load {layout.name} -dereference",
            "select top cell",
            f"extract path {{{folder}}}",
            "extract do local",
            "ext2spice lvs",
            "ext2spice hierarchy off",
            "ext2spice subcircuit top on",
            "ext2spice cthresh 0",
            "extract no resistance",
            "extract all",
            f"ext2spice -o {{{netlist}}}",
        ]))
        if not netlist.is_file():
            raise PlanError(f"{layout.name}: Magic wrote no netlist of {mag.name}")
        try:
            circuits = read_netlist(netlist.read_text(), netlist)
            parent, capacitors = nets(circuits, layout.name, netlist)
            farads = {node: wiring(parent, capacitors, node.lower(), layout.name, node) for node in nodes}
        except (BalanceError, MarginError) as error:
            raise PlanError(f"{layout.name}: {error}") from None
    lighter, heavier = sorted(farads, key=farads.get)
    return lighter, heavier, farads
