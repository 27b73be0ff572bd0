import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from trenza.checks.margin import MarginError, _find, find_cell, flatten, format_number, read_netlist, top_cells

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"({NUMBER})(meg|mil|[tgkmunpfa])?(f)?", re.I)     # SPICE scale, then an optional farad
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
PIECE = "__"            # Magic's rc extraction names a net's other pieces NET__*


class BalanceError(RuntimeError):
    pass


# FIGURES
@dataclass(frozen=True)
class Pair:
    first: str
    second: str
    first_farads: float
    second_farads: float

    @property
    def imbalance_pct(self):
        return 100 * abs(self.first_farads - self.second_farads) / max(self.first_farads, self.second_farads)


@dataclass(frozen=True)
class CellBalance:
    name: str
    latch: Pair
    outputs: Pair

    @property
    def pairs(self):
        return (self.latch, self.outputs)

    @property
    def worst(self):
        return max(self.pairs, key=lambda pair: pair.imbalance_pct)


def worst(cells):
    """The cell and pair with the largest imbalance; the first of equals."""
    if not cells:
        raise BalanceError("no cell to judge")
    cell = max(cells, key=lambda cell: cell.worst.imbalance_pct)
    return cell, cell.worst


# CAPACITORS
def farads(text):
    found = VALUE.fullmatch(text)
    if not found:
        raise ValueError(text)
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def nets(circuits, name, source="netlist"):
    """The joined pieces and the capacitors of one flat cell, each capacitor as (net, net, farads)."""
    top, _, wires = flatten(circuits, name, source)

    # FLAT ONLY
    for number, words in top.elements:
        positional = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and positional and positional[-1].lower() in circuits:
            raise BalanceError(f"{source}:{number}: {words[0]} instantiates {positional[-1]}; "
                               "the balance bench reads flat extracted netlists")

    # RESISTOR PIECES AS ONE NET
    # With parasitics = "rc" the capacitors hang on the pieces of a net, so the pieces are joined through their wire
    # resistors before any sum. A resistor between pieces of two different nets is refused.
    parent = {}
    for first, second in wires:
        if first.split(PIECE)[0] != second.split(PIECE)[0]:
            raise BalanceError(f"{source}: a wire resistor joins {first} and {second}, pieces of two nets")
        first, second = _find(parent, first), _find(parent, second)
        if first != second:
            parent[max(first, second)] = min(first, second)

    # CAPACITORS
    capacitors = []
    for number, words in top.elements:
        if words[0][0].lower() != "c":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) != 3:
            raise BalanceError(f"{source}:{number}: {words[0]} expected 'NAME NODE NODE VALUE'")
        try:
            value = farads(positional[2])
        except ValueError:
            raise BalanceError(f"{source}:{number}: {words[0]} has the value {positional[2]!r}, "
                               "which is not a capacitance") from None
        if value < 0:
            raise BalanceError(f"{source}:{number}: {words[0]} is negative")
        capacitors.append((_find(parent, positional[0].lower()), _find(parent, positional[1].lower()), value))
    return parent, capacitors


def wiring(parent, capacitors, node, cell, label):
    """Every capacitor with one end on the net counts, whether to ground, a supply, an input or the other rail,
    because the rail's driver charges all of them. A capacitor between two pieces of the same net carries no
    charge when the net moves, so it is left out. Device capacitance sits in the fet models (ad, as, pd, ps and
    the gate), and the kit's extraction rules keep it out of the C lines."""
    net = _find(parent, node)
    attached = [value for first, second, value in capacitors if (first == net) != (second == net)]
    if not attached:
        raise BalanceError(f"{cell}: no capacitor on net {label} ({node}), so the netlist holds no wiring for it")
    return sum(attached)


def balance(circuits, name, source="netlist"):
    parent, capacitors = nets(circuits, name, source)
    cell = find_cell(circuits, name, source)

    outputs = sorted(cell.outputs)
    if len(outputs) != 2 or outputs[1] != f"{outputs[0]}_n":
        raise BalanceError(f"{name}: expected two output pins P and P_N, found {', '.join(outputs).upper() or 'none'}")

    pairs = []
    for first, second in (cell.latch, tuple(outputs)):
        labels = cell.display(first).split(PIECE)[0], cell.display(second).split(PIECE)[0]
        values = [wiring(parent, capacitors, node, name, label) for node, label in zip((first, second), labels)]
        pairs.append(Pair(*labels, *values))
    return CellBalance(cell.name, *pairs)


# REPORT
def table(cells):
    """Each cell's own figures, as table rows that carry no 'name = number' for signoff to judge."""
    lines = ["| cell | net | fF | net | fF | imbalance % |", "|---|---|---|---|---|---|"]
    for cell in cells:
        for pair in cell.pairs:
            lines.append(f"| {cell.name} | {pair.first} | {pair.first_farads * 1e15:.3f} | {pair.second} | "
                         f"{pair.second_farads * 1e15:.3f} | {pair.imbalance_pct:.2f} |")
    return lines


def report(cells):
    _, pair = worst(cells)
    return [*table(cells), f"worst_pct = {format_number(pair.imbalance_pct)}"]


def run(netlist):
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BalanceError(f"{netlist}: cannot read ({error.strerror})") from None
    circuits = read_netlist(text, netlist)
    return [balance(circuits, name, netlist) for name in top_cells(circuits)]


def main():
    try:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BalanceError("SIGNOFF_NETLIST is not set; the balance bench runs under signoff")
        print("\n".join(report(run(netlist))))
    except (BalanceError, MarginError) as error:
        print(f"balance bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
