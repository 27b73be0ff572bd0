import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROLES = ("inverter", "oa22", "ao221", "xnor2")
OPTIONAL_ROLES = ("buffer",)
FORMS = ("optimized", "original")
INPUTS = ("x1", "x2", "x3", "x4")
OUTPUTS = ("sum", "carry")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    name: str
    form: str


@dataclass(frozen=True)
class Plan:
    design: str
    cells: dict             # role -> cell name
    columns: tuple

    @property
    def inputs(self):
        return [f"{column.name}_{name}" for column in self.columns for name in INPUTS]

    @property
    def buffered(self):
        return "buffer" in self.cells

    @property
    def outputs(self):
        return [f"{column.name}_{name}" for column in self.columns for name in OUTPUTS]


@dataclass(frozen=True)
class Instance:
    role: str
    name: str
    pins: dict              # pin -> net, None where the pin is left open


# READING THE PLAN
def load_plan(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BlockError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: not TOML ({error})") from None
    return parse_plan(table, path)


def parse_plan(table, path="plan"):
    unknown = sorted(set(table) - {"design", "cells", "column"})
    if unknown:
        raise BlockError(f"{path}: unknown key {unknown[0]}")
    design = table.get("design")
    if not isinstance(design, str) or not IDENTIFIER.match(design):
        raise BlockError(f"{path}: design must be a Verilog name, not {design!r}")

    cells = table.get("cells")
    if not isinstance(cells, dict):
        raise BlockError(f"{path}: no [cells] table")
    for role in ROLES + tuple(role for role in OPTIONAL_ROLES if role in cells):
        if not isinstance(cells.get(role), str) or not IDENTIFIER.match(cells[role]):
            raise BlockError(f"{path}: cells.{role} must name a cell")
    extra = sorted(set(cells) - set(ROLES) - set(OPTIONAL_ROLES))
    if extra:
        raise BlockError(f"{path}: unknown role cells.{extra[0]}")

    entries = table.get("column")
    if not isinstance(entries, list) or not entries:
        raise BlockError(f"{path}: no [[column]]")
    columns = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or set(entry) != {"name", "form"}:
            raise BlockError(f"{path}: column {number} needs exactly name and form")
        name, form = entry["name"], entry["form"]
        if not isinstance(name, str) or not IDENTIFIER.match(name):
            raise BlockError(f"{path}: column {number} name {name!r} is not a Verilog name")
        if form not in FORMS:
            raise BlockError(f"{path}: column {name} has form {form!r}, not one of {', '.join(FORMS)}")
        if name in {column.name for column in columns}:
            raise BlockError(f"{path}: column {name} appears twice")
        columns.append(Column(name, form))

    # Names of nets and instances, which must not meet across columns
    owner = {}
    buffered = "buffer" in cells
    for column in columns:
        for instance in column_instances(column, buffered):
            for label in (instance.name, *filter(None, instance.pins.values())):
                if owner.setdefault(label, column.name) != column.name:
                    raise BlockError(f"{path}: columns {owner[label]} and {column.name} both give the name {label}")
    return Plan(design, dict(cells), tuple(columns))


# INSTANCES OF EACH FORM
def dual(pins, net):
    """Pin pair P, P_N on the rails net and net_n."""
    return {pins[0]: net, pins[1]: f"{net}_n"}


def oa22(name, a1, a2, b1, b2, x, x_n):
    pins = {**dual(("A1", "A1_N"), a1), **dual(("A2", "A2_N"), a2),
            **dual(("B1", "B1_N"), b1), **dual(("B2", "B2_N"), b2), "X": x, "X_N": x_n}
    return Instance("oa22", name, pins)


def column_instances(column, buffered=False):
    c = column.name
    x1, x2, x3, x4 = (f"{c}_{name}" for name in INPUTS)
    found = [Instance("inverter", f"{c}_inv{k}", {"A": net, "Y": f"{net}_n"})
             for k, net in enumerate((x1, x2, x3, x4), 1)]

    # A buffered output port is driven from the cell's own net, which takes the port's name with _unbuffered.
    outputs = {name: f"{c}_{name}_unbuffered" if buffered else f"{c}_{name}" for name in OUTPUTS}
    carry, total = outputs["carry"], outputs["sum"]

    # Carry, eq. (7) and form (4) alike, and in the optimized form the Sum's C1 pair
    if column.form == "optimized":
        found.append(oa22(f"{c}_oa22_carry", x1, x2, x3, x4, carry, f"{c}_carry_n"))
        pins = {**dual(("A1", "A1_N"), x1), **dual(("A2", "A2_N"), x2),
                **dual(("B1", "B1_N"), x3), **dual(("B2", "B2_N"), x4),
                "C1": f"{c}_carry_n", "C1_N": carry, "X": total, "X_N": None}
        found.append(Instance("ao221", f"{c}_ao221_sum", pins))
    else:
        found.append(oa22(f"{c}_oa22_carry", x1, x2, x3, x4, carry, None))

        # Form (5): an oa22 with A1 = B1 and A2 = B2 is the OR of two XNORs
        for pair, (a, b) in (("12", (x1, x2)), ("34", (x3, x4))):
            pins = {**dual(("A", "A_N"), a), **dual(("B", "B_N"), b),
                    "Y": f"{c}_xnor{pair}", "Y_N": f"{c}_xnor{pair}_n"}
            found.append(Instance("xnor2", f"{c}_xnor2_{pair}", pins))
        p, q = f"{c}_xnor12", f"{c}_xnor34"
        found.append(oa22(f"{c}_oa22_sum", p, q, p, q, total, None))

    # OUTPUT BUFFERS
    if buffered:
        found += [Instance("buffer", f"{c}_buf_{name}", {"A": net, "X": f"{c}_{name}"}) for name, net in outputs.items()]
    return found


def instances(plan):
    return [instance for column in plan.columns for instance in column_instances(column, plan.buffered)]


# LIBRARY
def read_library(paths):
    """Each macro of the LEF files with its pins and their USE."""
    cells = {}
    for path in map(Path, paths):
        try:
            text = path.read_text()
        except (FileNotFoundError, IsADirectoryError):
            raise BlockError(f"{path}: no such LEF") from None
        found = 0
        for macro in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
            pins = {}
            for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro[2], re.M | re.S):
                use = re.search(r"^\s*USE\s+(\w+)", pin[2], re.M)
                pins[pin[1]] = use[1].upper() if use else "SIGNAL"
            cells[macro[1]] = pins
            found += 1
        if not found:
            raise BlockError(f"{path}: no MACRO in this LEF")
    return cells


