import itertools
import os
from pathlib import Path

import pytest

from conftest import ROOT
from trenza import block, equations
from trenza.block import BlockError, load_plan, parse_plan, write_verilog

PLAN = ROOT / "block" / "slice4.toml"
TRZ_PLAN = ROOT / "block" / "trz_slice4.toml"
MACROS = [ROOT / "block" / "trz16_cmp42_opt.toml", ROOT / "block" / "trz16_cmp42_orig.toml"]
CASES = ROOT / "tests" / "cases"
BITS = equations.BITS
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / \
    "sky130_fd_sc_hd.lef"
LEFS = {PLAN: [ROOT / "lef" / "trz16.lef"], TRZ_PLAN: [ROOT / "lef" / "trz.lef", KIT_LEF],
        **{macro: [ROOT / "lef" / "trz16.lef"] for macro in MACROS}}


def table(**changes):
    base = {
        "design": "slice4",
        "cells": {"inverter": "trz16_inv_4", "oa22": "trz16_dcvs_oa22_2", "ao221": "trz16_dcvs_ao221_2",
                  "xnor2": "trz16_dcvs_xnor2_2", "nor2": "trz16_dcvs_nor2_2"},
        "column": [{"name": "c0", "form": "optimized"}, {"name": "c1", "form": "original"}],
    }
    base.update(changes)
    return base


# LOGIC OF THE INSTANCES
def rails(name, value):
    return {name: value, f"{name}_N": 1 - value}


FUNCTIONS = {
    "inverter": lambda v: {"Y": 1 - v["A"]},
    "buffer": lambda v: {"X": v["A"]},
    "oa22": lambda v: rails("X", equations.oa22(v["A1"], v["A2"], v["B1"], v["B2"], BITS)),
    "ao221": lambda v: rails("X", equations.ao221(v["A1"], v["A2"], v["B1"], v["B2"], v["C1"], BITS)),
    "xnor2": lambda v: rails("Y", equations.xnor2(v["A"], v["B"], BITS)),
    "nor2": lambda v: rails("Y", equations.nor2(v["A"], v["B"], BITS)),
    "tie": lambda v: {"HI": 1, "LO": 0},
}
OUTPUT_PINS = ("X", "X_N", "Y", "Y_N", "HI", "LO")


def simulate(found, inputs):
    """Net values of the instances for one input state; every input pair P, P_N must carry opposite values."""
    values = dict(inputs)
    pending = list(found)
    while pending:
        ready = [i for i in pending
                 if all(values.get(net) is not None for pin, net in i.pins.items() if pin not in OUTPUT_PINS)]
        assert ready, f"no instance can be evaluated: {[i.name for i in pending]}"
        for instance in ready:
            pins = {pin: values[net] for pin, net in instance.pins.items() if pin not in OUTPUT_PINS}
            for pin, value in pins.items():
                if pin.endswith("_N"):
                    assert value == 1 - pins[pin[:-2]], f"{instance.name}: {pin} equals {pin[:-2]}"
            for pin, value in FUNCTIONS[instance.role](pins).items():
                net = instance.pins[pin]
                if net is not None:
                    assert values.setdefault(net, value) == value, f"{net} has two drivers"
            pending.remove(instance)
    return values


@pytest.mark.parametrize("buffered", [False, True], ids=["unbuffered", "buffered"])
@pytest.mark.parametrize("form, carry, total", [
    ("optimized", equations.carry_eq7, equations.sum_eq8),
    ("original", equations.carry_form4, equations.sum_form5),
])
def test_column_computes_its_form(form, carry, total, buffered):
    column = block.Column("c", form)
    found = block.column_instances(column, buffered)
    for x in itertools.product((0, 1), repeat=4):
        values = simulate(found, {f"c_x{k}": bit for k, bit in enumerate(x, 1)})
        assert values["c_carry"] == carry(*x, BITS)
        assert values["c_sum"] == total(*x, BITS)


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("form, carry, total", [
    ("optimized", equations.carry_eq7, equations.sum_eq8),
    ("original", equations.carry_form4, equations.sum_form5),
])
def test_tied_column_computes_its_form_at_the_tie_level(form, carry, total, level):
    column = block.Column("c", form, tied=(("x4", level),))
    found = block.column_instances(column, True)
    assert [i.name for i in found if i.role == "inverter"] == ["c_inv1", "c_inv2", "c_inv3"]
    assert [i.pins for i in found if i.role == "tie"] == [{"HI": "c_x4", "LO": "c_x4_n"} if level else
                                                          {"HI": "c_x4_n", "LO": "c_x4"}]
    for x in itertools.product((0, 1), repeat=3):
        values = simulate(found, {f"c_x{k}": bit for k, bit in enumerate(x, 1)})
        assert values["c_carry"] == carry(*x, level, BITS)
        assert values["c_sum"] == total(*x, level, BITS)


