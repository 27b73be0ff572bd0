import pytest

from trenza import macro
from trenza.macro import BOUNDARY, MacroError

LEF = """VERSION 5.8 ;
MACRO trz16_test
  CLASS BLOCK ;
  SIZE 4.6 BY 5.44 ;
END trz16_test
END LIBRARY
"""


def write_gds(path, outline=None, tops=("trz16_test",)):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(68, 20)).insert(db.Box(0, -240, 4600, 240))
        if outline:
            cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(*outline))
    layout.write(str(path))
    return path


def outline_of(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    return [shape.bbox() for shape in layout.top_cell().shapes(layout.layer(*BOUNDARY)).each()]


def run(tmp_path, gds, lef_text=LEF):
    lef = tmp_path / "in.lef"
    lef.write_text(lef_text)
    return macro.finish(gds, lef, tmp_path / "out" / "trz16_test.gds", tmp_path / "out" / "trz16_test.lef")


@pytest.mark.parametrize("outline", [None, (0, 0, 4600, 5440)], ids=["added", "kept"])
def test_outline_is_the_abstract_size(tmp_path, outline):
    assert run(tmp_path, write_gds(tmp_path / "in.gds", outline)) == ("trz16_test", 4.6, 5.44)
    assert [str(box) for box in outline_of(tmp_path / "out" / "trz16_test.gds")] == ["(0,0;4600,5440)"]
    assert (tmp_path / "out" / "trz16_test.lef").read_text() == LEF


@pytest.mark.parametrize("outline", [(0, 0, 4605, 5440), (0, 0, 4595, 5440), (0, 5, 4600, 5440)])
def test_outline_other_than_the_size_fails(tmp_path, outline):
    with pytest.raises(MacroError, match="is not the 4.6 x 5.44 um"):
        run(tmp_path, write_gds(tmp_path / "in.gds", outline))
    assert not (tmp_path / "out" / "trz16_test.gds").exists()


@pytest.mark.parametrize("lef_text, message", [
    (LEF.replace("trz16_test", "trz16_other"), "no MACRO trz16_test"),
    (LEF.replace("  SIZE 4.6 BY 5.44 ;\n", ""), "has no SIZE"),
])
def test_abstract_without_the_macro_size_fails(tmp_path, lef_text, message):
    with pytest.raises(MacroError, match=message):
        run(tmp_path, write_gds(tmp_path / "in.gds"), lef_text)


def test_garbled_or_missing_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(MacroError, match="not a readable GDS"):
        run(tmp_path, garbled)
    with pytest.raises(MacroError, match="cannot read"):
        macro.finish(write_gds(tmp_path / "in.gds"), tmp_path / "none.lef", tmp_path / "o.gds", tmp_path / "o.lef")


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(MacroError, match="2 top cells"):
        run(tmp_path, write_gds(tmp_path / "in.gds", tops=("trz16_test", "trz16_other")))


def test_command_fails_cleanly(tmp_path, capsys):
    lef = tmp_path / "in.lef"
    lef.write_text(LEF)
    status = macro.main([str(tmp_path / "none.gds"), str(lef), "--gds", str(tmp_path / "o.gds"), "--lef",
                         str(tmp_path / "o.lef")])
    assert status == 1
    assert "macro:" in capsys.readouterr().err
