import json
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from trenza import progress, spice
from trenza.functions import SUPPLIES, FunctionError, cell_function

# GRID
# The kit's hd input slews, 20 to 80 %, and loads from 0.5 fF in equal ratios to 128 fF for each step of drive.
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LIGHTEST_PF = 0.0005
HEAVIEST_PF = 0.128
MIDDLE = (3, 3)             # slew and load index of the side-state search

# THRESHOLDS
DELAY_AT = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED = 0.1               # share of the supply within which an output must end on its rail
TIE_LOAD_UA = 10.0          # drawn from HI and sunk into LO for a tie cell's loaded levels

# TIMING OF A RUN
EDGE_START_NS = 0.05
SETTLE_NS = 2.0             # after each input edge, plus the load through DRIVE_OHMS
DRIVE_OHMS = 60e3           # of a drive-1 output stage, generous at ss
POINTS = 20                 # largest time step is the window over this; the truncation error sets the rest

OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
DONE = "characterisation deck finished"


class CharacteriseError(RuntimeError):
    pass


# CELL
@dataclass
class Cell:
    name: str
    ports: list
    function: object
    drive: int

    @property
    def loads_pf(self):
        ratio = (HEAVIEST_PF * self.drive / LIGHTEST_PF) ** (1 / (len(SLEWS_NS) - 1))
        return tuple(round(LIGHTEST_PF * ratio ** index, 7) for index in range(len(SLEWS_NS)))


def read_ports(netlist, name):
    text = Path(netlist).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\b([^\n]*(?:\n\+[^\n]*)*)", text)
    if not found:
        raise CharacteriseError(f"{netlist}: no .subckt {name}")
    return [word for word in found[1].replace("\n+", " ").split() if "=" not in word]


def load_cell(netlist, name):
    try:
        function = cell_function(name)
    except FunctionError as error:
        raise CharacteriseError(str(error)) from None
    ports = read_ports(netlist, name)
    expected = sorted([*function.pins, *function.outputs, *SUPPLIES])
    if sorted(ports) != expected:
        raise CharacteriseError(f"{netlist}: {name} has ports {' '.join(ports)}, expected {' '.join(expected)}")
    return Cell(name, ports, function, int(name.rsplit("_", 1)[1]))


# ARCS
SHARED = 0.01               # a side state within 1 % of each output's slowest serves both outputs


@dataclass(frozen=True)
class Slot:
    """One instance of the cell in a deck: an input switched one way, moving its outputs each one way."""
    input: str
    rising: bool                # edge of the true input
    outputs: tuple              # watched, each (output, whether it rises)
    candidates: tuple           # side states, each a tuple of (input, level)
    moves: tuple = ()           # every output that the switch moves, watched or not

    @property
    def label(self):
        moves = " ".join(f"{name} {'rise' if rises else 'fall'}" for name, rises in self.outputs)
        return f"{self.input} {'rise' if self.rising else 'fall'} to {moves}"


# An operating point leaves a tree node that the side state cuts off at its leakage level, where a real switch of the
# input leaves it near a threshold below VDD (xnor2), so every edge is timed twice: from rest, as the first edge of a
# pulse, and after an earlier opposite edge of the same pair, as the second edge of the opposite pulse.
CASES = ("rest", "switched")


@dataclass(frozen=True)
class Pulse:
    """An input switched one way from rest in a side state, and back."""
    input: str
    rising: bool                # first edge of the true input
    side: tuple                 # (input, level) of every other input


def timed_by(slot, side, case):
    """The pulse and its edge (0 or 1) that time a slot's edge in one side state, from rest or after a switch."""
    if case == "rest":
        return Pulse(slot.input, slot.rising, side), 0
    return Pulse(slot.input, not slot.rising, side), 1


def pulses_of(slots_and_sides):
    """Every pulse that times the given (slot, side state) pairs in both cases, each once and in order."""
    found = {}
    for slot, side in slots_and_sides:
        for case in CASES:
            found.setdefault(timed_by(slot, side, case)[0], len(found))
    return list(found)


