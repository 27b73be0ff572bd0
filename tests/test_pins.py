import math

import pytest

from conftest import CASES, ROOT, SOURCES
from trenza import rules
from trenza.checks.pins import landing_pads, main
from trenza.finish import finish
from trenza.mag import read_mag, write_mag
from trenza.template import Template

WIDTH = 4.6             # ten sites, centre line at 2.3 um
X = [0.23 + k * 0.46 for k in range(10)]
Y = [0.17 + k * 0.34 for k in range(17)]
OUTLINE = ((0, 0, WIDTH, 5.44),)


def write_cell(folder, pins=(), gates=(), name="trz16_test_2", outline=OUTLINE, labels=True, label_layer=(67, 5),
               pin_shapes=True, pin_shift=0, shapes=(), texts=(), child_shapes=(), dbu=0.001):
    """A small cell: pins as (name, x, y), gates as (kind, x, bottom, width), the outline as boxes
    (x1, y1, x2, y2) and further shapes as (layer, x1, y1, x2, y2), in um. Each pin has a 0.17 um square of li1
    and of li1 pin under it, moved right by pin_shift um from its label. texts are (layer, label, x, y).
    child_shapes go into a subcell placed at the origin. A gate of kind "p" or "n" has its implant; "well" has
    none and stands in nwell, "bare" has neither."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2, cell=top):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*(round(value / dbu) for value in (x1, y1, x2, y2))))

    def text(layer, label, x, y):
        top.shapes(layout.layer(*layer)).insert(db.Text(label, round(x / dbu), round(y / dbu)))

    if child_shapes:
        child = layout.create_cell(f"{name}_part")
        for layer, *corners in child_shapes:
            box(layer, *corners, cell=child)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    for corners in outline:
        box((235, 4), *corners)
    if labels:
        text((68, 5), "VGND", WIDTH / 2, 0)
        text((68, 5), "VPWR", WIDTH / 2, 5.44)
        text((64, 5), "VPB", 0.23, 5.355)
    for label, x, y in pins:
        if pin_shapes:
            box((67, 16), x + pin_shift - 0.085, y - 0.085, x + pin_shift + 0.085, y + 0.085)
            box((67, 20), x + pin_shift - 0.085, y - 0.085, x + pin_shift + 0.085, y + 0.085)
        text(label_layer, label, x, y)
    for layer, *corners in shapes:
        box(layer, *corners)
    for layer, label, x, y in texts:
        text(layer, label, x, y)
    for kind, x, bottom, width in gates:
        top_edge = bottom + width
        box((65, 20), x - 0.3, bottom, x + 0.3, top_edge)
        box((66, 20), x - 0.075, bottom - 0.13, x + 0.075, top_edge + 0.13)
        if kind in ("n", "p"):
            box((93, 44) if kind == "n" else (94, 20), x - 0.43, bottom - 0.13, x + 0.43, top_edge + 0.13)
        elif kind == "well":
            box((64, 20), x - 0.6, bottom - 0.4, x + 0.6, top_edge + 0.4)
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


@pytest.mark.parametrize("left, right, passes", [
    ("p", "well", True),
    ("well", "p", True),
    ("n", "bare", True),
    ("n", "well", False),
    ("well", "n", False),
    ("p", "bare", False),
])
def test_gate_without_implant_takes_its_type_from_the_well(tmp_path, capsys, left, right, passes):
    gates = [(left, 1.15, 1.2, 0.65), (right, WIDTH - 1.15, 1.2, 0.65)]
    status, output = run(capsys, write_cell(tmp_path, PAIR, gates))
    assert (status == 0) == passes, output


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
@pytest.mark.parametrize("x, dx", [(WIDTH + 0.23, 0.46), (WIDTH + 0.69, 0.92), (-0.23, -0.46)])
def test_pin_past_the_last_track(tmp_path, capsys, x, dx):
    status, output = run(capsys, write_cell(tmp_path, [("A", x, Y[7])]))
    assert status != 0
    assert f"trz16_test_2 A off grid by {dx:.3f}, 0.000 um" in output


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


@pytest.mark.parametrize("dbu, passes", [(0.001, True), (0.0005, True), (0.005, True), (0.002, False),
                                         (0.003, False)])
def test_database_unit(tmp_path, capsys, dbu, passes):
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3], Y[7])], dbu=dbu))
    assert (status == 0) == passes, output
    if not passes:
        assert f"database unit {dbu} um does not divide the 5 nm grid" in output


def test_metal1_in_a_subcell_is_checked(tmp_path, capsys):
    shapes = [((68, 20), 1.0, 2.0, 2.0, 2.3)]
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3], Y[7])], child_shapes=shapes))
    assert status != 0
    assert "trz16_test_2 A has no mcon place" in output, output


def test_extraction_of_part_of_the_metal1_cannot_be_checked(tmp_path, capsys, monkeypatch):
    # The cell is flattened before extraction, so no drawn layout leaves metal1 without a net; the test halves
    # what extraction gives for each net instead.
    import klayout.db as db

    shapes_of_net = db.LayoutToNetlist.shapes_of_net

    def half(self, net, layer, recursive):
        region = shapes_of_net(self, net, layer, recursive)
        box = region.bbox()
        return region & db.Region(db.Box(box.left, box.bottom, box.center().x, box.top))

    monkeypatch.setattr(db.LayoutToNetlist, "shapes_of_net", half)
    shapes = [((68, 20), 1.0, 2.0, 2.0, 2.3)]
    status, output = run(capsys, write_cell(tmp_path, [("A", X[3], Y[7])], shapes=shapes))
    assert status != 0
    assert "extraction gave a net to only part of the metal1 of trz16_test_2" in output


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
    assert "trz16_dcvs_xnor2_2: 6 signal pins, mcon places checked; 3 pin pairs and 12 gates mirror-checked" in output


# MCON PLACE
LI1, MCON, MET1, MET1_LABEL = (67, 20), (67, 44), (68, 20), (68, 5)
PIN = ("A", X[3], Y[7])
OPPOSITE = {"left": "right", "right": "left", "above": "below", "below": "above"}


def beside(side, gap, width=0.14, length=1.0, layer=MET1):
    """A box whose near edge lies gap um from the pin's centre on one side."""
    x, y = PIN[1:]
    if side == "right":
        return (layer, x + gap, y - length / 2, x + gap + width, y + length / 2)
    if side == "left":
        return (layer, x - gap - width, y - length / 2, x - gap, y + length / 2)
    if side == "above":
        return (layer, x - length / 2, y + gap, x + length / 2, y + gap + width)
    return (layer, x - length / 2, y - gap - width, x + length / 2, y - gap)


