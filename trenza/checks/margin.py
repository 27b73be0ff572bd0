import itertools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from trenza import spice

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
SKEWS = ("sf", "fs")
FIGURES = ("unflipped", "rail_gap_pct", "contention_pct", "skew_contention_pct", "flip_ns")

# BENCH CONDITIONS
LOAD_FF = 10            # on every output
EDGE_START_NS = 0.1
EDGE_NS = 0.1           # 0 to 100 %, both rails of the switched pair
WINDOW_NS = 5
STEP_PS = 10            # largest time step
HOLD_OPEN_OHM = 1e15

# LIMITS ON THE SEARCH
PATH_LIMIT = 200        # pull-down paths of one cell
NESTING_LIMIT = 8

DONE = "margin deck finished"


class MarginError(RuntimeError):
    pass


# NETLIST
@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)    # (line number, words)


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str           # n or p
    drain: str
    gate: str
    source: str


def read_netlist(text, source="netlist"):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MarginError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    circuits = {}
    current = None
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise MarginError(f"{source}:{number}: .subckt with no name")
            if current is not None:
                raise MarginError(f"{source}:{number}: .subckt {words[1]} inside .subckt {current.name}")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            circuits[words[1].lower()] = current
        elif head == ".ends":
            if current is None:
                raise MarginError(f"{source}:{number}: .ends with no .subckt")
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise MarginError(f"{source}:{number}: element {words[0]} outside a .subckt")
        else:
            current.elements.append((number, words))
    if current is not None:
        raise MarginError(f"{source}: .subckt {current.name} has no .ends")
    if not circuits:
        raise MarginError(f"{source}: no .subckt")
    return circuits


def top_cells(circuits):
    """The subcircuits that no other one instantiates, in the order of the netlist."""
    used = set()
    for circuit in circuits.values():
        for _, words in circuit.elements:
            if words[0][0].lower() == "x":
                positional = [word for word in words[1:] if "=" not in word]
                if positional:
                    used.add(positional[-1].lower())
    return [circuit.name for key, circuit in circuits.items() if key not in used]


def fet_kind(model):
    found = re.fullmatch(r"sky130_fd_pr__(?:special_)?([np])fet\w*", model.lower())
    return found[1] if found else None


def flatten(circuits, name, source="netlist"):
    """Fets and resistor ends of one cell, with nodes named as ngspice names them below an instance of the cell."""
    top = circuits.get(name.lower())
    if top is None:
        raise MarginError(f"{source}: no .subckt {name}")
    fets, wires = [], []

    def walk(circuit, mapping, prefix, depth):
        if depth > NESTING_LIMIT:
            raise MarginError(f"{source}: subcircuits nested more than {NESTING_LIMIT} deep under {name}")

        def net(local):
            local = local.lower()
            return mapping.get(local, local if local == "0" else prefix + local)

        for number, words in circuit.elements:
            where = f"{source}:{number}"
            instance, letter = words[0], words[0][0].lower()
            positional = [word for word in words[1:] if "=" not in word and word != "/"]
            if letter in "cd":
                continue
            if letter == "r":
                if len(positional) < 2:
                    raise MarginError(f"{where}: resistor {instance} needs two nodes")
                wires.append((net(positional[0]), net(positional[1])))
                continue
            if letter not in "xm" or not positional:
                raise MarginError(f"{where}: {instance} is no device or subcircuit that the margin bench reads")
            model, nodes = positional[-1], [net(node) for node in positional[:-1]]
            kind = fet_kind(model)
            if kind:
                if len(nodes) != 4:
                    raise MarginError(f"{where}: {instance} expected 'NAME D G S B {model}'")
                fets.append(Fet(prefix + instance.lower(), kind, nodes[0], nodes[1], nodes[2]))
            elif model.lower() in circuits:
                child = circuits[model.lower()]
                if len(child.ports) != len(nodes):
                    raise MarginError(f"{where}: {instance} gives {len(nodes)} nodes to {child.name}, "
                                      f"which has {len(child.ports)} ports")
                inner = {port.lower(): node for port, node in zip(child.ports, nodes)}
                walk(child, inner, f"{prefix}{instance.lower()}.", depth + 1)
            else:
                raise MarginError(f"{where}: {instance} uses {model}, which is neither a kit fet nor a .subckt here")

    walk(top, {port.lower(): port.lower() for port in top.ports}, "", 0)
    return top, fets, wires


# TOPOLOGY
@dataclass(frozen=True)
class Branch:
    devices: tuple
    ends: frozenset
    gate: str

    def other(self, node):
        (first, second) = tuple(self.ends)
        return second if node == first else first