def plan_slots(function):
    """A slot for each input edge and each way that some side state moves the outputs. A binate input (xnor2)
    moves its outputs either way, depending on the side state, so it gets a slot for each."""
    slots = []
    for name in function.inputs:
        others = [other for other in function.inputs if other != name]
        for rising in (True, False):
            ways = {}
            for state in function.states():
                if state[name] != (0 if rising else 1):
                    continue
                before = function.outputs_of(state)
                after = function.outputs_of(dict(state, **{name: 1 - state[name]}))
                moved = tuple((output, bool(after[output])) for output in function.outputs
                              if before[output] != after[output])
                if moved:
                    ways.setdefault(moved, []).append(tuple((other, state[other]) for other in others))
            slots += [Slot(name, rising, moved, tuple(sides), moved) for moved, sides in ways.items()]
        if not any(slot.input == name for slot in slots):
            raise CharacteriseError(f"{function.family}: input {name} never switches an output")
    return slots


def slowest(delays):
    """Index of the largest delay; the first of equals. A missing delay fails."""
    if not delays:
        raise CharacteriseError("no side state to choose the slowest from")
    for index, value in enumerate(delays):
        if value is None or not math.isfinite(value):
            raise CharacteriseError(f"side state {index} has no delay")
    return max(range(len(delays)), key=lambda index: delays[index])


def choose(slot, delays):
    """Slots of the grid for one searched slot, from {output: [delay of each candidate]}.

    One side state serves every output where it lies within SHARED of each output's slowest; otherwise each
    output is swept in its own slowest state."""
    best = {output: delays[output][slowest(delays[output])] for output, _ in slot.outputs}
    ratios = [min(delays[output][index] / best[output] for output, _ in slot.outputs)
              for index in range(len(slot.candidates))]
    shared = slowest(ratios)
    if ratios[shared] >= 1 - SHARED:
        return [Slot(slot.input, slot.rising, slot.outputs, (slot.candidates[shared],), slot.moves)]
    return [Slot(slot.input, slot.rising, ((output, rises),), (slot.candidates[slowest(delays[output])],), slot.moves)
            for output, rises in slot.outputs]


# DECK
def ramp_ns(slew_ns):
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def window_ns(slew_ns, load_pf, drive):
    """Start of the second edge of a pulse, and the length of the first edge's share of the run."""
    return EDGE_START_NS + ramp_ns(slew_ns) + SETTLE_NS + DRIVE_OHMS * load_pf * 1e-12 / drive * 1e9


def edge_window_ns(edge_index, slew_ns, load_pf, drive):
    """Start and end of one edge's share of a pulse run."""
    second = window_ns(slew_ns, load_pf, drive)
    if edge_index == 0:
        return 0.0, second
    return second, 2 * second - EDGE_START_NS


def edge_start_ns(edge_index, slew_ns, load_pf, drive):
    return EDGE_START_NS if edge_index == 0 else window_ns(slew_ns, load_pf, drive)


def node(slot_index, pin):
    return f"s{slot_index}_{pin.lower()}"


def pwl(levels_volts):
    """PWL points for ngspice's alter, [(ns, volts), ...]."""
    return " ".join(f"{time_ns:.6g}n {volts:.6g}" for time_ns, volts in levels_volts)


def held(volts):
    return pwl([(0, volts), (1e6, volts)])


def pulse_edges(start_volts, end_volts, slew_ns, second_ns):
    first, ramp = EDGE_START_NS, ramp_ns(slew_ns)
    return pwl([(0, start_volts), (first, start_volts), (first + ramp, end_volts), (second_ns, end_volts),
                (second_ns + ramp, start_volts), (1e6, start_volts)])


