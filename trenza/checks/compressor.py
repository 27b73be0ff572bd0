import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from trenza import equations, spice
from trenza.block import MACRO_INPUTS, MACRO_OUTPUTS
from trenza.checks.margin import MarginError, read_netlist, top_cells

SUPPLIES = ("VGND", "VPWR")
RAILS = tuple(rail for name in MACRO_OUTPUTS for rail in (name, f"{name}_N"))
VECTORS = 16

# BENCH CONDITIONS
PERIOD_NS = 4           # each input vector
EDGE_NS = 0.1           # 0 to 100 %, both rails of a pair together
SAMPLE_NS = 0.05        # before the next vector
STEP_PS = 10            # largest time step
BAND = 0.1              # a level within 10 % of its rail is a logic level

DONE = "compressor deck finished"


class CompressorError(RuntimeError):
    pass


# EXPECTED VALUES
def expected(form, vector):
    """Carry and Sum of one input vector, X1 on bit 0."""
    levels = [(vector >> bit) & 1 for bit in range(4)]
    if form == "optimized":
        return equations.compressor(*levels)
    if form == "original":
        return equations.carry_form4(*levels, equations.BITS), equations.sum_form5(*levels, equations.BITS)
    raise CompressorError(f"no form {form!r}; the forms are optimized and original")


def rails(form, vector):
    carry, total = expected(form, vector)
    return {"Carry": carry, "Carry_N": 1 - carry, "Sum": total, "Sum_N": 1 - total}


# DECK
def rail_source(name, node, bits, vdd):
    """A PWL source that walks the vectors, ramping at each change of its bit."""
    points = [(0.0, bits[0])]
    for vector in range(1, len(bits)):
        if bits[vector] != bits[vector - 1]:
            start = vector * PERIOD_NS
            points += [(start, bits[vector - 1]), (start + EDGE_NS, bits[vector])]
    pairs = " ".join(f"{time:g}n {level * vdd:g}" for time, level in points)
    return f"{name} {node} 0 PWL({pairs})"


def instance(name, ports, connections, cell):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise CompressorError(f"{cell} has ports {', '.join(missing)} that the bench does not drive")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def build_deck(cell, ports, header, netlist, form, vdd):
    """All 16 vectors in one transient, with each output pair driving the X1 pair of another macro."""
    known = (*[f"{name}{rail}" for name in MACRO_INPUTS for rail in ("", "_N")], *RAILS, *SUPPLIES)
    unknown = [port for port in ports if port not in known]
    missing = [port for port in known if port not in ports]
    if unknown or missing:
        found = f"has ports {', '.join(unknown)}" if unknown else f"has no port {', '.join(missing)}"
        raise CompressorError(f"{cell} {found}; a compressor macro has X1 to X4, Carry and Sum, each with its _N "
                              f"rail, VGND and VPWR")
    lines = [f"compressor bench of {cell}, {form} form, all {VECTORS} input vectors", "",
             f".include {header}", f".include {netlist}", "", "* SUPPLIES", "VPWR vpwr 0 {vdd}", "VGND vgnd 0 0", "",
             "* INPUT RAILS", "* Both rails of a pair ramp together and cross at 50 %, as a DCVSL driver drives them."]
    for bit, name in enumerate(MACRO_INPUTS):
        bits = [(vector >> bit) & 1 for vector in range(VECTORS)]
        lines.append(rail_source(f"V{name}", name.lower(), bits, vdd))
        lines.append(rail_source(f"V{name}_N", f"{name.lower()}_n", [1 - level for level in bits], vdd))

    connections = {"VGND": "vgnd", "VPWR": "vpwr", **{rail: rail.lower() for rail in RAILS}}
    connections.update({f"{name}{rail}": f"{name.lower()}{rail.lower()}" for name in MACRO_INPUTS for rail in ("", "_N")})
    lines += ["", "* DEVICE UNDER TEST", instance("Xdut", ports, connections, cell), "",
              "* NEXT STAGES", "* Each output pair drives X1 of a compressor whose other inputs rest at 0."]
    for output in MACRO_OUTPUTS:
        load = {"VGND": "vgnd", "VPWR": "vpwr", "X1": output.lower(), "X1_N": f"{output.lower()}_n"}
        for name in MACRO_INPUTS[1:]:
            load.update({name: "vgnd", f"{name}_N": "vpwr"})
        load.update({rail: f"{output.lower()}_load_{rail.lower()}" for rail in RAILS})
        lines.append(instance(f"Xload_{output.lower()}", ports, load, cell))

    # MEASURES
    wanted, may_fail, measures = [], [], []
    for vector in range(VECTORS):
        sample = (vector + 1) * PERIOD_NS - SAMPLE_NS
        for rail in RAILS:
            measures.append(f"meas tran {rail.lower()}_{vector} find v({rail.lower()}) at={sample:g}n")
            wanted.append(f"{rail.lower()}_{vector}")
            if vector and rails(form, vector)[rail] != rails(form, vector - 1)[rail]:
                measures.append(f"meas tran {rail.lower()}_{vector}_cross when v({rail.lower()})={vdd / 2:g} "
                                f"td={vector * PERIOD_NS:g}n cross=1")
                may_fail.append(f"{rail.lower()}_{vector}_cross")
    lines += ["", ".control", "tran {step}p {stop}n".format(step=STEP_PS, stop=VECTORS * PERIOD_NS),
              "let supply = v(vpwr)", "meas tran supply find v(vpwr) at=0", *measures, f"echo {DONE}", ".endc",
              ".end"]
    wanted.append("supply")
    return "\n".join(lines) + "\n", wanted, may_fail