@dataclass(frozen=True)
class PullDown:
    node: str           # the latch node that it pulls down
    gates: tuple        # input rails, from the node to VGND
    devices: tuple

    @property
    def label(self):
        return " ".join(gate.upper() for gate in self.gates)


@dataclass(frozen=True)
class Vector:
    high: frozenset     # the high rail of every pair
    path: PullDown      # the only path that conducts
    switches: tuple     # pairs whose switch brings the latch over from the opposite state

    def label(self, pairs):
        return " ".join((true if true in self.high else complement).upper() for true, complement in pairs)


@dataclass
class Cell:
    name: str
    ports: list         # lower case, in the netlist's order
    pairs: list         # (P, P_N)
    outputs: list
    latch: tuple        # the two latch nodes
    paths: list
    vectors: list = field(default_factory=list)

    def opposite(self, node):
        return self.latch[1] if node == self.latch[0] else self.latch[0]

    def display(self, node):
        return node.rpartition(".")[2].upper()


def _find(parent, node):
    while parent.get(node, node) != node:
        node = parent[node]
    return node


def find_cell(circuits, name, source="netlist"):
    top, fets, wires = flatten(circuits, name, source)
    ports = [port.lower() for port in top.ports]

    # RESISTOR PIECES AS ONE NET
    parent = {}
    for first, second in wires:
        first, second = _find(parent, first), _find(parent, second)
        if first != second:
            parent[max(first, second)] = min(first, second)
    fets = [Fet(fet.name, fet.kind, _find(parent, fet.drain), _find(parent, fet.gate), _find(parent, fet.source))
            for fet in fets]

    # PINS
    missing = [supply for supply in SUPPLIES if supply.lower() not in ports]
    if missing:
        raise MarginError(f"{name}: no supply pin {', '.join(missing)}")
    power, ground = _find(parent, "vpwr"), _find(parent, "vgnd")
    # An output is a pin on some fet's diffusion, an input reaches gates only.
    diffusion = {node for fet in fets for node in (fet.drain, fet.source)}
    signals = [port for port in ports if port.upper() not in SUPPLIES]
    gated = [port for port in signals if _find(parent, port) not in diffusion]
    pairs = [(port, f"{port}_n") for port in gated if f"{port}_n" in gated]
    inputs = {rail for pair in pairs for rail in pair}
    outputs = [port for port in signals if port not in inputs]
    if not pairs:
        raise MarginError(f"{name}: no input pair P and P_N among its pins")
    if not outputs:
        raise MarginError(f"{name}: no output pin")

    # CROSS-COUPLED LOADS
    loads = set()
    for fet in fets:
        if fet.kind == "p" and power in (fet.drain, fet.source) and fet.drain != fet.source:
            loads.add((fet.source if fet.drain == power else fet.drain, fet.gate))
    latches = {tuple(sorted((node, gate))) for node, gate in loads if node != gate and (gate, node) in loads}
    if len(latches) != 1:
        raise MarginError(f"{name}: expected one cross-coupled pfet pair on VPWR, found {len(latches)}")
    latch = latches.pop()
    if set(latch) & set(ports):
        raise MarginError(f"{name}: a latch node is a pin, so the bench cannot hold it apart")

    # TREES
    grouped = {}
    for fet in fets:
        if fet.kind == "n" and fet.drain != fet.source:
            key = (frozenset((fet.drain, fet.source)), fet.gate)
            grouped.setdefault(key, []).append(fet.name)
    branches = [Branch(tuple(sorted(devices)), ends, gate) for (ends, gate), devices in grouped.items()]
    paths = []
    for node in latch:
        found = _paths(branches, node, ground, blocked={power, *latch}, cell=name)
        if not found:
            raise MarginError(f"{name}: no nfet path from latch node {node.upper()} to VGND")
        paths += found
    for path in paths:
        strange = [gate for gate in path.gates if gate not in inputs]
        if strange:
            raise MarginError(f"{name}: the pull-down path {' '.join(path.devices)} is gated by "
                              f"{', '.join(strange)}, which is no input pin")
    cell = Cell(top.name, ports, pairs, outputs, latch, paths)
    cell.vectors = single_path_vectors(cell)
    if not cell.vectors:
        raise MarginError(f"{name}: no input vector turns on exactly one pull-down path")
    return cell