class Deck:
    """width instances of the cell, each held in a state or driven by the pulse of its index."""
    def __init__(self, cell, corner, netlist, width):
        self.cell, self.corner, self.netlist, self.width = cell, corner, Path(netlist), width
        self.lines = []
        self.wanted = []

    def circuit(self):
        cell, vdd = self.cell, self.corner.vdd
        lines = [f"* {cell.name} characterisation at {self.corner.name}", *spice.corner_header(self.corner),
                 f'.include "{self.netlist.resolve()}"', OPTIONS, ""]
        for index in range(self.width):
            nodes = []
            for port in cell.ports:
                if port in ("VGND", "VNB"):
                    nodes.append("0")
                elif port in ("VPWR", "VPB"):
                    nodes.append(node(index, "vpwr"))
                else:
                    nodes.append(node(index, port))
            lines += [f"x{index} {' '.join(nodes)} {cell.name}",
                      f"vsupply{index} {node(index, 'vpwr')} 0 {vdd:g}"]
            lines += [f"vin{index}_{pin.lower()} {node(index, pin)} 0 pwl(0 0 1 0)" for pin in cell.function.pins]
            lines += [f"cload{index}_{pin.lower()} {node(index, pin)} 0 1f" for pin in cell.function.outputs]
        return lines

    # STEPS
    def set_state(self, index, levels):
        vdd = self.corner.vdd
        for pin, level in self.cell.function.rails(levels).items():
            self.lines.append(f"alter @vin{index}_{pin.lower()}[pwl] = [ {held(vdd * level)} ]")

    def set_pulses(self, pulses, slew_ns, load_pf):
        """Instances past the pulses are held where the first pulse starts, and not measured."""
        vdd, function = self.corner.vdd, self.cell.function
        if not 0 < len(pulses) <= self.width:
            raise CharacteriseError(f"{len(pulses)} pulses for a deck of {self.width} instances")
        second = window_ns(slew_ns, load_pf, self.cell.drive)
        for index in range(len(pulses), self.width):
            self.set_state(index, dict(pulses[0].side, **{pulses[0].input: 0 if pulses[0].rising else 1}))
        for index, pulse in enumerate(pulses):
            levels = dict(pulse.side, **{pulse.input: 0 if pulse.rising else 1})
            self.set_state(index, levels)
            start = function.rails(levels)
            end = function.rails(dict(levels, **{pulse.input: 1 - levels[pulse.input]}))
            for pin in function.pins:
                if start[pin] != end[pin]:
                    edges = pulse_edges(vdd * start[pin], vdd * end[pin], slew_ns, second)
                    self.lines.append(f"alter @vin{index}_{pin.lower()}[pwl] = [ {edges} ]")

    def set_loads(self, load_pf):
        for index in range(self.width):
            for pin in self.cell.function.outputs:
                self.lines.append(f"alter cload{index}_{pin.lower()} = {load_pf:g}p")

    def measure(self, name, expression):
        self.lines.append(f"meas tran {name} {expression}")
        self.wanted.append(name)

    def transient(self, tag, pulses, slew_ns, load_pf, charges=False):
        """One transient of every pulse at one grid point. Each edge of a pulse has its own share of the run, in
        which the delay, slew and final level of each output that it moves are measured, with the energy from the
        pulse's supply and, where asked, the charge into the input's rails on the first edge."""
        vdd, cell = self.corner.vdd, self.cell
        end_ns = edge_window_ns(1, slew_ns, load_pf, cell.drive)[1]
        self.lines.append(f"tran {end_ns / POINTS / 10:.6g}n {end_ns:.6g}n 0 {end_ns / POINTS:.6g}n")
        for index, pulse in enumerate(pulses):
            for edge_index in (0, 1):
                start_ns = edge_start_ns(edge_index, slew_ns, load_pf, cell.drive)
                begin_ns, finish_ns = edge_window_ns(edge_index, slew_ns, load_pf, cell.drive)
                for output, rises in moved_by(cell.function, pulse, edge_index):
                    out, way = f"v({node(index, output)})", "rise" if rises else "fall"
                    low, high = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
                    after = f"{way}=1 td={start_ns:.6g}n"
                    name = f"{tag}_{index}_{edge_index}_{output.lower()}"
                    self.measure(f"{name}_cross", f"when {out}={DELAY_AT * vdd:.6g} {after}")
                    self.measure(f"{name}_first", f"when {out}={low * vdd:.6g} {after}")
                    self.measure(f"{name}_second", f"when {out}={high * vdd:.6g} {after}")
                    self.measure(f"{name}_end", f"find {out} at={finish_ns * 0.999:.6g}n")
                self.measure(f"{tag}_{index}_{edge_index}_supply",
                             f"integ i(vsupply{index}) from={begin_ns:.6g}n to={finish_ns:.6g}n")
            if charges:
                begin_ns, finish_ns = edge_window_ns(0, slew_ns, load_pf, cell.drive)
                for pin in (pulse.input, f"{pulse.input}_N") if cell.function.dual else (pulse.input,):
                    self.measure(f"{tag}_{index}_q_{pin.lower()}",
                                 f"integ i(vin{index}_{pin.lower()}) from={begin_ns:.6g}n to={finish_ns:.6g}n")
        self.lines.append("destroy all")

    def operating_point(self, tag, states):
        """Leakage of each slot's state from the supplies, and the output levels."""
        self.lines.append("op")
        for index, _ in enumerate(states):
            name = f"{tag}_{index}"
            self.lines += [f"let {name}_current = i(vsupply{index})", f"print {name}_current"]
            self.wanted.append(f"{name}_current")
            for pin in self.cell.function.outputs:
                self.lines += [f"let {name}_{pin.lower()} = v({node(index, pin)})", f"print {name}_{pin.lower()}"]
                self.wanted.append(f"{name}_{pin.lower()}")

    def saved(self):
        """Only what the measures read is kept, which holds ngspice's memory and time down on the grid's runs."""
        vectors = []
        for index in range(self.width):
            vectors.append(f"i(vsupply{index})")
            vectors += [f"v({node(index, pin)})" for pin in self.cell.function.outputs]
            vectors += [f"i(vin{index}_{pin.lower()})" for pin in self.cell.function.pins]
        return f"save {' '.join(vectors)}"

    def text(self):
        return "\n".join([*self.circuit(), "", ".control", self.saved(), *self.lines, f"echo {DONE}", ".endc", ".end",
                          ""])


