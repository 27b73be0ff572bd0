import math
import re
import tomllib

import pytest

from conftest import CASES, ROOT
from trenza.checks import balance, margin
from trenza.checks.balance import BalanceError, CellBalance, Pair
from trenza.checks.margin import MarginError

CELL = "trz_dcvs_xnor2_1"
EXTRACTED = CASES / "balance_xnor2.spice"
PIECES = CASES / "balance_xnor2_rc.spice"
FEMTO = 1e-15


def limit():
    limits = tomllib.loads((ROOT / "signoff" / "trz16.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["figure"] == "balance.worst_pct")


def printed(lines):
    figures = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        if found:
            figures[found[1]] = float(found[2])
    return figures


def make_cell(name, latch, outputs):
    return CellBalance(name, Pair("X1_Q", "X1_Q_N", *latch), Pair("Y", "Y_N", *outputs))


def read(text, name=CELL):
    return balance.balance(margin.read_netlist(text), name)


def capacitances(cell):
    """In femtofarads, because pytest.approx would let any two values in farads pass its absolute tolerance."""
    return {pair.first: pair.first_farads / FEMTO for pair in cell.pairs} | {
        pair.second: pair.second_farads / FEMTO for pair in cell.pairs}


# WORST PAIR
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pair_either_order(order):
    cells = [make_cell("trz_dcvs_one_1", (2.0, 2.3), (0.60, 0.61)),
             make_cell("trz_dcvs_two_1", (2.0, 2.02), (0.71, 0.59))]
    cell, pair = balance.worst([cells[index] for index in order])
    assert (cell.name, pair.first) == ("trz_dcvs_two_1", "Y")
    assert pair.imbalance_pct == pytest.approx(100 * 0.12 / 0.71)


@pytest.mark.parametrize("values", [(1.82, 2.30), (2.30, 1.82)])
def test_either_rail_larger(values):
    assert Pair("X1_Q", "X1_Q_N", *values).imbalance_pct == pytest.approx(100 * 0.48 / 2.30)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("carrier", ["latch", "outputs"])
@pytest.mark.parametrize("value", [10.01, 9.99])
def test_worst_near_the_limit(value, carrier, order):
    carrying = (100.0, 100.0 - value)
    inside = (100.0, 97.0)
    pairs = {"latch": inside, "outputs": inside, carrier: carrying}
    cells = [make_cell("trz_dcvs_one_1", pairs["latch"], pairs["outputs"]),
             make_cell("trz_dcvs_two_1", inside, inside)]
    figures = printed(balance.report([cells[index] for index in order]))
    assert figures == {"worst_pct": pytest.approx(value)}
    assert (figures["worst_pct"] > limit()) == (value > 10)


def test_cell_figures_are_not_judged_names():
    lines = balance.report([make_cell("trz_dcvs_one_1", (1.82, 2.30), (0.59, 0.71))])
    named = [line for line in lines if re.match(r"\s*[A-Za-z_]\w*\s*=", line)]
    assert len(named) == 1
    assert printed(named) == {"worst_pct": pytest.approx(100 * 0.48 / 2.30)}
    assert any("trz_dcvs_one_1" in line and "20.87" in line for line in lines)
    assert any("trz_dcvs_one_1" in line and "16.90" in line for line in lines)


def test_no_cell_fails():
    with pytest.raises(BalanceError, match="no cell to judge"):
        balance.report([])


# CAPACITORS FROM THE NETLIST
@pytest.mark.parametrize("text, value", [("1.4e-16", 1.4e-16), ("0.7f", 0.7e-15), ("0.25fF", 0.25e-15), ("2p", 2e-12),
                                         ("3.5E-17", 3.5e-17), ("120a", 1.2e-16)])
def test_capacitor_values(text, value):
    assert balance.farads(text) == pytest.approx(value, abs=0)


def test_extracted_case():
    cell = read(EXTRACTED.read_text())
    assert capacitances(cell) == pytest.approx({"X1_Q": 1.82, "X1_Q_N": 2.30, "Y": 0.59, "Y_N": 0.71})
    assert cell.worst.imbalance_pct == pytest.approx(100 * 0.48 / 2.30)


def test_pieces_merged():
    merged = read(PIECES.read_text())
    assert capacitances(merged) == pytest.approx(capacitances(read(EXTRACTED.read_text())))


def test_resistor_between_two_nets_fails():
    text = PIECES.read_text().replace("Rw1 x1_q__a_248_695n2 x1_q__a_248_695t3", "Rw1 x1_q__a_248_695n2 x1_q_n__a_123_29t4")
    with pytest.raises(BalanceError, match="pieces of two nets"):
        read(text)


# BROKEN INPUTS
def test_missing_net_fails():
    lines = EXTRACTED.read_text().splitlines()
    text = "\n".join(line for line in lines if not (line.startswith("C") and "Y_N" in line.split()[1:3]))
    with pytest.raises(BalanceError, match="no capacitor on net Y_N"):
        read(text)


def test_schematic_without_capacitors_fails():
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("C"))
    with pytest.raises(BalanceError, match="no capacitor on net X1_Q"):
        read(text)


@pytest.mark.parametrize("line, message", [
    ("Cw7 VPB x1_q_n 0.7.1f", "not a capacitance"),
    ("Cw7 VPB x1_q_n 0.7x", "not a capacitance"),
    ("Cw7 VPB x1_q_n", "expected 'NAME NODE NODE VALUE'"),
    ("Cw7 VPB x1_q_n 0.7f 0.1f", "expected 'NAME NODE NODE VALUE'"),
    ("Cw7 VPB x1_q_n -0.7f", "is negative"),
])
def test_garbled_capacitor_fails(line, message):
    text = EXTRACTED.read_text().replace("Cw7 VPB x1_q_n 0.7f", line)
    assert line in text
    with pytest.raises(BalanceError, match=message):
        read(text)


def test_no_latch_fails():
    text = EXTRACTED.read_text()
    for old, new in [("X6 x1_q x1_q_n VPWR", "X6 x1_q A VPWR"), ("X7 x1_q_n x1_q VPWR", "X7 x1_q_n A_N VPWR")]:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(MarginError, match="expected one cross-coupled pfet pair on VPWR, found 0"):
        read(text)


def test_no_output_pair_fails():
    text = EXTRACTED.read_text().replace(" Y_N", " Z").replace("Y_N ", "Z ")
    with pytest.raises(BalanceError, match="expected two output pins P and P_N, found Y, Z"):
        read(text)


def test_hierarchical_netlist_fails():
    circuits = margin.read_netlist((ROOT / "cells" / "dcvs_oa22_1.cdl").read_text())
    with pytest.raises(BalanceError, match="reads flat extracted netlists"):
        balance.balance(circuits, "trz_dcvs_oa22_1")


# THE COMMAND
def two_cells(order):
    text = EXTRACTED.read_text()
    heavier = text.replace(CELL, "trz_dcvs_xnor2_2").replace("Cw23 VPB Y_N 1.2e-16", "Cw23 VPB Y_N 9.2e-16")
    return "\n".join([text, heavier][index] for index in order)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_command_prints_the_figure(tmp_path, monkeypatch, capsys, order):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(two_cells(order))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert balance.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert printed(lines) == {"worst_pct": pytest.approx(100 * (1.51 - 0.59) / 1.51)}
    assert sum(CELL in line for line in lines) == 2 and sum("trz_dcvs_xnor2_2" in line for line in lines) == 2


@pytest.mark.parametrize("change, message", [
    (("X6 x1_q x1_q_n VPWR", "X6 x1_q A VPWR"), "cross-coupled pfet pair on VPWR, found 0"),
    (("Cw7 VPB x1_q_n 0.7f", "Cw7 VPB x1_q_n 0.7.1f"), "not a capacitance"),
    (("Cw19 Y Y_N", "Cw19 Y"), "expected 'NAME NODE NODE VALUE'"),
])
def test_command_fails_on_a_broken_cell(tmp_path, monkeypatch, capsys, change, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(two_cells((0, 1)).replace(*change, 1))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert balance.main() != 0
    captured = capsys.readouterr()
    assert message in captured.err
    assert not printed(captured.out.splitlines())


def test_command_fails_without_its_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert balance.main() != 0
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert balance.main() != 0
    assert "cannot read" in capsys.readouterr().err


# SECOND SIMULATION
FREQUENCY = 1e6


def simulated(path, name, nets, folder):
    """Each net's capacitance from an ngspice AC run on the netlist's own C and R lines, with the net driven
    and every other net held at 0 V. Pieces of a net follow it through their wire resistors."""
    body = re.search(rf"(?ims)^\.subckt {name}\b.*?$(.*?)^\.ends", path.read_text())[1]
    lines = [line for line in body.splitlines() if line[:1].lower() in ("c", "r")]
    nodes = {node.lower() for line in lines for node in line.split()[1:3]}
    held = sorted(node for node in nodes if "__" not in node and node != "0")

    deck = margin.Deck("* wiring capacitance by a second method")
    deck.circuit += [f".subckt wires {' '.join(held)}", *lines, ".ends wires"]
    for index, net in enumerate(nets):
        assert net in held
        deck.circuit += [f"xwires{index} {' '.join(f'drive{index}' if node == net else '0' for node in held)} wires",
                         f"vdrive{index} drive{index} 0 dc 0 ac 1"]
        deck.control += [f"let capacitance{index} = -imag(i(vdrive{index})) / {2 * math.pi * FREQUENCY!r}",
                         f"print capacitance{index}"]
        deck.wanted.append(f"capacitance{index}")
    deck.control.insert(0, f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    values = margin.simulate(deck, folder, "second")
    return {net: values[f"capacitance{index}"] / FEMTO for index, net in enumerate(nets)}


@pytest.mark.parametrize("path", [EXTRACTED, PIECES])
def test_capacitance_matches_a_second_simulation(tmp_path, path):
    cell = read(path.read_text())
    summed = capacitances(cell)
    found = simulated(path, CELL, [net.lower() for net in summed], tmp_path)
    for net, value in summed.items():
        assert found[net.lower()] == pytest.approx(value, rel=0.10), net
    figure = max(100 * abs(found[first] - found[second]) / max(found[first], found[second])
                 for first, second in [("x1_q", "x1_q_n"), ("y", "y_n")])
    assert cell.worst.imbalance_pct == pytest.approx(figure, rel=0.10)
