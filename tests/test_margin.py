import os
import re
import stat
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from trenza.checks import margin
from trenza.checks.margin import MarginError

KIT = "sky130A/libs.tech/combined"
PAIR = ("a", "a_n")
SECOND_PAIR = ("b", "b_n")
XNOR2 = ROOT / "cells" / "dcvs_xnor2_1.cdl"

FAKE_NGSPICE = """
import os, re, sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
fault = os.environ.get("FAKE_FAULT", "")
fixed = {"supply": "1.8", "edge": "1.5e-10"}
ends = {"_level": "0.3", "_start_other": "0", "_start": "1.8", "_cross": "3.5e-10", "_low": "0", "_high": "1.8"}
dropped = garbled = False
for name in re.findall(r"(?m)^(?:print|meas tran) (\\w+)", deck):
    value = fixed.get(name) or next(value for end, value in ends.items() if name.endswith(end))
    if fault == "missing" and name.endswith("_low") and not dropped:
        dropped = True
        continue
    if fault == "garbled" and name.endswith("_level") and not garbled:
        garbled = True
        value = "0.3.1"
    print(f"{name} = {value}")
if fault == "error":
    print("Error: no such vector v(xc0v0e0.x1_q)")
if fault != "truncated":
    print("margin deck finished")
"""


# SYNTHETIC RESULTS
def make_vector(gates):
    path = margin.PullDown("q", gates, tuple(f"xm{gate}" for gate in gates))
    return margin.Vector(frozenset(gates), path, (PAIR,))


def make_path(contention, flip_ns=0.2, gap=0.01, flipped=True, gates=("a_n",)):
    return margin.PathResult(make_vector(gates), contention, [margin.Flip(PAIR, flipped, flip_ns, gap)])


def make_two_switch_path(first, second):
    """A path at 20 % contention with one switch of each pair, each given as (flipped, flip ns, rail gap %)."""
    path = make_path(20.0)
    path.flips = [margin.Flip(PAIR, *first), margin.Flip(SECOND_PAIR, *second)]
    return path


def make_cell(name, models, *paths):
    cell = margin.Cell(name, ["a", "a_n", "vgnd", "vnb", "vpb", "vpwr", "y", "y_n"], [PAIR], ["y", "y_n"],
                       ("q", "q_n"), [])
    return margin.CellResult(cell, models, list(paths))


def printed(lines):
    figures = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        if found:
            figures[found[1]] = float(found[2])
    return figures