def test_column_cells_by_role_and_by_instance():
    plan = parse_plan(table(column=[
        {"name": "c0", "form": "optimized", "cells": {"oa22": "trz16_dcvs_oa22_1"}},
        {"name": "c1", "form": "original", "cells": {"nor2": "trz16_dcvs_nor2_1", "nor2_carry": "trz16_dcvs_nor2_2",
                                                      "xnor2_34": "trz16_dcvs_xnor2_1"}}]))
    cells = {i.name: i.cell for i in block.instances(plan)}
    assert (cells["c0_oa22_carry"], cells["c0_ao221_sum"]) == ("trz16_dcvs_oa22_1", "trz16_dcvs_ao221_2")
    assert [cells[f"c1_{name}"] for name in ("nor2_12", "nor2_34", "nor2_carry", "nor2_sum", "xnor2_12", "xnor2_34")] \
        == ["trz16_dcvs_nor2_1", "trz16_dcvs_nor2_1", "trz16_dcvs_nor2_2", "trz16_dcvs_nor2_1", "trz16_dcvs_xnor2_2",
            "trz16_dcvs_xnor2_1"]
    assert cells["c0_inv1"] == "trz16_inv_4"


def test_tied_input_is_no_port():
    plan = parse_plan(table(cells=dict(table()["cells"], tie="trz16_tie_1"),
                            column=[{"name": "c0", "form": "optimized", "tie": {"x4": 0}}]))
    assert plan.inputs == ["c0_x1", "c0_x2", "c0_x3"]
    text = write_verilog(plan, "plan")
    assert "  // COLUMN C0, OPTIMIZED FORM, x4 TIED TO 0\n  input c0_x1, c0_x2, c0_x3;" in text
    assert "  trz16_tie_1 c0_tie (.HI(c0_x4_n), .LO(c0_x4));" in text


def test_slice4_uses_every_row_cell_with_logic_on_purpose():
    plan = load_plan(PLAN)
    assert [column.form for column in plan.columns].count("original") == 1
    assert [column.tied for column in plan.columns].count((("x4", 0),)) == 1
    roles = {instance.role for instance in block.instances(plan)}
    assert roles == set(plan.cells) == {"inverter", "buffer", "tie", "oa22", "ao221", "xnor2", "nor2"}
    library = block.read_library(LEFS[PLAN])
    with_logic = {cell for cell, pins in library.items() if "SIGNAL" in pins.values()}
    assert {instance.cell for instance in block.instances(plan)} == with_logic


def test_trz_slice4_is_slice4_on_the_source_cells():
    plan, source = load_plan(TRZ_PLAN), load_plan(PLAN)
    assert [(column.name, column.form) for column in plan.columns] == [(column.name, column.form)
                                                                       for column in source.columns]
    assert plan.cells == {"inverter": "sky130_fd_sc_hd__inv_2", "oa22": "trz_dcvs_oa22_1", "ao221": "trz_dcvs_ao221_1",
                          "xnor2": "trz_dcvs_xnor2_1", "nor2": "trz_dcvs_nor2_1", "buffer": "sky130_fd_sc_hd__buf_2"}
    found = block.instances(plan)
    buffers = [instance for instance in found if instance.role == "buffer"]
    assert sorted(instance.pins["X"] for instance in buffers) == sorted(plan.outputs)
    assert all(instance.pins["A"].endswith("_unbuffered") for instance in buffers)


