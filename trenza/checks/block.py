import argparse
import json
import math
import re
import subprocess
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from trenza import equations
from trenza import block
from trenza.block import INPUTS, OUTPUTS, BlockError, load_plan

SUPPLY_USES = ("POWER", "GROUND")
VECTOR_LIMIT = 16 ** 4      # every input state of four columns at once
SPECIFY = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.S)
TERMINALS = r"[\w\[\]:]+(?:\s*,\s*[\w\[\]:]+)*"
PATH = re.compile(rf"\(\s*{TERMINALS}\s*[+-]?[=*]>\s*{TERMINALS}\s*\)\s*=\s*\(([^()]*)\)", re.S)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)
STUBS = "stubs.v"


class BlockCheckError(RuntimeError):
    pass


@dataclass
class Instance:
    cell: str
    pins: dict              # pin -> tuple of net keys, an int per net and 1'bV per constant


@dataclass
class Netlist:
    path: Path
    ports: dict             # name -> (direction, tuple of net keys)
    instances: dict
    names: dict             # net key -> readable name

    def net(self, key):
        if key is None:
            return "open"
        return self.names.get(key, str(key))


@dataclass
class Report:
    lines: list = field(default_factory=list)
    faults: int = 0

    def note(self, text):
        self.lines.append(text)

    def fault(self, text):
        self.lines.append(f"  FAIL {text}")
        self.faults += 1


# READING
def read_library(paths):
    try:
        return block.read_library(paths)
    except BlockError as error:
        raise BlockCheckError(str(error)) from None


def physical_cells(library):
    """Cells with no signal pin, such as taps and fills, which the flow may add."""
    return {cell for cell, pins in library.items() if all(use in SUPPLY_USES for use in pins.values())}


def read_netlist(path, design, scratch):
    path = Path(path)
    if not path.is_file():
        raise BlockCheckError(f"{path}: no such netlist")
    scratch.parent.mkdir(parents=True, exist_ok=True)
    scratch.unlink(missing_ok=True)
    done = subprocess.run(["yosys", "-q", "-f", "verilog", "-b", "json", "-o", str(scratch), str(path)],
                          capture_output=True, text=True)
    if done.returncode or not scratch.is_file():
        errors = [line for line in (done.stderr + done.stdout).splitlines() if "ERROR" in line]
        reason = errors[0].strip() if errors else f"yosys exit status {done.returncode}"
        raise BlockCheckError(f"{path}: not readable Verilog ({reason})")
    modules = json.loads(scratch.read_text())["modules"]
    if design not in modules:
        found = ", ".join(sorted(modules)) or "none"
        raise BlockCheckError(f"{path}: no module {design} (modules found: {found})")
    module = modules[design]

    def keys(bits):
        return tuple(bit if isinstance(bit, int) else f"1'b{bit}" for bit in bits)

    ports = {name: (port["direction"], keys(port["bits"])) for name, port in module["ports"].items()}
    instances = {name: Instance(cell["type"], {pin: keys(bits) for pin, bits in cell["connections"].items()})
                 for name, cell in module["cells"].items()}

    # NET NAMES
    # A port's name comes first, then a visible name, then the shortest.
    ranked = {}
    for name, net in module["netnames"].items():
        for index, key in enumerate(keys(net["bits"])):
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            rank = (name not in ports, bool(net.get("hide_name")), len(label), label)
            if key not in ranked or rank < ranked[key][0]:
                ranked[key] = (rank, label)
    names = {key: label for key, (_, label) in ranked.items()}
    return Netlist(path, ports, instances, names)


def delay(value, path):
    """A specify delay in ns, the largest of min:typ:max."""
    try:
        return max(float(part) for part in value.strip().split(":"))
    except ValueError:
        raise BlockCheckError(f"{path}: specify delay {value.strip()!r} is not a number") from None


