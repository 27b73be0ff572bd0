import itertools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from trenza import equations, spice
from trenza.block import read_sizes
from trenza.checks.margin import MarginError, read_netlist

KIT = "sky130_fd_sc_hd__"
DRIVER = f"{KIT}buf_2"
PAIRS = (("trz16_dcvs_oa22_2", f"{KIT}o22a_2"), ("trz16_dcvs_ao221_2", f"{KIT}a221o_2"),
         ("trz16_dcvs_xnor2_2", f"{KIT}xnor2_2"))
MACRO = "trz16_cmp42_opt"
COMPRESSOR = {"ours": ("trz16_dcvs_oa22_2", "trz16_dcvs_ao221_2"),
              "kit": (f"{KIT}o22a_2", f"{KIT}inv_1", f"{KIT}a221o_2")}

# Inputs and the true output of each cell, and its function in the true inputs.
FUNCTIONS = {
    "oa22": (("A1", "A2", "B1", "B2"), "X", equations.oa22),
    "o22a": (("A1", "A2", "B1", "B2"), "X", equations.oa22),
    "ao221": (("A1", "A2", "B1", "B2", "C1"), "X", equations.ao221),
    "a221o": (("A1", "A2", "B1", "B2", "C1"), "X", equations.ao221),
    "xnor2": (("A", "B"), "Y", equations.xnor2),
}

# BENCH CONDITIONS
RAMP_NS = 0.1           # 0 to 100 % at every driver's input
LOAD_FF = 10            # on every output rail
START_NS = 0.2
WINDOW_NS = 3           # each arc, from its start
PERIOD_NS = 4           # each vector of the compressor walk
STEP_PS = 5
DONE = "kit deck finished"


class KitError(RuntimeError):
    pass


def family(cell):
    found = re.fullmatch(rf"(?:trz16_dcvs_|{KIT})(\w+?)_\d+", cell)
    if not found or found[1] not in FUNCTIONS:
        raise KitError(f"{cell}: no function known to the kit bench")
    return found[1]


def dual(cell):
    return not cell.startswith(KIT)


# ARCS
@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str                # the true input that switches
    rising: bool            # its edge
    side: tuple             # (pin, level) of the other inputs
    output_rises: bool


def arcs(cell):
    """Every arc to the true output, in every side state where that output moves."""
    inputs, _, form = FUNCTIONS[family(cell)]
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = form(*(side.get(name, 0) for name in inputs), equations.BITS)
            high = form(*(side.get(name, 1) if name != pin else 1 for name in inputs), equations.BITS)
            if low == high:
                continue
            for rising in (True, False):
                found.append(Arc(cell, pin, rising, tuple(side.items()), (high if rising else low) == 1))
    return found


# DECK
@dataclass
class Deck:
    title: str
    lines: list = field(default_factory=list)
    control: list = field(default_factory=list)
    wanted: list = field(default_factory=list)
    may_fail: list = field(default_factory=list)

    def text(self, header, netlist):
        return "\n".join([self.title, f".include {header}", f".include {netlist}", "", "VDRIVE vdrive 0 {vdd}",
                          *self.lines, "", ".control", *self.control, f"echo {DONE}", ".endc", ".end"]) + "\n"


def ports_of(circuits, cell):
    circuit = circuits.get(cell.lower())
    if circuit is None:
        raise KitError(f"the netlist holds no .subckt {cell}")
    return circuit.ports


