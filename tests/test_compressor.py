import re

import pytest

from conftest import ROOT
from trenza import equations, spice
from trenza.checks import compressor
from trenza.checks.compressor import RAILS, CompressorError, Vector, figures, read_log, vectors

VDD = 1.8
CELLS = ROOT / "cells"


def levels_for(form, errors=None):
    """Measured values of a walk whose levels are the equations', with the errors of chosen vectors changed by
    raising Carry (+2) or dropping Sum (-1)."""
    values = {"supply": VDD}
    for vector in range(16):
        wanted = compressor.rails(form, vector)
        for rail in RAILS:
            values[f"{rail.lower()}_{vector}"] = VDD * wanted[rail]
        for rail, level in (errors or {}).get(vector, {}).items():
            values[f"{rail.lower()}_{vector}"] = level
        if vector:
            before = compressor.rails(form, vector - 1)
            for rail in RAILS:
                if wanted[rail] != before[rail]:
                    values[f"{rail.lower()}_{vector}_cross"] = (vector * compressor.PERIOD_NS + 0.2) * 1e-9
    return values


# EXPECTED VALUES
def test_walk_gives_the_four_error_vectors_of_the_equations():
    for form in ("optimized", "original"):
        found = figures(vectors(levels_for(form), form, VDD), VDD)
        assert found["mismatches"] == 0
        assert (found["error_vectors"], found["worst_error"]) == (4, 1)
        wrong = {vector: equations.error(*[(vector >> bit) & 1 for bit in range(4)]) for vector in range(16)}
        assert {vector for vector, error in wrong.items() if error} == {0b0000, 0b0011, 0b1100, 0b1111}


def test_unknown_form_fails():
    with pytest.raises(CompressorError, match="no form 'exact'"):
        compressor.expected("exact", 0)


# FIGURES
def test_five_error_vectors_are_counted():
    # 0101 with Carry 1 and Sum 1 reads 3 against a count of 2, a fifth error vector just past the limit of four.
    values = levels_for("optimized", {0b0101: {"Sum": VDD, "Sum_N": 0.0}})
    found = figures(vectors(values, "optimized", VDD), VDD)
    assert (found["error_vectors"], found["mismatches"]) == (5, 1)


@pytest.mark.parametrize("raised, dropped", [(0b0001, 0b0010), (0b0010, 0b0001)])
def test_worst_error_in_both_orders(raised, dropped):
    # Carry raised where one input is high reads 3 against 1 (+2), and Sum dropped there reads 0 (-1).
    changes = {raised: {"Carry": VDD, "Carry_N": 0.0}, dropped: {"Sum": 0.0, "Sum_N": VDD}}
    found = figures(vectors(levels_for("optimized", changes), "optimized", VDD), VDD)
    assert found["worst_error"] == 2
    assert found["error_vectors"] == 6


def test_error_of_two_is_the_worst():
    values = levels_for("optimized", {0b0111: {"Carry": 0.0, "Carry_N": VDD}})
    found = figures(vectors(values, "optimized", VDD), VDD)
    assert found["worst_error"] == 2


@pytest.mark.parametrize("level, mismatched", [(0.18, False), (0.185, True), (1.62, False), (1.615, True)])
def test_level_band_is_ten_percent_of_the_supply(level, mismatched):
    vector = Vector(0, {"Carry": 0.0, "Carry_N": VDD, "Sum": VDD, "Sum_N": 0.0}, compressor.rails("optimized", 0), {})
    rail = "Carry" if level < VDD / 2 else "Sum"
    vector.levels[rail] = level
    assert vector.mismatched(VDD) == mismatched


@pytest.mark.parametrize("later", [0.3, 0.1])
def test_worst_delay_in_both_orders(later):
    values = levels_for("optimized")
    values["carry_5_cross"] = (5 * compressor.PERIOD_NS + compressor.EDGE_NS / 2 + later) * 1e-9
    values["sum_7_cross"] = (7 * compressor.PERIOD_NS + compressor.EDGE_NS / 2 + 0.4 - later) * 1e-9
    found = figures(vectors(values, "optimized", VDD), VDD)
    assert found["worst_delay_ns"] == pytest.approx(max(later, 0.4 - later, 0.15))


def test_missing_edge_is_reported():
    values = levels_for("optimized")
    del values["carry_5_cross"]
    found = vectors(values, "optimized", VDD)
    assert figures(found, VDD)["unmeasured_edges"] == 1
    assert "1 output edges of the walk never crossed half the supply" in compressor.report(found, VDD, "m", "optimized")


# READER
def log_text(values):
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + f"\n{compressor.DONE}\n"


def deck_names():
    _, wanted, may_fail = compressor.build_deck("trz16_cmp42_opt", compressor.SUPPLIES + RAILS + tuple(
        f"{name}{rail}" for name in ("X1", "X2", "X3", "X4") for rail in ("", "_N")), "h.spice", "n.spice",
        "optimized", VDD)
    return wanted, may_fail


def test_reader_takes_every_figure():
    wanted, may_fail = deck_names()
    values = read_log(log_text(levels_for("optimized")), wanted, may_fail)
    assert len(wanted) == 16 * 4 + 1
    assert figures(vectors(values, "optimized", VDD), VDD)["error_vectors"] == 4


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("sum_9 = ", "sum_9 = nan"), "is not a number"),
    (lambda text: text[:len(text) // 2], "did not run to its end"),
    (lambda text: re.sub(r"(?m)^carry_n_3 = .*\n", "", text), "no value for carry_n_3"),
    (lambda text: "Error: measure carry_2 failed\n" + text, "ngspice reported"),
    (lambda text: "", "did not run to its end"),
])
def test_damaged_log_fails(damage, message):
    wanted, may_fail = deck_names()
    with pytest.raises(CompressorError, match=message):
        read_log(damage(log_text(levels_for("optimized"))), wanted, may_fail)