def moved_by(function, pulse, edge_index):
    """(output, whether it rises) of every output that one edge of a pulse moves."""
    levels = dict(pulse.side, **{pulse.input: 0 if pulse.rising else 1})
    if edge_index == 1:
        levels[pulse.input] = 1 - levels[pulse.input]
    before = function.outputs_of(levels)
    after = function.outputs_of(dict(levels, **{pulse.input: 1 - levels[pulse.input]}))
    return tuple((output, bool(after[output])) for output in function.outputs if before[output] != after[output])


# RESULTS
@dataclass
class Table:
    delay_ns: list = field(default_factory=list)
    slew_ns: list = field(default_factory=list)
    energy_pj: list = field(default_factory=list)


@dataclass
class Arc:
    input: str
    rising: bool
    output: str
    output_rises: bool
    side: dict
    search_delays_ns: list      # slower case of each side state at MIDDLE
    table: Table                # the larger of the two cases at each point
    rest: Table
    switched: Table


@dataclass
class Result:
    cell: str
    corner: str
    vdd: float
    temp: float
    drive: int
    slews_ns: tuple
    loads_pf: tuple
    arcs: list
    capacitance_pf: dict
    leakage_nw: list            # (state of the true inputs, nW)
    seconds: float = 0.0
    loaded_v: dict = field(default_factory=dict)    # a tie cell's outputs under TIE_LOAD_UA


