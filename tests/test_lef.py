import re

import pytest

from conftest import CASES, CELLS
from trenza.mag import write_mag
from trenza.views.lef import LefError, write_lef


def block(text, start, end):
    found = re.search(rf"^{re.escape(start)}\n(.*?)^{re.escape(end)}$", text, re.M | re.S)
    assert found, start
    return found.group(1)


@pytest.fixture
def lef(layouts, template, tmp_path):
    folder = tmp_path / "mag"
    for cell in CELLS:
        write_mag(layouts[cell], folder / f"{cell}.mag")
    names = write_lef(folder, template, tmp_path / "trz16.lef", tmp_path / "trz16_site.lef")
    assert names == list(CELLS)
    return (tmp_path / "trz16.lef").read_text(), (tmp_path / "trz16_site.lef").read_text()


# MACROS
def test_inv_4_macro(lef):
    macro = block(lef[0], "MACRO trz16_inv_4", "END trz16_inv_4")
    assert "  SIZE 1.840 BY 5.440 ;" in macro
    assert "  SITE trz16 ;" in macro
    for pin, direction in (("A", "INPUT"), ("Y", "OUTPUT")):
        text = block(macro, f"  PIN {pin}", f"  END {pin}")
        assert f"DIRECTION {direction} ;" in text
        assert re.findall(r"LAYER (\S+) ;", text) == ["li1"]
    for pin in ("VGND", "VPWR"):
        text = block(macro, f"  PIN {pin}", f"  END {pin}")
        assert "SHAPE ABUTMENT ;" in text
        assert re.findall(r"LAYER (\S+) ;", text) == ["met1"]
    assert "RECT 0.000 -0.240 1.840 0.240 ;" in block(macro, "  PIN VGND", "  END VGND")
    assert "RECT 0.000 5.200 1.840 5.680 ;" in block(macro, "  PIN VPWR", "  END VPWR")


def test_tap_macro(lef):
    macro = block(lef[0], "MACRO trz16_tap_1", "END trz16_tap_1")
    assert "  CLASS CORE WELLTAP ;" in macro
    assert "  SIZE 0.460 BY 5.440 ;" in macro


def test_site(lef):
    site = block(lef[1], "SITE trz16", "END trz16")
    assert "  SIZE 0.460 BY 5.440 ;" in site


# REFUSALS
def test_cell_without_ports_refused(template, tmp_path):
    with pytest.raises(LefError, match="trz16_bare_1: no labelled ports"):
        write_lef(CASES / "no_ports", template, tmp_path / "trz16.lef", tmp_path / "trz16_site.lef")
    assert list(tmp_path.iterdir()) == []