def _paths(branches, start, ground, blocked, cell):
    touching = {}
    for branch in branches:
        for end in branch.ends:
            touching.setdefault(end, []).append(branch)
    found = []

    def walk(node, visited, trail):
        for branch in touching.get(node, []):
            other = branch.other(node)
            if other == ground:
                found.append(trail + [branch])
                if len(found) > PATH_LIMIT:
                    raise MarginError(f"{cell}: more than {PATH_LIMIT} pull-down paths from {start.upper()}")
            elif other not in visited and other not in blocked:
                walk(other, visited | {other}, trail + [branch])

    walk(start, {start}, [])
    return [PullDown(start, tuple(branch.gate for branch in trail), tuple(name for branch in trail for name in branch.devices))
            for trail in found]


def conducting(cell, high):
    return [path for path in cell.paths if set(path.gates) <= high]


def single_path_vectors(cell):
    vectors = []
    for levels in itertools.product((1, 0), repeat=len(cell.pairs)):
        high = frozenset(true if level else complement for (true, complement), level in zip(cell.pairs, levels))
        on = conducting(cell, high)
        if len(on) != 1:
            continue
        path = on[0]
        switches = []
        for pair in cell.pairs:
            if not set(pair) & set(path.gates):
                continue
            before = high ^ set(pair)
            earlier = conducting(cell, before)
            if earlier and all(other.node == cell.opposite(path.node) for other in earlier):
                switches.append(pair)
        if not switches:
            raise MarginError(f"{cell.name}: no single input switch brings path {path.label} over from the opposite state")
        vectors.append(Vector(high, path, tuple(switches)))
    return vectors


# DECK
@dataclass
class Deck:
    title: str
    circuit: list = field(default_factory=list)
    control: list = field(default_factory=list)
    may_fail: set = field(default_factory=set)
    wanted: list = field(default_factory=list)

    def text(self):
        return "\n".join([self.title, *self.circuit, "", ".control", *self.control, f"echo {DONE}", ".endc", ".end", ""])


def _instance(deck, instance, cell, levels):
    """One cell with its inputs on the given nets and its outputs loaded."""
    nodes, loads = [], []
    for port in cell.ports:
        if port in ("vpwr", "vpb"):
            nodes.append("vpwr")
        elif port in ("vgnd", "vnb"):
            nodes.append("0")
        elif port in levels:
            nodes.append(levels[port])
        else:
            net = f"{instance[1:]}_{port}"
            nodes.append(net)
            loads.append(f"c{net} {net} 0 {LOAD_FF}f")
    deck.circuit += [f"{instance} {' '.join(nodes)} {cell.name}", *loads]


def _node(instance, node):
    return f"{instance}.{node}"


def switch_name(number, index, switch):
    return f"c{number}v{index}e{switch}"


def build_deck(cells, header, netlist, title, transient=True):
    """One instance for each single-path vector and switch. The operating point gives the contention level of every
    vector, and the transient the flip from the opposite state."""
    deck = Deck(f"* {title}")
    deck.circuit += [f'.include "{header}"', f'.include "{netlist}"', "",
                     "* SUPPLIES", "vpwr vpwr 0 {vdd}", "vhigh high 0 {vdd}", "",
                     "* STIMULUS",
                     f"vrise rise 0 dc {{vdd}} pwl(0 0 {EDGE_START_NS:g}n 0 {EDGE_START_NS + EDGE_NS:g}n {{vdd}})",
                     f"vfall fall 0 dc 0 pwl(0 {{vdd}} {EDGE_START_NS:g}n {{vdd}} {EDGE_START_NS + EDGE_NS:g}n 0)", "",
                     "* DEVICE UNDER TEST"]
    statics, holds, flips = [], [], []
    for number, cell in enumerate(cells):
        for index, vector in enumerate(cell.vectors):
            pulled, other = vector.path.node, cell.opposite(vector.path.node)
            deck.circuit.append(f"* {cell.name} {cell.display(pulled)}: {vector.path.label}")
            for switch, pair in enumerate(vector.switches if transient else vector.switches[:1]):
                name = switch_name(number, index, switch)
                levels = {rail: "high" if rail in vector.high else "0" for each in cell.pairs for rail in each}
                for rail in pair:
                    levels[rail] = "rise" if rail in vector.high else "fall"
                _instance(deck, f"x{name}", cell, levels)

                # The opposite node is held at 0 V for the operating point, so the load pfet of the pulled node is
                # fully on; the transient runs with the hold opened.
                deck.circuit.append(f"r{name} {_node('x' + name, other)} 0 1")
                holds.append(f"alter r{name} = {HOLD_OPEN_OHM:g}")
                if switch == 0:
                    statics += [f"let {name}_level = v({_node('x' + name, pulled)})", f"print {name}_level"]
                    deck.wanted.append(f"{name}_level")
                flips += [f"meas tran {name}_start find v({_node('x' + name, pulled)}) at=0",
                          f"meas tran {name}_start_other find v({_node('x' + name, other)}) at=0",
                          f"meas tran {name}_cross when v({_node('x' + name, pulled)})=v({_node('x' + name, other)})",
                          f"meas tran {name}_low find v({_node('x' + name, pulled)}) at={WINDOW_NS:g}n",
                          f"meas tran {name}_high find v({_node('x' + name, other)}) at={WINDOW_NS:g}n"]
                if transient:
                    deck.wanted += [f"{name}_start", f"{name}_start_other", f"{name}_low", f"{name}_high"]
                    deck.may_fail.add(f"{name}_cross")

    deck.control += ["op", "let supply = v(vpwr)", "print supply", *statics]
    deck.wanted.append("supply")
    if transient:
        deck.control += [*holds, f"tran {STEP_PS}p {WINDOW_NS:g}n", "meas tran edge when v(rise)=v(fall)", *flips]
        deck.wanted.append("edge")
    return deck


