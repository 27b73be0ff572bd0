import math
import os
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CASES, ROOT
from trenza.block import load_plan
from trenza.checks.block import BlockCheckError, Report, judge, main, read_models, settle_ns, simulate, vector_count

STRUCTURAL = ROOT / "block" / "slice4.v"
PLAN = ROOT / "block" / "slice4.toml"
TAPS = "  trz16_tap_1 TAP_TAPCELL_ROW_0_0 ();\n  trz16_tap_1 TAP_TAPCELL_ROW_1_1 ();\nendmodule"

# TRZ_SLICE4
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
TRZ = {"structural": ROOT / "block" / "trz_slice4.v", "plan": ROOT / "block" / "trz_slice4.toml",
       "lef": [ROOT / "lef" / "trz.lef", KIT / "lef" / "sky130_fd_sc_hd.lef"],
       "models": [ROOT / "verilog", KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]}
KIT_TAPS = ("  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();\n  sky130_fd_sc_hd__fill_2 FILLER_0_7 ();\n"
            "endmodule")


def netlist(tmp_path, *edits, structural=STRUCTURAL):
    """The structural netlist with each (old, new) edit applied to every occurrence."""
    text = structural.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "routed.v"
    path.write_text(text)
    return path


def run(capsys, tmp_path, routed, **options):
    arguments = {"structural": STRUCTURAL, "plan": PLAN, "lef": ROOT / "lef" / "trz16.lef",
                 "models": ROOT / "verilog", "run": tmp_path / "run", **options}
    flags = [f"--{name}={value}" for name, values in arguments.items()
             for value in (values if isinstance(values, list) else [values])]
    status = main([str(routed)] + flags)
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def sections(output):
    pins, _, function = output.partition("\nfunction:")
    return pins, function.rpartition("\ncheck-block:")[0]


# PASSING NETLISTS
def test_structural_against_itself_passes(tmp_path, capsys):
    status, output = run(capsys, tmp_path, STRUCTURAL)
    assert status == 0, output
    assert "36 instances matched by name, 145 pin bits and 23 port bits compared" in output
    assert "65536 vectors" in output
    assert output.count("every state right") == 4
    assert "c3, optimized form, x4 tied to 0: every state right" in output
    assert output.rstrip().endswith("check-block: PASS")


def test_flow_additions_pass_and_are_listed(tmp_path, capsys):
    """Taps added, open pins left out and an internal net renamed to an escaped name, as the flow may write them."""
    routed = netlist(tmp_path, ("endmodule", TAPS), (", .X_N())", ")"), ("c0_carry_n", "\\net12 "))
    status, output = run(capsys, tmp_path, routed)
    assert status == 0, output
    assert "added by the flow: 2 trz16_tap_1: TAP_TAPCELL_ROW_0_0 TAP_TAPCELL_ROW_1_1" in output
    assert "1 of them renamed" in output


def test_cell_without_logic_or_model_gets_a_stub(tmp_path, capsys):
    models = tmp_path / "models"
    shutil.copytree(ROOT / "verilog", models)
    (models / "trz16_tap_1.v").unlink()
    routed = netlist(tmp_path, ("endmodule", TAPS))
    status, output = run(capsys, tmp_path, routed, models=models)
    assert status == 0, output
    assert f"empty stub module for trz16_tap_1, which has no model, written to {tmp_path / 'run' / 'stubs.v'}" in output
    assert (tmp_path / "run" / "stubs.v").is_file()