def edge_timing(values, name, output, rises, vdd, slew_ns, where, start_ns=EDGE_START_NS):
    """Delay and slew in ns of one output on one edge that starts at start_ns, from its measures."""
    final = values[f"{name}_end"]
    if abs(final - (vdd if rises else 0.0)) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: {output} ends at {final:.3f} V, not within {SETTLED:.0%} of its rail "
                                f"({name}, slew {slew_ns} ns)")
    # A slow edge into a lightly loaded stage can cross its output before the input's own 50 %, so a delay may be
    # negative; it may not start before the input edge does.
    middle = (start_ns + ramp_ns(slew_ns) / 2) * 1e-9
    delay = values[f"{name}_cross"] - middle
    slew = abs(values[f"{name}_second"] - values[f"{name}_first"])
    if values[f"{name}_cross"] <= start_ns * 1e-9 or slew <= 0:
        raise CharacteriseError(f"{where}: {output} crosses before its input edge starts ({delay * 1e9:.4f} ns "
                                f"from the input's 50 %) or has no slew ({slew * 1e9:.4f} ns) in {name}")
    return delay * 1e9, slew * 1e9


def case_timing(values, tag, pulses, slot, side, output, rises, case, vdd, slew_ns, load_pf, drive, where):
    """Delay and slew of one output of a slot in one side state and case, from the pulse that times it."""
    pulse, edge_index = timed_by(slot, side, case)
    name = f"{tag}_{pulses.index(pulse)}_{edge_index}_{output.lower()}"
    return edge_timing(values, name, output, rises, vdd, slew_ns, where,
                       edge_start_ns(edge_index, slew_ns, load_pf, drive))


def larger(first, second):
    """Each point of each table from whichever of two tables of one shape is larger there."""
    return Table(*([[max(pair) for pair in zip(*rows)] for rows in zip(getattr(first, key), getattr(second, key))]
                   for key in ("delay_ns", "slew_ns", "energy_pj")))


def internal_energy(values, name, slot, vdd, drive, slew_ns, load_pf, leakage_w, edge_index=0):
    """Energy in pJ that a pulse's supply gives over one edge's share of the run beyond leakage and the C V2 of every
    load that the slot's edge charges, watched or not. The source current is negative while the supply delivers."""
    begin_ns, finish_ns = edge_window_ns(edge_index, slew_ns, load_pf, drive)
    drawn = -vdd * values[f"{name}_supply"]
    charged = sum(load_pf * 1e-12 * vdd ** 2 for _, rises in slot.moves if rises)
    return (drawn - charged - leakage_w * (finish_ns - begin_ns) * 1e-9) * 1e12


def leakage_of(values, tag, states, function, vdd, where):
    found = []
    for index, state in enumerate(states):
        name = f"{tag}_{index}"
        expected = function.outputs_of(state)
        for pin, level in expected.items():
            volts = values[f"{name}_{pin.lower()}"]
            if abs(volts - vdd * level) > SETTLED * vdd:
                shown = " ".join(f"{key}={value}" for key, value in state.items())
                raise CharacteriseError(f"{where}: at {shown} {pin} is {volts:.3f} V, but the function gives {level}")
        found.append((state, -vdd * values[f"{name}_current"] * 1e9))
    return found


# TIE CELL
def tie_deck(cell, corner, netlist):
    """Two instances: one with open outputs for leakage, and one whose HI sources and LO sinks TIE_LOAD_UA."""
    lines = [f"* {cell.name} levels at {corner.name}", *spice.corner_header(corner),
             f'.include "{Path(netlist).resolve()}"', OPTIONS, ""]
    for index in (0, 1):
        nodes = ["0" if port in ("VGND", "VNB") else node(index, "vpwr") if port in ("VPWR", "VPB")
                 else node(index, port) for port in cell.ports]
        lines += [f"x{index} {' '.join(nodes)} {cell.name}", f"vsupply{index} {node(index, 'vpwr')} 0 {corner.vdd:g}"]
    high, low = cell.function.outputs
    lines += [f"vload {node(1, 'load')} 0 {corner.vdd:g}",
              f"iload_{high.lower()} {node(1, high)} 0 {TIE_LOAD_UA:g}u",
              f"iload_{low.lower()} {node(1, 'load')} {node(1, low)} {TIE_LOAD_UA:g}u",
              "", ".control", "op", "let leak = i(vsupply0)", "print leak"]
    wanted = ["leak"]
    for index, tag in ((0, "open"), (1, "loaded")):
        for pin in cell.function.outputs:
            name = f"{tag}_{pin.lower()}"
            lines += [f"let {name} = v({node(index, pin)})", f"print {name}"]
            wanted.append(name)
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines), wanted