# FIGURES
@dataclass
class Vector:
    number: int
    levels: dict            # rail -> volts at the end of the vector
    expected: dict          # rail -> 0 or 1
    delays: dict            # rail -> ns from the inputs' 50 % crossing, for the rails that switch

    def read(self, rail, vdd):
        """0 or 1 where the level lies within the band of a rail, else None."""
        level = self.levels[rail]
        if level <= BAND * vdd:
            return 0
        if level >= (1 - BAND) * vdd:
            return 1
        return None

    def mismatched(self, vdd):
        return any(self.read(rail, vdd) != self.expected[rail] for rail in RAILS)

    def error(self, vdd):
        """2 Carry + Sum against the count of ones, with each true rail read at half the supply."""
        carry = int(self.levels["Carry"] > vdd / 2)
        total = int(self.levels["Sum"] > vdd / 2)
        return 2 * carry + total - bin(self.number).count("1")


def vectors(values, form, vdd):
    found = []
    for vector in range(VECTORS):
        wanted = rails(form, vector)
        delays = {}
        if vector:
            before = rails(form, vector - 1)
            for rail in RAILS:
                if wanted[rail] != before[rail]:
                    cross = values.get(f"{rail.lower()}_{vector}_cross")
                    delays[rail] = None if cross is None else cross * 1e9 - (vector * PERIOD_NS + EDGE_NS / 2)
        found.append(Vector(vector, {rail: values[f"{rail.lower()}_{vector}"] for rail in RAILS}, wanted, delays))
    return found


def figures(found, vdd):
    errors = [vector.error(vdd) for vector in found]
    delays = [delay for vector in found for delay in vector.delays.values() if delay is not None]
    missed = sum(1 for vector in found for delay in vector.delays.values() if delay is None)
    return {"mismatches": sum(vector.mismatched(vdd) for vector in found),
            "error_vectors": sum(1 for error in errors if error),
            "worst_error": max(abs(error) for error in errors),
            "worst_delay_ns": max(delays) if delays else None,
            "unmeasured_edges": missed}


def format_number(value):
    return str(value) if isinstance(value, int) else repr(float(value))