def specify_delays(text, path):
    """Every delay of every path in the specify blocks of a model; a statement that is not a path delay fails."""
    found = []
    for block in SPECIFY.findall(text):
        for statement in block.split(";"):
            statement = re.sub(r"//[^\n]*", "", statement).strip()
            if not statement:
                continue
            path_delay = PATH.fullmatch(statement)
            if not path_delay:
                raise BlockCheckError(f"{path}: specify statement {statement!r} is not a path delay that the check reads")
            found += [delay(value, path) for value in path_delay[1].split(",")]
    return found


def read_models(sources, cells):
    """Model file and largest specify delay (ns) of each cell that has a model in one of the sources. A folder holds
    CELL.v for each cell; a file is a library of many modules, such as the kit's, compiled whole with FUNCTIONAL set,
    so that its models take no specify delay and none is read from it."""
    found = {}
    for source in map(Path, sources):
        if source.is_dir():
            paths = [source / f"{cell}.v" for cell in sorted(cells) if (source / f"{cell}.v").is_file()]
        elif source.is_file():
            paths = [source]
        else:
            raise BlockCheckError(f"{source}: no such model folder or file")
        for path in paths:
            text = path.read_text()
            delays = specify_delays(text, path) if source.is_dir() else []
            for cell in MODULE.findall(text) if path == source else [path.stem]:
                if cell in cells:
                    found.setdefault(cell, (path, max(delays, default=0.0)))
    return found


# PIN NETS
def endpoint(instance, pin, index, width):
    where = f"port {pin}" if instance is None else f"{instance}.{pin}"
    return where if width == 1 else f"{where}[{index}]"


def pin_nets(netlist, names, supplies):
    """Net key (None where open) of every bit of every signal pin of the named instances, and of every port."""
    found = {}
    for name in names:
        instance = netlist.instances[name]
        for pin, bits in instance.pins.items():
            if pin in supplies.get(instance.cell, ()):
                continue
            for index, key in enumerate(bits):
                found[(name, pin, index)] = key
    for port, (_, bits) in netlist.ports.items():
        for index, key in enumerate(bits):
            found[(None, port, index)] = key
    return found


def match_nets(wanted, found):
    """Routed net -> structural net, one to one, taking the pairs that share the most pins first."""
    votes = Counter((found[place], key) for place, key in wanted.items()
                    if isinstance(key, int) and isinstance(found.get(place), int))
    mapping, taken = {}, set()
    for (routed, structural), _ in sorted(votes.items(), key=lambda item: (-item[1], item[0])):
        if routed not in mapping and structural not in taken:
            mapping[routed] = structural
            taken.add(structural)
    return mapping