def characterise_tie(cell, netlist, corner, folder, started):
    where = f"{cell.name} at {corner.name}"
    text, wanted = tie_deck(cell, corner, netlist)
    try:
        output = spice.run(text, folder, "levels")
        values = spice.read_log(output, wanted, (), Path(folder) / "levels.log", DONE)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    expected = cell.function.outputs_of({})
    for pin, level in expected.items():
        volts = values[f"open_{pin.lower()}"]
        if abs(volts - corner.vdd * level) > SETTLED * corner.vdd:
            raise CharacteriseError(f"{where}: {pin} is {volts:.3f} V with no load, but the cell holds it at {level}")
    loaded = {pin: values[f"loaded_{pin.lower()}"] for pin in expected}
    leakage = [({}, -corner.vdd * values["leak"] * 1e9)]
    return Result(cell.name, corner.name, corner.vdd, corner.temp, cell.drive, SLEWS_NS, cell.loads_pf, [], {},
                  leakage, time.monotonic() - started, loaded)


# ONE CELL AT ONE CORNER
def characterise(netlist, name, corner, folder):
    started = time.monotonic()
    cell = load_cell(netlist, name)
    function = cell.function
    folder = Path(folder)
    where = f"{name} at {corner.name}"
    if function.constant:
        return characterise_tie(cell, netlist, corner, folder, started)
    slews, loads = SLEWS_NS, cell.loads_pf
    searched_slots = plan_slots(function)

    # FIRST RUN: LEAKAGE AND SIDE STATES
    deepest = max(len(slot.candidates) for slot in searched_slots)
    searches = [pulses_of((slot, slot.candidates[min(candidate, len(slot.candidates) - 1)]) for slot in searched_slots)
                for candidate in range(deepest)]
    width = max(len(pulses) for pulses in searches)
    deck = Deck(cell, corner, netlist, width)
    states = function.states()
    batches = [states[start:start + width] for start in range(0, len(states), width)]
    for number, batch in enumerate(batches):
        for index, state in enumerate(batch):
            deck.set_state(index, state)
        deck.operating_point(f"leak{number}", batch)
    deck.set_loads(loads[MIDDLE[1]])
    for candidate, pulses in enumerate(searches):
        deck.set_pulses(pulses, slews[MIDDLE[0]], loads[MIDDLE[1]])
        deck.transient(f"search{candidate}", pulses, slews[MIDDLE[0]], loads[MIDDLE[1]])
    values = read(deck, folder, "search", where)

    leakage = [entry for number, batch in enumerate(batches)
               for entry in leakage_of(values, f"leak{number}", batch, function, corner.vdd, where)]
    leakage_w = sum(watts for _, watts in leakage) / len(leakage) * 1e-9
    slots, searched = [], {}
    for slot in searched_slots:
        # A side state is ranked by the slower of its two cases.
        delays = {output: [max(case_timing(values, f"search{candidate}", searches[candidate], slot, side, output, rises,
                                           case, corner.vdd, slews[MIDDLE[0]], loads[MIDDLE[1]], cell.drive, where)[0]
                               for case in CASES)
                           for candidate, side in enumerate(slot.candidates)]
                  for output, rises in slot.outputs}
        for chosen in choose(slot, delays):
            slots.append(chosen)
            searched[len(slots) - 1] = delays

    # SECOND RUN: THE GRID IN THE SLOWEST SIDE STATE
    pulses = pulses_of((slot, slot.candidates[0]) for slot in slots)
    sweep = Deck(cell, corner, netlist, len(pulses))
    points = []
    for slew_index, slew_ns in enumerate(slews):
        for load_index, load_pf in enumerate(loads):
            sweep.set_loads(load_pf)
            sweep.set_pulses(pulses, slew_ns, load_pf)
            tag = f"p{slew_index}_{load_index}"
            sweep.transient(tag, pulses, slew_ns, load_pf, charges=(slew_index, load_index) == (0, 0))
            points.append((tag, slew_index, load_index))
    values = read(sweep, folder, "grid", where)

    arcs = []
    for index, slot in enumerate(slots):
        side = slot.candidates[0]
        for output, rises in slot.outputs:
            cases = {}
            for case in CASES:
                pulse, edge_index = timed_by(slot, side, case)
                found = Table(*([[None] * len(loads) for _ in slews] for _ in range(3)))
                for tag, slew_index, load_index in points:
                    slew_ns, load_pf = slews[slew_index], loads[load_index]
                    delay, slew = case_timing(values, tag, pulses, slot, side, output, rises, case, corner.vdd,
                                              slew_ns, load_pf, cell.drive, where)
                    found.delay_ns[slew_index][load_index] = delay
                    found.slew_ns[slew_index][load_index] = slew
                    found.energy_pj[slew_index][load_index] = internal_energy(
                        values, f"{tag}_{pulses.index(pulse)}_{edge_index}", slot, corner.vdd, cell.drive, slew_ns,
                        load_pf, leakage_w, edge_index)
                cases[case] = found
            arcs.append(Arc(slot.input, slot.rising, output, rises, dict(side), searched[index][output],
                            larger(*cases.values()), cases["rest"], cases["switched"]))

    # INPUT CAPACITANCE
    # Each pin's charge is taken where it switches, over both edges, at the lightest load and the sharpest edge.
    charges = {pin: [] for pin in function.pins}
    for slot in slots:
        index = pulses.index(timed_by(slot, slot.candidates[0], "rest")[0])
        for pin in (slot.input, f"{slot.input}_N") if function.dual else (slot.input,):
            charges[pin].append(abs(values[f"p0_0_{index}_q_{pin.lower()}"]))
    capacitance = {}
    for pin, found in charges.items():
        if not found:
            raise CharacteriseError(f"{where}: no charge was measured into {pin}")
        capacitance[pin] = sum(found) / len(found) / corner.vdd * 1e12

    return Result(name, corner.name, corner.vdd, corner.temp, cell.drive, slews, loads, arcs, capacitance,
                  leakage, time.monotonic() - started)