def instance(name, cell, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise KitError(f"{cell} has ports {', '.join(missing)} that the bench does not connect")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def driven(deck, circuits, tag, rail, start, end, at_ns):
    """A buf_2 from the driver supply drives the net tag_rail from a ramp at its input, start to end volts."""
    source = f"{tag}_{rail}_ramp"
    if start == end:
        deck.lines.append(f"V{source} {source} 0 {start:g}")
    else:
        deck.lines.append(f"V{source} {source} 0 PWL(0 {start:g} {at_ns:g}n {start:g} {at_ns + RAMP_NS:g}n {end:g})")
    nodes = {"A": source, "X": f"{tag}_{rail}_driven", "VPWR": "vdrive", "VPB": "vdrive", "VGND": "0", "VNB": "0"}
    deck.lines.append(instance(f"X{tag}_{rail}_driver", DRIVER, ports_of(circuits, DRIVER), nodes))
    # A zero-volt source in series with each pin, so that the charge into the pin can be read.
    deck.lines.append(f"V{tag}_{rail}_sense {tag}_{rail}_driven {tag}_{rail} 0")
    return f"{tag}_{rail}"


def arc_deck(circuits, cells, vdd):
    deck = Deck(f"kit bench: the arcs of {len(cells)} cells, each rail from a {DRIVER}")
    plan = []
    for cell in cells:
        inputs, output, _ = FUNCTIONS[family(cell)]
        for number, arc in enumerate(arcs(cell)):
            tag = f"{cell.split('__')[-1]}_{number}"
            levels = dict(arc.side)
            nodes = {"VPWR": f"{tag}_vdd", "VPB": f"{tag}_vdd", "VGND": "0", "VNB": "0"}
            deck.lines.append(f"V{tag}_supply {tag}_vdd 0 {vdd:g}")
            for pin in inputs:
                rails = [(pin, False), (f"{pin}_N", True)] if dual(cell) else [(pin, False)]
                for rail, inverted in rails:
                    if pin == arc.pin:
                        start, end = (vdd, 0.0) if arc.rising == inverted else (0.0, vdd)
                        nodes[rail] = driven(deck, circuits, tag, rail, start, end, START_NS)
                    else:
                        # Held rails sit on the ideal supplies, which a driver's output matches once it settles.
                        nodes[rail] = "vdrive" if levels[pin] != inverted else "0"
            outputs = [output, f"{output}_N"] if dual(cell) else [output]
            for rail in outputs:
                nodes[rail] = f"{tag}_{rail}"
                deck.lines.append(f"C{tag}_{rail} {tag}_{rail} 0 {LOAD_FF}f")
            deck.lines.append(instance(f"X{tag}", cell, ports_of(circuits, cell), nodes))
            plan.append((tag, arc))

            # MEASURES
            end = START_NS + WINDOW_NS
            deck.control += [
                f"meas tran {tag}_cross when v({tag}_{output})={vdd / 2:g} td={START_NS:g}n cross=1",
                f"meas tran {tag}_static find i(v{tag}_supply) at={START_NS / 2:g}n",
                f"meas tran {tag}_charge integ i(v{tag}_supply) from={START_NS:g}n to={end:g}n",
                f"meas tran {tag}_pin integ i(v{tag}_{arc.pin}_sense) from={START_NS:g}n to={end:g}n"]
            deck.may_fail.append(f"{tag}_cross")
            deck.wanted += [f"{tag}_static", f"{tag}_charge", f"{tag}_pin"]
    deck.control.insert(0, f"tran {STEP_PS}p {START_NS + WINDOW_NS:g}n")
    return deck, plan


def leakage_deck(circuits, cells, vdd):
    """Every input state of every cell, each its own supply, its inputs tied to the rails."""
    deck = Deck("kit bench: leakage of every input state")
    plan = []
    for cell in cells:
        inputs, output, _ = FUNCTIONS[family(cell)]
        for number, levels in enumerate(itertools.product((0, 1), repeat=len(inputs))):
            tag = f"{cell.split('__')[-1]}_state{number}"
            nodes = {"VPWR": f"{tag}_vdd", "VPB": f"{tag}_vdd", "VGND": "0", "VNB": "0"}
            for pin, level in zip(inputs, levels):
                nodes[pin] = "vdrive" if level else "0"
                if dual(cell):
                    nodes[f"{pin}_N"] = "0" if level else "vdrive"
            for rail in ([output, f"{output}_N"] if dual(cell) else [output]):
                nodes[rail] = f"{tag}_{rail}"
            deck.lines += [f"V{tag}_supply {tag}_vdd 0 {vdd:g}", instance(f"X{tag}", cell, ports_of(circuits, cell), nodes)]
            deck.control += [f"let {tag}_current = i(v{tag}_supply)", f"print {tag}_current"]
            deck.wanted.append(f"{tag}_current")
            plan.append((cell, tag))
    deck.control.insert(0, "op")
    return deck, plan


# THE COMPRESSORS
def compressor_deck(circuits, side, vdd):
    """All 16 inputs of a compressor in counting order, each input rail from a buf_2 and 10 fF on every output rail.
    ours: the two cells joined by ideal nodes; kit: o22a, inv_1 and a221o; macro: trz16_cmp42_opt whole."""
    deck = Deck(f"kit bench: the compressor walk, {side}")
    tag = side
    nodes = {}
    for bit, name in enumerate(("X1", "X2", "X3", "X4")):
        levels = [(vector >> bit) & 1 for vector in range(16)]
        rails = [(name, False), (f"{name}_N", True)] if side != "kit" else [(name, False)]
        for rail, inverted in rails:
            source = f"{tag}_{rail}_ramp"
            points = [(0.0, levels[0] != inverted)]
            for vector in range(1, 16):
                if levels[vector] != levels[vector - 1]:
                    start = vector * PERIOD_NS
                    points += [(start, levels[vector - 1] != inverted), (start + RAMP_NS, levels[vector] != inverted)]
            deck.lines.append(f"V{source} {source} 0 PWL({' '.join(f'{t:g}n {vdd * v:g}' for t, v in points)})")
            driver = {"A": source, "X": f"{tag}_{rail}", "VPWR": "vdrive", "VPB": "vdrive", "VGND": "0", "VNB": "0"}
            deck.lines.append(instance(f"X{tag}_{rail}_driver", DRIVER, ports_of(circuits, DRIVER), driver))
            nodes[rail] = f"{tag}_{rail}"
    supply = {"VPWR": f"{tag}_vdd", "VPB": f"{tag}_vdd", "VGND": "0", "VNB": "0"}
    deck.lines.append(f"V{tag}_supply {tag}_vdd 0 {vdd:g}")
    outputs = {"Carry": f"{tag}_carry", "Sum": f"{tag}_sum"}
    if side == "kit":
        o22a, inverter, a221o = COMPRESSOR["kit"]
        x = [nodes[name] for name in ("X1", "X2", "X3", "X4")]
        deck.lines += [
            instance(f"X{tag}_carry", o22a, ports_of(circuits, o22a), {**supply, "A1": x[0], "A2": x[1], "B1": x[2],
                                                                       "B2": x[3], "X": outputs["Carry"]}),
            instance(f"X{tag}_not_carry", inverter, ports_of(circuits, inverter),
                     {**supply, "A": outputs["Carry"], "Y": f"{tag}_carry_n"}),
            instance(f"X{tag}_sum", a221o, ports_of(circuits, a221o), {**supply, "A1": x[0], "A2": x[1], "B1": x[2],
                                                                      "B2": x[3], "C1": f"{tag}_carry_n",
                                                                      "X": outputs["Sum"]})]
    else:
        outputs.update({"Carry_N": f"{tag}_carry_n", "Sum_N": f"{tag}_sum_n"})
        pins = {f"{pin}{rail}": nodes[f"{name}{rail}"] for pin, name in zip(("A1", "A2", "B1", "B2"),
                                                                           ("X1", "X2", "X3", "X4"))
                for rail in ("", "_N")}
        if side == "ours":
            oa22, ao221 = COMPRESSOR["ours"]
            deck.lines += [
                instance(f"X{tag}_carry", oa22, ports_of(circuits, oa22),
                         {**supply, **pins, "X": outputs["Carry"], "X_N": outputs["Carry_N"]}),
                instance(f"X{tag}_sum", ao221, ports_of(circuits, ao221),
                         {**supply, **pins, "C1": outputs["Carry_N"], "C1_N": outputs["Carry"], "X": outputs["Sum"],
                          "X_N": outputs["Sum_N"]})]
        else:
            macro = {**{rail: net for rail, net in nodes.items()}, **outputs, "VPWR": f"{tag}_vdd", "VGND": "0"}
            deck.lines.append(instance(f"X{tag}_macro", MACRO, ports_of(circuits, MACRO), macro))
    for rail, net in outputs.items():
        deck.lines.append(f"C{tag}_{rail} {net} 0 {LOAD_FF}f")

    # MEASURES
    walk = [equations.compressor(*[(vector >> bit) & 1 for bit in range(4)]) for vector in range(16)]
    deck.control.insert(0, f"tran {STEP_PS * 2}p {16 * PERIOD_NS:g}n")
    deck.control.append(f"meas tran {tag}_charge integ i(v{tag}_supply) from=0n to={16 * PERIOD_NS:g}n")
    deck.wanted.append(f"{tag}_charge")
    for vector in range(16):
        end = (vector + 1) * PERIOD_NS - 0.05
        for name, position in (("Carry", 0), ("Sum", 1)):
            measure = f"{tag}_{name.lower()}_{vector}"
            deck.control.append(f"meas tran {measure} find v({outputs[name]}) at={end:g}n")
            deck.wanted.append(measure)
            if vector and walk[vector][position] != walk[vector - 1][position]:
                deck.control.append(f"meas tran {measure}_cross when v({outputs[name]})={vdd / 2:g} "
                                    f"td={vector * PERIOD_NS:g}n cross=1")
                deck.may_fail.append(f"{measure}_cross")
    return deck, walk


def compressor_leakage_deck(circuits, vdd):
    """Each compressor of the walk in each of its 16 input states, its inputs tied to the rails, for the leakage."""
    deck = Deck("kit bench: leakage of the compressors in every input state")
    for side in ("ours", "kit", "macro"):
        for vector in range(16):
            tag = f"{side}_state{vector}"
            supply = {"VPWR": f"{tag}_vdd", "VPB": f"{tag}_vdd", "VGND": "0", "VNB": "0"}
            deck.lines.append(f"V{tag}_supply {tag}_vdd 0 {vdd:g}")
            levels = {name: (vector >> bit) & 1 for bit, name in enumerate(("X1", "X2", "X3", "X4"))}
            rails = {name: "vdrive" if level else "0" for name, level in levels.items()}
            rails.update({f"{name}_N": "0" if level else "vdrive" for name, level in levels.items()})
            carry, carry_n, total, total_n = (f"{tag}_{net}" for net in ("carry", "carry_n", "sum", "sum_n"))
            if side == "kit":
                o22a, inverter, a221o = COMPRESSOR["kit"]
                x = [rails[name] for name in ("X1", "X2", "X3", "X4")]
                deck.lines += [
                    instance(f"X{tag}_carry", o22a, ports_of(circuits, o22a),
                             {**supply, "A1": x[0], "A2": x[1], "B1": x[2], "B2": x[3], "X": carry}),
                    instance(f"X{tag}_not_carry", inverter, ports_of(circuits, inverter),
                             {**supply, "A": carry, "Y": carry_n}),
                    instance(f"X{tag}_sum", a221o, ports_of(circuits, a221o),
                             {**supply, "A1": x[0], "A2": x[1], "B1": x[2], "B2": x[3], "C1": carry_n, "X": total})]
            else:
                pins = {f"{pin}{rail}": rails[f"{name}{rail}"] for pin, name in zip(("A1", "A2", "B1", "B2"),
                                                                                  ("X1", "X2", "X3", "X4"))
                        for rail in ("", "_N")}
                if side == "ours":
                    oa22, ao221 = COMPRESSOR["ours"]
                    deck.lines += [
                        instance(f"X{tag}_carry", oa22, ports_of(circuits, oa22),
                                 {**supply, **pins, "X": carry, "X_N": carry_n}),
                        instance(f"X{tag}_sum", ao221, ports_of(circuits, ao221),
                                 {**supply, **pins, "C1": carry_n, "C1_N": carry, "X": total, "X_N": total_n})]
                else:
                    macro = {**rails, "Carry": carry, "Carry_N": carry_n, "Sum": total, "Sum_N": total_n,
                             "VPWR": f"{tag}_vdd", "VGND": "0"}
                    deck.lines.append(instance(f"X{tag}_macro", MACRO, ports_of(circuits, MACRO), macro))
            deck.control += [f"let {tag}_current = i(v{tag}_supply)", f"print {tag}_current"]
            deck.wanted.append(f"{tag}_current")
    deck.control.insert(0, "op")
    return deck


# FIGURES
@dataclass
class CellFigures:
    cell: str
    delay_ns: float             # slowest arc to the true output, from its driver's input
    energy_fj: float            # mean over the arcs, per output transition, drivers excluded
    rising_energy_fj: float     # the least over the arcs where the true output rises
    leakage_nw: float           # mean over the input states
    capacitance_ff: float       # largest input pin, per rail
    area_um2: float
    missed: int = 0             # arcs whose output never crossed half the supply


def cell_figures(cell, plan, values, leakage, vdd, area):
    delays, energies, rising, capacitances, missed = [], [], [], [], 0
    for tag, arc in plan:
        if arc.cell != cell:
            continue
        cross = values.get(f"{tag}_cross")
        if cross is None:
            missed += 1
        else:
            delays.append(cross * 1e9 - (START_NS + RAMP_NS / 2))
        static = values[f"{tag}_static"]
        energy = -vdd * (values[f"{tag}_charge"] - static * WINDOW_NS * 1e-9) * 1e15
        energies.append(energy)
        if arc.output_rises:
            rising.append(energy)
        capacitances.append(abs(values[f"{tag}_pin"]) / vdd * 1e15)
    if not delays:
        raise KitError(f"{cell}: no arc moved its output")
    return CellFigures(cell, max(delays), sum(energies) / len(energies), min(rising), leakage[cell],
                       max(capacitances), area, missed)


def leakage_figures(plan, values, vdd):
    totals = {}
    for cell, tag in plan:
        totals.setdefault(cell, []).append(-values[f"{tag}_current"] * vdd * 1e9)
    return {cell: sum(found) / len(found) for cell, found in totals.items()}


def worst_ratio(figures):
    """The pair whose delay ratio, ours over the kit's, is largest, and that ratio; the first of equals."""
    if not figures:
        raise KitError("no pair to compare")
    ratios = [(ours.delay_ns / kit.delay_ns, ours.cell, kit.cell) for ours, kit in figures]
    return max(ratios, key=lambda entry: entry[0])


def walk_figures(tag, walk, values, leakage_values, vdd, area):
    delays, missed, wrong = [], 0, 0
    for vector in range(16):
        for name, position in (("Carry", 0), ("Sum", 1)):
            level = values[f"{tag}_{name.lower()}_{vector}"]
            if abs(level - vdd * walk[vector][position]) > 0.1 * vdd:
                wrong += 1
            if vector and walk[vector][position] != walk[vector - 1][position]:
                cross = values.get(f"{tag}_{name.lower()}_{vector}_cross")
                if cross is None:
                    missed += 1
                else:
                    delays.append(cross * 1e9 - (vector * PERIOD_NS + RAMP_NS / 2))
    leakage = sum(-leakage_values[f"{tag}_state{vector}_current"] * vdd * 1e9 for vector in range(16)) / 16
    energy = -vdd * values[f"{tag}_charge"] * 1e15 / 15
    return {"delay_ns": max(delays) if delays else None, "energy_fj": energy, "leakage_nw": leakage,
            "area_um2": area, "wrong": wrong, "missed": missed}


# RUNS
def read_values(deck, text, source="log"):
    try:
        return spice.read_log(text, deck.wanted, deck.may_fail, source, DONE)
    except spice.SpiceError as error:
        raise KitError(str(error)) from None


def simulate(deck, header, netlist, folder, stem):
    try:
        output = spice.run(deck.text(header, netlist), folder, stem)
    except spice.SpiceError as error:
        raise KitError(str(error)) from None
    return read_values(deck, output, Path(folder) / f"{stem}.log")


def areas(lef_paths):
    sizes = read_sizes(lef_paths)
    return {cell: width * height for cell, (width, height) in sizes.items()}


def run(header, netlist, folder, vdd, lef_paths):
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder)
    try:
        circuits = read_netlist(netlist.read_text(), netlist)
    except OSError as error:
        raise KitError(f"{netlist}: cannot read ({error.strerror})") from None
    except MarginError as error:
        raise KitError(str(error)) from None
    area = areas(lef_paths)
    cells = [cell for pair in PAIRS for cell in pair]
    missing = sorted({*cells, *COMPRESSOR["kit"], MACRO} - set(area))
    if missing:
        raise KitError(f"no LEF size for {', '.join(missing)}")

    deck, leakage_plan = leakage_deck(circuits, cells, vdd)
    leakage = leakage_figures(leakage_plan, simulate(deck, header, netlist, folder, "leakage"), vdd)
    deck, plan = arc_deck(circuits, cells, vdd)
    values = simulate(deck, header, netlist, folder, "arcs")
    pairs = [tuple(cell_figures(cell, plan, values, leakage, vdd, area[cell]) for cell in pair) for pair in PAIRS]

    static = simulate(compressor_leakage_deck(circuits, vdd), header, netlist, folder, "compressor_leakage")
    walks = {}
    for side in ("ours", "kit", "macro"):
        deck, walk = compressor_deck(circuits, side, vdd)
        cells_area = (area[MACRO] if side == "macro" else
                      sum(area[cell] for cell in COMPRESSOR["ours" if side == "ours" else "kit"]))
        values = simulate(deck, header, netlist, folder, f"walk_{side}")
        walks[side] = walk_figures(side, walk, values, static, vdd, cells_area)
    return pairs, walks


