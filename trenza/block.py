import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from trenza.views.verilog import macro_module

FORMS = ("optimized", "original")
FORM_ROLES = {"optimized": ("oa22", "ao221"), "original": ("nor2", "xnor2")}
BLOCK_ROLES = ("inverter", "buffer", "tie")    # input rails, output buffers where named, and tied inputs
MACRO_ROLES = ("tap",)
INPUTS = ("x1", "x2", "x3", "x4")
OUTPUTS = ("sum", "carry")
MACRO_INPUTS = ("X1", "X2", "X3", "X4")
MACRO_OUTPUTS = ("Carry", "Sum")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    name: str
    form: str
    cells: tuple = ()           # (role or instance name, cell) that this column takes instead of the plan's
    tied: tuple = ()            # (input, level) held by a tie cell rather than a port

    @property
    def inputs(self):
        held = dict(self.tied)
        return [name for name in INPUTS if name not in held]


@dataclass(frozen=True)
class Plan:
    design: str
    cells: dict             # role -> cell name
    columns: tuple          # none in a macro
    form: str | None = None     # the form of a macro
    rows: tuple = ()            # instance names of each row of a macro, left to right

    @property
    def inputs(self):
        if self.form:
            return [rail for name in MACRO_INPUTS for rail in (name, f"{name}_N")]
        return [f"{column.name}_{name}" for column in self.columns for name in column.inputs]

    @property
    def buffered(self):
        return "buffer" in self.cells

    @property
    def outputs(self):
        if self.form:
            return [rail for name in MACRO_OUTPUTS for rail in (name, f"{name}_N")]
        return [f"{column.name}_{name}" for column in self.columns for name in OUTPUTS]


@dataclass(frozen=True)
class Instance:
    role: str
    name: str
    pins: dict              # pin -> net, None where the pin is left open
    cell: str = ""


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
    unknown = sorted(set(table) - {"design", "cells", "column", "form", "rows"})
    if unknown:
        raise BlockError(f"{path}: unknown key {unknown[0]}")
    design = table.get("design")
    if not isinstance(design, str) or not IDENTIFIER.match(design):
        raise BlockError(f"{path}: design must be a Verilog name, not {design!r}")
    if ("column" in table) == ("form" in table):
        raise BlockError(f"{path}: a block has [[column]] and a macro has form, and this plan has "
                         f"{'both' if 'column' in table else 'neither'}")

    # COLUMNS, OR THE FORM OF A MACRO
    form = table.get("form")
    columns = []
    if form is not None and form not in FORMS:
        raise BlockError(f"{path}: form {form!r} is not one of {', '.join(FORMS)}")
    entries = table.get("column", [{"name": "macro", "form": form}])
    if not isinstance(entries, list) or not entries:
        raise BlockError(f"{path}: no [[column]]")
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or not {"name", "form"} <= set(entry) <= {"name", "form", "cells", "tie"}:
            raise BlockError(f"{path}: column {number} needs name and form, and may have cells and tie")
        name, kind = entry["name"], entry["form"]
        if not isinstance(name, str) or not IDENTIFIER.match(name):
            raise BlockError(f"{path}: column {number} name {name!r} is not a Verilog name")
        if kind not in FORMS:
            raise BlockError(f"{path}: column {name} has form {kind!r}, not one of {', '.join(FORMS)}")
        if name in {column.name for column in columns}:
            raise BlockError(f"{path}: column {name} appears twice")
        columns.append(Column(name, kind, column_cells(entry.get("cells", {}), name, kind, path),
                              column_ties(entry.get("tie", {}), name, path)))

    # CELLS OF EACH ROLE
    cells = table.get("cells")
    if not isinstance(cells, dict):
        raise BlockError(f"{path}: no [cells] table")
    known = sorted({role for roles in FORM_ROLES.values() for role in roles} | set(MACRO_ROLES if form else BLOCK_ROLES))
    extra = sorted(set(cells) - set(known))
    if extra:
        raise BlockError(f"{path}: unknown role cells.{extra[0]}")
    needed = {role for column in columns for role in FORM_ROLES[column.form]}
    needed |= set(MACRO_ROLES) if form else {"inverter"}
    needed |= {"tie"} if any(column.tied for column in columns) else set()
    for role in sorted(needed | set(cells)):
        if not isinstance(cells.get(role), str) or not IDENTIFIER.match(cells[role]):
            raise BlockError(f"{path}: cells.{role} must name a cell")
    if form:
        return Plan(design, dict(cells), (), form, parse_rows(table.get("rows"), form, path))
    if "rows" in table:
        raise BlockError(f"{path}: rows place the cells of a macro, and a block is placed by the flow")

    # Names of nets and instances, which must not meet across columns
    owner = {}
    buffered = "buffer" in cells
    for column in columns:
        for instance in column_instances(column, buffered, cells):
            for label in (instance.name, *filter(None, instance.pins.values())):
                if owner.setdefault(label, column.name) != column.name:
                    raise BlockError(f"{path}: columns {owner[label]} and {column.name} both give the name {label}")
    return Plan(design, dict(cells), tuple(columns))


