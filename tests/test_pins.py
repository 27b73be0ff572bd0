import math

import pytest

from conftest import ROOT
from trenza.checks.pins import main
from trenza.finish import finish
from trenza.mag import read_mag, write_mag

WIDTH = 4.6             # ten sites, centre line at 2.3 um
X = [0.23 + k * 0.46 for k in range(10)]
Y = [0.17 + k * 0.34 for k in range(17)]
OUTLINE = ((0, 0, WIDTH, 5.44),)


def write_cell(folder, pins=(), gates=(), name="trz16_test_2", outline=OUTLINE, labels=True, label_layer=(67, 5),
               pin_shapes=True, pin_shift=0):
    """A small cell: pins as (name, x, y), gates as (kind, x, bottom, width) and the outline as boxes
    (x1, y1, x2, y2), in um. The li1 pin shapes are moved right by pin_shift um from their labels."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2))))

    def text(layer, label, x, y):
        top.shapes(layout.layer(*layer)).insert(db.Text(label, round(x * 1000), round(y * 1000)))

    for corners in outline:
        box((235, 4), *corners)
    if labels:
        text((68, 5), "VGND", WIDTH / 2, 0)
        text((68, 5), "VPWR", WIDTH / 2, 5.44)
        text((64, 5), "VPB", 0.23, 5.355)
    for label, x, y in pins:
        if pin_shapes:
            box((67, 16), x + pin_shift - 0.085, y - 0.085, x + pin_shift + 0.085, y + 0.085)
        text(label_layer, label, x, y)
    for kind, x, bottom, width in gates:
        top_edge = bottom + width
        box((65, 20), x - 0.3, bottom, x + 0.3, top_edge)
        box((66, 20), x - 0.075, bottom - 0.13, x + 0.075, top_edge + 0.13)
        box((93, 44) if kind == "n" else (94, 20), x - 0.43, bottom - 0.13, x + 0.43, top_edge + 0.13)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))
    return folder


def run(capsys, folder):
    status = main([str(folder), "--template", "t16"])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


# TRACK GRID
@pytest.mark.parametrize("dx, dy, passes", [
    (0, 0, True),
    (0.005, 0, False),
    (-0.005, 0, False),
    (0, 0.005, False),
    (0, -0.005, False),
])
def test_grid_edge(tmp_path, capsys, dx, dy, passes):
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3] + dx, Y[7] + dy)]))
    assert (status == 0) == passes, output
    if not passes:
        assert f"trz16_test_2 A off grid by {dx:.3f}, {dy:.3f} um" in output
    assert "well labels VPB skipped, not track pins" in output


@pytest.mark.parametrize("dx, dy", [(0.23, 0), (0, 0.17)])
def test_half_track_off(tmp_path, capsys, dx, dy):
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3] + dx, Y[7] + dy)]))
    assert status != 0
    assert f"A off grid by {dx:.3f}, {dy:.3f} um" in output


@pytest.mark.parametrize("row, passes", [(15, True), (16, False)])
def test_sixteen_tracks(tmp_path, capsys, row, passes):
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3], Y[row])]))
    assert (status == 0) == passes, output


# PIN MIRROR
@pytest.mark.parametrize("true_x, image_x", [(X[1], X[8]), (X[8], X[1])])
@pytest.mark.parametrize("offset, passes", [(0.46, True), (-0.46, True), (0.465, False), (-0.465, False)])
def test_partner_step(tmp_path, capsys, true_x, image_x, offset, passes):
    pins = [("A", true_x, Y[7]), ("A_N", image_x + offset, Y[7])]
    status, output = run(capsys, write_cell(tmp_path, pins))
    assert (status == 0) == passes, output
    assert ("from the mirror image of A" in output) != passes


def test_partner_on_other_track(tmp_path, capsys):
    status, output = run(capsys, write_cell(tmp_path, [("X", X[0], Y[7]), ("X_N", X[9], Y[8])]))
    assert status != 0
    assert "X_N is 0.000, 0.340 um from the mirror image of X" in output


def test_partner_missing(tmp_path, capsys):
    status, output = run(capsys, write_cell(tmp_path, [("Y_N", X[9], Y[7])]))
    assert status != 0
    assert "Y_N has no partner Y" in output


# DEVICE MIRROR
PAIR = [("A", X[2], Y[7]), ("A_N", X[7], Y[7])]


@pytest.mark.parametrize("left", [True, False])
@pytest.mark.parametrize("offset, passes", [(0.46, True), (-0.46, True), (0.465, False), (-0.465, False)])
def test_gate_step(tmp_path, capsys, left, offset, passes):
    fixed, moved = (1.15, WIDTH - 1.15 + offset) if left else (WIDTH - 1.15, 1.15 + offset)
    gates = [("n", fixed, 1.2, 0.65), ("n", moved, 1.2, 0.65)]
    status, output = run(capsys, write_cell(tmp_path, PAIR, gates))
    assert (status == 0) == passes, output
    assert ("has no mirror partner within 0.460 um" in output) != passes


@pytest.mark.parametrize("left", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("dx, dy, passes", [
    (0, 0.46, True),
    (0, 0.465, False),
    (0.325, 0.325, True),
    (0.33, 0.33, False),
])
def test_gate_step_in_y(tmp_path, capsys, left, sign, dx, dy, passes):
    fixed, moved = (1.15, WIDTH - 1.15 + dx) if left else (WIDTH - 1.15, 1.15 + dx)
    gates = [("n", fixed, 1.2, 0.65), ("n", moved, 1.2 + sign * dy, 0.65)]
    status, output = run(capsys, write_cell(tmp_path, PAIR, gates))
    assert (status == 0) == passes, output
    if not passes:
        assert output.count("has no mirror partner within 0.460 um") == 2
        assert f"(nearest mirror image of its type and width {math.hypot(dx, dy):.3f} um)" in output


@pytest.mark.parametrize("width, passes", [(0.655, True), (0.645, True), (0.66, False), (0.64, False)])
def test_gate_width(tmp_path, capsys, width, passes):
    gates = [("n", 1.15, 1.2, 0.65), ("n", WIDTH - 1.15, 1.2, width)]
    status, output = run(capsys, write_cell(tmp_path, PAIR, gates))
    assert (status == 0) == passes, output


def test_gate_type(tmp_path, capsys):
    gates = [("n", 1.15, 1.2, 0.65), ("p", WIDTH - 1.15, 1.2, 0.65)]
    status, output = run(capsys, write_cell(tmp_path, PAIR, gates))
    assert status != 0
    assert "n gate 0.650 um wide at (1.150, 1.525) um has no mirror partner within 0.460 um" in output
    assert "(nearest mirror image of its type and width 2.300 um)" in output


def test_gates_share_no_image(tmp_path, capsys):
    gates = [("n", 1.15, 1.2, 0.65), ("n", 1.61, 1.2, 0.65), ("n", WIDTH - 1.38, 1.2, 0.65)]
    status, output = run(capsys, write_cell(tmp_path, PAIR, gates))
    assert status != 0
    assert output.count("has no mirror partner") == 1


def test_single_rail_gates_unmirrored(tmp_path, capsys):
    gates = [("n", 1.15, 1.2, 0.65), ("p", 1.15, 4.0, 1.0)]
    status, output = run(capsys, write_cell(tmp_path, [("A", X[1], Y[7]), ("Y", X[3], Y[7])], gates))
    assert status == 0, output
    assert "single rail, no mirror check" in output


# LABELS
@pytest.mark.parametrize("layer", [(68, 5), (67, 20), (67, 16)])
def test_label_not_li1(tmp_path, capsys, layer):
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3], Y[7])], label_layer=layer))
    assert status != 0
    assert f"trz16_test_2 A is a label on {layer[0]}/{layer[1]}, not an li1 pin" in output


@pytest.mark.parametrize("settings, passes", [
    ({"pin_shift": 0.085}, True),
    ({"pin_shift": -0.085}, True),
    ({"pin_shift": 0.09}, False),
    ({"pin_shift": -0.09}, False),
    ({"pin_shapes": False}, False),
])
def test_label_without_pin_shape(tmp_path, capsys, settings, passes):
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3], Y[7])], **settings))
    assert (status == 0) == passes, output
    assert ("trz16_test_2 A has no li1 pin shape (67/16) under its label" in output) != passes


@pytest.mark.parametrize("column, row", [(6, 7), (3, 9)])
def test_pin_labelled_twice(tmp_path, capsys, column, row):
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3], Y[7]), ("A", X[column], Y[row])]))
    assert status != 0
    assert "trz16_test_2 A has labels at (" in output
    assert "(1.610, 2.550)" in output
    assert f"({X[column]:.3f}, {Y[row]:.3f})" in output


def test_pin_labelled_twice_in_one_place(tmp_path, capsys):
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3], Y[7]), ("A", X[3], Y[7])]))
    assert status == 0, output
    assert "trz16_test_2: 1 signal pins" in output


# OUTLINE
@pytest.mark.parametrize("height", [5.445, 5.435, 2.72])
def test_wrong_height(tmp_path, capsys, height):
    status, output = run(capsys, write_cell(tmp_path, outline=((0, 0, WIDTH, height),)))
    assert status != 0
    assert f"trz16_test_2 is {height:.3f} um high, not the t16 height 5.440 um" in output


@pytest.mark.parametrize("outline", [
    ((0, 0, WIDTH, 5.44), (WIDTH + 0.46, 0, WIDTH + 0.92, 5.44)),
    ((0, 0, WIDTH, 5.44), (WIDTH, 0, WIDTH + 0.46, 2.72)),
])
def test_outline_not_one_rectangle(tmp_path, capsys, outline):
    status, output = run(capsys, write_cell(tmp_path, outline=outline))
    assert status != 0
    assert "the outline of trz16_test_2 is not one rectangle" in output


def test_outline_of_two_abutting_boxes(tmp_path, capsys):
    status, output = run(capsys, write_cell(tmp_path, outline=((0, 0, 2.3, 5.44), (2.3, 0, WIDTH, 5.44))))
    assert status == 0, output


# INPUT THAT CANNOT BE CHECKED
def test_missing_folder(tmp_path, capsys):
    status, output = run(capsys, tmp_path / "nothing")
    assert status != 0
    assert "no such file or folder" in output


def test_no_cells(tmp_path, capsys):
    write_cell(tmp_path, [("A", X[3], Y[7])], name="trz_other_1")
    status, output = run(capsys, tmp_path)
    assert status != 0
    assert "no trz16_*.gds to check" in output


def test_garbled_gds(tmp_path, capsys):
    (tmp_path / "trz16_test_2.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    status, output = run(capsys, tmp_path)
    assert status != 0
    assert "not a readable GDS" in output


@pytest.mark.parametrize("settings, part", [
    ({"labels": False}, "has no labels"),
    ({"outline": ()}, "has no outline"),
])
def test_cell_refused(tmp_path, capsys, settings, part):
    status, output = run(capsys, write_cell(tmp_path, **settings))
    assert status != 0
    assert part in output


def test_gates_without_pins(tmp_path, capsys):
    status, output = run(capsys, write_cell(tmp_path, gates=[("n", 1.15, 1.2, 0.65)]))
    assert status != 0
    assert "has 1 transistor gates but no signal pins" in output


def test_required_cell_missing(tmp_path, capsys):
    write_cell(tmp_path, [("A", X[3], Y[7])])
    status = main([str(tmp_path), "--cells", "trz16_test_2", "trz16_inv_4"])
    assert status != 0
    assert "trz16_inv_4: not among the layouts read" in capsys.readouterr().err


# BUILT CELLS
def test_built_cells_pass(layouts, template, tmp_path, capsys):
    retargeted = read_mag(ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag").retarget(template, fold=2)
    for layout in (layouts["trz16_inv_4"], retargeted):
        mag = write_mag(layout, tmp_path / "mag" / f"{layout.name}.mag")
        finish(mag, tmp_path / "gds" / f"{layout.name}.gds", template)
    status = main([str(tmp_path / "gds"), "--cells", "trz16_inv_4", "trz16_dcvs_xnor2_2"])
    output = capsys.readouterr().out
    assert status == 0, output
    assert "trz16_dcvs_xnor2_2: 6 signal pins; 3 pin pairs and 24 gates mirror-checked" in output