@pytest.mark.parametrize("path", [PLAN, TRZ_PLAN], ids=["slice4", "trz_slice4"])
def test_only_unread_outputs_are_open(path):
    plan = load_plan(path)
    found = block.instances(plan)
    read = {net for i in found for pin, net in i.pins.items() if pin not in OUTPUT_PINS}
    driven = {net for i in found for pin, net in i.pins.items() if pin in OUTPUT_PINS and net}
    assert len(driven) == len([net for i in found for pin, net in i.pins.items() if pin in OUTPUT_PINS and net])
    assert read <= driven | set(plan.inputs)
    assert set(plan.outputs) <= driven
    # The original form reads Sum from Y_N of its last nor2, so that nor2's Y is the rail left open.
    opened = [(i.name, pin) for i in found for pin, net in i.pins.items() if net is None]
    assert all(pin in ("X_N", "Y_N") or (name.endswith("_nor2_sum") and pin == "Y") for name, pin in opened)
    assert None not in read


# THE COMMITTED NETLISTS
@pytest.mark.parametrize("path", [PLAN, TRZ_PLAN, *MACROS], ids=lambda path: path.stem)
def test_committed_netlist_is_what_the_plan_writes(path):
    netlist = path.with_suffix(".v").read_text()
    assert netlist == write_verilog(load_plan(path), f"block/{path.name}")
    assert netlist.splitlines()[0].startswith(f"// Generated by python -m trenza.block from block/{path.name}")


# MACROS
@pytest.mark.parametrize("path, carry, total", [
    (MACROS[0], equations.carry_eq7, equations.sum_eq8),
    (MACROS[1], equations.carry_form4, equations.sum_form5),
], ids=lambda value: getattr(value, "stem", None))
def test_macro_computes_its_form_on_both_rails(path, carry, total):
    plan = load_plan(path)
    found = block.instances(plan)
    assert plan.inputs == ["X1", "X1_N", "X2", "X2_N", "X3", "X3_N", "X4", "X4_N"]
    for x in itertools.product((0, 1), repeat=4):
        inputs = {rail: bit if rail[-1] != "N" else 1 - bit for name, bit in zip(("X1", "X2", "X3", "X4"), x)
                  for rail in (name, f"{name}_N")}
        values = simulate([i for i in found if i.role != "tap"], inputs)
        assert (values["Carry"], values["Sum"]) == (carry(*x, BITS), total(*x, BITS))
        assert (values["Carry_N"], values["Sum_N"]) == (1 - values["Carry"], 1 - values["Sum"])


@pytest.mark.parametrize("path, taps", [(MACROS[0], ["tap"]), (MACROS[1], ["tap_0", "tap_1"])], ids=["opt", "orig"])
def test_macro_places_every_cell_once_with_its_taps(tmp_path, monkeypatch, path, taps):
    plan = load_plan(path)
    found = block.instances(plan)
    assert [i.name for i in found if i.role == "tap"] == taps
    assert sorted(name for row in plan.rows for name in row) == sorted(i.name for i in found)
    placement = tmp_path / "place.tcl"
    model = tmp_path / "model.v"
    monkeypatch.chdir(ROOT)
    assert block.main([f"block/{path.name}", "--lef=lef/trz16.lef", "-o", str(tmp_path / "macro.v"),
                       f"--placement={placement}", f"--model={model}"]) == 0
    assert placement.read_text() == path.with_suffix(".place.tcl").read_text()
    assert model.read_text() == (ROOT / "verilog" / f"{path.stem}.v").read_text()
    assert placement.read_text().count("place_inst ") == len(found)


def test_macro_rows_fill_the_flow_core():
    for path in MACROS:
        die = (ROOT / "block" / f"{path.stem}.mk").read_text().split("export DIE_AREA = ")[1].split()[:4]
        sizes = block.read_sizes(LEFS[path])
        plan = load_plan(path)
        cells = {i.name: plan.cells[i.role] for i in block.instances(plan)}
        width = max(sum(sizes[cells[name]][0] for name in row) for row in plan.rows)
        assert [float(value) for value in die] == pytest.approx([0, 0, width, 5.44 * len(plan.rows)])