def column_cells(cells, column, form, path):
    """A column's own cells, by role or by the name of one instance of its form."""
    if not isinstance(cells, dict):
        raise BlockError(f"{path}: column {column} cells must be a table")
    names = {instance.name for instance in form_instances("", form, INPUTS, ("c", "c_n"), ("s", "s_n"),
                                                          lambda net: f"{net}_n")}
    for key, cell in cells.items():
        if key not in FORM_ROLES[form] and key not in names:
            raise BlockError(f"{path}: column {column} cells.{key} is neither a role nor an instance of the {form} form")
        if not isinstance(cell, str) or not IDENTIFIER.match(cell):
            raise BlockError(f"{path}: column {column} cells.{key} must name a cell")
    return tuple(sorted(cells.items()))


def column_ties(ties, column, path):
    if not isinstance(ties, dict):
        raise BlockError(f"{path}: column {column} tie must be a table")
    for name, level in ties.items():
        if name not in INPUTS:
            raise BlockError(f"{path}: column {column} ties {name}, which is not one of {', '.join(INPUTS)}")
        if level not in (0, 1) or isinstance(level, bool):
            raise BlockError(f"{path}: column {column} ties {name} to {level!r}, not 0 or 1")
    if len(ties) > 1:
        raise BlockError(f"{path}: column {column} ties {len(ties)} inputs, and one tie cell holds one")
    return tuple(sorted(ties.items()))


def parse_rows(rows, form, path):
    """Instance names of each row of a macro, left to right. A name that no cell of the form has is a tap."""
    if not isinstance(rows, list) or not rows or not all(isinstance(row, list) and row for row in rows):
        raise BlockError(f"{path}: a macro needs rows, a list of rows of instance names")
    names = [name for row in rows for name in row]
    placed = {instance.name for instance in form_instances("", form, MACRO_INPUTS, ("c", "c_n"), ("s", "s_n"),
                                                            lambda net: f"{net}_n")}
    for name in names:
        if not isinstance(name, str) or not IDENTIFIER.match(name):
            raise BlockError(f"{path}: row entry {name!r} is not an instance name")
        if name not in placed and not name.startswith("tap"):
            raise BlockError(f"{path}: row entry {name} is neither a cell of the {form} form nor a tap")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BlockError(f"{path}: {twice[0]} stands in the rows twice")
    missing = sorted(placed - set(names))
    if missing:
        raise BlockError(f"{path}: the rows leave out {', '.join(missing)}")
    return tuple(tuple(row) for row in rows)


# INSTANCES OF EACH FORM
def form_instances(prefix, form, inputs, carry, total, complement):
    """The dual-rail cells of one compressor on the true input nets x1 to x4, with Carry on the rails carry and Sum
    on the rails total, each (true, complement). complement(net) names a net's other rail. A complementary output
    given as None stays open, where the form allows it."""
    x1, x2, x3, x4 = inputs

    def dual(pins, net):
        return {pins[0]: net, pins[1]: complement(net)}

    def cell(role, name, pins, outputs, rails):
        return Instance(role, f"{prefix}{name}", {**pins, outputs[0]: rails[0], outputs[1]: rails[1]})

    def pairs(*nets):
        names = ("A1", "A2", "B1", "B2") if len(nets) == 4 else ("A", "B")
        return {pin: rail for name, net in zip(names, nets) for pin, rail in dual((name, f"{name}_N"), net).items()}

    # Eqs. (7) and (8): the Sum's C1 pair is Carry_N, so the ao221 needs no inverter
    if form == "optimized":
        return [cell("oa22", "oa22_carry", pairs(x1, x2, x3, x4), ("X", "X_N"), carry),
                cell("ao221", "ao221_sum", {**pairs(x1, x2, x3, x4), "C1": carry[1], "C1_N": carry[0]},
                     ("X", "X_N"), total)]

    # Forms (4) and (5): Carry is the NOR of two NORs, and Sum the OR of two XNORs, read from a NOR's Y_N
    found = []
    for pair, (a, b) in (("12", (x1, x2)), ("34", (x3, x4))):
        found.append(cell("nor2", f"nor2_{pair}", pairs(a, b), ("Y", "Y_N"),
                          (f"{prefix}nor{pair}", complement(f"{prefix}nor{pair}"))))
        found.append(cell("xnor2", f"xnor2_{pair}", pairs(a, b), ("Y", "Y_N"),
                          (f"{prefix}xnor{pair}", complement(f"{prefix}xnor{pair}"))))
    found.append(cell("nor2", "nor2_carry", pairs(f"{prefix}nor12", f"{prefix}nor34"), ("Y", "Y_N"), carry))
    found.append(cell("nor2", "nor2_sum", pairs(f"{prefix}xnor12", f"{prefix}xnor34"), ("Y_N", "Y"), total))
    return found