def compare_pins(structural, routed, library, report):
    supplies = {cell: {pin for pin, use in pins.items() if use in SUPPLY_USES} for cell, pins in library.items()}
    physical = physical_cells(library)

    # PORTS
    for name in sorted(set(structural.ports) | set(routed.ports)):
        if name not in routed.ports:
            report.fault(f"port {name} is missing")
        elif name not in structural.ports:
            report.fault(f"port {name} is not in the structural netlist")
        elif routed.ports[name][0] != structural.ports[name][0]:
            report.fault(f"port {name} is an {routed.ports[name][0]}, structural {structural.ports[name][0]}")
        elif len(routed.ports[name][1]) != len(structural.ports[name][1]):
            report.fault(f"port {name} is {len(routed.ports[name][1])} bits wide, "
                         f"structural {len(structural.ports[name][1])}")

    # INSTANCES
    matched, extra = [], []
    for name in sorted(set(structural.instances) | set(routed.instances)):
        if name not in routed.instances:
            report.fault(f"instance {name} ({structural.instances[name].cell}) is missing")
        elif name not in structural.instances:
            extra.append(name)
        else:
            if routed.instances[name].cell != structural.instances[name].cell:
                report.fault(f"instance {name} is {routed.instances[name].cell}, "
                             f"structural {structural.instances[name].cell}")
            matched.append(name)

    # NETS BY CONNECTIVITY
    wanted = pin_nets(structural, matched, supplies)
    found = pin_nets(routed, matched, supplies)

    # ADDED BY THE FLOW
    # A tap or fill may tie its supply pins, but to no net that a compared pin or port reaches.
    added = defaultdict(list)
    signal_nets = set(found.values())
    for name in extra:
        cell = routed.instances[name].cell
        pins = routed.instances[name].pins
        signals = sorted(pin for pin, bits in pins.items() if bits and pin not in supplies.get(cell, ()))
        shared = sorted(pin for pin, bits in pins.items() if signal_nets & set(bits))
        if cell not in physical:
            report.fault(f"instance {name} ({cell}) is not in the structural netlist")
        elif signals or shared:
            report.fault(f"instance {name} ({cell}) is added by the flow and connects {', '.join(signals or shared)}")
        else:
            added[cell].append(name)
    mapping = match_nets(wanted, found)
    labels = {key: structural.net(key) for key in mapping.values()}
    for place in sorted(set(wanted) | set(found), key=lambda place: (place[0] is not None, place[0] or "", place[1:])):
        instance, pin, index = place
        key, actual = wanted.get(place), found.get(place)
        if instance is None and (key is None or actual is None):
            continue
        if isinstance(key, int) and isinstance(actual, int) and mapping.get(actual) == key:
            continue
        if isinstance(key, str) and key == actual:
            continue
        netlists = [netlist for netlist in (structural, routed) if instance is not None]
        width = max([len(netlist.instances[instance].pins.get(pin, ())) for netlist in netlists] + [1])
        where = endpoint(instance, pin, index, width)
        if actual is None:
            report.fault(f"{where} is open, structural net {structural.net(key)}")
        elif key is None:
            report.fault(f"{where} is on net {routed.net(actual)}, open in the structural netlist")
        elif isinstance(actual, int) and actual in mapping:
            report.fault(f"{where} is on net {routed.net(actual)}, which is structural net {labels[mapping[actual]]}, "
                         f"not {structural.net(key)}")
        else:
            report.fault(f"{where} is on net {routed.net(actual)}, structural net {structural.net(key)}")

    renamed = sum(1 for routed_key, key in mapping.items() if routed.net(routed_key) != structural.net(key))
    pins = sum(1 for instance, _, _ in wanted if instance is not None)
    ports = sum(1 for place in wanted if place[0] is None and place in found)
    report.note(f"  {len(matched)} instances matched by name, {pins} pin bits and {ports} port bits "
                f"compared, {len(mapping)} nets matched by connectivity, {renamed} of them renamed")
    skipped = sum(1 for name in matched for pin, bits in routed.instances[name].pins.items()
                  if bits and pin in supplies.get(routed.instances[name].cell, ()))
    if skipped:
        report.note(f"  {skipped} supply pin connections not compared, the structural netlist has none")
    for cell, names in sorted(added.items()):
        report.note(f"  added by the flow: {len(names)} {cell}: {' '.join(names)}")
    return added


# INPUT VECTORS
def vector_count(plan):
    count = 16 ** len(plan.columns)
    if count > VECTOR_LIMIT:
        raise BlockCheckError(f"{len(plan.columns)} columns need {count} vectors to take every input state, "
                              f"over the limit of {VECTOR_LIMIT}")
    return count


def held(state, column):
    """A column's input state with each tied input at its level."""
    for name, level in column.tied:
        bit = 1 << INPUTS.index(name)
        state = state | bit if level else state & ~bit
    return state


def expected(column, levels):
    """Carry and Sum of a column for its four inputs."""
    if column.form == "optimized":
        return equations.compressor(*levels)
    return (equations.carry_form4(*levels, equations.BITS), equations.sum_form5(*levels, equations.BITS))


