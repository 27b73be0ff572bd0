from dataclasses import dataclass, field
from pathlib import Path

from trenza.geometry import to_units

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}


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


@dataclass
class Topology:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)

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
