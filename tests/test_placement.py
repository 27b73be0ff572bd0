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
