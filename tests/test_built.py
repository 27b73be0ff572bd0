import json
import re

import pytest

from conftest import ROOT
from trenza import check, spice
from trenza.checks import kit
from trenza.checks.kit import Arc
from trenza.checks.margin import read_netlist

# These run after `make test` has built the library and signed it off, on what that left under build/.
pytestmark = pytest.mark.built

MARGIN_LOG = ROOT / "build" / "signoff" / "trz16" / "spec" / "margin" / "ss_100C_1v60" / "command.log"


def library_margin(cell, models):
    """Contention, flip time and rail gap of one cell in the table that the library's margin bench printed."""
    if not MARGIN_LOG.is_file():
        pytest.fail(f"{MARGIN_LOG}: no margin bench output; run signoff run signoff/trz16.toml first")
    for line in MARGIN_LOG.read_text().splitlines():
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(cells) == 9 and cells[0] == cell and cells[1] == models:
            return float(cells[5]), float(cells[6]), float(cells[7])
    pytest.fail(f"{MARGIN_LOG}: no row of {cell} with the {models} models")


def test_check_gives_the_margin_of_the_library_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines, passed, _ = check.run(ROOT / "build" / "t16" / "trz16_dcvs_ao221_2", ["ss"], scratch=tmp_path / "scratch")
    assert passed, "\n".join(lines)
    found = {}
    for line in lines:
        row = re.match(r"\| (\w+) \| ss_100C_1v60 \| margin\.(\w+) \| ([-\d.e+]+) \|", line)
        if row:
            found[row[2]] = float(row[3])
    contention, flip, gap = library_margin("trz16_dcvs_ao221_2", "ss")
    skew = library_margin("trz16_dcvs_ao221_2", "fs")[0]
    assert found["contention_pct"] == pytest.approx(contention, rel=0.01)
    assert found["skew_contention_pct"] == pytest.approx(max(skew, library_margin("trz16_dcvs_ao221_2", "sf")[0]),
                                                        rel=0.01)
    assert found["flip_ns"] == pytest.approx(flip, rel=0.01)
    assert found["rail_gap_pct"] == pytest.approx(gap, rel=0.01, abs=1e-3)


# KIT BENCH, A SECOND SIMULATION
KIT_RUN = ROOT / "build" / "signoff" / "trz16" / "spec" / "kit" / "tt_025C_1v80"
VDD = 1.8


def one_arc_deck(cell, header, netlist, ports):
    """A1 rises with A2 low, B1 high and B2 low, so X rises; written here apart from the bench's own decks."""
    dual = cell.startswith("trz16_")
    levels = {"A2": 0, "B1": 1, "B2": 0}
    nodes = {"VPWR": "vdut", "VPB": "vdut", "VGND": "0", "VNB": "0", "A1": "a1", "X": "x"}
    lines = [f"one arc of {cell}, written for the test", f".include {header}", f".include {netlist}",
             f"VDUT vdut 0 {VDD}", f"VDRIVE vdrive 0 {VDD}",
             f"VRAMP ramp 0 PWL(0 0 {kit.START_NS}n 0 {kit.START_NS + kit.RAMP_NS}n {VDD})",
             "XDRIVE ramp 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2", "CX x 0 10f"]
    if dual:
        nodes.update({"A1_N": "a1_n", "X_N": "x_n"})
        lines += [f"VRAMPN ramp_n 0 PWL(0 {VDD} {kit.START_NS}n {VDD} {kit.START_NS + kit.RAMP_NS}n 0)",
                  "XDRIVEN ramp_n 0 0 vdrive vdrive a1_n sky130_fd_sc_hd__buf_2", "CXN x_n 0 10f"]
    for pin, level in levels.items():
        nodes[pin] = "vdrive" if level else "0"
        if dual:
            nodes[f"{pin}_N"] = "0" if level else "vdrive"
    lines.append(f"XDUT {' '.join(nodes[port] for port in ports)} {cell}")
    end = kit.START_NS + kit.WINDOW_NS
    lines += [".control", f"tran 5p {end}n",
              f"meas tran cross when v(x)={VDD / 2} td={kit.START_NS}n cross=1",
              f"meas tran quiet find i(vdut) at={kit.START_NS / 2}n",
              f"meas tran charge integ i(vdut) from={kit.START_NS}n to={end}n", "echo done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("cell", ["trz16_dcvs_oa22_2", "sky130_fd_sc_hd__o22a_2"])
def test_kit_bench_arc_against_a_deck_of_its_own(tmp_path, cell):
    header, netlist = KIT_RUN / "header.spice", KIT_RUN / "cells.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no kit bench run; run signoff run signoff/trz16.toml first")
    circuits = read_netlist(netlist.read_text(), netlist)
    deck, plan = kit.arc_deck(circuits, [cell], VDD)
    values = kit.simulate(deck, header, netlist, tmp_path / "bench", "arcs")
    wanted = Arc(cell, "A1", True, (("A2", 0), ("B1", 1), ("B2", 0)), True)
    tag = next(tag for tag, arc in plan if arc == wanted)
    bench_delay = values[f"{tag}_cross"] * 1e9 - (kit.START_NS + kit.RAMP_NS / 2)
    bench_energy = -VDD * (values[f"{tag}_charge"] - values[f"{tag}_static"] * kit.WINDOW_NS * 1e-9) * 1e15

    output = spice.run(one_arc_deck(cell, header, netlist, circuits[cell.lower()].ports), tmp_path / "own", "arc")
    own = spice.read_log(output, ["cross", "quiet", "charge"], (), "arc", "done")
    own_delay = own["cross"] * 1e9 - (kit.START_NS + kit.RAMP_NS / 2)
    own_energy = -VDD * (own["charge"] - own["quiet"] * kit.WINDOW_NS * 1e-9) * 1e15
    assert bench_delay == pytest.approx(own_delay, rel=0.05)
    assert bench_energy == pytest.approx(own_energy, rel=0.05)

    # The 10 fF on X is charged from the supply as X rises: C V^2 = 32.4 fJ at 1.8 V, which the energy holds.
    load = 10e-15 * VDD ** 2 * 1e15
    assert load == pytest.approx(32.4)
    assert bench_energy > load