# PIN NETS
@pytest.mark.parametrize("edit, message", [
    ((".C1(c0_carry_n), .C1_N(c0_carry_unbuffered)", ".C1(c0_carry_unbuffered), .C1_N(c0_carry_unbuffered)"),
     "c0_ao221_sum.C1 is on net c0_carry_unbuffered, which is structural net c0_carry_unbuffered, not c0_carry_n"),
    ((".B2_N(c1_x4_n), .C1(c1_carry_n)", ".B2_N(c2_x4_n), .C1(c1_carry_n)"),
     "c1_ao221_sum.B2_N is on net c2_x4_n, which is structural net c2_x4_n, not c1_x4_n"),
    ((".Y(c3_x2_n));", ".Y(c3_alone));"), "c3_inv2.Y is on net c3_alone, structural net c3_x2_n"),
    ((".C1_N(c0_carry_unbuffered), .X(c0_sum_unbuffered)", ".C1_N(), .X(c0_sum_unbuffered)"),
     "c0_ao221_sum.C1_N is open, structural net c0_carry_unbuffered"),
    ((".HI(c3_x4_n), .LO(c3_x4))", ".HI(c3_x4_n), .LO(c3_x3))"),
     "c3_tie.LO is on net c3_x3, which is structural net c3_x3, not c3_x4"),
    ((".Y(c2_carry_unbuffered), .Y_N())", ".Y(c2_carry_unbuffered), .Y_N(c2_spare))"),
     "c2_nor2_carry.Y_N is on net c2_spare, open in the structural netlist"),
])
def test_moved_pin_fails_naming_it(tmp_path, capsys, edit, message):
    status, output = run(capsys, tmp_path, netlist(tmp_path, edit))
    assert status == 1
    pins, _ = sections(output)
    assert pins.count("FAIL") == 1, pins
    assert f"FAIL {message}" in pins


@pytest.mark.parametrize("line, message", [
    ("  trz16_inv_4 c0_inv5 (.A(c0_x1), .Y(c0_extra));", "instance c0_inv5 (trz16_inv_4) is not in the structural"),
    ("  trz16_fill_9 FILLER_0_0 ();", "instance FILLER_0_0 (trz16_fill_9) is not in the structural"),
    ("  trz16_tap_1 TAP_TAPCELL_ROW_0_0 (.VPWR(c0_x1));", "instance TAP_TAPCELL_ROW_0_0 (trz16_tap_1) is added by the "
                                                         "flow and connects VPWR"),
])
def test_added_instance_fails(tmp_path, capsys, line, message):
    status, output = run(capsys, tmp_path, netlist(tmp_path, ("endmodule", f"{line}\nendmodule")))
    assert status == 1
    assert f"FAIL {message}" in output


def test_missing_instance_fails(tmp_path, capsys):
    status, output = run(capsys, tmp_path, netlist(tmp_path, ("  trz16_inv_4 c1_inv2 (.A(c1_x2), .Y(c1_x2_n));\n", "")))
    assert status == 1
    assert "FAIL instance c1_inv2 (trz16_inv_4) is missing" in output


def test_renamed_instance_fails(tmp_path, capsys):
    status, output = run(capsys, tmp_path, netlist(tmp_path, (" c1_inv4 (", " c1_inv5 (")))
    assert status == 1
    assert "FAIL instance c1_inv4 (trz16_inv_4) is missing" in output
    assert "FAIL instance c1_inv5 (trz16_inv_4) is not in the structural netlist" in output


@pytest.mark.parametrize("edits, message", [
    ((("c3_x3, c3_sum, c3_carry\n", "c3_x3, c3_sum\n"), ("output c3_sum, c3_carry;", "output c3_sum;\n  wire c3_carry;")),
     "port c3_carry is missing"),
    ((("c3_x3, c3_sum, c3_carry\n", "c3_x3, c3_sum, c3_carry, c3_spare\n"),
      ("output c3_sum, c3_carry;", "output c3_sum, c3_carry, c3_spare;")),
     "port c3_spare is not in the structural netlist"),
    ((("output c2_sum, c2_carry;", "output c2_sum;\n  inout c2_carry;"),), "port c2_carry is an inout, structural output"),
    ((("output c1_sum, c1_carry;", "output c1_sum;\n  output [1:0] c1_carry;"),),
     "port c1_carry is 2 bits wide, structural 1"),
], ids=["missing", "extra", "direction", "width"])
def test_edited_port_fails_naming_it(tmp_path, capsys, edits, message):
    status, output = run(capsys, tmp_path, netlist(tmp_path, *edits))
    assert status == 1
    pins, _ = sections(output)
    assert f"FAIL {message}" in pins, pins