# SIMULATION
def write_bench(plan, settle, count):
    """Column k takes its inputs x1 to x4 from bits 4k to 4k+3 of the vector and gives its Sum and Carry on bits
    2k and 2k+1 of the outputs. The bit of a tied input drives nothing."""
    width = 4 * len(plan.columns)
    connections = []
    for k, column in enumerate(plan.columns):
        connections += [f".{column.name}_{name}(vector[{4 * k + j}])" for j, name in enumerate(INPUTS)
                        if name in column.inputs]
        connections += [f".{column.name}_{name}(outputs[{2 * k + j}])" for j, name in enumerate(OUTPUTS)]
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg [{width - 1}:0] vector;",
        f"    wire [{2 * len(plan.columns) - 1}:0] outputs;",
        f"    reg [{2 * len(plan.columns) - 1}:0] first;",
        "    integer k;",
        "",
        f"    {plan.design} dut ({', '.join(connections)});",
        "",
        "    initial begin",
        f"        for (k = 0; k < {count}; k = k + 1) begin",
        "            vector = k;",
        f"            #{settle} first = outputs;",
        f"            #{settle} $display(\"%0d %b %b\", k, first, outputs);",
        "        end",
        "        $finish;",
        "    end",
        "endmodule",
    ]) + "\n"


def write_stubs(cells, library, path):
    lines = ["// Cells with no signal pin and no model, written by python -m trenza.checks.block for its own run."]
    for cell in sorted(cells):
        pins = sorted(library[cell])
        lines.append(f"module {cell} ({', '.join(pins)});")
        if pins:
            lines.append(f"    inout {', '.join(pins)};")
        lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def settle_ns(netlist, models):
    """How long each vector is held before its first sample. Every path crosses an instance at most once, so the sum
    of each instance's largest delay bounds it, and one nanosecond more keeps the sample off the last edge."""
    delay = sum(models[instance.cell][1] for instance in netlist.instances.values() if instance.cell in models)
    return math.ceil(delay) + 1


def connects_supplies(netlist, library):
    return any(bits and library.get(instance.cell, {}).get(pin) in SUPPLY_USES
               for instance in netlist.instances.values() for pin, bits in instance.pins.items())