def limit(figure):
    limits = tomllib.loads((ROOT / "signoff" / "trz.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["figure"] == f"margin.{figure}")


# WEAKEST PATH
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_weakest_path_either_order(order):
    paths = [make_path(21.5, gates=("a_n", "b_n")), make_path(27.25, gates=("a", "b"))]
    assert margin.weakest([paths[index] for index in order]) is paths[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_flip_figures_come_from_the_weakest_path(order):
    paths = [make_path(27.0, flip_ns=0.3, gap=0.02, gates=("a",)), make_path(21.0, flip_ns=0.5, gap=0.04, gates=("a_n",))]
    result = make_cell("trz_dcvs_test_1", "tt", *[paths[index] for index in order])
    assert (result.contention_pct, result.flip_ns, result.rail_gap_pct) == (27.0, 0.3, 0.02)
    assert result.slowest_flip_ns == 0.5


# FIGURES AGAINST THE LIMITS
def found_with(figure, value, order):
    """Two cells at tt, sf and fs, one of them carrying value for figure, the other well inside every limit."""
    inside = dict(contention=20.0, flip_ns=0.2, gap=0.01, flipped=True)
    carrying = dict(inside)
    key = {"contention_pct": "contention", "skew_contention_pct": "contention", "flip_ns": "flip_ns",
           "rail_gap_pct": "gap", "unflipped": "flipped"}[figure]
    carrying[key] = value
    found = {}
    for models in ("tt", "sf", "fs"):
        chosen = carrying if (models == "sf") == (figure == "skew_contention_pct") else inside
        cells = [make_cell("trz_dcvs_one_1", models, make_path(**chosen)),
                 make_cell("trz_dcvs_two_1", models, make_path(**inside))]
        found[models] = [cells[index] for index in order]
    return found


def found_from(tt, sf, fs, order):
    """Two cells at tt, sf and fs, the first with the given paths, the second at 20 % and well inside every limit."""
    found = {}
    for models, path in (("tt", tt), ("sf", sf), ("fs", fs)):
        cells = [make_cell("trz_dcvs_one_1", models, path), make_cell("trz_dcvs_two_1", models, make_path(20.0))]
        found[models] = [cells[index] for index in order]
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("figure, past, within", [
    ("contention_pct", 35.01, 34.99),
    ("contention_pct", 35 + 1e-9, 35),
    ("skew_contention_pct", 35.01, 34.99),
    ("flip_ns", 1.001, 0.999),
    ("rail_gap_pct", 10.01, 9.99),
    ("unflipped", False, True),
])
def test_worst_just_past_the_limit_fails(figure, past, within, order):
    failing = printed(margin.report(found_with(figure, past, order), "tt"))
    passing = printed(margin.report(found_with(figure, within, order), "tt"))
    assert set(failing) == set(margin.FIGURES)
    assert failing[figure] > limit(figure)
    assert passing[figure] <= limit(figure)


def test_cell_figures_are_not_judged_names():
    lines = margin.report(found_with("contention_pct", 35.01, (0, 1)), "tt")
    named = [line for line in lines if re.match(r"\s*[A-Za-z_]\w*\s*=", line)]
    assert len(named) == len(margin.FIGURES)
    assert any("trz_dcvs_one_1" in line and "35.01" in line for line in lines)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sample_prints_contention_only(order):
    cells = [make_cell("trz_dcvs_one_1", "tt", make_path(22.5)), make_cell("trz_dcvs_two_1", "tt", make_path(23.5))]
    found = {"tt": [cells[index] for index in order]}
    assert printed(margin.report(found, "tt", sample=True)) == {"contention_pct": 23.5}


# WORST SKEW
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("sf, fs", [(20.0, 35.01), (35.01, 20.0)])
def test_skew_contention_past_the_limit_under_either_skew_fails(sf, fs, order):
    figures = printed(margin.report(found_from(make_path(20.0), make_path(sf), make_path(fs), order), "tt"))
    assert figures["skew_contention_pct"] == 35.01
    assert figures["skew_contention_pct"] > limit("skew_contention_pct")
    assert figures["contention_pct"] == 20.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("sf, fs", [(20.0, 34.99), (34.99, 20.0)])
def test_skew_contention_just_within_the_limit_passes(sf, fs, order):
    figures = printed(margin.report(found_from(make_path(20.0), make_path(sf), make_path(fs), order), "tt"))
    assert figures["skew_contention_pct"] == 34.99
    assert figures["skew_contention_pct"] <= limit("skew_contention_pct")


# WORST SWITCH
# Every vector of a real cell has two switches on its path. The slower flip carries the smaller rail gap here, so that
# each figure must be the worst over the switches on its own.
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("switches", [[(True, 0.3, 0.05), (True, 0.7, 0.02)], [(True, 0.7, 0.02), (True, 0.3, 0.05)]])
def test_flip_figures_are_the_worst_switch(switches, order):
    path = make_two_switch_path(*switches)
    result = make_cell("trz_dcvs_one_1", "tt", path)
    assert (result.flipped, result.flip_ns, result.rail_gap_pct) == (True, 0.7, 0.05)
    figures = printed(margin.report(found_from(path, make_path(20.0), make_path(20.0), order), "tt"))
    assert (figures["unflipped"], figures["flip_ns"], figures["rail_gap_pct"]) == (0, 0.7, 0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("switches, past", [
    ([(True, 1.001, 0.01), (True, 0.2, 0.01)], True),
    ([(True, 0.2, 0.01), (True, 1.001, 0.01)], True),
    ([(True, 0.999, 0.01), (True, 0.2, 0.01)], False),
    ([(True, 0.2, 0.01), (True, 0.999, 0.01)], False),
])
def test_one_switch_past_the_flip_limit_fails(switches, past, order):
    found = found_from(make_two_switch_path(*switches), make_path(20.0), make_path(20.0), order)
    figures = printed(margin.report(found, "tt"))
    assert figures["flip_ns"] == max(flip_ns for _, flip_ns, _ in switches)
    assert (figures["flip_ns"] > limit("flip_ns")) == past


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("switches", [
    [(False, margin.WINDOW_NS - 0.15, 50.0), (True, 0.2, 0.01)],
    [(True, 0.2, 0.01), (False, margin.WINDOW_NS - 0.15, 50.0)],
])
def test_one_switch_unflipped_fails(switches, order):
    path = make_two_switch_path(*switches)
    assert not make_cell("trz_dcvs_one_1", "tt", path).flipped
    figures = printed(margin.report(found_from(path, make_path(20.0), make_path(20.0), order), "tt"))
    assert figures["unflipped"] == 1
    assert figures["unflipped"] > limit("unflipped")


# FLIP DECISION
def flip_values(**changes):
    values = {"edge": 1.5e-10, "c0v0e0_start": 1.8, "c0v0e0_start_other": 0.0, "c0v0e0_cross": 3.5e-10,
              "c0v0e0_low": 0.001, "c0v0e0_high": 1.799}
    values.update({f"c0v0e0_{name}": value for name, value in changes.items()})
    return values


def flip(values):
    cell = make_cell("trz_dcvs_test_1", "tt").cell
    return margin._flip(values, "c0v0e0", PAIR, 1.8, cell, make_vector(("a",)))


def test_flip_measured_from_the_input_crossing():
    result = flip(flip_values())
    assert result.flipped
    assert result.flip_ns == pytest.approx(0.2)
    assert result.rail_gap_pct == pytest.approx(100 * 0.001 / 1.8)


def test_latch_back_in_its_old_state_is_unflipped():
    result = flip(flip_values(low=0.91, high=0.89))
    assert not result.flipped
    assert result.flip_ns == pytest.approx(margin.WINDOW_NS - 0.15)


def test_no_crossing_is_unflipped():
    values = flip_values(low=1.7, high=0.1)
    del values["c0v0e0_cross"]
    assert not flip(values).flipped


@pytest.mark.parametrize("low, high", [(0.05, 1.79), (0.01, 1.75)])
def test_rail_gap_is_that_of_the_farther_node(low, high):
    result = flip(flip_values(low=low, high=high))
    assert result.flipped
    assert result.rail_gap_pct == pytest.approx(100 * 0.05 / 1.8)


def test_latch_not_in_the_opposite_state_fails():
    with pytest.raises(MarginError, match="did not start in the opposite state"):
        flip(flip_values(start=0.89))


# NGSPICE OUTPUT
WANTED = ["supply", "c0v0e0_level", "edge"]


def test_log_read():
    text = "supply = 1.8\nc0v0e0_level =  2.33e-01\nedge = 1.5e-10\nmargin deck finished\n"
    assert margin.read_log(text, WANTED) == {"supply": 1.8, "c0v0e0_level": 0.233, "edge": 1.5e-10}


@pytest.mark.parametrize("text, message", [
    ("supply = 1.8\nedge = 1.5e-10\nmargin deck finished\n", "no value for c0v0e0_level"),
    ("supply = 1.8\nc0v0e0_level = 2.3.3e-01\nedge = 1.5e-10\nmargin deck finished\n", "is not a number"),
    ("supply = 1.8\nc0v0e0_level = 0.233\nedge = 1.5e-10\n", "did not run to its end"),
    ("supply = 1.8\nError: no such vector v(xc0v0e0.x1.q)\nmargin deck finished\n", "ngspice reported"),
    ("supply = 1.8\nc0v0e0_level = 0.233\nError: measure  edge  when(WHEN) : out of interval\nmargin deck finished\n",
     "ngspice reported"),
])
def test_log_refused(text, message):
    with pytest.raises(MarginError, match=message):
        margin.read_log(text, WANTED)


def test_crossing_may_fail_but_not_vanish():
    text = "supply = 1.8\nc0v0e0_level = 0.233\nedge = 1.5e-10\n"
    failed = "Error: measure  c0v0e0_cross  when(WHEN) : out of interval\n"
    assert "c0v0e0_cross" not in margin.read_log(text + failed + "margin deck finished\n", WANTED, {"c0v0e0_cross"})
    with pytest.raises(MarginError, match="no value for c0v0e0_cross"):
        margin.read_log(text + "margin deck finished\n", WANTED, {"c0v0e0_cross"})


# TREES FROM THE NETLIST
def test_trees_of_oa22():
    circuits = margin.read_netlist((ROOT / "cells" / "dcvs_oa22_1.cdl").read_text())
    assert margin.top_cells(circuits) == ["trz_dcvs_oa22_1", "trz16_dcvs_oa22_1"]
    cell = margin.find_cell(circuits, "trz_dcvs_oa22_1")
    assert cell.latch == ("x1.q", "x1.q_n")
    assert cell.pairs == [("a1", "a1_n"), ("a2", "a2_n"), ("b1", "b1_n"), ("b2", "b2_n")]
    assert cell.outputs == ["x", "x_n"]
    paths = {(path.node, frozenset(path.gates)) for path in cell.paths}
    assert paths == {("x1.q_n", frozenset(pair)) for pair in [("a1", "b1"), ("a1", "b2"), ("a2", "b1"), ("a2", "b2")]} | {
        ("x1.q", frozenset(("a1_n", "a2_n"))), ("x1.q", frozenset(("b1_n", "b2_n")))}

    # one path each of the true tree, and three vectors for each complementary path
    assert len(cell.vectors) == 10
    assert sum(vector.path.node == "x1.q" for vector in cell.vectors) == 6
    for vector in cell.vectors:
        assert len(vector.switches) == 2


def test_fingers_merged():
    circuits = margin.read_netlist((CASES / "margin_fingers.spice").read_text())
    cell = margin.find_cell(circuits, "trz_dcvs_xnor2_2")
    assert cell.latch == ("x1_q", "x1_q_n")
    assert len(cell.paths) == 4
    assert all(len(path.devices) == 4 for path in cell.paths)
    assert sorted(vector.label(cell.pairs) for vector in cell.vectors) == ["A B", "A B_N", "A_N B", "A_N B_N"]


@pytest.mark.parametrize("name, message", [
    ("no_tree", "no nfet path from latch node Q to VGND"),
    ("inner_gate", "gated by y, which is no input pin"),
    ("no_latch", "expected one cross-coupled pfet pair on VPWR, found 0"),
])
def test_cell_without_trees_fails(name, message):
    circuits = margin.read_netlist((CASES / "margin_broken.cdl").read_text())
    with pytest.raises(MarginError, match=message):
        margin.find_cell(circuits, name)


def test_garbled_netlist_fails():
    with pytest.raises(MarginError, match="has no .ends"):
        margin.read_netlist(".subckt trz_dcvs_xnor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N\nX1 Y A VGND VNB nokit_nfet\n")
    circuits = margin.read_netlist(".subckt cut A VGND\nX1 A A VGND VGND nokit_nfet w=1 l=0.15\n.ends\n")
    with pytest.raises(MarginError, match="neither a kit fet nor a .subckt"):
        margin.find_cell(circuits, "cut")


# HEADERS
def test_skew_header():
    kit = f"{os.environ['PDK_ROOT']}/{KIT}"
    header = (f".param MC_MM_SWITCH=0\n.include {kit}/continuous/parameters_fet_ss.spice\n"
              f".include {kit}/continuous/models_fet.spice\n.include {kit}/corners/ss.spice\n"
              f".include {kit}/corners/ss/specialized_cells.spice\n.temp 100\n.param vdd=1.6\n")
    swapped = margin.skew_header(header, "fs")
    assert swapped.count("_fs.spice") == 1 and "/corners/fs.spice" in swapped and "/corners/fs/specialized" in swapped
    assert ".temp 100" in swapped and ".param vdd=1.6" in swapped
    with pytest.raises(MarginError, match="names no single process"):
        margin.skew_header(".lib nokit.lib tt\n", "sf")


# THE COMMAND
@pytest.fixture
def bench(tmp_path, monkeypatch):
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text(f"#!{sys.executable}\n{FAKE_NGSPICE}")
    binary.chmod(binary.stat().st_mode | stat.S_IXUSR)
    kit = f"{os.environ['PDK_ROOT']}/{KIT}"
    header = tmp_path / "header.spice"
    header.write_text(f".include {kit}/continuous/parameters_fet_tt.spice\n.include {kit}/corners/tt.spice\n"
                      ".temp 25\n.param vdd=1.8\n")
    monkeypatch.setenv("PATH", f"{binary.parent}{os.pathsep}{os.environ['PATH']}")
    for name, value in {"HEADER": header, "NETLIST": CASES / "margin_fingers.spice", "DIR": tmp_path / "run",
                        "VDD": "1.8", "PROCESS": "tt", "SEED": ""}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    (tmp_path / "run").mkdir()
    return tmp_path / "run"


def test_command_prints_the_figures(bench, capsys):
    assert margin.main() == 0
    figures = printed(capsys.readouterr().out.splitlines())
    assert figures == pytest.approx({"unflipped": 0, "rail_gap_pct": 0, "contention_pct": 100 * 0.3 / 1.8,
                                     "skew_contention_pct": 100 * 0.3 / 1.8, "flip_ns": 0.2})
    assert sorted(path.name for path in bench.glob("*.sp")) == ["margin_fs.sp", "margin_sf.sp", "margin_tt.sp"]


def test_sample_runs_one_model_set(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert margin.main() == 0
    assert printed(capsys.readouterr().out.splitlines()) == pytest.approx({"contention_pct": 100 * 0.3 / 1.8})
    assert [path.name for path in bench.glob("*.sp")] == ["margin_tt.sp"]


@pytest.mark.parametrize("fault, message", [
    ("missing", "no value for c0v"),
    ("garbled", "is not a number"),
    ("truncated", "did not run to its end"),
    ("error", "ngspice reported"),
])
def test_command_fails_on_bad_output(bench, capsys, monkeypatch, fault, message):
    monkeypatch.setenv("FAKE_FAULT", fault)
    assert margin.main() != 0
    captured = capsys.readouterr()
    assert message in captured.err
    assert not printed(captured.out.splitlines())


def test_command_fails_without_its_inputs(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert margin.main() != 0
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


# SECOND SIMULATION
def kit_section(process):
    """The cards of one section of the kit's model library, with whole paths: ngspice loads these in about a sixth
    of the time that .lib takes."""
    library = Path(os.environ["PDK_ROOT"]) / KIT / "sky130.lib.spice"
    section = re.search(rf"(?ms)^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text())[1]
    return [f".include {library.parent / line.split()[1]}" if line.startswith(".include") else line
            for line in section.splitlines() if line.startswith(".")]


def tt_header(folder):
    header = folder / "header.spice"
    header.write_text("\n".join([*kit_section("tt"), ".temp 25", ".param vdd=1.8", ""]))
    return header


# Two 0.65 um nfets in series, gates high, against one 0.42 um pfet with its gate at 0 V.
REFERENCE_PATH = ["vreference reference_supply 0 1.8",
                  "xreference_load reference 0 reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
                  "xreference_top reference reference_supply reference_middle 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                  "xreference_bottom reference_middle reference_supply 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"]


def contention_of(results, name):
    return next(result for result in results if result.cell.name == name).contention_pct


def test_contention_matches_an_operating_point(tmp_path):
    netlist = ROOT / "cells" / "dcvs_oa22_1.cdl"
    cell = margin.find_cell(margin.read_netlist(netlist.read_text()), "trz_dcvs_oa22_1")
    deck = margin.build_deck([cell], tt_header(tmp_path), netlist, "contention against a second operating point",
                             transient=False)

    # REFERENCE PATH
    deck.circuit += REFERENCE_PATH
    deck.control += ["let reference_level = v(reference)", "print reference_level"]
    deck.wanted.append("reference_level")

    values = margin.simulate(deck, tmp_path, "second")
    result = margin.evaluate([cell], values, "tt", transient=False)[0]
    assert len(result.weakest.vector.path.gates) == 2
    assert result.contention_pct == pytest.approx(100 * values["reference_level"] / 1.8, rel=0.10)


@pytest.fixture(scope="module")
def xnor2_margin(tmp_path_factory):
    """The bench's own run of XNOR2 at tt, with its sf and fs runs, and the figures that it prints."""
    folder = tmp_path_factory.mktemp("xnor2_margin")
    found = margin.run(tt_header(folder), XNOR2, folder, 1.8, "tt")
    return found, printed(margin.report(found, "tt"))


def test_flip_matches_a_second_transient(xnor2_margin, tmp_path):
    found, figures = xnor2_margin
    result = next(result for result in found["tt"] if result.cell.name == "trz_dcvs_xnor2_1")
    path = next(path for path in result.paths if path.vector.high == {"a", "b"})
    assert path.vector.path.node == "x1.q_n"
    assert [flip.pair for flip in path.flips] == [PAIR, SECOND_PAIR]

    # SWITCHED PAIRS
    # A and B end high, so that Q_N is pulled down. Each instance switches one pair and starts from the state that
    # the other tree holds. The edge starts later than the bench's, so that a flip time taken from the start of the
    # run would show.
    deck = margin.Deck("* second transient of trz_dcvs_xnor2_1 at tt")
    deck.circuit += [*kit_section("tt"), ".temp 25", f'.include "{XNOR2}"', "",
                     "vpwr vpwr 0 1.8", "vhigh high 0 1.8",
                     "vrise rise 0 pwl(0 0 0.5n 0 0.6n 1.8)", "vfall fall 0 pwl(0 1.8 0.5n 1.8 0.6n 0)",
                     "xa rise fall high 0 0 0 vpwr vpwr a_y a_y_n trz_dcvs_xnor2_1",
                     "xb high 0 rise fall 0 0 vpwr vpwr b_y b_y_n trz_dcvs_xnor2_1"]
    deck.control += ["tran 2p 5.5n", "meas tran input when v(rise)=0.9"]
    deck.wanted.append("input")
    for switch in ("a", "b"):
        q, q_n = f"v(x{switch}.x1.q)", f"v(x{switch}.x1.q_n)"
        deck.circuit += [f"c{switch}_y {switch}_y 0 10f", f"c{switch}_y_n {switch}_y_n 0 10f"]
        deck.control += [f"meas tran {switch}_q_before find {q} at=0.45n",
                         f"meas tran {switch}_q_n_before find {q_n} at=0.45n",
                         f"meas tran {switch}_equal when {q}={q_n}",
                         f"meas tran {switch}_q_after find {q} at=5.5n",
                         f"meas tran {switch}_q_n_after find {q_n} at=5.5n"]
        deck.wanted += [f"{switch}_{name}" for name in ("q_before", "q_n_before", "equal", "q_after", "q_n_after")]
    values = margin.simulate(deck, tmp_path, "second")

    # FLIP OF EACH SWITCH
    flips, gaps = [], []
    for switch, flip in zip(("a", "b"), path.flips):
        assert values[f"{switch}_q_n_before"] > 0.9 > values[f"{switch}_q_before"]
        assert values[f"{switch}_q_n_after"] < 0.9 < values[f"{switch}_q_after"]
        flips.append((values[f"{switch}_equal"] - values["input"]) * 1e9)
        gaps.append(100 * max(abs(values[f"{switch}_q_n_after"]), abs(1.8 - values[f"{switch}_q_after"])) / 1.8)
        assert flip.flipped
        assert flip.flip_ns == pytest.approx(flips[-1], rel=0.15)
        assert flip.flip_ns != pytest.approx(2 * flips[-1], rel=0.15)
        assert flip.rail_gap_pct == pytest.approx(gaps[-1], abs=0.001)

    # JUDGED FIGURES
    assert figures["unflipped"] == 0
    assert figures["flip_ns"] == pytest.approx(max(flips), rel=0.15)
    assert figures["rail_gap_pct"] == pytest.approx(max(gaps), abs=0.001)


def test_skew_contention_matches_an_fs_operating_point(xnor2_margin, tmp_path):
    found, figures = xnor2_margin

    # REFERENCE PATH AT FS
    deck = margin.Deck("* reference path at fs", [*kit_section("fs"), ".temp 25", *REFERENCE_PATH],
                       ["op", "let reference_level = v(reference)", "print reference_level"], wanted=["reference_level"])
    reference = 100 * margin.simulate(deck, tmp_path, "reference_fs")["reference_level"] / 1.8

    # The kit's fs models give the slower nfet and the faster pfet, so fs holds the node highest and carries the skew
    # figure. The sf and tt levels are checked to lie outside the tolerance, so that a bench that ran either one for
    # the skew figure fails here.
    assert contention_of(found["fs"], "trz_dcvs_xnor2_1") == pytest.approx(reference, rel=0.10)
    assert figures["skew_contention_pct"] == pytest.approx(reference, rel=0.10)
    for models in ("sf", "tt"):
        assert contention_of(found[models], "trz_dcvs_xnor2_1") != pytest.approx(reference, rel=0.10)
