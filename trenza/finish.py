import os
from pathlib import Path

from trenza import magic
from trenza.mag import read_mag

# GDS layer and datatype of the kit's implants.
IMPLANT_LAYERS = {"nsdm": (93, 44), "psdm": (94, 20)}


class FinishError(RuntimeError):
    pass


def cell_class(layout):
    return "tap" if "WELLTAP" in layout.properties.get("LEFclass", "") else "logic"


def add_implant_bands(gds_in, gds_out, cell, width, template, class_name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds_in))
    top = layout.cell(cell)
    if top is None:
        raise FinishError(f"{gds_in}: no cell {cell}")
    scale = 1 / (layout.dbu * 200)     # 5 nm units to database units
    for name, (number, datatype) in IMPLANT_LAYERS.items():
        index = layout.layer(number, datatype)
        region = db.Region(top.shapes(index))
        for span in template.implants[class_name][name]:
            region.insert(db.Box(0, round(span.bottom * scale), round(width * scale), round(span.top * scale)))
        region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    temporary = Path(gds_out).with_name(f".bands.{Path(gds_out).name}")
    layout.write(str(temporary))
    os.replace(temporary, gds_out)


def finish(mag_path, gds_path, template, log_path=None):
    """Magic writes the GDS, then the template's implant bands are added, and nothing else."""
    source = read_mag(mag_path)
    bbox = source.bbox
    if bbox is None or bbox.x1 != 0 or bbox.y1 != 0 or bbox.y2 != template.height:
        raise FinishError(f"{mag_path}: FIXED_BBOX is not a {template.name} cell outline")
    raw = magic.write_gds(mag_path, gds_path, log_path)
    try:
        add_implant_bands(raw, gds_path, source.name, bbox.x2, template, cell_class(source))
    finally:
        raw.unlink(missing_ok=True)
    return Path(gds_path)