def column_instances(column, buffered=False, cells=None):
    """The instances of one column, each with its cell where cells ({role: cell}) are given."""
    c = column.name
    inputs = [f"{c}_{name}" for name in INPUTS]
    held = dict(column.tied)
    found = [Instance("inverter", f"{c}_inv{k}", {"A": net, "Y": f"{net}_n"})
             for k, (name, net) in enumerate(zip(INPUTS, inputs), 1) if name not in held]

    # A tied input takes both rails from the tie cell, so it needs no inverter.
    for name, level in column.tied:
        net = f"{c}_{name}"
        rails = {"HI": net, "LO": f"{net}_n"} if level else {"HI": f"{net}_n", "LO": net}
        found.append(Instance("tie", f"{c}_tie", rails))

    # A buffered output port is driven from the cell's own net, which takes the port's name with _unbuffered.
    outputs = {name: f"{c}_{name}_unbuffered" if buffered else f"{c}_{name}" for name in OUTPUTS}
    carry = (outputs["carry"], f"{c}_carry_n" if column.form == "optimized" else None)
    found += form_instances(f"{c}_", column.form, inputs, carry, (outputs["sum"], None), lambda net: f"{net}_n")

    # OUTPUT BUFFERS
    if buffered:
        found += [Instance("buffer", f"{c}_buf_{name}", {"A": net, "X": f"{c}_{name}"}) for name, net in outputs.items()]
    if cells is None:
        return found
    own = dict(column.cells)
    return [replace(instance, cell=own.get(instance.name[len(c) + 1:], own.get(instance.role, cells.get(instance.role))))
            for instance in found]


def macro_instances(plan):
    carry, total = (tuple(f"{name}{rail}" for rail in ("", "_N")) for name in MACRO_OUTPUTS)
    found = form_instances("", plan.form, MACRO_INPUTS, carry, total, lambda net: f"{net}_N")
    cells = {instance.name for instance in found}
    found += [Instance("tap", name, {}) for row in plan.rows for name in row if name not in cells]
    return [replace(instance, cell=plan.cells[instance.role]) for instance in found]


def instances(plan):
    if plan.form:
        return macro_instances(plan)
    return [instance for column in plan.columns for instance in column_instances(column, plan.buffered, plan.cells)]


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


def read_sizes(paths):
    """Width and height (um) of each macro of the LEF files."""
    sizes = {}
    for path in map(Path, paths):
        text = path.read_text()
        for macro in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[2], re.M)
            if size:
                sizes[macro[1]] = (float(size[1]), float(size[2]))
    return sizes


def check_library(plan, library, sources):
    """Every cell that the plan places is in the library, with every pin that the netlist connects."""
    for instance in instances(plan):
        cell = instance.cell
        if cell not in library:
            raise BlockError(f"{instance.name} ({instance.role}) is {cell}, which is not in {', '.join(map(str, sources))}")
        missing = sorted(set(instance.pins) - set(library[cell]))
        if missing:
            raise BlockError(f"{instance.name} ({instance.role}) is {cell}, which has no pin {', '.join(missing)}")


# VERILOG
def instance_lines(plan, found, ports):
    nets = [net for instance in found for net in instance.pins.values() if net]
    wires = [net for k, net in enumerate(nets) if net not in ports and net not in nets[:k]]
    lines = [f"  wire {', '.join(wires)};"] if wires else []
    for instance in found:
        connections = ", ".join(f".{pin}({net or ''})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({connections});")
    return lines