# CHARACTERISATION OF A TWO-RAIL CELL
# B1 of ao221_2 rising with A1, A2 and C1 low and B2 high drops X_N, the watched output, and raises X, which a slot of
# its own times in another side state. The energy of the slot must still take off the C V^2 of X's load.
AO221 = ROOT / "build" / "extracted" / "trz16_dcvs_ao221_2.spice"
AO221_RESULT = ROOT / "build" / "characterise" / "tt_025C_1v80" / "trz16_dcvs_ao221_2.json"
SIDE = {"A1": 0, "A2": 0, "B2": 1, "C1": 0}
ORDER = ("A1", "A1_N", "A2", "A2_N", "B1", "B1_N", "B2", "B2_N", "C1", "C1_N", "VGND", "VNB", "VPB", "VPWR", "X", "X_N")


def ao221_slot(point, folder):
    """Delay of X_N and the supply's energy beyond leakage, from a deck written here, with and without the C V^2 of
    X's load taken off."""
    from trenza.characterise import EDGE_START_NS, SLEW_HIGH, SLEW_LOW, window_ns

    result = json.loads(AO221_RESULT.read_text())
    corner = next(corner for corner in spice.load_corners(ROOT / "signoff" / "trz16.limits.toml")
                  if corner.name == result["corner"])
    vdd = corner.vdd
    slew, load = result["slews_ns"][point[0]], result["loads_pf"][point[1]]
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    end = window_ns(slew, load, result["drive"])
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "X": "x", "X_N": "xn"}
    lines = ["* trz16_dcvs_ao221_2, one slot, written for the test", *spice.corner_header(corner), f'.include "{AO221}"',
             f"vpwr vpwr 0 {vdd:g}", f"cx x 0 {load:g}p", f"cxn xn 0 {load:g}p"]
    for pin in ("A1", "A2", "B2", "C1"):
        nodes[pin], nodes[f"{pin}_N"] = ("vpwr", "0") if SIDE[pin] else ("0", "vpwr")
    nodes["B1"], nodes["B1_N"] = "b1", "b1n"
    lines += [f"vb1 b1 0 pwl(0 0 {EDGE_START_NS:g}n 0 {EDGE_START_NS + ramp:.6g}n {vdd:g})",
              f"vb1n b1n 0 pwl(0 {vdd:g} {EDGE_START_NS:g}n {vdd:g} {EDGE_START_NS + ramp:.6g}n 0)",
              f"xdut {' '.join(nodes[port] for port in ORDER)} trz16_dcvs_ao221_2"]
    middle = EDGE_START_NS + ramp / 2
    control = ["op", "let before = i(vpwr)", "print before",
               f"tran 0.1p {end:.6g}n 0 1p",
               f"meas tran cross when v(xn)={vdd / 2:g} fall=1",
               f"meas tran supply integ i(vpwr) from=0 to={end:.6g}n",
               f"meas tran after find i(vpwr) at={end * 0.999:.6g}n", "echo slot finished"]
    text = "\n".join([*lines, ".control", *control, ".endc", ".end", ""])
    values = spice.read_log(spice.run(text, folder, "slot"), ["before", "cross", "supply", "after"], (), "slot",
                            "slot finished")
    leaked = -vdd * (values["before"] * middle + values["after"] * (end - middle)) * 1e-9
    drawn = -vdd * values["supply"]
    charged = load * 1e-12 * vdd ** 2
    delay = values["cross"] * 1e9 - middle
    return result, delay, (drawn - leaked - charged) * 1e12, (drawn - leaked) * 1e12