# NGSPICE
def simulate(deck, folder, stem):
    try:
        output = spice.run(deck.text(), folder, stem)
        return spice.read_log(output, deck.wanted, deck.may_fail, Path(folder) / f"{stem}.log", DONE)
    except spice.SpiceError as error:
        raise MarginError(str(error)) from None


def read_log(text, wanted, may_fail=(), source="log"):
    """Values of the named vectors and measures. A measure in may_fail is absent where it failed."""
    try:
        return spice.read_log(text, wanted, may_fail, source, DONE)
    except spice.SpiceError as error:
        raise MarginError(str(error)) from None


def skew_header(text, process):
    """The corner's header with the kit's models of another process, at the same supply and temperature."""
    swapped, fets = re.subn(r"(/parameters_fet_)[a-z]+(\.spice)", rf"\g<1>{process}\2", text)
    swapped, corners = re.subn(r"(/corners/)[a-z]+(?=\.spice|/)", rf"\g<1>{process}", swapped)
    if fets != 1 or not corners:
        raise MarginError(f"the header names no single process model set to replace with {process}")
    for path in re.findall(r"(?m)^\.include\s+\"?([^\"\s]+)", swapped):
        if not Path(path).is_file():
            raise MarginError(f"the {process} header includes {path}, which does not exist")
    return swapped


# FIGURES
@dataclass
class Flip:
    pair: tuple
    flipped: bool
    flip_ns: float      # a lower bound where it did not flip
    rail_gap_pct: float


@dataclass
class PathResult:
    vector: Vector
    contention_pct: float
    flips: list = field(default_factory=list)


@dataclass
class CellResult:
    cell: Cell
    models: str
    paths: list

    @property
    def weakest(self):
        return weakest(self.paths)

    @property
    def contention_pct(self):
        return self.weakest.contention_pct

    @property
    def flips(self):
        if not self.weakest.flips:
            raise MarginError(f"{self.cell.name}: no transient was run with the {self.models} models")
        return self.weakest.flips

    @property
    def flipped(self):
        return all(flip.flipped for flip in self.flips)

    @property
    def flip_ns(self):
        return max(flip.flip_ns for flip in self.flips)

    @property
    def rail_gap_pct(self):
        return max(flip.rail_gap_pct for flip in self.flips)

    @property
    def slowest_flip_ns(self):
        return max(flip.flip_ns for path in self.paths for flip in path.flips)


def weakest(paths):
    """The path that holds its node highest against the load pfet; the first of equals."""
    if not paths:
        raise MarginError("no path to choose the weakest from")
    return max(paths, key=lambda path: path.contention_pct)


def evaluate(cells, values, models, transient=True):
    supply = values["supply"]
    if supply <= 0:
        raise MarginError(f"the supply is {supply} V")
    results = []
    for number, cell in enumerate(cells):
        paths = []
        for index, vector in enumerate(cell.vectors):
            result = PathResult(vector, 100 * values[f"{switch_name(number, index, 0)}_level"] / supply)
            if transient:
                for switch, pair in enumerate(vector.switches):
                    result.flips.append(_flip(values, switch_name(number, index, switch), pair, supply, cell, vector))
            paths.append(result)
        results.append(CellResult(cell, models, paths))
    return results


