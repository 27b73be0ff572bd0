import argparse
import os
import re
import sys
from pathlib import Path

# GDS layer of the cell outline, Magic's FIXED_BBOX, which the kit's cells also carry.
BOUNDARY = (235, 4)


class MacroError(RuntimeError):
    pass


def read_size(lef_path, name):
    """SIZE of the macro name in an abstract LEF, in um."""
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise MacroError(f"{lef_path}: cannot read ({error.strerror})") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise MacroError(f"{lef_path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
    if not size:
        raise MacroError(f"{lef_path}: MACRO {name} has no SIZE")
    return float(size[1]), float(size[2])


def finish(gds_in, lef_in, gds_out, lef_out):
    """The flow's GDS of a macro, with its outline on the boundary layer, and its abstract LEF, both unchanged. The
    flow writes the die as the outline, which must be the abstract's SIZE; where it wrote none, the SIZE is added."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds_in))
    except RuntimeError as error:
        raise MacroError(f"{gds_in}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MacroError(f"{gds_in}: {len(tops)} top cells, expected the macro alone")
    top = tops[0]
    width, height = read_size(lef_in, top.name)
    layer = layout.layer(*BOUNDARY)
    outline = db.Box(0, 0, round(width / layout.dbu), round(height / layout.dbu))
    found = [shape.bbox() for shape in top.shapes(layer).each()]
    if not found:
        top.shapes(layer).insert(outline)
    elif found != [outline] or not all(shape.is_box() for shape in top.shapes(layer).each()):
        raise MacroError(f"{gds_in}: the outline of {top.name} on {BOUNDARY[0]}/{BOUNDARY[1]} is not the "
                         f"{width:g} x {height:g} um of {lef_in}")

    # WRITE
    for path in (gds_out, lef_out):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    temporary = Path(gds_out).with_name(f".outline.{Path(gds_out).name}")
    layout.write(str(temporary))
    os.replace(temporary, gds_out)
    Path(lef_out).write_text(Path(lef_in).read_text())
    return top.name, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trenza.macro",
                                     description="the layout of record and LEF of a compressor macro from the flow's")
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("lef", help="the flow's abstract LEF")
    parser.add_argument("--gds", dest="gds_out", required=True)
    parser.add_argument("--lef", dest="lef_out", required=True)
    arguments = parser.parse_args(argv)
    try:
        name, width, height = finish(arguments.gds, arguments.lef, arguments.gds_out, arguments.lef_out)
    except MacroError as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    print(f"macro: wrote {arguments.gds_out} and {arguments.lef_out}: {name}, {width:g} x {height:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
