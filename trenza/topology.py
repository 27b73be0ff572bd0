from collections import defaultdict, deque
from dataclasses import dataclass, field
from pathlib import Path

from trenza.geometry import Rect, bounding, connected, decompose, merge, to_units, um_text

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}

# Magic's device layers and the model each extracts as.
DEVICE_LAYERS = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "scnmos": "sky130_fd_pr__nfet_01v8",
    "nmoslvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "scpmos": "sky130_fd_pr__pfet_01v8",
    "pmoslvt": "sky130_fd_pr__pfet_01v8_lvt",
    "pmoshvt": "sky130_fd_pr__pfet_01v8_hvt",
    "scpmoshvt": "sky130_fd_pr__pfet_01v8_hvt",
}

# Layers of each conductor; a contact belongs to the two it joins.
CONDUCTORS = {
    "li1": ("locali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali"),
    "metal1": ("metal1", "viali", "via1"),
    "metal2": ("metal2", "via1"),
    "poly": ("poly", "polycont", *DEVICE_LAYERS),
    "ndiff": ("ndiff", "ndiffc"),
    "pdiff": ("pdiff", "pdiffc"),
    "ptap": ("psubdiff", "psubdiffcont"),
    "ntap": ("nsubdiff", "nsubdiffcont"),
    "nwell": ("nwell",),
    "pwell": ("pwell",),
}
# Taps are not joined to their wells, so VNB and VPB stay nets of their own.
CONTACTS = {
    "ndiffc": ("ndiff", "li1"),
    "pdiffc": ("pdiff", "li1"),
    "polycont": ("poly", "li1"),
    "psubdiffcont": ("ptap", "li1"),
    "nsubdiffcont": ("ntap", "li1"),
    "viali": ("li1", "metal1"),
    "via1": ("metal1", "metal2"),
}
RAILS = {"n": "VGND", "p": "VPWR"}
BODIES = {"n": "VNB", "p": "VPB"}


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: int          # one finger, 5 nm units
    length: int
    fingers: int = 1

    @property
    def kind(self):
        return MODELS[self.model]

    def other_side(self, net):
        if net == self.drain:
            return self.source
        if net == self.source:
            return self.drain
        raise TopologyError(f"device {self.name} has no diffusion net {net}")


@dataclass(frozen=True)
class Chain:
    kind: str                   # "n" or "p"
    order: tuple                # net, device, net, device, ..., net
    box: Rect                   # the strip, in the cell's own frame

    @property
    def nets(self):
        return self.order[0::2]

    @property
    def devices(self):
        return self.order[1::2]


@dataclass
class Topology:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    nets: list = field(default_factory=list)
    chains: list = field(default_factory=list)
    pairs: list = field(default_factory=list)       # (P, P_N) for every input pair
    latch: tuple | None = None                      # (Q, Q_N)
    outputs: tuple | None = None                    # (true, complement)
    taps: list = field(default_factory=list)        # ("ptap" or "ntap", Rect)
    pins: dict = field(default_factory=dict)        # port -> label rectangles
    frame: Rect | None = None                       # (0, 0, width, height) between the rail centres
    gates: list = field(default_factory=list)       # (kind, finger width, gate rectangle) of every finger

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise TopologyError(f"{self.name}: no device {name}") from None


def read_cdl(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TopologyError(f"{path}: cannot read ({error.strerror})") from None

    # JOIN CONTINUATIONS
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        if line.startswith("+"):
            if not lines:
                raise TopologyError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))

    # SUBCIRCUITS
    circuits = {}
    current = None
    for number, line in lines:
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if len(words) < 2:
                raise TopologyError(f"{path}:{number}: .SUBCKT with no name")
            current = {"ports": words[2:], "lines": [], "directions": {}, "line": number}
            circuits[words[1]] = current
        elif head == ".ENDS":
            current = None
        elif current is None:
            raise TopologyError(f"{path}:{number}: {line!r} outside a .SUBCKT")
        elif head == "*.PININFO":
            for item in words[1:]:
                pin, _, code = item.partition(":")
                current["directions"][pin] = {"I": "input", "O": "output", "B": "bidirectional"}.get(code.upper(), "bidirectional")
        else:
            current["lines"].append((number, words))
    if cell not in circuits:
        raise TopologyError(f"{path}: no .SUBCKT {cell}")

    topology = Topology(cell, list(circuits[cell]["ports"]), directions=dict(circuits[cell]["directions"]))
    _flatten(path, circuits, cell, {}, "", topology, depth=0)

    # DCVSL STRUCTURE, WHERE THERE IS ONE
    topology.pairs, _ = _input_pairs(topology.ports, topology.directions)
    outputs = _output_pairs(topology.ports, topology.directions)
    if len(outputs) == 1:
        topology.outputs = outputs[0]
    pfets = [(device.gate, device.drain, device.source) for device in topology.devices.values() if device.kind == "p"]
    latches = _latch_nodes(pfets, "VPWR")
    if len(latches) == 1 and topology.outputs:
        terminals = [(device.gate, device.drain, device.source) for device in topology.devices.values()]
        topology.latch = _orient_latch(terminals, latches[0], topology.outputs)
    internal = {net for device in topology.devices.values() for net in (device.drain, device.gate, device.source)}
    topology.nets = list(topology.ports) + sorted(internal - set(topology.ports))
    return topology


