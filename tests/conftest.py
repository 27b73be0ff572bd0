from pathlib import Path

import pytest

from trenza import magic
from trenza.draw import draw
from trenza.placement import load_placement
from trenza.template import Template
from trenza.topology import read_cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ("trz16_inv_4", "trz16_tap_1")
SOURCES = {"trz_dcvs_ao221_1": "dcvs_ao221_1", "trz_dcvs_oa22_1": "dcvs_oa22_1", "trz_dcvs_xnor2_1": "dcvs_xnor2_1"}

# The ao221 retargets take most of the unit tests' time, so they are collected first, where the workers start, and
# the listed miss among them, which tries every net order, comes first of all.
def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: (item.get_closest_marker("slow") is None, item.get_closest_marker("xfail") is None))


@pytest.fixture(scope="session")
def template():
    return Template.load("t16")


def draw_cell(cell, template):
    return draw(read_cdl(ROOT / "cells" / f"{cell}.cdl", cell), load_placement(ROOT / "plans" / f"{cell}.toml"),
                template)


@pytest.fixture(scope="session")
def layouts(template):
    return {cell: draw_cell(cell, template) for cell in CELLS}


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """Magic's own copies of the sources, flipped and moved, the two-finger case and the AND2 cases."""
    folder = tmp_path_factory.mktemp("magic_cases")
    output = magic.run("\n".join([
        f"set source_dir {{{ROOT / 'src' / 'hd'}}}",
        f"set copy_dir {{{folder}}}",
        f"set cells {{{' '.join(SOURCES)}}}",
        "foreach script {resave.tcl trz_dcvs_buf_1.tcl trz_dcvs_and2_1.tcl trz_dcvs_and2_tap_1.tcl} {",
        f"    if {{[catch {{source [file join {{{CASES}}} $script]}} message]}} {{",
        '        puts "CASE FAILED: $script: $message"',
        "    }",
        "}",
    ]))
    assert "CASE FAILED" not in output, output[-2000:]
    return folder