def report(found, vdd, cell, form):
    result = figures(found, vdd)
    lines = [f"{cell}, {form} form, {VECTORS} vectors of {PERIOD_NS} ns, levels read {SAMPLE_NS} ns before each next "
             f"vector", "| X4 X3 X2 X1 | Carry | Carry_N | Sum | Sum_N | error | slowest output ns |",
             "|---|---|---|---|---|---|---|"]
    for vector in found:
        bits = " ".join(str((vector.number >> bit) & 1) for bit in (3, 2, 1, 0))
        levels = [f"{vector.levels[rail]:.3f}" + ("" if vector.read(rail, vdd) == vector.expected[rail] else " wrong")
                  for rail in RAILS]
        error = vector.error(vdd)
        measured = [delay for delay in vector.delays.values() if delay is not None]
        slowest = f"{max(measured):.3f}" if measured else "none switches" if not vector.delays else "not measured"
        lines.append(f"| {bits} | {' | '.join(levels)} | {f'{error:+d}' if error else '0'} | {slowest} |")
    errors = [f"{''.join(str((vector.number >> bit) & 1) for bit in (3, 2, 1, 0))} {vector.error(vdd):+d}"
              for vector in found if vector.error(vdd)]
    lines.append(f"error vectors (X4 X3 X2 X1): {', '.join(errors) or 'none'}")
    if result["unmeasured_edges"]:
        lines.append(f"{result['unmeasured_edges']} output edges of the walk never crossed half the supply")
    lines += [f"{name} = {format_number(result[name])}" for name in ("mismatches", "error_vectors", "worst_error")]
    if result["worst_delay_ns"] is not None:
        lines.append(f"worst_delay_ns = {format_number(result['worst_delay_ns'])}")
    return lines


# BENCH
def read_log(text, wanted, may_fail, source="log"):
    try:
        return spice.read_log(text, wanted, may_fail, source, DONE)
    except spice.SpiceError as error:
        raise CompressorError(str(error)) from None


def find_macro(netlist):
    try:
        circuits = read_netlist(netlist.read_text(), netlist)
    except OSError as error:
        raise CompressorError(f"{netlist}: cannot read ({error.strerror})") from None
    except MarginError as error:
        raise CompressorError(str(error)) from None
    tops = [name for name in top_cells(circuits) if set(RAILS) <= set(circuits[name.lower()].ports)]
    if len(tops) != 1:
        raise CompressorError(f"{netlist}: {len(tops)} top cells with the ports {', '.join(RAILS)} "
                              f"({', '.join(tops) or 'none'}), expected one compressor macro")
    return tops[0], circuits[tops[0].lower()].ports


def run(header, netlist, folder, vdd, form):
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder)
    if not header.is_file():
        raise CompressorError(f"{header}: no such header")
    cell, ports = find_macro(netlist)
    text, wanted, may_fail = build_deck(cell, ports, header, netlist, form, vdd)
    try:
        output = spice.run(text, folder, "compressor")
    except spice.SpiceError as error:
        raise CompressorError(str(error)) from None
    values = read_log(output, wanted, may_fail, folder / "compressor.log")
    if abs(values["supply"] - vdd) > 1e-3:
        raise CompressorError(f"the deck ran at {values['supply']} V, not the corner's {vdd} V")
    return cell, vectors(values, form, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trenza.checks.compressor",
                                     description="all 16 inputs of a compressor macro in one ngspice run, under signoff")
    parser.add_argument("--form", required=True, choices=("optimized", "original"))
    arguments = parser.parse_args(argv)
    try:
        settings = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise CompressorError(f"{name} is not set; the compressor bench runs under signoff")
            settings[name] = os.environ[name]
        try:
            vdd = float(settings["SIGNOFF_VDD"])
        except ValueError:
            raise CompressorError(f"SIGNOFF_VDD is {settings['SIGNOFF_VDD']!r}, not a number") from None
        cell, found = run(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"], vdd,
                          arguments.form)
        print("\n".join(report(found, vdd, cell, arguments.form)))
    except CompressorError as error:
        print(f"compressor bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
