import math
import re
import subprocess
from dataclasses import replace

import pytest
from liberty.parser import parse_liberty

from trenza.characterise import SLEWS_NS, Cell, plan_slots
from trenza.functions import cell_function
from trenza.spice import Corner
from trenza.views import liberty, verilog
from trenza.views.liberty import LibertyError
from trenza.views.verilog import SPECIFY_ENTRY, VerilogError

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
LIBRARY = "trz16__tt_025C_1v80"
CELLS = ("trz16_dcvs_oa22_2", "trz16_dcvs_xnor2_2", "trz16_dcvs_nor2_2", "trz16_inv_4", "trz16_buf_8", "trz16_tie_1")
TAP = "trz16_tap_1"
AREAS = {"trz16_dcvs_oa22_2": 16.56, "trz16_dcvs_xnor2_2": 11.04, "trz16_dcvs_nor2_2": 25.02, "trz16_inv_4": 3.68,
         "trz16_buf_8": 18.4, "trz16_tie_1": 5.52, TAP: 2.5024}
KINDS = {"delay_ns": 0.0, "slew_ns": 0.3, "energy_pj": -0.1}


def bare(value):
    return str(value).strip('"')


# SYNTHETIC RESULTS
def synthetic_table(kind, number, output_rises):
    """A 7 by 7 table, distinct for each arc, with a wave in it so that the tables of two arcs cross."""
    offset = KINDS[kind] + (0.5 if output_rises else 0.0) + 0.003 * number
    return [[round(offset + 0.1 * slew + 0.01 * load + 0.02 * math.sin(slew + load + 1.3 * number), 6)
             for load in range(len(SLEWS_NS))] for slew in range(len(SLEWS_NS))]


def synthetic(cell, corner=CORNER):
    """A characterisation result as the views read it, with an arc for each output of each planned slot."""
    function = cell_function(cell)
    drive = int(cell.rsplit("_", 1)[1])
    arcs = []
    for slot in plan_slots(function):
        for output, rises in slot.outputs:
            table = {kind: synthetic_table(kind, len(arcs), rises) for kind in KINDS}
            arcs.append({"input": slot.input, "rising": slot.rising, "output": output, "output_rises": rises,
                         "side": dict(slot.candidates[0]), "search_delays_ns": [0.1], "table": table})
    return {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "drive": drive,
            "slews_ns": list(SLEWS_NS), "loads_pf": list(Cell(cell, [], function, drive).loads_pf), "arcs": arcs,
            "capacitance_pf": {pin: 0.001 * (index + 1) + 0.0001 * drive for index, pin in enumerate(function.pins)},
            "leakage_nw": [(state, 0.5 + index) for index, state in enumerate(function.states())], "seconds": 0.0}


def written(results=None, bare_cells=(TAP,)):
    results = [synthetic(cell) for cell in CELLS] if results is None else results
    return liberty.library(LIBRARY, CORNER, results, AREAS, bare_cells)


@pytest.fixture(scope="module")
def results():
    return {cell: synthetic(cell) for cell in CELLS}


@pytest.fixture(scope="module")
def parsed(results):
    return parse_liberty(written(list(results.values())))


def cell_of(parsed, name):
    groups = parsed.get_groups("cell", name)
    assert len(groups) == 1, name
    return groups[0]


def timing_of(parsed, cell, output, related):
    groups = [timing for timing in cell_of(parsed, cell).get_groups("pin", output)[0].get_groups("timing")
              if bare(timing["related_pin"]) == related]
    assert len(groups) == 1, (cell, output, related)
    return groups[0]


def true_input(pin):
    return pin.removesuffix("_N")


def worst_entry(result, output, pin, rises, kind, index):
    """The largest entry at index over the arcs of one edge, found here from the result."""
    return max(arc["table"][kind][index[0]][index[1]] for arc in result["arcs"]
               if arc["output"] == output and arc["input"] == true_input(pin) and arc["output_rises"] == rises)


def paths(cell):
    function = cell_function(cell)
    return [(cell, output, pin) for output in function.outputs for pin in function.pins]


ALL_PATHS = [path for cell in CELLS for path in paths(cell)]


