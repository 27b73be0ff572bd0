import pytest

from trenza import equations
from trenza.checks import kit
from trenza.checks.kit import Arc, CellFigures, KitError

VDD = 1.8


def figures(cell, delay):
    return CellFigures(cell, delay, 40.0, 33.0, 1.0, 2.0, 10.0)


# ARCS
@pytest.mark.parametrize("cell, count", [("trz16_dcvs_oa22_2", 24), ("sky130_fd_sc_hd__o22a_2", 24),
                                         ("trz16_dcvs_ao221_2", 42), ("sky130_fd_sc_hd__a221o_2", 42),
                                         ("trz16_dcvs_xnor2_2", 8), ("sky130_fd_sc_hd__xnor2_2", 8)])
def test_every_arc_moves_the_output_its_way(cell, count):
    inputs, _, form = kit.FUNCTIONS[kit.family(cell)]
    found = kit.arcs(cell)
    assert len(found) == count
    for arc in found:
        side = dict(arc.side)
        before = form(*(side.get(name, 0 if arc.rising else 1) for name in inputs), equations.BITS)
        after = form(*(side.get(name, 1 if arc.rising else 0) for name in inputs), equations.BITS)
        assert before != after and after == arc.output_rises


def test_cell_of_no_known_function_fails():
    with pytest.raises(KitError, match="no function known"):
        kit.family("sky130_fd_sc_hd__nand2_1")


# WORST RATIO
@pytest.mark.parametrize("order", [0, 1])
def test_worst_ratio_in_both_orders(order):
    pairs = [(figures("trz16_dcvs_oa22_2", 0.30), figures("sky130_fd_sc_hd__o22a_2", 0.40)),
             (figures("trz16_dcvs_xnor2_2", 0.33), figures("sky130_fd_sc_hd__xnor2_2", 0.30))]
    ratio, ours, theirs = kit.worst_ratio(pairs[::-1] if order else pairs)
    assert (ours, theirs) == ("trz16_dcvs_xnor2_2", "sky130_fd_sc_hd__xnor2_2")
    assert ratio == pytest.approx(1.1)


def test_no_pair_fails():
    with pytest.raises(KitError, match="no pair"):
        kit.worst_ratio([])


WALKS = {side: {"delay_ns": 0.5, "energy_fj": 50.0, "leakage_nw": 1.0, "area_um2": 20.0, "wrong": 0, "missed": 0}
         for side in ("ours", "kit", "macro")}


@pytest.mark.parametrize("ours, verdict", [(0.4, "within"), (0.4004, "over")])
def test_ratio_just_past_one_is_a_miss_of_the_stretch_row(ours, verdict):
    lines = kit.report([(figures("trz16_dcvs_oa22_2", ours), figures("sky130_fd_sc_hd__o22a_2", 0.4))], WALKS)
    assert f"{verdict} the stretch row's 1.0" in lines[-2]
    assert lines[-1] == f"delay_ratio = {ours / 0.4!r}"


# READER
class Circuit:
    def __init__(self, ports):
        self.ports = ports


CIRCUITS = {"sky130_fd_sc_hd__o22a_2": Circuit(["A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "X"]),
            "sky130_fd_sc_hd__buf_2": Circuit(["A", "VGND", "VNB", "VPB", "VPWR", "X"])}


def arc_log(deck):
    lines = [f"{name} = 1.0e-10" for name in deck.wanted] + [f"{name} = 3.5e-10" for name in deck.may_fail]
    return "\n".join(lines) + f"\n{kit.DONE}\n"


def test_reader_takes_every_measure():
    deck, plan = kit.arc_deck(CIRCUITS, ["sky130_fd_sc_hd__o22a_2"], VDD)
    values = kit.read_values(deck, arc_log(deck))
    assert len(plan) == 24 and len(values) == len(deck.wanted) + len(deck.may_fail)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("o22a_2_3_charge = 1.0e-10", "o22a_2_3_charge = x"), "is not a number"),
    (lambda text: text.replace("o22a_2_5_pin = 1.0e-10\n", ""), "no value for o22a_2_5_pin"),
    (lambda text: text[:len(text) // 3], "did not run to its end"),
    (lambda text: "Error: unknown subckt\n" + text, "ngspice reported"),
])
def test_damaged_output_fails(damage, message):
    deck, _ = kit.arc_deck(CIRCUITS, ["sky130_fd_sc_hd__o22a_2"], VDD)
    with pytest.raises(KitError, match=message):
        kit.read_values(deck, damage(arc_log(deck)))


def test_cell_missing_from_the_netlist_fails():
    with pytest.raises(KitError, match="no .subckt sky130_fd_sc_hd__a221o_2"):
        kit.arc_deck(CIRCUITS, ["sky130_fd_sc_hd__a221o_2"], VDD)


def test_cell_of_other_ports_fails():
    circuits = dict(CIRCUITS, **{"sky130_fd_sc_hd__o22a_2": Circuit(["A1", "A2", "B1", "B2", "VGND", "VPWR", "X", "Q"])})
    with pytest.raises(KitError, match="has ports Q that the bench does not connect"):
        kit.arc_deck(circuits, ["sky130_fd_sc_hd__o22a_2"], VDD)


def test_arc_that_never_moves_is_counted():
    deck, plan = kit.arc_deck(CIRCUITS, ["sky130_fd_sc_hd__o22a_2"], VDD)
    values = kit.read_values(deck, arc_log(deck))
    del values[f"{plan[0][0]}_cross"]
    found = kit.cell_figures("sky130_fd_sc_hd__o22a_2", plan, values, {"sky130_fd_sc_hd__o22a_2": 0.0}, VDD, 10.0)
    assert found.missed == 1