def middle(shape):
    _, x1, y1, x2, y2 = shape
    return (x1 + x2) / 2, (y1 + y2) / 2


def breaks_a_rule(half_x, half_y):
    enclosures = sorted((half_x - rules.MCON // 2, half_y - rules.MCON // 2))
    return (enclosures[0] < rules.MET1_ENCLOSES_MCON or enclosures[1] < rules.MET1_ENCLOSES_MCON_END
            or 4 * half_x * half_y < rules.MET1_AREA)


def test_landing_pad_is_the_least():
    assert [(2 * half_x / 200, 2 * half_y / 200) for half_x, half_y in landing_pads()] == [(0.37, 0.23)]
    for half_x, half_y in landing_pads():
        assert not breaks_a_rule(half_x, half_y)
        assert breaks_a_rule(half_x - 1, half_y) and breaks_a_rule(half_x, half_y - 1)


def test_pin_with_room(tmp_path, capsys):
    status, output = run(capsys, write_cell(tmp_path, [PIN], shapes=[beside("right", 0.5), beside("below", 0.5)]))
    assert status == 0, output
    assert "trz16_test_2: 1 signal pins, mcon places checked" in output


# The pad is 0.37 um along x and 0.23 um across, so it clears metal1 beside the pin at 0.185 + 0.14 um from the
# centre and metal1 above or below at 0.115 + 0.14 um.
@pytest.mark.parametrize("side, gap, passes", [
    ("left", 0.325, True), ("left", 0.32, False), ("right", 0.325, True), ("right", 0.32, False),
    ("above", 0.255, True), ("above", 0.25, False), ("below", 0.255, True), ("below", 0.25, False),
])
def test_other_net_beside_the_pin(tmp_path, capsys, side, gap, passes):
    status, output = run(capsys, write_cell(tmp_path, [PIN], shapes=[beside(side, gap)]))
    assert (status == 0) == passes, output
    assert ("trz16_test_2 A has no mcon place on its li1" in output) != passes
    if not passes:
        assert "0.135 um from the 0.370 x 0.230 um pad, under the spacing of 0.140 um" in output


# WAY UP TO METAL2
# The via pad is 0.26 um tall, so it clears metal1 above and below at 0.13 + 0.14 um from the centre. One track
# above, it reaches 0.34 + 0.13 um, and clears metal1 above at 0.61 um.
@pytest.mark.parametrize("above, below, passes", [
    (0.27, 0.27, True), (0.265, 0.27, False), (0.27, 0.265, False), (0.265, 0.265, False),
    (0.61, 0.265, True), (0.605, 0.265, False), (0.265, 0.61, True), (0.265, 0.605, False),
])
def test_via_pad_on_or_beside_the_landing(tmp_path, capsys, above, below, passes):
    shapes = [beside("above", above), beside("below", below)]
    status, output = run(capsys, write_cell(tmp_path, [PIN], shapes=shapes))
    assert (status == 0) == passes, output
    if not passes:
        assert "(at its centre, no way up to metal2: metal1 of" in output
        assert "from the 0.320 x 0.260 um via pad on the landing" in output


@pytest.mark.parametrize("sides", [("right", "above"), ("left", "below"), ("above", "left"), ("below", "right")])
@pytest.mark.parametrize("gap, passes", [(0.325, True), (0.32, False)])
def test_other_net_on_two_sides(tmp_path, capsys, sides, gap, passes):
    status, output = run(capsys, write_cell(tmp_path, [PIN], shapes=[beside(side, gap) for side in sides]))
    assert (status == 0) == passes, output
    assert ("has no mcon place" in output) != passes


# The li1 reaches reach um further on the side away from the metal1, 0.25 um from the centre, and the cut may move
# there: 0.075 um along x and 0.005 um along y.
@pytest.mark.parametrize("side, reach, passes", [
    ("left", 0.075, True), ("left", 0.07, False), ("right", 0.075, True), ("right", 0.07, False),
    ("above", 0.005, True), ("above", 0, False), ("below", 0.005, True), ("below", 0, False),
])
def test_cut_moves_along_the_pin(tmp_path, capsys, side, reach, passes):
    pad = beside(OPPOSITE[side], -0.085, width=0.17 + reach, length=0.17, layer=LI1)
    status, output = run(capsys, write_cell(tmp_path, [PIN], shapes=[pad, beside(side, 0.25)]))
    assert (status == 0) == passes, output


@pytest.mark.parametrize("near, far, gap", [("right", "left", "0.015"), ("left", "right", "0.015"),
                                            ("above", "below", "0.085"), ("below", "above", "0.085")])
def test_nearest_metal1_named(tmp_path, capsys, near, far, gap):
    shapes = [beside(near, 0.2), beside(far, 0.24)]
    texts = [(MET1_LABEL, "NEAR", *middle(shapes[0])), (MET1_LABEL, "FAR", *middle(shapes[1]))]
    status, output = run(capsys, write_cell(tmp_path, [PIN], shapes=shapes, texts=texts))
    assert status != 0
    assert f"(at its centre, metal1 of NEAR {gap} um from the 0.370 x 0.230 um pad" in output


@pytest.mark.parametrize("gap, passes", [(0.325, True), (0.32, False)])
def test_own_metal1_is_an_obstruction(tmp_path, capsys, gap, passes):
    # The LEF gives the pin's own metal1 as an obstruction, so it must clear the pad as another net's does.
    x, y = PIN[1:]
    shapes = [
        (LI1, x - 0.085, y - 1.0, x + 0.085, y + 0.085),
        (MCON, x - 0.085, y - 0.985, x + 0.085, y - 0.815),
        (MET1, x - 0.145, y - 1.045, x + gap + 0.14, y - 0.755),
        (MET1, x + gap, y - 1.045, x + gap + 0.14, y + 0.3),
    ]
    status, output = run(capsys, write_cell(tmp_path, [PIN], shapes=shapes))
    assert (status == 0) == passes, output
    if not passes:
        assert "(at its centre, metal1 of its own net A 0.135 um from the 0.370 x 0.230 um pad" in output


@pytest.mark.parametrize("side", ["left", "right", "above", "below"])
@pytest.mark.parametrize("gap, passes", [(0.19, True), (0.185, False)])
def test_mcon_beside_the_cut(tmp_path, capsys, side, gap, passes):
    mcon = beside(side, 0.085 + gap, width=0.17, length=0.17, layer=MCON)
    status, output = run(capsys, write_cell(tmp_path, [PIN], shapes=[mcon]))
    assert (status == 0) == passes, output
    if not passes:
        assert "(at its centre, an mcon 0.185 um from the cut, under the mcon spacing of 0.190 um)" in output


def test_pin_without_li1(tmp_path, capsys):
    x, y = PIN[1:]
    folder = write_cell(tmp_path, [PIN], pin_shapes=False, shapes=[((67, 16), x - 0.085, y - 0.085, x + 0.085, y + 0.085)])
    status, output = run(capsys, folder)
    assert status != 0
    assert "trz16_test_2 A has no mcon place: no li1 (67/20) under its label" in output


def test_slanted_metal1_cannot_be_checked(tmp_path, capsys):
    import klayout.db as db

    folder = write_cell(tmp_path, [PIN])
    layout = db.Layout()
    layout.read(str(folder / "trz16_test_2.gds"))
    points = [db.Point(0, 0), db.Point(400, 0), db.Point(0, 400)]
    layout.top_cell().shapes(layout.layer(*MET1)).insert(db.Polygon(points))
    layout.write(str(folder / "trz16_test_2.gds"))
    status, output = run(capsys, folder)
    assert status != 0
    assert "cannot check" in output and "is not Manhattan" in output


@pytest.mark.parametrize("cell, pins", [("trz16_dcvs_oa22_2", ["A1_N", "B1_N"]), ("trz16_dcvs_xnor2_2", ["A"])])
def test_pins_that_the_block_router_could_not_reach(template, tmp_path, capsys, cell, pins):
    # Retargeted before the router kept each pin's landing clear; OpenROAD's pin access failed on these pins (DRT-0073).
    gds = finish(CASES / "unreachable_pins" / f"{cell}.mag", tmp_path / f"{cell}.gds", template)
    status = main([str(gds)])
    output = capsys.readouterr().out
    assert status != 0
    assert [line.split()[1] for line in output.splitlines() if "has no mcon place" in line] == pins


@pytest.mark.parametrize("case, cell, pins", [("unreachable_pins", "trz_dcvs_oa22_1", ["A1", "A2"]),
                                              ("unreachable_pins", "trz_dcvs_ao221_1", ["A1", "B1_N", "B2_N", "C1"]),
                                              ("no_way_up", "trz_dcvs_ao221_1", ["B1_N"])])
def test_source_pins_that_the_block_router_could_not_reach(tmp_path, capsys, case, cell, pins):
    # unreachable_pins was drawn before the source rows kept their metal1 clear of each pin's landing, and
    # trz_slice4's pin access failed on A1 of oa22 and B1_N of ao221 (DRT-0073). no_way_up has its landings, but
    # M2 crosses over B1_N on track 4 and a row-2 pad lies under it, and detailed routing kept metal1 spacing faults
    # at B1_N and B2_N of each ao221.
    hd = Template.load("hd")
    gds = finish(CASES / case / f"{cell}.mag", tmp_path / f"{cell}.gds", hd)
    status = main([str(gds), "--template", "hd", "--no-mirror"])
    output = capsys.readouterr().out
    assert status != 0
    assert [line.split()[1] for line in output.splitlines() if "has no mcon place" in line] == pins
    assert "mirror not checked" in output
    assert "mirror image" not in output


def test_source_cells_keep_their_landings(tmp_path, capsys):
    hd = Template.load("hd")
    paths = [str(finish(ROOT / "src" / "hd" / f"{cell}.mag", tmp_path / f"{cell}.gds", hd)) for cell in SOURCES]
    status = main(paths + ["--template", "hd", "--no-mirror", "--cells", *SOURCES])
    output = capsys.readouterr().out
    assert status == 0, output
    assert "3 cells, 0 offenders, 0 not checked" in output