def write_verilog(plan, source):
    lines = [f"// Generated by python -m trenza.block from {source}; edit the plan, not this file."]
    if plan.form:
        ports = plan.inputs + plan.outputs
        lines += [f"module {plan.design} (", f"    {', '.join(ports)}", ");", "",
                  f"  // {plan.form.upper()} FORM",
                  f"  input {', '.join(plan.inputs)};",
                  f"  output {', '.join(plan.outputs)};"]
        lines += instance_lines(plan, macro_instances(plan), set(ports))
        lines.append("endmodule")
        return "\n".join(lines) + "\n"

    groups = [[f"{column.name}_{name}" for name in column.inputs + list(OUTPUTS)] for column in plan.columns]
    lines.append(f"module {plan.design} (")
    lines += [f"    {', '.join(group)}{',' if k < len(groups) - 1 else ''}" for k, group in enumerate(groups)]
    lines.append(");")
    for column in plan.columns:
        ports = {f"{column.name}_{name}" for name in column.inputs + list(OUTPUTS)}
        tied = "".join(f", {name} TIED TO {level}" for name, level in column.tied)
        lines += ["", f"  // COLUMN {column.name.upper()}, {column.form.upper()} FORM{tied}",
                  f"  input {', '.join(f'{column.name}_{name}' for name in column.inputs)};",
                  f"  output {', '.join(f'{column.name}_{name}' for name in OUTPUTS)};"]
        lines += instance_lines(plan, column_instances(column, plan.buffered, plan.cells), ports)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# PLACEMENT OF A MACRO
def write_placement(plan, sizes, source):
    """OpenROAD commands that place every cell of a macro where its rows say, every other row flipped so that rows
    share their rails, and that stop the flow where the rows do not fill the core exactly."""
    cells = {instance.name: instance.cell for instance in macro_instances(plan)}
    missing = sorted({cell for cell in cells.values() if cell not in sizes})
    if missing:
        raise BlockError(f"no size for {', '.join(missing)} in the LEF files")
    widths = [round(sum(sizes[cells[name]][0] for name in row), 3) for row in plan.rows]
    if len(set(widths)) != 1:
        raise BlockError(f"the rows of {plan.design} are {', '.join(f'{width:g}' for width in widths)} um wide, "
                         f"not all one width")
    height = sizes[cells[plan.rows[0][0]]][1]
    lines = [f"# Generated by python -m trenza.block from {source}; edit the plan, not this file.",
             f"# {plan.design} is {widths[0]:g} x {height * len(plan.rows):g} um.",
             "set core [[ord::get_db_block] getCoreArea]",
             "set dbu [[ord::get_db_block] getDbUnitsPerMicron]",
             f"if {{[$core dx] != round({widths[0]} * $dbu) || [$core dy] != round({height * len(plan.rows)} * $dbu)}} {{",
             f'  error "the core is not the {widths[0]:g} x {height * len(plan.rows):g} um of the rows of '
             f'{plan.design}"',
             "}"]
    for number, row in enumerate(plan.rows):
        x = 0.0
        for name in row:
            orientation = "MX" if number % 2 else "R0"
            lines.append(f"place_inst -name {name} -location {{{x:g} {number * height:g}}} -orientation {orientation} "
                         f"-status FIRM")
            x = round(x + sizes[cells[name]][0], 3)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trenza.block",
                                     description="writes the structural Verilog of a block from its column plan")
    parser.add_argument("plan", help="column plan, e.g. block/slice4.toml")
    parser.add_argument("--lef", action="append", required=True,
                        help="LEF that holds cells of the plan, once for each file")
    parser.add_argument("-o", "--output", required=True, help="Verilog file to write")
    parser.add_argument("--placement", help="Tcl file of OpenROAD commands to write, which place a macro's cells")
    parser.add_argument("--model", help="Verilog model to write of a macro, made from trenza/equations.py")
    options = parser.parse_args(argv)
    try:
        plan = load_plan(options.plan)
        check_library(plan, read_library(options.lef), options.lef)
        if bool(plan.form) != bool(options.placement) or bool(plan.form) != bool(options.model):
            raise BlockError(f"{options.plan}: a macro needs --placement and --model, and a block takes neither")
        placement = write_placement(plan, read_sizes(options.lef), options.plan) if plan.form else None
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(write_verilog(plan, options.plan))
    if placement:
        Path(options.placement).write_text(placement)
        Path(options.model).parent.mkdir(parents=True, exist_ok=True)
        Path(options.model).write_text(macro_module(plan.design, plan.form, options.plan))
    shape = f"{plan.form} macro" if plan.form else f"{len(plan.columns)} columns"
    print(f"block: {output}: {plan.design}, {shape}, {len(instances(plan))} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