def read(deck, folder, stem, where):
    try:
        output = spice.run(deck.text(), folder, stem)
        return spice.read_log(output, deck.wanted, (), Path(folder) / f"{stem}.log", DONE)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None


# LIBRARY
def characterise_all(jobs, folder, workers=None):
    """Every (netlist, cell, corner) on a pool as wide as the machine; results by (cell, corner name)."""
    folder = Path(folder)
    workers = workers or len(os.sched_getaffinity(0))
    results, failures = {}, []
    progress.say(f"characterise: {len(jobs)} runs of cells and corners on {workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(characterise, netlist, name, corner, folder / corner.name / name): (name, corner)
                   for netlist, name, corner in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            name, corner = futures[future]
            try:
                result = future.result()
            except (CharacteriseError, FunctionError, OSError) as error:
                failures.append(str(error))
                progress.say(f"characterise: {done} of {len(jobs)} done, {name} at {corner.name} failed")
                continue
            results[name, corner.name] = result
            save(result, folder / corner.name / f"{name}.json")
            progress.say(f"characterise: {done} of {len(jobs)} done, {name} at {corner.name} in {result.seconds:.0f} s")
    if failures:
        raise CharacteriseError("\n".join(failures))
    return results


def save(result, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(result), indent=1) + "\n")
