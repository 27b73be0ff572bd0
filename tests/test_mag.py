import re

import pytest

from conftest import CASES, CELLS, ROOT
from trenza import magic
from trenza.geometry import Rect, merge
from trenza.layout import Layout
from trenza.mag import MagError, read_mag, write_mag

INV_4 = "trz16_inv_4"


# MAGIC READS IT BACK
def test_magic_reads_written_cell(layouts, tmp_path):
    path = write_mag(layouts[INV_4], tmp_path / f"{INV_4}.mag")
    output = magic.run("\n".join([
        f"path search [concat {{{tmp_path}}} [path search]]",
        f"load {INV_4}",
        "select top cell",
        'puts "BOX [box values]"',
        'puts "CELLS [cellname list allcells]"',
    ]))
    assert f"Cell {INV_4} read from path {path.parent}" in output
    assert "BOX -38 -48 406 1136" in output
    assert INV_4 in re.search(r"CELLS (.*)", output).group(1).split()
    assert "unrecognized" not in output.lower() and "error" not in output.lower()


# ATOMIC WRITE
def test_failed_replace_keeps_old_file(layouts, tmp_path, monkeypatch):
    path = tmp_path / f"{INV_4}.mag"
    path.write_text("old\n")

    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr("trenza.mag.os.replace", refuse)
    with pytest.raises(OSError, match="disk full"):
        write_mag(layouts[INV_4], path)
    assert path.read_text() == "old\n"
    assert [item.name for item in tmp_path.iterdir()] == [path.name]


def test_failed_write_keeps_old_file(tmp_path):
    path = tmp_path / "trz16_bad_1.mag"
    path.write_text("old\n")
    layout = Layout("trz16_bad_1")
    layout.add("locali", Rect(0, 0, 34, 34))

    # a lone surrogate cannot be encoded, so the stream fails part way
    layout.label("locali", Rect(0, 0, 34, 34), "A\udc80")
    with pytest.raises(UnicodeEncodeError):
        write_mag(layout, path)
    assert path.read_text() == "old\n"
    assert [item.name for item in tmp_path.iterdir()] == [path.name]


# ROUND TRIP
@pytest.mark.parametrize("cell", CELLS)
def test_round_trip(layouts, tmp_path, cell):
    layout = layouts[cell]
    back = read_mag(write_mag(layout, tmp_path / f"{cell}.mag"))
    assert back.name == cell and back.tech == "sky130A"
    assert sorted(back.shapes) == sorted(layout.shapes)
    for layer, rects in layout.shapes.items():
        assert sorted(merge(back.shapes[layer])) == sorted(merge(rects)), layer
    assert back.labels == layout.labels
    assert back.properties == layout.properties


# REFUSALS
@pytest.mark.parametrize("case, line, part", [
    ("nokit.mag", 2, "tech 'nokit', expected sky130A"),
    ("garbled_rect.mag", 7, "garbled rectangle 'rect 0 0 34 x34'"),
    ("unknown_layer.mag", 7, "unknown layer 'metal9'"),
    ("with_subcell.mag", 7, "with_subcell places the subcell nand2_dec, expected one flat cell"),
])
def test_refused(case, line, part):
    path = CASES / case
    with pytest.raises(MagError) as error:
        read_mag(path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert part in str(error.value)


def test_missing_end_refused():
    path = CASES / "no_end.mag"
    with pytest.raises(MagError, match=re.escape(f"{path}:") + r"\d+: .*<< end >>"):
        read_mag(path)


def test_unlabelled_cell_reads():
    layout = read_mag(CASES / "no_ports" / "trz16_bare_1.mag")
    assert [label.text for label in layout.labels] == ["A"]
    assert layout.ports() == []


# MAGIC'S LAMBDA FILES
def test_file_without_magscale_is_lambda():
    layout = read_mag(CASES / "lambda_scale.mag")
    assert layout.shapes["locali"] == [Rect(0, 0, 200, 34)]
    assert layout.labels[0].rect == Rect(40, 0, 74, 34)
    assert layout.bbox == Rect(0, 0, 92, 544)


# SECTION ORDER AND FREE LABELS
def test_sections_in_any_order(tmp_path):
    path = ROOT / "src" / "hd" / "trz_dcvs_oa22_1.mag"
    head, *sections = re.split(r"(?m)^(?=<< )", path.read_text())
    *body, end = sections
    moved = tmp_path / path.name
    moved.write_text(head + "".join(reversed(body)) + end)
    original, reordered = read_mag(path), read_mag(moved)
    assert body[0].startswith("<< checkpaint >>") and end == "<< end >>\n"
    assert {layer: sorted(rects) for layer, rects in reordered.shapes.items()} == \
        {layer: sorted(rects) for layer, rects in original.shapes.items()}
    assert (reordered.labels, reordered.properties) == (original.labels, original.properties)


def test_label_on_no_layer_reads():
    layout = read_mag(CASES / "space_label.mag")
    free, attached = layout.labels
    assert (free.layer, free.text, free.rect) == ("space", "FOO", Rect(200, 200, 220, 220))
    assert (free.port.index, free.port.direction) == (1, "bidirectional")
    assert (attached.layer, attached.port) == ("locali", None)


# A LAYOUT IN PYTHON
def test_layout_prints_one_line():
    layout = read_mag(ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag")
    text = repr(layout)
    assert "\n" not in text and len(text) < 120
    assert text.startswith("Layout('trz_dcvs_xnor2_1', 7.36 x 2.72 um, ")
    assert text.endswith(" layers, 10 labels)")
    assert layout.source == ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag"