def check_library(plan, library, sources):
    """Every cell that the plan places is in the library, with every pin that the netlist connects."""
    for instance in instances(plan):
        cell = plan.cells[instance.role]
        if cell not in library:
            raise BlockError(f"cells.{instance.role} names {cell}, which is not in {', '.join(map(str, sources))}")
        missing = sorted(set(instance.pins) - set(library[cell]))
        if missing:
            raise BlockError(f"cells.{instance.role} names {cell}, which has no pin {', '.join(missing)}")


# VERILOG
def write_verilog(plan, source):
    groups = [[f"{column.name}_{name}" for name in INPUTS + OUTPUTS] for column in plan.columns]
    lines = [f"// Generated by python -m trenza.block from {source}; edit the plan, not this file.",
             f"module {plan.design} ("]
    lines += [f"    {', '.join(group)}{',' if k < len(groups) - 1 else ''}" for k, group in enumerate(groups)]
    lines.append(");")

    for column in plan.columns:
        ports = {f"{column.name}_{name}" for name in INPUTS + OUTPUTS}
        found = column_instances(column, plan.buffered)
        nets = [net for instance in found for net in instance.pins.values() if net]
        wires = [net for k, net in enumerate(nets) if net not in ports and net not in nets[:k]]
        lines += ["", f"  // COLUMN {column.name.upper()}, {column.form.upper()} FORM",
                  f"  input {', '.join(f'{column.name}_{name}' for name in INPUTS)};",
                  f"  output {', '.join(f'{column.name}_{name}' for name in OUTPUTS)};",
                  f"  wire {', '.join(wires)};"]
        for instance in found:
            connections = ", ".join(f".{pin}({net or ''})" for pin, net in instance.pins.items())
            lines.append(f"  {plan.cells[instance.role]} {instance.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trenza.block",
                                     description="writes the structural Verilog of a block from its column plan")
    parser.add_argument("plan", help="column plan, e.g. block/slice4.toml")
    parser.add_argument("--lef", action="append", required=True,
                        help="LEF that holds cells of the plan, once for each file")
    parser.add_argument("-o", "--output", required=True, help="Verilog file to write")
    options = parser.parse_args(argv)
    try:
        plan = load_plan(options.plan)
        check_library(plan, read_library(options.lef), options.lef)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(write_verilog(plan, options.plan))
    print(f"block: {output}: {plan.design}, {len(plan.columns)} columns, {len(instances(plan))} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