# FUNCTION
@pytest.mark.parametrize("edits, column", [
    ((("trz16_dcvs_ao221_2 c1_ao221_sum", "trz16_dcvs_oa22_2 c1_ao221_sum"),
      (", .C1(c1_carry_n), .C1_N(c1_carry_unbuffered)", "")), "c1"),
    (((".C1(c3_carry_n), .C1_N(c3_carry_unbuffered)", ".C1(c3_carry_unbuffered), .C1_N(c3_carry_n)"),), "c3"),
], ids=["ao221 as oa22", "C1 rails swapped"])
def test_swapped_cell_fails_the_simulation(tmp_path, capsys, edits, column):
    status, output = run(capsys, tmp_path, netlist(tmp_path, *edits))
    assert status == 1
    pins, function = sections(output)
    assert f"FAIL {column} sum is " in function
    assert "FAIL" not in function.replace(f"FAIL {column} sum is ", "")
    if column == "c1":
        assert "FAIL instance c1_ao221_sum is trz16_dcvs_oa22_2, structural trz16_dcvs_ao221_2" in pins


def test_tie_rails_swapped_fail_the_tied_column(tmp_path, capsys):
    status, output = run(capsys, tmp_path, netlist(tmp_path, (".HI(c3_x4_n), .LO(c3_x4)", ".HI(c3_x4), .LO(c3_x4_n)")))
    assert status == 1
    _, function = sections(output)
    # x4 at 1 changes Carry or Sum in five of the eight states of x1 to x3
    assert "c3, optimized form, x4 tied to 0: wrong in 5 of 8 input states" in function
    assert "FAIL c3 carry is 1, expected 0, at x1 x2 x3 x4 = 1 0 0 0 (8192 vectors)" in function
    assert {line.split()[1] for line in function.splitlines() if line.strip().startswith("FAIL")} == {"c3"}


def test_x_output_fails(tmp_path, capsys):
    status, output = run(capsys, tmp_path, netlist(tmp_path, (".C1_N(c0_carry_unbuffered), .X(c0_sum_unbuffered)",
                                                                ".C1_N(), .X(c0_sum_unbuffered)")))
    assert status == 1
    _, function = sections(output)
    assert "FAIL c0 sum is x, expected 1, at x1 x2 x3 x4 = 0 0 0 0 (4096 vectors)" in function


# SETTLING
def test_hold_is_the_sum_of_the_largest_delays_plus_one(tmp_path, capsys):
    # The largest specify delay of each model, read here with a pattern of the test's own, summed over the instances.
    largest = {path.stem: max(float(value) for value in re.findall(r"\(\s*([\d.]+)\s*,\s*([\d.]+)\s*\)",
                                                                   path.read_text()) for value in value)
               for path in (ROOT / "verilog").glob("trz16_*.v") if "specify" in path.read_text()}
    cells = re.findall(r"^\s*(trz16_\w+) \w+ \(", STRUCTURAL.read_text(), re.M)
    expected = math.ceil(sum(largest.get(cell, 0.0) for cell in cells)) + 1
    status, output = run(capsys, tmp_path, STRUCTURAL)
    assert status == 0
    assert f"held {expected} ns and sampled twice, {expected} ns apart" in output


@pytest.mark.parametrize("delays, settle", [((1.0, 2.0), 4), ((1.0, 2.001), 5), ((3.0,), 4), ((0.0,), 1)])
def test_hold_just_past_a_whole_nanosecond(delays, settle):
    netlist = SimpleNamespace(instances={f"i{k}": SimpleNamespace(cell=f"cell_{k}") for k in range(len(delays))})
    models = {f"cell_{k}": (None, value) for k, value in enumerate(delays)}
    assert settle_ns(netlist, models) == settle


def test_output_still_moving_at_the_first_sample_is_unsettled(tmp_path):
    # The inverter's model switches 1.5 holds after its input, later than its specify delays say, so the first sample
    # of every column reads the old level and the second the new one.
    plan = load_plan(PLAN)
    models = tmp_path / "models"
    shutil.copytree(ROOT / "verilog", models)
    inverter = models / "trz16_inv_4.v"
    inverter.write_text(inverter.read_text().replace("assign Y = ~A;", "assign #(3) Y = ~A;"))
    (tmp_path / "run").mkdir()
    rows = simulate(STRUCTURAL, plan, sorted(models.glob("trz16_*.v")), None, 2, tmp_path / "run")
    report = Report()
    judge(plan, rows, report)
    assert any("unsettled, " in line for line in report.lines)
    assert not any(" is x, " in line for line in report.lines)