# A listed miss: at grid point [3][3] the characteriser gives 0.104 pJ where a deck with a 1 ps step gives 0.092 pJ,
# 12.6 % more, outside the 10 % that the test asks; its transient takes a twentieth of the window as its largest step.
MID_GRID_MISS = pytest.mark.xfail(strict=True, reason="the characteriser's energy at [3][3] is 12.6 % over a 1 ps deck")


@pytest.mark.parametrize("point", [pytest.param((3, 3), marks=MID_GRID_MISS), (6, 6)])
def test_energy_of_a_slot_whose_other_output_also_moves(tmp_path, point):
    result, delay, energy, uncorrected = ao221_slot(point, tmp_path)
    arc = next(arc for arc in result["arcs"] if arc["input"] == "B1" and arc["rising"] and arc["output"] == "X_N")
    assert arc["side"] == SIDE
    table = arc["table"]
    assert table["delay_ns"][point[0]][point[1]] == pytest.approx(delay, rel=0.05)
    assert table["energy_pj"][point[0]][point[1]] == pytest.approx(energy, rel=0.1, abs=0.005)
    assert table["energy_pj"][point[0]][point[1]] != pytest.approx(uncorrected, rel=0.1, abs=0.005)


# SLICE4 AGAINST THE LIBERTY
TIMING_REPORT = ROOT / "build" / "block" / "slice4.timing.rpt"
PIN_LINE = re.compile(r"^\s*(?:(?P<cap>\d+\.\d+)\s+)?(?P<slew>\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+(?P<time>\d+\.\d+)\s+"
                      r"(?P<edge>[\^v])\s+(?P<instance>\w+)/(?P<pin>\w+)\s+\((?P<cell>\w+)\)\s*$")


def timing_report():
    if not TIMING_REPORT.is_file():
        pytest.fail(f"{TIMING_REPORT}: no timing report; run make block first")
    return TIMING_REPORT.read_text()


def worst_path(text, corner):
    """(cell, input pin, output pin, output edge, input slew, load, delay, arrival) of each cell on the worst path."""
    sections = text.split("Startpoint:")
    found = [section for section in sections if re.search(rf"^Corner: {corner}$", section, re.M)]
    assert len(found) == 1, f"{corner}: {len(found)} paths in the report"
    lines = [PIN_LINE.match(line) for line in found[0].splitlines()]
    lines = [line for line in lines if line]
    stages = []
    for entry, exit in zip(lines, lines[1:]):
        if entry["instance"] == exit["instance"] and entry["cap"] is None and exit["cap"] is not None:
            stages.append((exit["cell"], entry["pin"], exit["pin"], exit["edge"], float(entry["slew"]),
                           float(exit["cap"]), float(exit["delay"]), float(exit["time"])))
    assert stages, f"{corner}: no cell with its input and output pins in the report"
    return stages


def interpolate(indices, values, x, y):
    """OpenSTA's table model: bilinear between the nearest two points of each index, extrapolated at the ends."""
    def bracket(index, value):
        k = min(max(sum(1 for point in index if point <= value) - 1, 0), len(index) - 2)
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(indices[0], x)
    j, v = bracket(indices[1], y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1]
            + u * v * values[i + 1][j + 1])


