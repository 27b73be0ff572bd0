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
# A device wider than its band folds into more columns, so only a finger under the least width is refused. The
# ao221 tree fingers of 0.5 um come to 0.417 um at fold 6 and drive 5; its 0.42 um latch fingers stay at the
# least width at drive 1 and come to 0.360 um at fold 7 and drive 6.
@pytest.mark.parametrize("cell, fold, drive, message", [
    ("trz_dcvs_oa22_1", 2, 1, r"finger of 0\.325 um is under the least nfet finger of 0\.420 um"),
    ("trz_dcvs_ao221_1", 6, 5, r"MN\d+: finger of 0\.417 um is under the least nfet finger of 0\.420 um"),
    ("trz_dcvs_ao221_1", 7, 6, r"MP\d+: finger of 0\.360 um is under the least pfet finger of 0\.420 um"),
])
def test_size_refused_before_search(no_search, template, cell, fold, drive, message):
    with pytest.raises(PlanError, match=message):
        retarget(cell, template, fold, drive)


@pytest.mark.parametrize("cell, fold, drive", [
    ("trz_dcvs_oa22_1", 2, None),
    ("trz_dcvs_ao221_1", 1, 1),
    ("trz_dcvs_oa22_1", 1, 4),
    ("trz_dcvs_xnor2_1", 1, 3),
    ("trz_dcvs_oa22_1", 7, None),
])
def test_fitting_size_reaches_the_search(no_search, template, cell, fold, drive):
    with pytest.raises(AssertionError, match="searched or routed"):
        retarget(cell, template, fold, drive)


def test_wide_devices_fold_side_by_side(template):
    """Drive 4 of ao221: each 4.0 um tree device takes two full-height columns, each 2.6 um output nfet two
    columns of 1.3 um under its 4.0 um pfet, and each latch pfet two columns of 0.84 um."""
    source = read_mag(ROOT / "src" / "hd" / "trz_dcvs_ao221_1.mag")
    from trenza.topology import topology
    builder = plan.Builder(topology(source), template, 1, 4)
    builder.classify()
    builder.size()
    assert len(builder.devices) == 20
    assert {device.width for device in builder.devices.values()} == {400}
    assert set(builder.stage_sizes.values()) == {(2, 260, 400)}
    assert (builder.latch_columns, builder.latch_height) == (2, 168)


# DRIVE AND FOLD
@pytest.mark.parametrize("drive", [0, -1, 1.5, True])
def test_drive_not_a_whole_number_refused(no_search, template, drive):
    with pytest.raises(PlanError, match=f"trz_dcvs_oa22_1: drive {drive!r}, expected a whole number of 1 or more"):
        retarget("trz_dcvs_oa22_1", template, fold=1, drive=drive)


@pytest.mark.parametrize("fold", [0, -2])
def test_fold_under_one_refused(no_search, template, fold):
    with pytest.raises(PlanError, match=f"fold {fold}, expected a whole number of 1 or more"):
        retarget("trz_dcvs_oa22_1", template, fold=fold)


# WIRING CAPACITANCE
def test_wiring_capacitance_of_one_shape_by_hand():
    from trenza.geometry import Rect
    from trenza.route import LI1, MET1

    # li1 L of a 1.0 x 0.17 um bar and a 0.17 x 0.83 um leg: 0.3111 um2 and 4.0 um of edge; metal1 0.5 x 0.3 um.
    # Kit values: locali 36.99 aF/um2 and 40.70 aF/um, metal1 25.78 aF/um2 and 40.57 aF/um.
    shapes = [(LI1, Rect(0, 0, 200, 34)), (LI1, Rect(0, 34, 34, 200)), (MET1, Rect(400, 0, 500, 60))]
    by_hand = 0.3111 * 36.99 + 4.0 * 40.70 + 0.15 * 25.78 + 1.6 * 40.57
    assert plan._wiring_attofarads(shapes) == pytest.approx(by_hand, abs=0.01)
    assert plan._wiring_attofarads(shapes[:2]) == pytest.approx(0.3111 * 36.99 + 4.0 * 40.70, abs=0.01)
    assert plan._wiring_attofarads(list(reversed(shapes))) == pytest.approx(by_hand, abs=0.01)
    # a cross of the same bar and leg lengths has the same area and edge
    cross = [(LI1, Rect(0, 50, 200, 84)), (LI1, Rect(83, 0, 117, 200))]
    assert plan._wiring_attofarads(cross) == pytest.approx(0.3111 * 36.99 + 4.0 * 40.70, abs=0.01)