def test_simulation_that_stops_early_fails(tmp_path):
    plan = load_plan(PLAN)
    models = tmp_path / "models"
    shutil.copytree(ROOT / "verilog", models)
    inverter = models / "trz16_inv_4.v"
    inverter.write_text(inverter.read_text().replace("assign Y = ~A;", "assign Y = ~A;\n    initial #100 $finish;"))
    with pytest.raises(BlockCheckError, match=r"vvp printed \d+ result lines, not 65536"):
        (tmp_path / "run").mkdir()
        simulate(STRUCTURAL, plan, sorted(models.glob("trz16_*.v")), None, 2, tmp_path / "run")


def test_short_hold_fails(tmp_path):
    """Sampled 0.05 ns after each vector the outputs are still moving, and the judge must say so."""
    plan = load_plan(PLAN)
    models = sorted((ROOT / "verilog").glob("trz16_*.v"))
    rows = simulate(STRUCTURAL, plan, models, None, 0.05, tmp_path)
    report = Report()
    judge(plan, rows, report)
    assert report.faults
    assert any("unsettled" in line or "is x" in line for line in report.lines)


@pytest.mark.parametrize("columns, passes", [(4, True), (5, False)])
def test_vector_limit(columns, passes):
    plan = SimpleNamespace(columns=[None] * columns)
    if passes:
        assert vector_count(plan) == 16 ** columns
    else:
        with pytest.raises(BlockCheckError, match="5 columns need 1048576 vectors"):
            vector_count(plan)


@pytest.mark.parametrize("rise, fall", [(0.1, 0.3), (0.3, 0.1)])
def test_largest_delay(tmp_path, rise, fall):
    (tmp_path / "cell_1.v").write_text(f"module cell_1 (input A, output Y);\n  specify\n    (A => Y) = ({rise}, {fall});\n"
                                       "    (A => Y) = (0.2, 0.2);\n  endspecify\nendmodule\n")
    assert read_models([tmp_path], {"cell_1", "other_1"}) == {"cell_1": (tmp_path / "cell_1.v", 0.3)}


# MISSING AND GARBLED INPUT
def test_missing_netlist_fails(tmp_path, capsys):
    status, output = run(capsys, tmp_path, tmp_path / "6_final.v")
    assert status == 1
    assert f"FAIL {tmp_path / '6_final.v'}: no such netlist" in output
    assert "FAIL not run, the routed netlist is not readable" in output


@pytest.mark.parametrize("case", ["garbled", "truncated", "empty"])
def test_garbled_netlist_fails(tmp_path, capsys, case):
    text = {"garbled": (CASES / "slice4_garbled.v").read_text(), "truncated": STRUCTURAL.read_text()[:2000],
            "empty": ""}[case]
    routed = tmp_path / "routed.v"
    routed.write_text(text)
    status, output = run(capsys, tmp_path, routed)
    assert status == 1
    reason = "no module slice4" if case == "empty" else f"not readable Verilog ({routed}:"
    assert f"FAIL {routed}: {reason}" in output
    assert "ERROR: syntax error" in output or case == "empty"


@pytest.mark.parametrize("option", ["structural", "plan", "lef"])
def test_missing_reference_cannot_run(tmp_path, capsys, option):
    status, output = run(capsys, tmp_path, STRUCTURAL, **{option: tmp_path / "missing"})
    assert status == 1
    assert "check-block: cannot run:" in output


# THE SOURCE BLOCK
def test_trz_slice4_against_itself_passes_with_the_kit_models(tmp_path, capsys):
    routed = netlist(tmp_path, ("endmodule", KIT_TAPS), structural=TRZ["structural"])
    status, output = run(capsys, tmp_path, routed, **TRZ)
    assert status == 0, output
    assert "36 instances matched by name, 145 pin bits and 24 port bits compared" in output
    assert output.count("every state right") == 4
    assert "added by the flow: 1 sky130_fd_sc_hd__fill_2: FILLER_0_7" in output
    assert "added by the flow: 1 sky130_fd_sc_hd__tapvpwrvgnd_1: TAP_TAPCELL_ROW_0_0" in output


