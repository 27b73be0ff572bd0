from dataclasses import asdict
from pathlib import Path

from trenza import progress
from trenza.characterise import CharacteriseError, characterise_all
from trenza.mag import read_mag, write_atomically
from trenza.scratch import extract, schematic_of
from trenza.spice import load_corners
from trenza.views import liberty, verilog

TYPICAL = "tt"
BARE_KINDS = {"tap": "Tap cell", "fill": "Filler"}


def library_cells(folder, template):
    """{cell: (area in um2, whether it has signal pins)} of the PREFIX*.mag cells of a folder."""
    found = {}
    for path in sorted(Path(folder).glob(f"{template.prefix}*.mag")):
        layout = read_mag(path)
        box = layout.bbox
        signals = [label for label in layout.ports() if label.port.use == "signal"]
        found[layout.name] = (box.width * box.height / 200 ** 2, bool(signals), path)
    if not found:
        raise CharacteriseError(f"{folder}: no {template.prefix}*.mag cells")
    return found


def netlist_of(cell, layout_path, netlists):
    """The extracted netlist of a cell, which must be newer than the layout that it comes from."""
    path = netlists / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no extracted netlist of {cell} (run signoff extract)")
    if path.stat().st_mtime < Path(layout_path).stat().st_mtime:
        raise CharacteriseError(f"{path} is older than {layout_path}, so it may be another layout's netlist "
                                "(run signoff extract again)")
    return path


def write_liberty(folder, template, library, limits, netlists, output, work, workers=None, scratch=None):
    """Liberty of every cell of the folder, characterised on the netlists in netlists, or with none given, on
    netlists extracted from the folder's own layouts in a scratch folder."""
    cells = library_cells(folder, template)
    corners = load_corners(limits)
    timed = [cell for cell, (_, signals, _) in cells.items() if signals]
    if netlists is None:
        layouts = {cell: cells[cell][2] for cell in timed}
        extracted = extract(layouts, template, {cell: schematic_of(cell) for cell in timed}, scratch)
        found = {cell: extracted[cell].netlist for cell in timed}
    else:
        found = {cell: netlist_of(cell, cells[cell][2], netlists) for cell in timed}
    jobs = [(found[cell], cell, corner) for cell in timed for corner in corners]
    results = characterise_all(jobs, work, workers)

    written = []
    for corner in corners:
        name = f"{library}__{corner.name}"
        chosen = [asdict(results[cell, corner.name]) for cell in timed]
        areas = {cell: area for cell, (area, _, _) in cells.items()}
        bare = [cell for cell, (_, signals, _) in cells.items() if not signals]
        path = Path(output) / f"{name}.lib"
        write_atomically(path, liberty.library(name, corner, chosen, areas, bare))
        written.append(path)
        progress.say(f"wrote {path}")
    return written


def write_verilog(folder, template, library, limits, lib_dir, output):
    cells = library_cells(folder, template)
    typical = [corner for corner in load_corners(limits) if corner.process == TYPICAL]
    if len(typical) != 1:
        raise CharacteriseError(f"{limits}: expected one corner of process {TYPICAL}, found {len(typical)}")
    source = Path(lib_dir) / f"{library}__{typical[0].name}.lib"
    parsed = verilog.read_library(source)
    written = []
    for cell, (_, signals, _) in cells.items():
        if not signals:
            path = Path(output) / f"{cell}.v"
            write_atomically(path, verilog.bare_module(cell, BARE_KINDS.get(cell.split("_")[1], "Cell")))
            written.append(path)
            continue
        delays = verilog.path_delays(parsed, cell, verilog.SPECIFY_ENTRY)
        drive = int(cell.rsplit("_", 1)[1])
        path = Path(output) / f"{cell}.v"
        write_atomically(path, verilog.module(cell, delays, source.name, drive))
        written.append(path)
    return written
