from pathlib import Path

import pytest

from trenza.draw import draw
from trenza.placement import load_placement
from trenza.template import Template
from trenza.topology import read_cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ("trz16_inv_4", "trz16_tap_1")

@pytest.fixture(scope="session")
def template():
    return Template.load("t16")


def draw_cell(cell, template):
    return draw(read_cdl(ROOT / "cells" / f"{cell}.cdl", cell), load_placement(ROOT / "plans" / f"{cell}.toml"),
                template)


@pytest.fixture(scope="session")
def layouts(template):
    return {cell: draw_cell(cell, template) for cell in CELLS}