def _flatten(path, circuits, name, mapping, prefix, topology, depth):
    if depth > 8:
        raise TopologyError(f"{path}: subcircuits nested too deeply under {topology.name}")
    circuit = circuits[name]

    def net(local):
        return mapping.get(local, f"{prefix}{local}" if prefix else local)

    for number, words in circuit["lines"]:
        where = f"{path}:{number}"
        instance = words[0]
        # CDL may put a slash before the subcircuit name
        positional = [word for word in words[1:] if "=" not in word and word != "/"]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        if not positional:
            raise TopologyError(f"{where}: instance {instance} names no subcircuit or model")
        model = positional[-1]
        nodes = [net(node) for node in positional[:-1]]
        if model in MODELS:
            if instance[0].upper() not in "XM" or len(nodes) != 4:
                raise TopologyError(f"{where}: {instance} expected 'NAME D G S B {model} w= l='")
            try:
                width = to_units(float(parameters["w"]), f"{instance} w")
                length = to_units(float(parameters["l"]), f"{instance} l")
                fingers = int(parameters.get("m", "1"))
            except KeyError as missing:
                raise TopologyError(f"{where}: {instance} has no {missing.args[0]}=") from None
            except ValueError as error:
                raise TopologyError(f"{where}: {instance}: {error}") from None
            full_name = f"{prefix}{instance}"
            if full_name in topology.devices:
                raise TopologyError(f"{where}: device {full_name} defined twice")
            drain, gate, source, body = nodes
            topology.devices[full_name] = Device(full_name, model, drain, gate, source, body, width, length, fingers)
        elif model in circuits:
            child = circuits[model]
            if len(child["ports"]) != len(nodes):
                raise TopologyError(f"{where}: {instance} gives {len(nodes)} nodes to {model}, "
                                    f"which has {len(child['ports'])} ports")
            child_mapping = dict(zip(child["ports"], nodes))
            _flatten(path, circuits, model, child_mapping, f"{prefix}{instance}_", topology, depth + 1)
        else:
            raise TopologyError(f"{where}: unknown model or subcircuit {model}")


# DCVSL STRUCTURE
def _input_pairs(ports, directions):
    """(P, P_N) for every input that has its complement, and the inputs left without one."""
    inputs = [port for port in ports if directions.get(port) == "input"]
    pairs, alone = [], []
    for port in inputs:
        if port.endswith("_N") and port[:-2] in inputs:
            continue
        if f"{port}_N" in inputs:
            pairs.append((port, f"{port}_N"))
        else:
            alone.append(port)
    return pairs, alone


def _output_pairs(ports, directions):
    outputs = [port for port in ports if directions.get(port) == "output"]
    return [(port, f"{port}_N") for port in outputs if f"{port}_N" in outputs]


def _latch_nodes(pfets, power):
    """Node pairs of the pfets on the supply whose gates sit on each other's drains."""
    drains = []
    for gate, first, second in pfets:
        if first == power and second != power:
            drains.append((gate, second))
        elif second == power and first != power:
            drains.append((gate, first))
    found = set()
    for gate, drain in drains:
        for other_gate, other_drain in drains:
            if gate == other_drain and other_gate == drain and drain != other_drain:
                found.add(tuple(sorted((drain, other_drain), key=str)))
    return sorted(found, key=str)


def _orient_latch(terminals, nodes, outputs):
    """(Q, Q_N) of the latch nodes, where Q_N gates the inverter on the true output, or None."""
    true, complement = outputs

    def gating(output):
        return {gate for gate, first, second in terminals if output in (first, second) and gate in nodes}

    on_true, on_complement = gating(true), gating(complement)
    if len(on_true) != 1 or len(on_complement) != 1 or on_true == on_complement:
        return None
    return on_complement.pop(), on_true.pop()