# WORST TABLE
def table_arc(values):
    return {"input": "A", "output": "Y", "table": {"delay_ns": values}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_elementwise_largest_in_either_order(order):
    tables = [[[0.1, 0.4], [0.5, 0.2]], [[0.3, 0.2], [0.1, 0.6]]]
    assert liberty.worst([table_arc(tables[index]) for index in order], "delay_ns") == [[0.3, 0.4], [0.5, 0.6]]


@pytest.mark.parametrize("tables", [
    [[[0.1, 0.2], [0.3]], [[0.1, 0.2], [0.3, 0.4]]],
    [[[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2], [0.3]]],
    [[[0.1, 0.2], [0.3]]],
    [[[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2, 0.5], [0.3, 0.4, 0.6]]],
    [[[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2]]],
], ids=["ragged_second", "ragged_first", "ragged_alone", "wider", "shorter"])
def test_worst_of_tables_not_of_one_shape_fails(tables):
    with pytest.raises(LibertyError, match="the delay_ns tables of A to Y are not of one shape"):
        liberty.worst([table_arc(table) for table in tables], "delay_ns")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_a_table_with_a_hole_fails(order):
    tables = [[[0.1, 0.2], [0.3, 0.4]], [[0.1, None], [0.3, 0.4]]]
    with pytest.raises(LibertyError, match="the delay_ns table of A to Y has a hole"):
        liberty.worst([table_arc(tables[index]) for index in order], "delay_ns")


# SENSE
@pytest.mark.parametrize("edges, expected", [
    ([(True, True), (False, False)], "positive_unate"),
    ([(True, False), (False, True)], "negative_unate"),
    ([(True, True), (False, True)], "non_unate"),
    ([(True, True), (True, False), (False, False), (False, True)], "non_unate"),
])
def test_sense(edges, expected):
    assert liberty.sense([{"rising": rising, "output_rises": rises} for rising, rises in edges]) == expected


# LIBRARY
def test_library_parses_back(parsed):
    assert bare(parsed.args[0]) == LIBRARY
    assert sorted(bare(cell.args[0]) for cell in parsed.get_groups("cell")) == sorted([*CELLS, TAP])
    for cell in CELLS:
        assert cell_of(parsed, cell)["area"] == pytest.approx(AREAS[cell])


def test_opensta_reads_the_library(tmp_path):
    # The complement of nor2's function once read as two negations in a row, which OpenSTA refuses.
    path = tmp_path / f"{LIBRARY}.lib"
    path.write_text(written())
    done = subprocess.run(["sta", "-no_init", "-exit"], input=f"read_liberty {path}\n", capture_output=True, text=True)
    assert done.returncode == 0 and "Error" not in done.stdout + done.stderr, done.stdout + done.stderr
    functions = {bare(pin.args[0]): bare(pin["function"])
                 for pin in cell_of(parse_liberty(path.read_text()), "trz16_dcvs_nor2_2").get_groups("pin")
                 if pin["function"] is not None}
    assert functions == {"Y": "!(A | B)", "Y_N": "!(!(A | B))"}


# TEMPLATES, STATES AND LIMITS
def numbers(value):
    text = str(value[0] if isinstance(value, list) else value).strip('[]"')
    return [float(item.strip(' "')) for item in text.split(",")]


@pytest.mark.parametrize("group, first", [("lu_table_template", "input_net_transition"),
                                          ("power_lut_template", "input_transition_time")])
def test_templates_hold_the_grid_in_its_order(parsed, results, group, first):
    found = parsed.get_groups(group)
    assert found
    for template in found:
        drive = int(bare(template.args[0]).rsplit("drive", 1)[1])
        result = next(result for result in results.values() if result["drive"] == drive)
        assert (str(template["variable_1"]), str(template["variable_2"])) == (first, "total_output_net_capacitance")
        assert numbers(template["index_1"]) == pytest.approx(result["slews_ns"])
        # Liberty keeps six significant figures
        assert numbers(template["index_2"]) == pytest.approx(result["loads_pf"], rel=1e-5)


@pytest.mark.parametrize("cell", CELLS)
def test_leakage_states_are_the_inputs_as_they_are(parsed, results, cell):
    groups = cell_of(parsed, cell).get_groups("leakage_power")
    expected = {"&".join(name if level else f"!{name}" for name, level in state.items()): nanowatts
                for state, nanowatts in results[cell]["leakage_nw"] if state}
    assert {bare(group["when"]): float(group["value"]) for group in groups} == pytest.approx(expected)
    values = [nanowatts for _, nanowatts in results[cell]["leakage_nw"]]
    assert float(cell_of(parsed, cell)["cell_leakage_power"]) == pytest.approx(sum(values) / len(values))
    if len(values) > 1:
        assert float(cell_of(parsed, cell)["cell_leakage_power"]) != pytest.approx(max(values))


@pytest.mark.parametrize("cell", CELLS)
def test_outputs_may_drive_the_heaviest_load_of_the_grid(parsed, results, cell):
    for output in cell_function(cell).outputs:
        pin = cell_of(parsed, cell).get_groups("pin", output)[0]
        assert float(pin["max_capacitance"]) == pytest.approx(results[cell]["loads_pf"][-1])


@pytest.mark.parametrize("cell", CELLS)
def test_every_input_pin_has_its_capacitance(parsed, results, cell):
    pins = {bare(pin.args[0]): pin for pin in cell_of(parsed, cell).get_groups("pin")}
    inputs = {name: pin for name, pin in pins.items() if pin["direction"] == "input"}
    assert sorted(inputs) == sorted(cell_function(cell).pins)
    for name, pin in inputs.items():
        assert pin["capacitance"] == pytest.approx(results[cell]["capacitance_pf"][name], rel=1e-5), name


@pytest.mark.parametrize("cell", CELLS)
def test_every_output_is_timed_from_every_input_rail(parsed, cell):
    function = cell_function(cell)
    for output in function.outputs:
        pin = cell_of(parsed, cell).get_groups("pin", output)[0]
        assert pin["direction"] == "output"
        related = [bare(timing["related_pin"]) for timing in pin.get_groups("timing")]
        assert sorted(related) == sorted(function.pins), output
        for timing in pin.get_groups("timing"):
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert len(timing.get_groups(kind)) == 1, (output, kind)


@pytest.mark.parametrize("cell, output, pin, expected", [
    ("trz16_dcvs_oa22_2", "X", "A1", "positive_unate"),
    ("trz16_dcvs_oa22_2", "X", "A1_N", "negative_unate"),
    ("trz16_dcvs_oa22_2", "X_N", "A1", "negative_unate"),
    ("trz16_dcvs_oa22_2", "X_N", "A1_N", "positive_unate"),
    ("trz16_dcvs_oa22_2", "X", "B2", "positive_unate"),
    ("trz16_dcvs_xnor2_2", "Y", "A", "non_unate"),
    ("trz16_dcvs_xnor2_2", "Y", "B_N", "non_unate"),
    ("trz16_dcvs_xnor2_2", "Y_N", "A", "non_unate"),
    ("trz16_inv_4", "Y", "A", "negative_unate"),
])
def test_timing_sense(parsed, cell, output, pin, expected):
    assert timing_of(parsed, cell, output, pin)["timing_sense"] == expected


@pytest.mark.parametrize("cell, output, pin", ALL_PATHS)
def test_tables_are_the_worst_of_their_own_edge(parsed, results, cell, output, pin):
    timing = timing_of(parsed, cell, output, pin)
    size = len(SLEWS_NS)
    for kind, rises, key in (("cell_rise", True, "delay_ns"), ("cell_fall", False, "delay_ns"),
                             ("rise_transition", True, "slew_ns"), ("fall_transition", False, "slew_ns")):
        expected = [worst_entry(results[cell], output, pin, rises, key, (slew, load))
                    for slew in range(size) for load in range(size)]
        found = timing.get_groups(kind)[0].get_array("values")
        assert found.shape == (size, size)
        assert found.flatten().tolist() == pytest.approx(expected, rel=1e-5), kind


def test_worst_tables_of_the_xnor2_come_from_both_arcs(results):
    # Each edge of the xnor2's Y comes from two arcs whose tables cross, so the worst is neither one alone.
    arcs = [arc for arc in results["trz16_dcvs_xnor2_2"]["arcs"]
            if (arc["input"], arc["output"], arc["output_rises"]) == ("A", "Y", True)]
    assert len(arcs) == 2
    found = liberty.worst(arcs, "delay_ns")
    assert all(found != arc["table"]["delay_ns"] for arc in arcs)


@pytest.mark.parametrize("cell", CELLS)
def test_internal_power_is_the_mean_energy_shared_by_the_outputs(parsed, results, cell):
    function = cell_function(cell)
    if function.constant:
        assert all(pin.get_groups("internal_power") == [] for pin in cell_of(parsed, cell).get_groups("pin"))
        return
    output, pin = function.outputs[0], function.pins[0]
    power = [group for group in cell_of(parsed, cell).get_groups("pin", output)[0].get_groups("internal_power")
             if bare(group["related_pin"]) == pin]
    assert len(power) == 1
    for kind, rises in (("rise_power", True), ("fall_power", False)):
        arcs = [arc for arc in results[cell]["arcs"]
                if arc["output"] == output and arc["input"] == pin and arc["output_rises"] == rises]
        middle = [arc["table"]["energy_pj"][3][3] for arc in arcs]
        value = power[0].get_groups(kind)[0].get_array("values")[3][3]
        assert value == pytest.approx(sum(middle) / len(middle) / len(function.outputs), rel=1e-5), kind


def test_tie_cell_outputs_are_constants_with_no_timing(parsed):
    tie = cell_of(parsed, "trz16_tie_1")
    pins = {bare(pin.args[0]): pin for pin in tie.get_groups("pin")}
    assert sorted(pins) == ["HI", "LO"]
    assert [bare(pins[name]["function"]) for name in ("HI", "LO")] == ["1", "0"]
    assert all(str(pin["direction"]) == "output" and pin.get_groups("timing") == [] for pin in pins.values())
    assert tie.get_groups("leakage_power") == []


def test_buffer_is_positive_unate(parsed):
    timing = timing_of(parsed, "trz16_buf_8", "X", "A")
    assert str(timing["timing_sense"]) == "positive_unate"
    assert bare(cell_of(parsed, "trz16_buf_8").get_groups("pin", "X")[0]["function"]) == "A"


def test_tap_cell_has_area_and_supplies_but_no_pins(parsed):
    tap = cell_of(parsed, TAP)
    assert tap["area"] == pytest.approx(AREAS[TAP])
    assert sorted(bare(pin.args[0]) for pin in tap.get_groups("pg_pin")) == ["VGND", "VNB", "VPB", "VPWR"]
    assert tap.get_groups("pin") == []


# REFUSALS
@pytest.mark.parametrize("change", [
    {"corner": "ss_100C_1v60"},
    {"vdd": 1.8 + 2e-9},
    {"temp": 26.0},
], ids=["name", "vdd", "temp"])
def test_result_of_another_corner_is_refused(change):
    results = [synthetic(cell) for cell in CELLS]
    results[1].update(change)
    with pytest.raises(LibertyError, match=f"trz16_dcvs_xnor2_2: characterised at {results[1]['corner']}, "
                                           "not tt_025C_1v80"):
        written(results)


def test_result_within_a_nanovolt_of_the_corner_is_taken():
    results = [synthetic(cell) for cell in CELLS]
    results[1]["vdd"] = 1.8 + 5e-10
    assert "trz16_dcvs_xnor2_2" in written(results)


def test_result_of_a_corner_of_another_temperature_is_refused_by_its_corner():
    warmer = replace(CORNER, temp=100.0)
    with pytest.raises(LibertyError, match="characterised at tt_025C_1v80, not tt_025C_1v80"):
        liberty.library(LIBRARY, warmer, [synthetic("trz16_inv_4")], AREAS)


@pytest.mark.parametrize("keep, message", [
    (lambda arc: (arc["input"], arc["output"]) != ("A2", "X"), "trz16_dcvs_oa22_2: no arc from A2 to X"),
    (lambda arc: (arc["input"], arc["output"], arc["output_rises"]) != ("B1", "X_N", True),
     "trz16_dcvs_oa22_2: B1 to X_N lacks a rise"),
    (lambda arc: (arc["input"], arc["output"], arc["output_rises"]) != ("A1", "X", False),
     "trz16_dcvs_oa22_2: A1 to X lacks a fall"),
], ids=["pair", "rise", "fall"])
def test_missing_arc_is_refused(keep, message):
    result = synthetic("trz16_dcvs_oa22_2")
    result["arcs"] = [arc for arc in result["arcs"] if keep(arc)]
    with pytest.raises(LibertyError, match=message):
        written([result], ())


def test_missing_capacitance_is_refused():
    result = synthetic("trz16_dcvs_oa22_2")
    del result["capacitance_pf"]["B2_N"]
    with pytest.raises(LibertyError, match="trz16_dcvs_oa22_2: no capacitance of B2_N"):
        written([result], ())


def test_missing_leakage_is_refused():
    result = synthetic("trz16_inv_4")
    result["leakage_nw"] = []
    with pytest.raises(LibertyError, match="trz16_inv_4: no leakage state"):
        written([result], ())


def test_library_without_cells_is_refused():
    with pytest.raises(LibertyError, match="no characterised cell"):
        written([], (TAP,))


# VERILOG
def model_of(parsed, cell):
    delays = verilog.path_delays(parsed, cell, SPECIFY_ENTRY)
    return verilog.module(cell, delays, f"{LIBRARY}.lib", int(cell.rsplit("_", 1)[1]))


def specify(text):
    found = re.findall(r"^\s*\((\w+) => (\w+)\) = \((-?[\d.]+), (-?[\d.]+)\);$", text, re.M)
    return {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in found}


def test_specify_entry_is_the_middle_of_the_grid():
    assert SPECIFY_ENTRY == (len(SLEWS_NS) // 2, len(SLEWS_NS) // 2)


@pytest.mark.parametrize("cell", CELLS)
def test_model_compiles_with_its_specify_block(parsed, tmp_path, cell):
    model = tmp_path / f"{cell}.v"
    model.write_text(model_of(parsed, cell))
    done = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "model.vvp"), str(model)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_specify_delays_are_the_middle_entry(parsed, results, cell):
    found = specify(model_of(parsed, cell))
    assert sorted(found) == sorted((pin, output) for _, output, pin in paths(cell))
    for (pin, output), (rise, fall) in found.items():
        expected = tuple(worst_entry(results[cell], output, pin, rises, "delay_ns", SPECIFY_ENTRY)
                         for rises in (True, False))
        assert (rise, fall) == pytest.approx(expected, abs=5e-4), (pin, output)


def test_model_with_a_missing_arc_fails(parsed):
    delays = verilog.path_delays(parsed, "trz16_dcvs_oa22_2", SPECIFY_ENTRY)
    del delays["B1_N", "X_N"]
    with pytest.raises(VerilogError, match="trz16_dcvs_oa22_2: trz16__tt_025C_1v80.lib has no arc from B1_N to X_N"):
        verilog.module("trz16_dcvs_oa22_2", delays, f"{LIBRARY}.lib", 2)


def test_delays_of_a_cell_not_in_the_library_fail(parsed):
    with pytest.raises(VerilogError, match="the Liberty holds 0 cells named trz16_dcvs_ao221_2"):
        verilog.path_delays(parsed, "trz16_dcvs_ao221_2", SPECIFY_ENTRY)


def test_inverter_model_switches_after_its_delays(parsed, results, tmp_path):
    model = tmp_path / "trz16_inv_4.v"
    model.write_text(model_of(parsed, "trz16_inv_4"))
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns / 1ps", "module bench;", "    reg A;", "    wire Y;", "    trz16_inv_4 dut (.A(A), .Y(Y));",
        "    initial begin", "        A = 1'b1;", "        #10 A = 1'b0;", "        #10 A = 1'b1;", "        #10 $finish;",
        "    end", '    always @(Y) $display("%0.3f %b", $realtime, Y);', "endmodule", ""]))
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary), str(model), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    changes = [line.split() for line in done.stdout.splitlines() if re.fullmatch(r"[\d.]+ [01x]", line)]
    rise, fall = (round(worst_entry(results["trz16_inv_4"], "Y", "A", rises, "delay_ns", SPECIFY_ENTRY), 3)
                  for rises in (True, False))
    assert rise != pytest.approx(fall, abs=0.01)
    assert [(float(time), level) for time, level in changes[-2:]] == [
        (pytest.approx(10 + rise, abs=1e-3), "1"), (pytest.approx(20 + fall, abs=1e-3), "0")]


def test_tie_model_holds_its_levels(parsed, tmp_path):
    model = tmp_path / "trz16_tie_1.v"
    model.write_text(model_of(parsed, "trz16_tie_1"))
    assert "specify" not in model.read_text()
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(["module bench;", "    wire HI, LO;", "    trz16_tie_1 dut (.HI(HI), .LO(LO));",
                                '    initial #1 $display("%b %b", HI, LO);', "endmodule", ""]))
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    assert done.stdout.splitlines()[0] == "1 0"


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["signals", "supplies"])
def test_model_of_a_cell_without_logic_compiles(tmp_path, defines):
    model = tmp_path / "trz16_fill_1.v"
    model.write_text(verilog.bare_module("trz16_fill_1", "Filler"))
    bench = tmp_path / "bench.v"
    connections = ".VPWR(), .VGND(), .VPB(), .VNB()" if defines else ""
    bench.write_text(f"module bench;\n    trz16_fill_1 dut ({connections});\nendmodule\n")
    done = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "bench.vvp"), str(model), str(bench)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