@pytest.mark.parametrize("edits, pins, function", [
    (((".C1(c1_carry_n), .C1_N(c1_carry_unbuffered)", ".C1(c1_carry_unbuffered), .C1_N(c1_carry_n)"),),
     ["c1_ao221_sum.C1 is on net c1_carry_unbuffered", "c1_ao221_sum.C1_N is on net c1_carry_n"], "c1 sum is "),
    ((("sky130_fd_sc_hd__buf_2 c2_buf_carry (.A(c2_carry_unbuffered), .X(c2_carry))",
       "sky130_fd_sc_hd__inv_2 c2_buf_carry (.A(c2_carry_unbuffered), .Y(c2_carry))"),),
     ["instance c2_buf_carry is sky130_fd_sc_hd__inv_2, structural sky130_fd_sc_hd__buf_2"], "c2 carry is "),
], ids=["C1 rails swapped", "buffer as inverter"])
def test_trz_slice4_fault_fails(tmp_path, capsys, edits, pins, function):
    status, output = run(capsys, tmp_path, netlist(tmp_path, *edits, structural=TRZ["structural"]), **TRZ)
    assert status == 1
    found, simulated = sections(output)
    for message in pins:
        assert f"FAIL {message}" in found, found
    assert f"FAIL {function}" in simulated
    assert "FAIL" not in simulated.replace(f"FAIL {function}", "")


def test_kit_models_left_out_fail(tmp_path, capsys):
    status, output = run(capsys, tmp_path, TRZ["structural"], **dict(TRZ, models=[ROOT / "verilog"]))
    assert status == 1
    assert "FAIL no model in" in output and "sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_2" in output


def test_missing_model_file_cannot_run(tmp_path, capsys):
    status, output = run(capsys, tmp_path, TRZ["structural"], **dict(TRZ, models=[tmp_path / "cells.v"]))
    assert status == 1
    assert f"check-block: cannot run: {tmp_path / 'cells.v'}: no such model folder or file" in output


def test_library_file_of_many_models(tmp_path):
    # A library is compiled with FUNCTIONAL, as the kit's is, so its models take no specify delay and none is read.
    library = tmp_path / "cells.v"
    library.write_text("module cell_1 (input A, output Y);\n  specify\n    $width(posedge A, 1.0);\n  endspecify\n"
                       "endmodule\nmodule cell_2 (input A, output Y);\nendmodule\n")
    assert read_models([library], {"cell_1", "cell_2", "cell_3"}) == {"cell_1": (library, 0.0),
                                                                      "cell_2": (library, 0.0)}


@pytest.mark.parametrize("statement, largest", [
    ("(A, B *> Y) = (0.9, 0.8)", 0.9),
    ("(A +=> Y) = (0.1:0.2:0.3, 0.25)", 0.3),
    ("(A[0] => Y) = (0.4, 0.5) // slowest", 0.5),
])
def test_every_path_form_is_read(tmp_path, statement, largest):
    (tmp_path / "cell_1.v").write_text(f"module cell_1 (input A, B, output Y);\n  specify\n    {statement};\n"
                                       "  endspecify\nendmodule\n")
    assert read_models([tmp_path], {"cell_1"}) == {"cell_1": (tmp_path / "cell_1.v", largest)}


@pytest.mark.parametrize("statement", ["$setup(A, posedge B, 0.1)", "if (B) (A => Y) = (0.1, 0.2)",
                                       "specparam t = 0.3"])
def test_statement_the_check_cannot_read_fails_with_its_text(tmp_path, statement):
    (tmp_path / "cell_1.v").write_text(f"module cell_1 (input A, B, output Y);\n  specify\n    {statement};\n"
                                       "  endspecify\nendmodule\n")
    with pytest.raises(BlockCheckError, match=re.escape(f"specify statement {statement!r} is not a path delay")):
        read_models([tmp_path], {"cell_1"})


def test_garbled_delay_cannot_be_read(tmp_path):
    (tmp_path / "cell_1.v").write_text("module cell_1 (input A, output Y);\n  specify\n    (A => Y) = (0.1, fast);\n"
                                       "  endspecify\nendmodule\n")
    with pytest.raises(BlockCheckError, match="specify delay 'fast' is not a number"):
        read_models([tmp_path], {"cell_1"})