@pytest.mark.parametrize("rows, message", [
    (None, "a macro needs rows"),
    ([["oa22_carry", "tap"]], "the rows leave out ao221_sum"),
    ([["oa22_carry", "tap", "ao221_sum", "oa22_carry"]], "oa22_carry stands in the rows twice"),
    ([["oa22_carry", "nor2_12", "ao221_sum"]], "nor2_12 is neither a cell of the optimized form nor a tap"),
])
def test_bad_macro_rows_are_refused(rows, message):
    table = {"design": "m", "form": "optimized", "cells": {"oa22": "a", "ao221": "b", "tap": "c"}}
    if rows is not None:
        table["rows"] = rows
    with pytest.raises(BlockError, match=message):
        parse_plan(table)


@pytest.mark.parametrize("first, second", [(["oa22_carry", "tap"], ["ao221_sum"]), (["ao221_sum"], ["oa22_carry", "tap"])])
def test_rows_of_unequal_width_are_refused(first, second):
    plan = parse_plan({"design": "m", "form": "optimized", "rows": [first, second],
                       "cells": {"oa22": "trz16_dcvs_oa22_2", "ao221": "trz16_dcvs_ao221_2", "tap": "trz16_tap_1"}})
    with pytest.raises(BlockError, match="um wide, not all one width"):
        block.write_placement(plan, block.read_sizes([ROOT / "lef" / "trz16.lef"]), "plan")


def test_macro_without_placement_fails(tmp_path, capsys):
    assert block.main([str(MACROS[0]), *[f"--lef={lef}" for lef in LEFS[MACROS[0]]], "-o", str(tmp_path / "m.v")]) == 1
    assert "a macro needs --placement and --model" in capsys.readouterr().err


@pytest.mark.parametrize("path, instances, cells", [
    (PLAN, 36, {"trz16_dcvs_xnor2_1": 1, "trz16_dcvs_xnor2_2": 1, "trz16_dcvs_nor2_1": 2, "trz16_dcvs_nor2_2": 2,
                "trz16_dcvs_oa22_1": 1, "trz16_dcvs_oa22_2": 2, "trz16_inv_4": 15, "trz16_buf_8": 8, "trz16_tie_1": 1}),
    (TRZ_PLAN, 36, {"trz_dcvs_xnor2_1": 2, "trz_dcvs_nor2_1": 4, "sky130_fd_sc_hd__inv_2": 16,
                    "sky130_fd_sc_hd__buf_2": 8}),
], ids=["slice4", "trz_slice4"])
def test_command_writes_the_netlist(tmp_path, capsys, path, instances, cells):
    output = tmp_path / "block.v"
    assert block.main([str(path), *[f"--lef={lef}" for lef in LEFS[path]], "-o", str(output)]) == 0
    assert f", 4 columns, {instances} instances" in capsys.readouterr().out
    text = output.read_text()
    assert {cell: text.count(f"  {cell} ") for cell in cells} == cells


# LIBRARY
def test_every_placed_cell_and_pin_is_in_the_library():
    for path, lefs in LEFS.items():
        plan = load_plan(path)
        block.check_library(plan, block.read_library(lefs), lefs)


@pytest.mark.parametrize("role, cell", [("oa22", "trz_dcvs_oa22_9"), ("buffer", "sky130_fd_sc_hd__buf_22")])
def test_cell_missing_from_the_library_fails_with_its_name(tmp_path, capsys, role, cell):
    plan = tmp_path / "plan.toml"
    placed = load_plan(TRZ_PLAN).cells[role]
    plan.write_text(TRZ_PLAN.read_text().replace(f'{role} = "{placed}"', f'{role} = "{cell}"'))
    output = tmp_path / "block.v"
    assert block.main([str(plan), *[f"--lef={lef}" for lef in LEFS[TRZ_PLAN]], "-o", str(output)]) == 1
    assert f"({role}) is {cell}, which is not in" in capsys.readouterr().err
    assert not output.exists()


def test_cell_lacking_a_pin_fails_with_its_name():
    plan = load_plan(TRZ_PLAN)
    library = block.read_library(LEFS[TRZ_PLAN])
    del library["trz_dcvs_ao221_1"]["C1_N"]
    with pytest.raises(BlockError, match=r"c0_ao221_sum \(ao221\) is trz_dcvs_ao221_1, which has no pin C1_N"):
        block.check_library(plan, library, LEFS[TRZ_PLAN])


def test_slice4_cells_are_not_in_the_source_library():
    lefs = LEFS[TRZ_PLAN]
    with pytest.raises(BlockError, match=r"c0_inv1 \(inverter\) is trz16_inv_4, which is not in"):
        block.check_library(load_plan(PLAN), block.read_library(lefs), lefs)