# LAYOUT TOPOLOGY
PORT_DIRECTIONS = {"input": "input", "output": "output", "tristate": "output",
              "bidirectional": "bidirectional", "inout": "bidirectional"}


def topology(layout):
    return _Extraction(layout).run()


def count_transistors(layout):
    """Gate regions of every device layer, one a finger."""
    return sum(len(_regions(layout.shapes.get(layer, []))) for layer in DEVICE_LAYERS)


def _joined(first, second):
    """Overlap or a shared edge; rectangles meeting only at a corner are not connected."""
    if not first.touches(second):
        return False
    return (min(first.x2, second.x2) > max(first.x1, second.x1)
            or min(first.y2, second.y2) > max(first.y1, second.y1))


def _where(rect):
    return f"({um_text(rect.x1)}, {um_text(rect.y1)}) to ({um_text(rect.x2)}, {um_text(rect.y2)}) um"


@dataclass
class _Finger:
    model: str
    rect: Rect
    gate: int               # net
    pieces: tuple           # diffusion pieces, left then right or bottom then top
    width: int
    length: int


class _Extraction:
    def __init__(self, layout):
        self.layout = layout
        self.name = layout.name
        self.nodes = []                         # (conductor, rect)
        self.by_conductor = defaultdict(list)
        self.parent = []
        self.piece = []                         # connected shape of each node, before contacts

    # UNION FIND
    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def union(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def refuse(self, message):
        source = getattr(self.layout, "source", None)
        raise TopologyError(f"{source}: {self.name}: {message}" if source else f"{self.name}: {message}")

    # CONDUCTORS
    def connect(self):
        shapes = self.layout.shapes
        gates = [rect for layer in DEVICE_LAYERS for rect in shapes.get(layer, [])]
        for conductor, layers in CONDUCTORS.items():
            rects = [rect for layer in layers for rect in shapes.get(layer, [])]

            # Transistor regions cut diffusion into source and drain pieces.
            if conductor in ("ndiff", "pdiff"):
                rects = _subtract(rects, gates)
            else:
                rects = merge(rects)
            first = len(self.nodes)
            for rect in sorted(rects):
                self.by_conductor[conductor].append(len(self.nodes))
                self.nodes.append((conductor, rect))
                self.parent.append(len(self.parent))
            self.join_touching(range(first, len(self.nodes)))
        self.piece = [self.find(node) for node in range(len(self.nodes))]

        # contacts
        for layer, (lower, upper) in CONTACTS.items():
            for rect in shapes.get(layer, []):
                joined = self.overlapping(lower, rect) + self.overlapping(upper, rect)
                for node in joined[1:]:
                    self.union(joined[0], node)

    def join_touching(self, indices):
        ordered = sorted(indices, key=lambda node: self.nodes[node][1].x1)
        for position, node in enumerate(ordered):
            rect = self.nodes[node][1]
            for other in ordered[position + 1:]:
                if self.nodes[other][1].x1 > rect.x2:
                    break
                if _joined(rect, self.nodes[other][1]):
                    self.union(node, other)

    def overlapping(self, conductor, rect):
        return [node for node in self.by_conductor[conductor] if self.nodes[node][1].overlaps(rect)]

    def label_node(self, label):
        """A node under the label, or None when it touches no conductor of its layer."""
        conductor = next((name for name, layers in CONDUCTORS.items() if label.layer in layers), None)
        if conductor is None:
            return None
        under = self.overlapping(conductor, label.rect)
        if not under:
            under = [node for node in self.by_conductor[conductor] if self.nodes[node][1].touches(label.rect)]
        nets = {self.find(node) for node in under}
        if len(nets) > 1:
            self.refuse(f"label {label.text} at {_where(label.rect)} touches {len(nets)} separate "
                        f"{conductor} shapes, expected one")
        return under[0] if under else None

    # PORTS
    def read_ports(self):
        ports = self.layout.ports()
        self.ports = [label.text for label in ports]
        self.directions = {label.text: PORT_DIRECTIONS.get(label.port.direction, "bidirectional") for label in ports}
        indices = {}
        for label in ports:
            if label.port.index in indices:
                self.refuse(f"ports {indices[label.port.index]} and {label.text} share index {label.port.index}")
            indices[label.port.index] = label.text

        self.port_net = {}
        self.port_node = {}
        self.names = {}
        for label in self.layout.labels:
            if label.port is None:
                continue
            node = self.label_node(label)
            if node is None:
                self.refuse(f"port {label.text} at {_where(label.rect)} on {label.layer} is on no net, "
                            f"expected a label over a conductor of that layer")
            net = self.find(node)
            if self.port_net.setdefault(label.text, net) != net:
                self.refuse(f"the labels of port {label.text} sit on two separate nets")
            if self.names.setdefault(net, label.text) != label.text:
                self.refuse(f"ports {self.names[net]} and {label.text} are on one net")
            self.port_node.setdefault(label.text, node)

    # FRAME
    def read_frame(self):
        """The rails set the frame: x from their ends, y = 0 on the VGND rail centre, up to VPWR."""
        bands = {}
        for rail in ("VGND", "VPWR"):
            if rail not in self.port_node:
                self.refuse(f"no {rail} port, expected a labelled {rail} rail")
            node = self.port_node[rail]
            label = self.layout.pin_labels(rail)[0]
            middle = label.rect.y1 + label.rect.y2
            rail_shape = [self.nodes[other][1] for other in self.by_conductor[self.nodes[node][0]]
                          if self.piece[other] == self.piece[node]]
            across = [rect for rect in rail_shape if 2 * rect.y1 <= middle <= 2 * rect.y2]
            bands[rail] = bounding(across or rail_shape)
        ground, power = bands["VGND"], bands["VPWR"]
        self.left = min(ground.x1, power.x1)
        self.ground = (ground.y1 + ground.y2) // 2
        height = (power.y1 + power.y2) // 2 - self.ground
        if height == 0:
            self.refuse(f"the VGND and VPWR rails share the centre line y = {um_text(self.ground)} um")

        # A cell saved upside down is turned back, so VGND is always at the bottom.
        self.upside_down = height < 0
        self.frame = Rect(0, 0, max(ground.x2, power.x2) - self.left, abs(height))

    def place(self, rect):
        if self.upside_down:
            return Rect(rect.x1 - self.left, self.ground - rect.y2, rect.x2 - self.left, self.ground - rect.y1)
        return Rect(rect.x1 - self.left, rect.y1 - self.ground, rect.x2 - self.left, rect.y2 - self.ground)

    def position(self, rect):
        placed = self.place(rect)
        return placed.x1 + placed.x2, placed.y1 + placed.y2

    # FINGERS
    def read_fingers(self):
        regions = defaultdict(list)
        for layer, model in DEVICE_LAYERS.items():
            regions[model].extend(self.layout.shapes.get(layer, []))
        self.fingers = []
        for model in sorted(regions):
            for region in _regions(merge(regions[model])):
                box = bounding(region)
                if sum(rect.area for rect in region) != box.area:
                    self.refuse(f"{model} gate region at {_where(box)} is not a rectangle, expected one gate "
                                f"crossing one diffusion strip")
                self.fingers.append(self.finger(model, box))

    def finger(self, model, box):
        kind = MODELS[model]
        gate = self.find(self.overlapping("poly", box)[0])
        sides = defaultdict(set)
        for conductor in ("ndiff", "pdiff"):
            for node in self.by_conductor[conductor]:
                rect = self.nodes[node][1]
                if not _joined(rect, box):
                    continue
                if conductor[0] != kind:
                    self.refuse(f"{model} gate at {_where(box)} touches {conductor}, expected {kind}diff")
                if rect.x2 == box.x1:
                    sides["left"].add(self.piece[node])
                elif rect.x1 == box.x2:
                    sides["right"].add(self.piece[node])
                elif rect.y2 == box.y1:
                    sides["bottom"].add(self.piece[node])
                else:
                    sides["top"].add(self.piece[node])
        if set(sides) == {"left", "right"}:
            first, second, width, length = sides["left"], sides["right"], box.height, box.width
        elif set(sides) == {"bottom", "top"}:
            first, second, width, length = sides["bottom"], sides["top"], box.width, box.height
        else:
            found = ", ".join(sorted(sides)) or "no side"
            self.refuse(f"{model} gate at {_where(box)} has diffusion on {found}, expected diffusion on two "
                        f"opposite sides of a gate across the strip")
        if len(first) != 1 or len(second) != 1 or first == second:
            self.refuse(f"{model} gate at {_where(box)} does not split its strip into two pieces, expected a "
                        f"source and a drain")
        return _Finger(model, box, gate, (first.pop(), second.pop()), width, length)

    # CHAINS
    def read_chains(self):
        """Diffusion strips as pieces joined by fingers; each must be one line."""
        pieces = {self.piece[node] for conductor in ("ndiff", "pdiff") for node in self.by_conductor[conductor]}
        shapes = defaultdict(list)
        for conductor in ("ndiff", "pdiff"):
            for node in self.by_conductor[conductor]:
                shapes[self.piece[node]].append(self.nodes[node][1])
        meets = defaultdict(list)
        for index, finger in enumerate(self.fingers):
            for piece in finger.pieces:
                meets[piece].append(index)

        strips = []
        seen = set()
        for start in sorted(pieces):
            if start in seen:
                continue
            members, fingers, queue = [], set(), deque([start])
            seen.add(start)
            while queue:
                piece = queue.popleft()
                members.append(piece)
                for index in meets[piece]:
                    fingers.add(index)
                    for other in self.fingers[index].pieces:
                        if other not in seen:
                            seen.add(other)
                            queue.append(other)
            box = bounding([rect for piece in members for rect in shapes[piece]]
                           + [self.fingers[index].rect for index in fingers])
            busy = [piece for piece in members if len(meets[piece]) > 2]
            if busy or len(fingers) != len(members) - 1:
                detail = (f"a piece at {_where(bounding(shapes[busy[0]]))} meets {len(meets[busy[0]])} gates"
                          if busy else "its pieces and gates form a ring")
                self.refuse(f"diffusion strip at {_where(box)} is not a simple line of fingers: {detail}")

            # walk from the end nearest the lower left
            ends = [piece for piece in members if len(meets[piece]) < 2]
            piece = min(ends, key=lambda end: min(self.position(rect) for rect in shapes[end]))
            order, previous = [piece], None
            while True:
                onward = [index for index in meets[piece] if index != previous]
                if not onward:
                    break
                previous = onward[0]
                finger = self.fingers[previous]
                piece = finger.pieces[1] if finger.pieces[0] == piece else finger.pieces[0]
                order.extend([previous, piece])
            kind = "n" if self.nodes[start][0] == "ndiff" else "p"
            strips.append((kind, order, box))
        self.strips = strips

    # DEVICES AND NAMES
    def group_fingers(self):
        """Fingers of one model, gate, pair of diffusion nets and size are one device."""
        groups = defaultdict(list)
        for index, finger in enumerate(self.fingers):
            nets = tuple(sorted(self.find(piece) for piece in finger.pieces))
            groups[(finger.model, finger.gate, nets, finger.width, finger.length)].append(index)
        self.groups = {}
        self.device_of = {}
        for kind, prefix in (("n", "MN"), ("p", "MP")):
            keys = [key for key in groups if MODELS[key[0]] == kind]
            keys.sort(key=lambda key: min(self.position(self.fingers[index].rect) for index in groups[key]))
            for number, key in enumerate(keys, start=1):
                self.groups[f"{prefix}{number}"] = key
                for index in groups[key]:
                    self.device_of[index] = f"{prefix}{number}"

    def read_pairs(self):
        self.pairs, alone = _input_pairs(self.ports, self.directions)
        if alone:
            port = alone[0]
            partner = port[:-2] if port.endswith("_N") else f"{port}_N"
            gated = [name for name, key in self.groups.items() if key[1] == self.port_net[port]]
            self.refuse(f"input {port} (gate of {', '.join(gated) or 'no device'}) has no partner {partner}, "
                        f"expected every input as a pair P and P_N")

    def read_latch(self):
        outputs = _output_pairs(self.ports, self.directions)
        if len(outputs) != 1:
            self.refuse(f"{len(outputs)} output pairs, expected one output X and its complement X_N")
        self.outputs = outputs[0]
        pfets = [(gate, *nets) for model, gate, nets, _, _ in self.groups.values() if MODELS[model] == "p"]
        latches = _latch_nodes(pfets, self.port_net["VPWR"])
        if len(latches) != 1:
            self.refuse(f"{len(latches)} cross-coupled pfet pairs on VPWR, expected one")
        terminals = [(gate, *nets) for _, gate, nets, _, _ in self.groups.values()]
        oriented = _orient_latch(terminals, latches[0], tuple(self.port_net[port] for port in self.outputs))
        if oriented is None:
            true, complement = self.outputs
            self.refuse(f"cannot tell Q from Q_N, expected each latch node on the gates of one output "
                        f"inverter, Q_N on {true} and Q on {complement}")
        for net, text in zip(oriented, ("Q", "Q_N")):
            if net in self.names:
                self.refuse(f"port {self.names[net]} sits on latch node {text}, expected an internal node")
            if text in self.port_net:
                self.refuse(f"port {text} is not a latch node, expected Q and Q_N inside the cell")
            self.names[net] = text
        self.latch = ("Q", "Q_N")

    def name_rest(self):
        """Other labels name their nets, and the remaining device nets are numbered from the lower left."""
        taken = set(self.names.values())
        for label in self.layout.labels:
            node = self.label_node(label) if label.port is None else None
            if node is None or self.find(node) in self.names:
                continue
            if label.text in taken:
                self.refuse(f"label {label.text} at {_where(label.rect)} names a second net")
            self.names[self.find(node)] = label.text
            taken.add(label.text)

        corners = {}
        for node, (_, rect) in enumerate(self.nodes):
            placed = self.place(rect)
            net = self.find(node)
            corners[net] = min(corners.get(net, (placed.x1, placed.y1)), (placed.x1, placed.y1))
        unnamed = {net for _, gate, nets, _, _ in self.groups.values() for net in (gate, *nets)}
        unnamed.update(self.find(node) for conductor in ("ndiff", "pdiff") for node in self.by_conductor[conductor])
        number = 0
        for net in sorted(unnamed - set(self.names), key=lambda net: corners[net]):
            number += 1
            while f"n{number}" in taken:
                number += 1
            self.names[net] = f"n{number}"

    def rail_distances(self, kind):
        """Devices between each net and the rail of its kind."""
        rail = self.port_net[RAILS[kind]]
        links = defaultdict(set)
        for model, _, (first, second), _, _ in self.groups.values():
            if MODELS[model] == kind:
                links[first].add(second)
                links[second].add(first)
        distance, queue = {rail: 0}, deque([rail])
        while queue:
            net = queue.popleft()
            for other in links[net]:
                if other not in distance:
                    distance[other] = distance[net] + 1
                    queue.append(other)
        return distance

    # RESULT
    def run(self):
        if not self.layout.ports():
            self.refuse("no labelled ports, expected a port record on every pin label")
        self.connect()
        self.read_ports()
        self.read_frame()
        self.read_fingers()
        self.read_chains()
        self.group_fingers()
        self.read_pairs()
        self.read_latch()
        self.name_rest()
        names = self.names

        # The source of each device is its side nearer the rail, as a schematic is written.
        result = Topology(self.name, list(self.ports), directions=dict(self.directions))
        distances = {kind: self.rail_distances(kind) for kind in ("n", "p")}
        for name, (model, gate, nets, width, length) in self.groups.items():
            kind = MODELS[model]
            far = len(self.nodes)
            source, drain = sorted(nets, key=lambda net: (distances[kind].get(net, far), names[net]))
            count = sum(1 for device in self.device_of.values() if device == name)
            result.devices[name] = Device(name, model, names[drain], names[gate], names[source], BODIES[kind],
                                          width, length, count)

        chains = []
        for kind, order, box in self.strips:
            items = [names[self.find(item)] if position % 2 == 0 else self.device_of[item]
                     for position, item in enumerate(order)]
            chains.append(Chain(kind, tuple(items), self.place(box)))
        result.chains = sorted(chains, key=lambda chain: (chain.kind, chain.box.x1, chain.box.y1))

        result.pairs = list(self.pairs)
        result.outputs = self.outputs
        result.latch = self.latch
        listed = [*self.ports, *self.latch]
        result.nets = listed + [name for name in names.values() if name not in listed]
        taps = []
        for conductor in ("ptap", "ntap"):
            pieces = defaultdict(list)
            for node in self.by_conductor[conductor]:
                pieces[self.piece[node]].append(self.nodes[node][1])
            taps.extend((conductor, self.place(bounding(rects))) for rects in pieces.values())
        result.taps = sorted(taps, key=lambda tap: (tap[0], tap[1].x1, tap[1].y1))
        for port in self.ports:
            result.pins[port] = tuple(sorted(self.place(label.rect) for label in self.layout.pin_labels(port)))
        result.frame = self.frame
        result.gates = [(MODELS[finger.model], finger.width, self.place(finger.rect)) for finger in self.fingers]
        return result


def _subtract(rects, cuts):
    if not rects:
        return []
    shapes = [(0, rect) for rect in rects] + [(1, rect) for rect in cuts]
    return decompose(shapes, ["kept", "cut"]).get("kept", [])


def _regions(rects):
    """Connected groups of rectangles."""
    return sorted(connected(rects, _joined))