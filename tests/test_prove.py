import csv
import sys

import pytest

from conftest import ROOT
from trenza import equations, prove

TABLE = ROOT / "tests" / "fixtures" / "momeni_table1.csv"


def table_rows():
    lines = [line for line in TABLE.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


# THE PROOF
def test_forms_are_equal():
    assert prove.prove() == []


def test_wrong_form_gives_a_counterexample(monkeypatch):
    # XNOR written as XOR, a wrong form written for this test
    def wrong_sum(x1, x2, x3, x4, ops):
        or_, and_, not_ = ops
        return or_(or_(and_(x1, not_(x2)), and_(not_(x1), x2)), or_(and_(x3, not_(x4)), and_(not_(x3), x4)))

    monkeypatch.setattr(equations, "sum_form5", wrong_sum)
    failures = prove.prove()
    assert [claim for claim, _ in failures] == ["eq. (8) equals form (5)"]
    values = [int(failures[0][1][name]) for name in ("X1", "X2", "X3", "X4")]
    assert equations.sum_eq8(*values, equations.BITS) != wrong_sum(*values, equations.BITS)


def test_command_prints_the_counterexample(monkeypatch, capsys):
    monkeypatch.setattr(equations, "sum_eq8", lambda x1, x2, x3, x4, ops: ops[0](ops[1](x1, x2), ops[1](x3, x4)))
    assert prove.main() == 1
    assert "eq. (8) equals form (5) fails, counterexample X1=" in capsys.readouterr().out


def test_missing_z3_fails(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "z3", None)
    assert prove.main() == 1
    assert "z3 cannot be loaded" in capsys.readouterr().err


def test_unknown_answer_fails(monkeypatch):
    import z3

    monkeypatch.setattr(z3.Solver, "check", lambda self: z3.unknown)
    with pytest.raises(prove.ProofError, match="answered unknown"):
        prove.prove()


# TABLE 1 OF THE PAPER
def test_table_has_sixteen_rows():
    rows = table_rows()
    assert len(rows) == 16
    assert {(row["X1"], row["X2"], row["X3"], row["X4"]) for row in rows} == {
        (a, b, c, d) for a in "01" for b in "01" for c in "01" for d in "01"}


@pytest.mark.parametrize("row", table_rows(), ids=lambda row: row["X4"] + row["X3"] + row["X2"] + row["X1"])
def test_equations_give_table_one(row):
    x1, x2, x3, x4 = (int(row[name]) for name in ("X1", "X2", "X3", "X4"))
    carry, total = equations.compressor(x1, x2, x3, x4)
    assert (carry, total) == (int(row["Carry"]), int(row["Sum"]))
    assert equations.error(x1, x2, x3, x4) == int(row["Difference"])


def test_error_vectors():
    wrong = {(x4, x3, x2, x1): equations.error(x1, x2, x3, x4)
             for x1 in (0, 1) for x2 in (0, 1) for x3 in (0, 1) for x4 in (0, 1) if equations.error(x1, x2, x3, x4)}
    assert wrong == {(0, 0, 0, 0): 1, (0, 0, 1, 1): -1, (1, 1, 0, 0): -1, (1, 1, 1, 1): -1}