def liberty_delay(library, cell, related, output, edge, slew, load):
    from liberty.parser import parse_liberty

    parsed = library if not isinstance(library, str) else parse_liberty(library)
    group = parsed.get_groups("cell", cell)[0]
    timings = [timing for timing in group.get_groups("pin", output)[0].get_groups("timing")
               if str(timing["related_pin"]).strip('"') == related]
    assert len(timings) == 1, (cell, output, related)
    table = timings[0].get_groups("cell_rise" if edge == "^" else "cell_fall")[0]
    template = parsed.get_groups("lu_table_template", table.args[0])[0]
    assert str(template["variable_1"]) == "input_net_transition"
    assert str(template["variable_2"]) == "total_output_net_capacitance"
    indices = [[float(value) for value in template.get_array(name)[0]] for name in ("index_1", "index_2")]
    values = [[float(value) for value in row] for row in table.get_array("values")]
    return interpolate(indices, values, slew, load)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_slice4_worst_path_against_the_liberty(corner):
    from liberty.parser import parse_liberty

    library = parse_liberty((ROOT / "lib" / f"trz16__{dict(tt='tt_025C_1v80', ss='ss_100C_1v60')[corner]}.lib")
                            .read_text())
    stages = worst_path(timing_report(), corner)
    assert len(stages) >= 3
    # The report gives slew, load and delay to 0.001, so the table is read over the square of slews and loads that
    # round to the printed ones.
    for cell, related, output, edge, slew, load, delay, _ in stages:
        reach = [liberty_delay(library, cell, related, output, edge, slew + ds, load + dc)
                 for ds in (-0.0005, 0.0005) for dc in (-0.0005, 0.0005)]
        assert min(reach) - 0.0005 <= delay <= max(reach) + 0.0005, (cell, related, output, edge, reach)
    assert sum(stage[6] for stage in stages) == pytest.approx(stages[-1][7], abs=0.003)


def test_interpolation_between_and_past_the_points():
    indices = ([0.0, 1.0, 3.0], [0.0, 2.0])
    values = [[0.0, 2.0], [1.0, 3.0], [3.0, 5.0]]
    assert interpolate(indices, values, 0.5, 1.0) == pytest.approx(1.5)
    assert interpolate(indices, values, 2.0, 0.0) == pytest.approx(2.0)
    assert interpolate(indices, values, 4.0, 3.0) == pytest.approx(7.0)
    assert interpolate(indices, values, -1.0, 0.0) == pytest.approx(-1.0)