def _flip(values, name, pair, supply, cell, vector):
    if not values[f"{name}_start"] > supply / 2 > values[f"{name}_start_other"]:
        raise MarginError(f"{cell.name}: the latch did not start in the opposite state before "
                          f"{vector.path.label} switched on by {pair[0].upper()}")
    low, high = values[f"{name}_low"], values[f"{name}_high"]
    cross = values.get(f"{name}_cross")
    flipped = cross is not None and low < high
    flip_ns = ((cross if flipped else WINDOW_NS * 1e-9) - values["edge"]) * 1e9
    gap = 100 * max(abs(low), abs(supply - high)) / supply
    return Flip(pair, flipped, flip_ns, gap)


def worst(results, skewed):
    """The judged figures: each the worst over cells."""
    if not results:
        raise MarginError("no cell to judge")
    figures = {"unflipped": sum(not result.flipped for result in results),
               "rail_gap_pct": max(result.rail_gap_pct for result in results),
               "contention_pct": max(result.contention_pct for result in results),
               "flip_ns": max(result.flip_ns for result in results)}
    if skewed:
        figures["skew_contention_pct"] = max(result.contention_pct for result in skewed)
    return figures


def format_number(value):
    """Exact, so that no rounding brings a figure back inside its limit."""
    return str(value) if isinstance(value, int) else repr(float(value))


def table(found):
    """Each cell's own figures, as table rows that carry no 'name = number' for signoff to judge."""
    lines = ["| cell | models | node | weakest path | high rails | contention % | flip ns | rail gap % | slowest flip ns |",
             "|---|---|---|---|---|---|---|---|---|"]
    for results in found.values():
        for result in results:
            cell, path = result.cell, result.weakest
            row = [cell.name, result.models, cell.display(path.vector.path.node), path.vector.path.label,
                   path.vector.label(cell.pairs), f"{result.contention_pct:.2f}"]
            if path.flips:
                flip = f"{result.flip_ns:.3f}" if result.flipped else f"not flipped in {result.flip_ns:.1f}"
                row += [flip, f"{result.rail_gap_pct:.3f}", f"{result.slowest_flip_ns:.3f}"]
            else:
                row += ["not run"] * 3
            lines.append("| " + " | ".join(row) + " |")
    return lines


# BENCH
def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise MarginError(f"{name} is not set; the margin bench runs under signoff")
        values[name] = os.environ[name]
    values["SIGNOFF_PROCESS"] = os.environ.get("SIGNOFF_PROCESS") or "header"
    values["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return values


def run(header, netlist, folder, vdd, process="header", sample=False):
    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    try:
        header_text, netlist_text = header.read_text(), netlist.read_text()
    except OSError as error:
        raise MarginError(f"{error.filename}: cannot read ({error.strerror})") from None
    circuits = read_netlist(netlist_text, netlist)
    cells = [find_cell(circuits, name, netlist) for name in top_cells(circuits)]

    sets = [(process, header)]
    if not sample:
        for skew in SKEWS:
            path = folder / f"header_{skew}.spice"
            path.write_text(skew_header(header_text, skew))
            sets.append((skew, path))

    found = {}
    for models, path in sets:
        deck = build_deck(cells, path.resolve(), netlist.resolve(), f"margin of {len(cells)} DCVSL cells, {models} models",
                          transient=not sample)
        values = simulate(deck, folder, f"margin_{models}")
        if abs(values["supply"] - vdd) > 1e-3:
            raise MarginError(f"the deck ran at {values['supply']} V, not the corner's {vdd} V")
        found[models] = evaluate(cells, values, models, transient=not sample)
    return found


def report(found, process, sample=False):
    lines = table(found)
    if sample:
        lines.append("mismatch sample: only the contention level is simulated")
        lines.append(f"contention_pct = {format_number(max(result.contention_pct for result in found[process]))}")
        return lines
    skewed = [max(group, key=lambda result: result.contention_pct)
              for group in zip(*(found[skew] for skew in SKEWS))]
    figures = worst(found[process], skewed)
    lines += [f"{name} = {format_number(figures[name])}" for name in FIGURES]
    return lines


def main():
    try:
        settings = environment()
        try:
            vdd = float(settings["SIGNOFF_VDD"])
        except ValueError:
            raise MarginError(f"SIGNOFF_VDD is {settings['SIGNOFF_VDD']!r}, not a number") from None
        sample = bool(settings["SIGNOFF_SEED"])
        found = run(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"],
                    vdd, settings["SIGNOFF_PROCESS"], sample)
        print("\n".join(report(found, settings["SIGNOFF_PROCESS"], sample)))
    except MarginError as error:
        print(f"margin bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