@pytest.mark.parametrize("text, message", [(None, "no such LEF"), ("VERSION 5.7 ;\nEND LIBRARY\n", "no MACRO")])
def test_missing_or_empty_lef_fails(tmp_path, text, message):
    lef = tmp_path / "cells.lef"
    if text is not None:
        lef.write_text(text)
    with pytest.raises(BlockError, match=message):
        block.read_library([lef])


# REFUSALS
@pytest.mark.parametrize("changes, message", [
    ({"taps": 2}, "unknown key taps"),
    ({"rows": [["c0_inv1"]]}, "rows place the cells of a macro"),
    ({"form": "optimized"}, "this plan has both"),
    ({"design": "slice 4"}, "design must be a Verilog name"),
    ({"cells": {"inverter": "trz16_inv_4"}}, "cells.ao221 must name a cell"),
    ({"cells": dict(table()["cells"], buffer="buf 8")}, "cells.buffer must name a cell"),
    ({"column": []}, r"no \[\[column\]\]"),
    ({"column": [{"name": "c0", "form": "exact"}]}, "form 'exact', not one of optimized, original"),
    ({"column": [{"name": "c0", "form": "optimized"}, {"name": "c0", "form": "original"}]}, "c0 appears twice"),
    ({"column": [{"name": "c0"}]}, "column 1 needs name and form, and may have cells and tie"),
    ({"column": [{"name": "c", "form": "optimized"}, {"name": "c_oa22", "form": "optimized"}]},
     "columns c and c_oa22 both give the name c_oa22_carry"),
    ({"column": [{"name": "c0", "form": "optimized", "drive": 1}]}, "column 1 needs name and form, and may have"),
    ({"column": [{"name": "c0", "form": "optimized", "cells": {"nor2": "trz16_dcvs_nor2_1"}}]},
     "column c0 cells.nor2 is neither a role nor an instance of the optimized form"),
    ({"column": [{"name": "c0", "form": "original", "cells": {"nor2_56": "trz16_dcvs_nor2_1"}}]},
     "column c0 cells.nor2_56 is neither"),
    ({"column": [{"name": "c0", "form": "optimized", "cells": {"oa22": "oa22 1"}}]}, "column c0 cells.oa22 must name"),
    ({"column": [{"name": "c0", "form": "optimized", "cells": "trz16_dcvs_oa22_1"}]}, "cells must be a table"),
    ({"column": [{"name": "c0", "form": "optimized", "tie": {"x5": 0}}]}, "column c0 ties x5, which is not one of"),
    ({"column": [{"name": "c0", "form": "optimized", "tie": {"x4": 2}}]}, "column c0 ties x4 to 2, not 0 or 1"),
    ({"column": [{"name": "c0", "form": "optimized", "tie": {"x4": True}}]}, "column c0 ties x4 to True"),
    ({"column": [{"name": "c0", "form": "optimized", "tie": {"x3": 0, "x4": 0}}]}, "ties 2 inputs"),
    ({"column": [{"name": "c0", "form": "optimized", "tie": {"x4": 0}}]}, "cells.tie must name a cell"),
    ({"column": [{"name": "c0", "form": "optimized", "tie": 0}]}, "tie must be a table"),
])
def test_bad_plan_is_refused(changes, message):
    with pytest.raises(BlockError, match=message):
        parse_plan(table(**changes))


@pytest.mark.parametrize("role", ["nand2", "tap"])
def test_extra_role_is_refused(role):
    cells = dict(table()["cells"], **{role: "trz16_other_1"})
    with pytest.raises(BlockError, match=f"unknown role cells.{role}"):
        parse_plan(table(cells=cells))


def test_garbled_plan_fails(capsys, tmp_path):
    assert block.main([str(CASES / "block_garbled.toml"), *[f"--lef={lef}" for lef in LEFS[PLAN]],
                       "-o", str(tmp_path / "out.v")]) == 1
    assert "not TOML" in capsys.readouterr().err
    assert not (tmp_path / "out.v").exists()


def test_missing_plan_fails(tmp_path):
    with pytest.raises(BlockError, match="no such file"):
        load_plan(tmp_path / "none.toml")
