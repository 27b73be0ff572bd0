import pytest

from conftest import CELLS
from trenza.finish import IMPLANT_LAYERS, finish
from trenza.mag import write_mag

CLASSES = {"trz16_inv_4": "logic", "trz16_tap_1": "tap"}


# IMPLANT MAP OF EACH CLASS
@pytest.mark.parametrize("cell", CELLS)
def test_implant_bands(layouts, template, tmp_path, cell):
    import klayout.db as db

    layout = layouts[cell]
    gds = finish(write_mag(layout, tmp_path / f"{cell}.mag"), tmp_path / f"{cell}.gds", template)
    library = db.Layout()
    library.read(str(gds))
    top = library.cell(cell)
    scale = round(1 / (library.dbu * 200))
    width = layout.bbox.x2 * scale

    regions = {}
    for name, (number, datatype) in IMPLANT_LAYERS.items():
        regions[name] = db.Region(top.shapes(library.layer(number, datatype)))
        for span in template.implants[CLASSES[cell]][name]:
            band = db.Region(db.Box(0, span.bottom * scale, width, span.top * scale))
            assert (band - regions[name]).is_empty(), f"{name} band {span}"
    assert (regions["nsdm"] & regions["psdm"]).is_empty()
    assert IMPLANT_LAYERS == {"nsdm": (93, 44), "psdm": (94, 20)}

    # no temporary GDS left
    assert sorted(p.name for p in tmp_path.iterdir()) == [f"{cell}.gds", f"{cell}.mag"]
