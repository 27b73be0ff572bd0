import re
from dataclasses import replace

import pytest

from conftest import ROOT, draw_cell
from trenza.draw import DrawError, draw
from trenza.geometry import Rect, bounding, connected, merge
from trenza.placement import Pin, load_placement
from trenza.topology import read_cdl

INV_4 = "trz16_inv_4"
NEW_CELLS = ("trz16_buf_8", "trz16_tie_1", "trz16_fill_1")


def inv_4():
    return read_cdl(ROOT / "cells" / f"{INV_4}.cdl", INV_4), load_placement(ROOT / "plans" / f"{INV_4}.toml")


# TRACKS AND RAILS
# x = 0.23 + k * 0.46 um, y = 0.17 + k * 0.34 um, 16 rows
X_OFFSET, X_PITCH, Y_OFFSET, Y_PITCH, ROWS = 46, 92, 34, 68, 16


@pytest.fixture(scope="module")
def new_layouts(template):
    return {cell: draw_cell(cell, template) for cell in NEW_CELLS}


@pytest.mark.parametrize("cell, names", [(INV_4, ["A", "Y"]), ("trz16_buf_8", ["A", "X"]),
                                         ("trz16_tie_1", ["HI", "LO"])])
def test_pins_on_track_intersections(layouts, new_layouts, cell, names):
    pins = [label for label in {**layouts, **new_layouts}[cell].labels if label.port and label.port.use == "signal"]
    assert sorted(label.text for label in pins) == names
    for label in pins:
        x, y = label.rect.centre
        assert (x - X_OFFSET) % X_PITCH == 0, f"{label.text} x {x / 200} um"
        assert (y - Y_OFFSET) % Y_PITCH == 0, f"{label.text} y {y / 200} um"
        assert 0 <= (y - Y_OFFSET) // Y_PITCH < ROWS


@pytest.mark.parametrize("cell, width", [("trz16_inv_4", 368), ("trz16_tap_1", 92), ("trz16_buf_8", 644),
                                         ("trz16_tie_1", 276), ("trz16_fill_1", 92)])
def test_rails_are_template_width(layouts, new_layouts, template, cell, width):
    layout = {**layouts, **new_layouts}[cell]

    # viali sits on the metal1 plane, so the rail is metal1 and viali together
    rails = merge(layout.shapes["metal1"] + layout.shapes["viali"])
    assert template.rail_width == 96
    assert sorted(rails) == [Rect(0, -48, width, 48), Rect(0, 1040, width, 1136)]


# FINGERS
@pytest.mark.parametrize("name, step, message", [
    ("XMN1", +1, "XMN1 finger of 2.005 um is wider than the n band of 2.000 um"),
    ("XMP1", +1, "XMP1 finger of 2.345 um is wider than the p band of 2.340 um"),
    ("XMN1", -1, "XMN1 finger of 0.415 um is under the least nfet finger of 0.420 um"),
    ("XMP1", -1, "XMP1 finger of 0.415 um is under the least pfet finger of 0.420 um"),
])
def test_finger_out_of_band_refused(template, name, step, message):
    topology, placement = inv_4()
    device = topology.device(name)
    limit = template.bands[device.kind].height if step > 0 else template.least_finger[device.kind]
    topology.devices[name] = replace(device, width=limit + step)
    with pytest.raises(DrawError, match=re.escape(f"{INV_4}: {message}")):
        draw(topology, placement, template)


@pytest.mark.parametrize("name", ["XMN1", "XMP1"])
def test_finger_of_full_band_draws(template, name):
    topology, placement = inv_4()
    device = topology.device(name)
    topology.devices[name] = replace(device, width=template.bands[device.kind].height)
    assert draw(topology, placement, template).name == INV_4


# PINS
@pytest.mark.parametrize("pin, where", [
    (Pin("A", 4, 7), r"\(0\.920, 2\.550\)"),
    (Pin("A", 3, 16), r"\(0\.690, 5\.610\)"),
], ids=["between x tracks", "above the last y track"])
def test_pin_off_track_grid_refused(template, pin, where):
    topology, placement = inv_4()
    placement = replace(placement, pins=[pin, *placement.pins[1:]])
    with pytest.raises(DrawError, match=f"pin A at {where} um is off the track grid"):
        draw(topology, placement, template)


# LEF CLASSES
@pytest.mark.parametrize("cell, lef_class", [(INV_4, "CORE"), ("trz16_tap_1", "CORE WELLTAP"),
                                             ("trz16_buf_8", "CORE"), ("trz16_tie_1", "CORE"),
                                             ("trz16_fill_1", "CORE SPACER")])
def test_lef_class(layouts, new_layouts, cell, lef_class):
    assert {**layouts, **new_layouts}[cell].properties["LEFclass"] == lef_class


# FILLER
def test_filler_is_frame_and_wells(new_layouts):
    layout = new_layouts["trz16_fill_1"]
    drawn = {layer for layer, rects in layout.shapes.items() if rects}
    assert drawn == {"locali", "metal1", "viali", "nwell", "pwell"}
    assert sorted(label.text for label in layout.ports()) == ["VGND", "VNB", "VPB", "VPWR"]


def test_filler_with_device_refused(template, tmp_path):
    schematic = tmp_path / "trz16_fill_1.cdl"
    schematic.write_text(".SUBCKT trz16_fill_1 VGND VNB VPB VPWR\n"
                         "XMN1 VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                         ".ENDS trz16_fill_1\n")
    placement = load_placement(ROOT / "plans" / "trz16_fill_1.toml")
    with pytest.raises(DrawError, match="trz16_fill_1: a fill cell holds no device, but the schematic has XMN1$"):
        draw(read_cdl(schematic, "trz16_fill_1"), placement, template)


# TIE CELL
def test_tie_gates_apart(new_layouts):
    """The nfet's gate is HI and the pfet's LO, on one column, so their poly must stay two pieces."""
    layout = new_layouts["trz16_tie_1"]
    poly = layout.shapes["poly"] + layout.shapes["polycont"] + layout.shapes["scnmos"] + layout.shapes["scpmos"]
    assert len(connected(poly, Rect.touches)) == 2


# LEAST AND GREATEST IN BOTH ORDERS
def test_union_and_bounding_either_order():
    low_left = Rect(0, 10, 50, 20)
    high_right = Rect(30, 0, 80, 40)
    expected = Rect(0, 0, 80, 40)
    assert low_left.union(high_right) == high_right.union(low_left) == expected
    assert bounding([low_left, high_right]) == bounding([high_right, low_left]) == expected
    assert low_left.intersection(high_right) == high_right.intersection(low_left) == Rect(30, 10, 50, 20)
