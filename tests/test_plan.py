import pytest

from conftest import ROOT
from trenza import plan
from trenza.mag import read_mag
from trenza.plan import PlanError


@pytest.fixture
def no_search(monkeypatch):
    """The order search and the router raise if called, so a refusal must come from the sizes alone."""
    def called(*arguments, **keywords):
        raise AssertionError("the planner searched or routed a cell whose sizes do not fit")

    monkeypatch.setattr(plan, "arrange", called)
    monkeypatch.setattr(plan.Builder, "route", called)
    monkeypatch.setattr(plan, "Router", called)


def retarget(cell, template, fold=1, drive=None):
    return read_mag(ROOT / "src" / "hd" / f"{cell}.mag").retarget(template, fold=fold, drive=drive)


# SIZES THAT DO NOT FIT
@pytest.mark.parametrize("cell, fold, drive, message", [
    ("trz_dcvs_oa22_1", 7, None, r"MN9: 7 fingers of 0\.650 um stack to 6\.170 um, more than the n band of 2\.000 um"),
    ("trz_dcvs_oa22_1", 3, None, r"3 fingers of 0\.650 um stack to 2\.490 um, more than the n band of 2\.000 um"),
    ("trz_dcvs_oa22_1", 2, 1, r"finger of 0\.325 um is under the least nfet finger of 0\.420 um"),
    ("trz_dcvs_oa22_1", 1, 4, r"finger of 2\.600 um is wider than the n band of 2\.000 um"),
    ("trz_dcvs_xnor2_1", 1, 3, r"finger of 3\.000 um is wider than the p band of 2\.340 um"),
])
def test_size_refused_before_search(no_search, template, cell, fold, drive, message):
    with pytest.raises(PlanError, match=message):
        retarget(cell, template, fold, drive)


def test_fitting_size_reaches_the_search(no_search, template):
    with pytest.raises(AssertionError, match="searched or routed"):
        retarget("trz_dcvs_oa22_1", template, fold=2)


# DRIVE AND FOLD
@pytest.mark.parametrize("drive", [0, -1, 1.5, True])
def test_drive_not_a_whole_number_refused(no_search, template, drive):
    with pytest.raises(PlanError, match=f"trz_dcvs_oa22_1: drive {drive!r}, expected a whole number of 1 or more"):
        retarget("trz_dcvs_oa22_1", template, fold=1, drive=drive)


@pytest.mark.parametrize("fold", [0, -2])
def test_fold_under_one_refused(no_search, template, fold):
    with pytest.raises(PlanError, match=f"fold {fold}, expected a whole number of 1 or more"):
        retarget("trz_dcvs_oa22_1", template, fold=fold)