# REPORT
def report(pairs, walks):
    ratio, ours, kit = worst_ratio(pairs)
    lines = ["| ours | delay ns | energy fJ | leakage nW | pin fF | area um2 | kit | delay ns | energy fJ | leakage nW | "
             "pin fF | area um2 | ratio |", "|" + "---|" * 13]
    for mine, theirs in pairs:
        row = [mine.cell, f"{mine.delay_ns:.3f}", f"{mine.energy_fj:.1f}", f"{mine.leakage_nw:.3f}",
               f"{mine.capacitance_ff:.2f}", f"{mine.area_um2:.2f}", theirs.cell, f"{theirs.delay_ns:.3f}",
               f"{theirs.energy_fj:.1f}", f"{theirs.leakage_nw:.3f}", f"{theirs.capacitance_ff:.2f}",
               f"{theirs.area_um2:.2f}", f"{mine.delay_ns / theirs.delay_ns:.3f}"]
        lines.append("| " + " | ".join(row) + " |")
        for figures in (mine, theirs):
            if figures.missed:
                lines.append(f"{figures.cell}: {figures.missed} arcs whose output never crossed half the supply")
    lines += ["", "| compressor | worst delay ns | energy per input change fJ | leakage nW | area um2 | wrong levels |",
              "|---|---|---|---|---|---|"]
    names = {"ours": "trz16_dcvs_oa22_2 and ao221_2, joined by ideal nodes",
             "kit": "o22a_2, inv_1 and a221o_2, joined by ideal nodes", "macro": f"{MACRO}, with its wiring and tap"}
    for side, figures in walks.items():
        delay = f"{figures['delay_ns']:.3f}" if figures["delay_ns"] is not None else "none measured"
        lines.append(f"| {names[side]} | {delay} | {figures['energy_fj']:.1f} | {figures['leakage_nw']:.3f} | "
                     f"{figures['area_um2']:.2f} | {figures['wrong']} |")
    verdict = "within" if ratio <= 1.0 else "over"
    lines += ["", f"worst pair {ours} against {kit}, {ratio:.3f}, {verdict} the stretch row's 1.0",
              f"delay_ratio = {ratio!r}"]
    return lines


def main():
    try:
        settings = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise KitError(f"{name} is not set; the kit bench runs under signoff")
            settings[name] = os.environ[name]
        try:
            vdd = float(settings["SIGNOFF_VDD"])
        except ValueError:
            raise KitError(f"SIGNOFF_VDD is {settings['SIGNOFF_VDD']!r}, not a number") from None
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        lefs = ["lef/trz16.lef", "lef/trz16_cmp42_opt.lef",
                root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"]
        pairs, walks = run(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"], vdd, lefs)
        print("\n".join(report(pairs, walks)))
    except KitError as error:
        print(f"kit bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
