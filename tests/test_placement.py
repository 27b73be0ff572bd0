import re

import pytest

from conftest import CASES, ROOT
from trenza.placement import PlacementError, load_placement


def test_inv_4_plan():
    placement = load_placement(ROOT / "plans" / "trz16_inv_4.toml")
    assert (placement.cell, placement.cell_class, placement.sites) == ("trz16_inv_4", "logic", 4)
    assert [chain.band for chain in placement.chains] == ["n", "p"]
    assert placement.contacts[0].columns == (3, 5)
    assert [(pin.name, pin.column, pin.row) for pin in placement.pins] == [("A", 3, 7), ("Y", 7, 7)]


@pytest.mark.parametrize("cell, cell_class, sites, pins", [
    ("trz16_buf_8", "logic", 7, [("A", 3, 5), ("X", 13, 7)]),
    ("trz16_tie_1", "logic", 3, [("HI", 5, 7), ("LO", 1, 6)]),
    ("trz16_fill_1", "fill", 1, []),
])
def test_new_plans(cell, cell_class, sites, pins):
    placement = load_placement(ROOT / "plans" / f"{cell}.toml")
    assert (placement.cell, placement.cell_class, placement.sites) == (cell, cell_class, sites)
    assert [(pin.name, pin.column, pin.row) for pin in placement.pins] == pins


# REFUSALS
@pytest.mark.parametrize("case, parts", [
    ("unknown_key.toml", ["unknown key site"]),
    ("bent_route.toml", ["route 1:", "step from [7, 6] to [4, 8] is not straight"]),
    ("even_gate.toml", ["contact 1:", "column 4 is not a track (odd)"]),
])
def test_refused(case, parts):
    path = CASES / case
    with pytest.raises(PlacementError) as error:
        load_placement(path)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    for part in parts:
        assert part in message


def test_short_pin_point_refused():
    path = CASES / "short_pin.toml"
    with pytest.raises(PlacementError, match=re.escape(f"{path}: pin 1:")):
        load_placement(path)


# FILLERS
FILL_PLAN = 'cell = "trz16_fill_1"\nclass = "fill"\nsites = 1\n'


@pytest.mark.parametrize("key, table", [
    ("chain", '[[chain]]\nband = "n"\ncolumn = 2\norder = ["VGND", "XMN1", "Y"]\n'),
    ("pin", '[[pin]]\nname = "A"\nat = [1, 7]\n'),
    ("tap", '[[tap]]\nkind = "ptap"\ncolumn = 1\n'),
])
def test_filler_with_drawing_refused(tmp_path, key, table):
    path = tmp_path / "fill.toml"
    path.write_text(FILL_PLAN + table)
    with pytest.raises(PlacementError, match=re.escape(f"{path}: a fill cell holds only rails and wells, so it takes no {key}")):
        load_placement(path)


def test_unknown_class_refused(tmp_path):
    path = tmp_path / "filler.toml"
    path.write_text(FILL_PLAN.replace('"fill"', '"filler"'))
    with pytest.raises(PlacementError, match=re.escape(f"{path}: class 'filler', expected logic, tap or fill")):
        load_placement(path)