def simulate(netlist_path, plan, models, stubs, settle, run, supplied=False):
    count = vector_count(plan)
    bench = run / "bench.v"
    bench.write_text(write_bench(plan, settle, count))
    binary = run / "bench.vvp"
    sources = [str(bench)] + ([str(stubs)] if stubs else []) + [str(netlist_path)] + [str(path) for path in models]
    # Icarus ignores specify blocks unless -gspecify is given. The models keep their supply pins behind
    # USE_POWER_PINS, which is set only for a netlist written with its supplies, because the kit's models then
    # gate every output with the supply levels. FUNCTIONAL and an empty UNIT_DELAY give the kit's zero-delay models.
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY="] + (["-DUSE_POWER_PINS"] if supplied else [])
    done = subprocess.run(["iverilog", "-g2012", "-gspecify", *defines, "-o", str(binary), *sources],
                          capture_output=True, text=True)
    if done.returncode:
        lines = (done.stderr + done.stdout).strip().splitlines()
        errors = [line for line in lines if "error" in line.lower()] or lines or [f"exit status {done.returncode}"]
        raise BlockCheckError(f"iverilog: {errors[0].strip()}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (run / "bench.out").write_text(done.stdout)
    if done.returncode:
        raise BlockCheckError(f"vvp exit status {done.returncode}: {done.stderr.strip()[:200]}")
    rows = [line.split() for line in done.stdout.splitlines() if re.match(r"\d+ ", line)]
    if len(rows) != count or any(len(row) != 3 for row in rows):
        raise BlockCheckError(f"vvp printed {len(rows)} result lines, not {count}")
    return rows


def judge(plan, rows, report):
    tables = [{state: expected(column, [(state >> j) & 1 for j in range(4)]) for state in range(16)}
              for column in plan.columns]
    misses = Counter()
    for vector, first, late in rows:
        vector = int(vector)
        first, late = first[::-1], late[::-1]
        for k, column in enumerate(plan.columns):
            state = held((vector >> (4 * k)) & 15, column)
            carry, total = tables[k][state]
            for j, (name, value) in enumerate((("sum", total), ("carry", carry))):
                got, later = first[2 * k + j], late[2 * k + j]
                if got != later:
                    misses[(k, name, state, f"unsettled, {got} then {later}", value)] += 1
                elif got != str(value):
                    misses[(k, name, state, got, value)] += 1
    for k, column in enumerate(plan.columns):
        wrong = len({state for column_index, _, state, _, _ in misses if column_index == k})
        tied = "".join(f", {name} tied to {level}" for name, level in column.tied)
        states = 2 ** len(column.inputs)
        report.note(f"  {column.name}, {column.form} form{tied}: "
                    f"{f'wrong in {wrong} of {states} input states' if wrong else 'every state right'}")
    for (k, name, state, got, value), times in sorted(misses.items()):
        levels = " ".join(str((state >> j) & 1) for j in range(4))
        report.fault(f"{plan.columns[k].name} {name} is {got}, expected {value}, at x1 x2 x3 x4 = {levels} "
                     f"({times} vectors)")


# CHECK
def check(routed_path, structural_path, plan_path, lef_paths, model_sources, run):
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    report = Report()
    try:
        plan = load_plan(plan_path)
    except BlockError as error:
        raise BlockCheckError(str(error)) from None
    library = read_library(lef_paths)
    structural = read_netlist(structural_path, plan.design, run / "structural.json")

    report.note(f"pins: {routed_path} against {structural_path}")
    try:
        routed = read_netlist(routed_path, plan.design, run / "routed.json")
    except BlockCheckError as error:
        report.fault(str(error))
        report.note("function:")
        report.fault("not run, the routed netlist is not readable")
        return report
    compare_pins(structural, routed, library, report)

    # FUNCTION
    cells = {instance.cell for instance in routed.instances.values()}
    models = read_models(model_sources, cells)
    stubbed = sorted(cell for cell in cells - set(models) if cell in physical_cells(library))
    unknown = sorted(cells - set(models) - set(stubbed))
    settle = settle_ns(routed, models)
    try:
        count = vector_count(plan)
    except BlockCheckError as error:
        report.note("function: not run")
        report.fault(str(error))
        return report
    report.note(f"function: {count} vectors, every input state of the {len(plan.columns)} columns at once, "
                f"held {settle} ns and sampled twice, {settle} ns apart")
    if unknown:
        report.fault(f"no model in {', '.join(map(str, model_sources))} for {', '.join(unknown)}")
        return report
    stubs = None
    if stubbed:
        stubs = run / STUBS
        write_stubs(stubbed, library, stubs)
        report.note(f"  empty stub module for {', '.join(stubbed)}, which has no model, written to {stubs}")
    try:
        files = {path for path, _ in models.values()} | {Path(source) for source in model_sources if Path(source).is_file()}
        rows = simulate(routed_path, plan, sorted(files, key=str), stubs, settle, run,
                        connects_supplies(routed, library))
    except BlockCheckError as error:
        report.fault(f"simulation did not run: {error}")
        return report
    judge(plan, rows, report)
    return report


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trenza.checks.block",
                                     description="pin nets and function of a routed block against its structural "
                                                 "netlist")
    parser.add_argument("routed", help="the flow's final Verilog netlist")
    parser.add_argument("--structural", default="block/slice4.v")
    parser.add_argument("--plan", default="block/slice4.toml")
    parser.add_argument("--lef", action="append",
                        help="LEF of the cells, which tells taps and fills apart, once for each file "
                             "(default lef/trz16.lef)")
    parser.add_argument("--models", action="append",
                        help="folder of the cells' Verilog models, CELL.v, or a file of many models, once for each "
                             "(default verilog)")
    parser.add_argument("--run", default="build/check-block", help="folder for the simulation and scratch files")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.routed, arguments.structural, arguments.plan, arguments.lef or ["lef/trz16.lef"],
                       arguments.models or ["verilog"], arguments.run)
    except BlockCheckError as error:
        print(f"check-block: cannot run: {error}", file=sys.stderr)
        return 1
    print("\n".join(report.lines))
    print(f"check-block: {'PASS' if not report.faults else f'FAIL, {report.faults} faults'}")
    return 1 if report.faults else 0


if __name__ == "__main__":
    sys.exit(main())