# SLICE4 AREAS BY HAND
def test_slice4_areas_by_hand():
    # Core from the flow's rule: a square of logic area / 0.40 at a margin of 2 um, whose lower left corner the
    # floorplan moves up to the next site and row. Logic from the LEF sizes of the instances of block/slice4.v.
    sizes = {name: float(width) * float(height) for name, width, height in
             re.findall(r"^MACRO (\w+).*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", (ROOT / "lef" / "trz16.lef").read_text(),
                        re.M | re.S)}
    cells = re.findall(r"^\s*(trz16_\w+) \w+ \(", (ROOT / "block" / "slice4.v").read_text(), re.M)
    logic = sum(sizes[cell] for cell in cells)
    side = (logic / 0.40) ** 0.5
    die = side + 2 * 2.0
    first_site, first_row = -(-2.0 // 0.46) * 0.46, -(-2.0 // 5.44) * 5.44
    sites = int((2.0 + side - first_site + 1e-9) // 0.46)
    rows = int((2.0 + side - first_row + 1e-9) // 5.44)
    core = rows * sites * 0.46 * 5.44
    report = timing_report()
    figures = re.search(r"die ([\d.]+) x ([\d.]+) um, core ([\d.]+) um2\nlogic (\d+) instances, ([\d.]+) um2, "
                        r"([\d.]+) % of the core\ntaps and fills (\d+) instances, ([\d.]+) um2", report)
    assert figures, f"{TIMING_REPORT}: no area lines"
    assert (len(cells), f"{logic:.1f}") == (int(figures[4]), figures[5])
    assert (f"{die:.2f}", f"{die:.2f}", f"{core:.1f}") == figures.group(1, 2, 3)
    assert f"{100 * logic / core:.1f}" == figures[6]
    assert f"{int(figures[7]) * sizes['trz16_tap_1']:.1f}" == figures[8]


# BUFFER AND TIE CELL AGAINST DECKS OF THEIR OWN
TT = next(corner for corner in spice.load_corners(ROOT / "signoff" / "trz16.limits.toml") if corner.process == "tt")
TT_LIBERTY = ROOT / "lib" / f"trz16__{TT.name}.lib"


def extracted(cell):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no extracted netlist; run make models first")
    return netlist


def instance(cell, name, nodes):
    """An instance line with nodes given by port, in the order of the extracted netlist."""
    from trenza.characterise import read_ports

    supplies = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
    return f"{name} {' '.join({**supplies, **nodes}[port] for port in read_ports(extracted(cell), cell))} {cell}"


def own_deck(cell, lines, control, wanted, folder):
    netlist = extracted(cell)
    text = "\n".join([f"* {cell}, written for the test", *spice.corner_header(TT), f'.include "{netlist}"', *lines,
                      ".control", *control, "echo deck finished", ".endc", ".end", ""])
    return spice.read_log(spice.run(text, folder, "deck"), wanted, (), "deck", "deck finished")


def test_buffer_delay_and_input_capacitance_against_a_deck_of_its_own(tmp_path):
    from liberty.parser import parse_liberty
    from trenza.characterise import SLEW_HIGH, SLEW_LOW, SLEWS_NS

    library = parse_liberty(TT_LIBERTY.read_text())
    result = json.loads((ROOT / "build" / "characterise" / TT.name / "trz16_buf_8.json").read_text())
    slew, load = SLEWS_NS[3], result["loads_pf"][3]
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    vdd = TT.vdd

    # A rises over the grid's fourth slew into the fourth load; a second instance takes a 1 ps edge each way on
    # A with 0.5 fF on X, and the charge through its source gives the pin's capacitance.
    lines = [f"vpwr vpwr 0 {vdd:g}", f"va a 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6g}n {vdd:g})", f"cx x 0 {load:g}p",
             instance("trz16_buf_8", "xdut", {"A": "a", "X": "x"}),
             f"vb b 0 pwl(0 0 0.1n 0 0.101n {vdd:g} 2n {vdd:g} 2.001n 0)", "cy y 0 0.5f",
             instance("trz16_buf_8", "xpin", {"A": "b", "X": "y"})]
    control = ["tran 1p 4n 0 1p", f"meas tran cross when v(x)={vdd / 2:g} rise=1",
               "meas tran rising integ i(vb) from=0.05n to=1.9n", "meas tran falling integ i(vb) from=1.95n to=3.9n"]
    values = own_deck("trz16_buf_8", lines, control, ["cross", "rising", "falling"], tmp_path)
    delay = values["cross"] * 1e9 - (0.1 + ramp / 2)
    capacitance = (abs(values["rising"]) + abs(values["falling"])) / 2 / vdd * 1e12

    cell = library.get_groups("cell", "trz16_buf_8")[0]
    assert liberty_delay(library, "trz16_buf_8", "A", "X", "^", slew, load) == pytest.approx(delay, rel=0.05)
    assert float(cell.get_groups("pin", "A")[0]["capacitance"]) == pytest.approx(capacitance, rel=0.05)


def test_tie_levels_and_leakage_against_a_deck_of_its_own(tmp_path):
    from liberty.parser import parse_liberty
    from trenza.characterise import TIE_LOAD_UA

    result = json.loads((ROOT / "build" / "characterise" / TT.name / "trz16_tie_1.json").read_text())
    vdd = TT.vdd
    lines = [f"vpwr vpwr 0 {vdd:g}", f"vload load 0 {vdd:g}", instance("trz16_tie_1", "xdut", {"HI": "hi", "LO": "lo"}),
             f"ihi hi 0 {TIE_LOAD_UA:g}u", f"ilo load lo {TIE_LOAD_UA:g}u", f"vquiet quiet 0 {vdd:g}",
             instance("trz16_tie_1", "xopen", {"HI": "open_hi", "LO": "open_lo", "VPWR": "quiet", "VPB": "quiet"})]
    control = ["op", "let high = v(hi)", "let low = v(lo)", "let leak = i(vquiet)", "print high", "print low",
               "print leak"]
    values = own_deck("trz16_tie_1", lines, control, ["high", "low", "leak"], tmp_path)
    assert result["loaded_v"]["HI"] == pytest.approx(values["high"], abs=0.005)
    assert result["loaded_v"]["LO"] == pytest.approx(values["low"], abs=0.005)
    assert values["high"] > 0.9 * vdd and values["low"] < 0.1 * vdd

    library = parse_liberty(TT_LIBERTY.read_text())
    # Each output device is on and its partner off, so no path joins the supplies and the leakage is junction
    # current alone, under 1e-4 nW in both decks.
    leakage = float(library.get_groups("cell", "trz16_tie_1")[0]["cell_leakage_power"])
    assert leakage == pytest.approx(-vdd * values["leak"] * 1e9, abs=1e-4)
    assert 0 < leakage < 1e-4


# XNOR2 AFTER AN EARLIER SWITCH
# A node of the tree that is cut off sits at its leakage level from an operating point, but a real switch of A leaves
# it a threshold below VDD, so the second edge of a pulse on A is timed against the shipped table.
SS = next(corner for corner in spice.load_corners(ROOT / "signoff" / "trz.limits.toml") if corner.process == "ss")
XNOR2 = "trz_dcvs_xnor2_1"


def xnor2_pulse(folder):
    """Delay of Y_N after A's second edge, and the supply's energy over that edge beyond leakage and the C V^2 of Y,
    which rises."""
    from trenza.characterise import SLEW_HIGH, SLEW_LOW, read_ports

    netlist = extracted(XNOR2)
    vdd, ramp = SS.vdd, 0.01 / (SLEW_HIGH - SLEW_LOW)
    rise_ns, fall_ns, end_ns = 1.0, 4.0, 7.0
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "A": "a", "A_N": "an", "B": "0", "B_N": "vpwr",
             "Y": "y", "Y_N": "yn"}
    pulse = [(0, 0), (rise_ns, 0), (rise_ns + ramp, 1), (fall_ns, 1), (fall_ns + ramp, 0)]
    lines = [f"* {XNOR2}, A pulsed with B low, written for the test", *spice.corner_header(SS),
             f'.include "{netlist}"', f"vpwr vpwr 0 {vdd:g}",
             "va a 0 pwl(" + " ".join(f"{time:.6g}n {vdd * level:g}" for time, level in pulse) + ")",
             "van an 0 pwl(" + " ".join(f"{time:.6g}n {vdd * (1 - level):g}" for time, level in pulse) + ")",
             f"xdut {' '.join(nodes[port] for port in read_ports(netlist, XNOR2))} {XNOR2}",
             "cy y 0 0.5f", "cyn yn 0 0.5f"]
    control = [f"tran 0.1p {end_ns:g}n 0 1p",
               f"meas tran cross when v(yn)={vdd / 2:g} fall=1 td={fall_ns:g}n",
               f"meas tran supply integ i(vpwr) from={fall_ns - 0.5:g}n to={end_ns:g}n",
               f"meas tran quiet find i(vpwr) at={end_ns * 0.999:g}n", "echo pulse finished"]
    text = "\n".join([*lines, ".control", *control, ".endc", ".end", ""])
    values = spice.read_log(spice.run(text, folder, "pulse"), ["cross", "supply", "quiet"], (), "pulse",
                            "pulse finished")
    delay = values["cross"] * 1e9 - (fall_ns + ramp / 2)
    drawn = -vdd * (values["supply"] - values["quiet"] * (end_ns - fall_ns + 0.5) * 1e-9)
    return delay, (drawn - 0.5e-15 * vdd ** 2) * 1e12


def test_xnor2_second_edge_of_a_pulse_against_the_liberty(tmp_path):
    from liberty.parser import parse_liberty

    delay, _ = xnor2_pulse(tmp_path)
    library = parse_liberty((ROOT / "lib" / f"trz__{SS.name}.lib").read_text())
    timing = next(timing for timing in library.get_groups("cell", XNOR2)[0].get_groups("pin", "Y_N")[0]
                  .get_groups("timing") if str(timing["related_pin"]).strip('"') == "A")
    table = float(timing.get_groups("cell_fall")[0].get_array("values")[0][0])
    assert abs(delay - table) <= max(0.05 * table, 0.002), f"{delay:.4f} ns after the pulse, {table:.4f} ns in the table"


def test_xnor2_energy_after_a_switch_against_a_deck_of_its_own(tmp_path):
    delay, energy = xnor2_pulse(tmp_path)
    result = json.loads((ROOT / "build" / "characterise" / SS.name / f"{XNOR2}.json").read_text())
    arc = next(arc for arc in result["arcs"]
               if (arc["input"], arc["rising"], arc["output"], arc["side"]) == ("A", False, "Y_N", {"B": 0}))
    assert arc["switched"]["delay_ns"][0][0] == pytest.approx(delay, rel=0.02)
    assert arc["switched"]["energy_pj"][0][0] == pytest.approx(energy, rel=0.05)
    assert arc["switched"]["energy_pj"][0][0] != pytest.approx(2 * energy, rel=0.05)