@pytest.mark.parametrize("ports, message", [
    (["X1", "X1_N", "Carry", "Carry_N", "Sum", "Sum_N", "VGND", "VPWR", "VPB"], "has ports VPB"),
    (["X1", "X1_N", "X2", "X2_N", "X3", "X3_N", "X4", "Carry", "Carry_N", "Sum", "Sum_N", "VGND", "VPWR"],
     "has no port X4_N"),
])
def test_macro_of_other_ports_is_refused(ports, message):
    with pytest.raises(CompressorError, match=message):
        compressor.build_deck("m", ports, "h.spice", "n.spice", "optimized", VDD)


def test_netlist_without_a_macro_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CELLS / "dcvs_oa22_2.cdl").read_text())
    with pytest.raises(CompressorError, match="0 top cells with the ports"):
        compressor.find_macro(netlist)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert compressor.main(["--form", "optimized"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# SECOND SIMULATION
# The macro's schematic through the bench, against a deck written here that wires the two cells as the macro
# wires them and takes one edge, 0100 to 0101, where Carry rises and Sum falls.
@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compressor")
    netlist = folder / "opt.spice"
    netlist.write_text("".join((CELLS / name).read_text() for name in
                               ("trz16_cmp42_opt.cdl", "dcvs_oa22_2.cdl", "dcvs_ao221_2.cdl", "trz16_tap_1.cdl")))
    header = folder / "header.spice"
    header.write_text("\n".join(spice.corner_header(spice.Corner("tt", "tt", VDD, 25))) + "\n")
    cell, found = compressor.run(header, netlist, folder / "bench", VDD, "optimized")
    return folder, header, found


def test_bench_walk_on_the_schematic(schematic_run):
    _, _, found = schematic_run
    result = figures(found, VDD)
    assert (result["mismatches"], result["error_vectors"], result["worst_error"]) == (0, 4, 1)
    assert 0.05 < result["worst_delay_ns"] < 1.0


def test_second_simulation_of_one_edge(schematic_run):
    folder, header, found = schematic_run
    edge = compressor.PERIOD_NS
    cells = "".join((CELLS / name).read_text() for name in ("dcvs_oa22_2.cdl", "dcvs_ao221_2.cdl"))
    (folder / "cells.spice").write_text(cells)
    deck = f"""one edge of the optimized compressor, written for the test
.include {header}
.include {folder / 'cells.spice'}
VPWR vpwr 0 {VDD}
* X1 and X3 rise together, X2 and X4 stay low
VX1 x1 0 PWL(0 0 {edge}n 0 {edge + compressor.EDGE_NS}n {VDD})
VX1N x1_n 0 PWL(0 {VDD} {edge}n {VDD} {edge + compressor.EDGE_NS}n 0)
VX3 x3 0 {VDD}
VX3N x3_n 0 0
VX2 x2 0 0
VX2N x2_n 0 {VDD}
VX4 x4 0 0
VX4N x4_n 0 {VDD}
XC x1 x1_n x2 x2_n x3 x3_n x4 x4_n 0 0 vpwr vpwr carry carry_n trz16_dcvs_oa22_2
XS x1 x1_n x2 x2_n x3 x3_n x4 x4_n carry_n carry 0 0 vpwr vpwr sum sum_n trz16_dcvs_ao221_2
* Each output pair drives X1 of the next compressor, its oa22 and ao221 A1 pins, the rest of which rest at 0.
XLC carry carry_n 0 vpwr 0 vpwr 0 vpwr 0 0 vpwr vpwr lc1 lc2 trz16_dcvs_oa22_2
XLCS carry carry_n 0 vpwr 0 vpwr 0 vpwr lc2 lc1 0 0 vpwr vpwr lc5 lc6 trz16_dcvs_ao221_2
XLS sum sum_n 0 vpwr 0 vpwr 0 vpwr 0 0 vpwr vpwr ls1 ls2 trz16_dcvs_oa22_2
XLSS sum sum_n 0 vpwr 0 vpwr 0 vpwr ls2 ls1 0 0 vpwr vpwr ls5 ls6 trz16_dcvs_ao221_2
.control
tran 10p {2 * edge}n
meas tran carry_at find v(carry) at={2 * edge - compressor.SAMPLE_NS}n
meas tran sum_at find v(sum) at={2 * edge - compressor.SAMPLE_NS}n
meas tran carry_cross when v(carry)={VDD / 2} td={edge}n cross=1
echo done
.endc
.end
"""
    output = spice.run(deck, folder / "second", "edge")
    values = spice.read_log(output, ["carry_at", "sum_at", "carry_cross"], (), "edge", "done")

    # The bench's 0101 is X1 and X3 high, and its walk reaches it from 0100, where X3 was already high.
    bench = found[0b0101]
    assert values["carry_at"] == pytest.approx(bench.levels["Carry"], rel=0.05, abs=0.01)
    assert values["sum_at"] == pytest.approx(bench.levels["Sum"], rel=0.05, abs=0.01)
    second = values["carry_cross"] * 1e9 - (edge + compressor.EDGE_NS / 2)
    assert second == pytest.approx(bench.delays["Carry"], rel=0.05)
