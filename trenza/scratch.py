import hashlib
import json
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from trenza.finish import finish

MANIFEST = "extraction.json"
PREFIXES = ("trz16_", "trz_")


class ScratchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Extracted:
    cell: str
    layout: Path            # the .mag that was named
    gds: Path               # its layout of record, written in the scratch folder
    netlist: Path           # what signoff extract wrote from that GDS


# SCHEMATICS
def schematic_of(cell, folder="cells"):
    """The CDL of the library cell of the same family and drive: dcvs_ao221_2.cdl for trz16_dcvs_ao221_2, or the
    cell's own CDL for a cell drawn from it, such as trz16_inv_4.cdl."""
    folder = Path(folder)
    base = next((cell[len(prefix):] for prefix in PREFIXES if cell.startswith(prefix)), cell)
    for path in (folder / f"{base}.cdl", folder / f"{cell}.cdl"):
        if path.is_file():
            return path
    raise ScratchError(f"{cell}: no schematic, neither {folder / f'{base}.cdl'} nor {folder / f'{cell}.cdl'} "
                       f"(give one with --schematic)")


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# EXTRACTION
def configuration(cells, kit="sky130"):
    """A signoff configuration of its own that names each layout in the scratch folder and its schematic."""
    lines = ['kind = "cells"', f'kit = "{kit}"', "", "[[corner]]", 'name = "tt_025C_1v80"', 'process = "tt"',
             "vdd = 1.8", "temp = 25", "", "[library]", f"cells = [{', '.join(json.dumps(cell) for cell in cells)}]",
             'layout = "gds/{cell}.gds"', ""]
    for cell, schematic in cells.items():
        lines += ["[[cell]]", f"name = {json.dumps(cell)}", f"schematic = {json.dumps(str(Path(schematic).resolve()))}", ""]
    return "\n".join(lines)


def extract(layouts, template, schematics, scratch=None):
    """Every named .mag extracted by signoff in a scratch folder, never the library's build: {cell: Extracted}.

    layouts maps cell to its .mag and schematics cell to its CDL. The scratch folder is emptied first."""
    scratch = Path(scratch) if scratch else Path(tempfile.mkdtemp(prefix="trenza-scratch-"))
    if scratch.exists():
        shutil.rmtree(scratch)
    (scratch / "gds").mkdir(parents=True)
    (scratch / "signoff").mkdir()

    # LAYOUTS OF RECORD
    found = {}
    for cell, mag in layouts.items():
        gds = finish(mag, scratch / "gds" / f"{cell}.gds", template, scratch / "gds" / f"{cell}.log")
        found[cell] = Extracted(cell, Path(mag).resolve(), gds.resolve(), (scratch / "build" / "extracted" /
                                                                             f"{cell}.spice").resolve())
    (scratch / "signoff" / "scratch.toml").write_text(configuration(schematics))

    # SIGNOFF EXTRACT
    if shutil.which("signoff") is None:
        raise ScratchError("signoff is not on PATH")
    done = subprocess.run(["signoff", "extract", "signoff/scratch.toml", *layouts], cwd=scratch, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=1200)
    (scratch / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        raise ScratchError(f"signoff extract failed in {scratch}: {lines[-1] if lines else f'exit status {done.returncode}'}")
    manifest = {cell: {"layout": str(item.layout), "gds": str(item.gds), "gds_sha256": fingerprint(item.gds),
                       "netlist": str(item.netlist)} for cell, item in found.items()}
    (scratch / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    for item in found.values():
        verify(item, scratch)
    return found


def verify(item, scratch):
    """The netlist must come from the named layout: extracted after its GDS was written, from that very GDS, which
    was written from the named .mag after the .mag last changed, and it must hold the cell."""
    try:
        manifest = json.loads((Path(scratch) / MANIFEST).read_text())[item.cell]
    except (OSError, ValueError, KeyError):
        raise ScratchError(f"{scratch}: no record of an extraction of {item.cell}") from None
    if manifest["layout"] != str(item.layout):
        raise ScratchError(f"{item.netlist} was extracted from {manifest['layout']}, not from {item.layout}")
    for path in (item.layout, item.gds, item.netlist):
        if not path.is_file():
            raise ScratchError(f"{path}: no such file")
    if item.layout.stat().st_mtime > item.gds.stat().st_mtime:
        raise ScratchError(f"{item.layout} is newer than {item.gds}, so the netlist is another layout's")
    if fingerprint(item.gds) != manifest["gds_sha256"]:
        raise ScratchError(f"{item.gds} changed after {item.netlist} was extracted from it")
    if item.netlist.stat().st_mtime < item.gds.stat().st_mtime:
        raise ScratchError(f"{item.netlist} is older than {item.gds}, so it is another layout's netlist")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(item.cell)}\s", item.netlist.read_text()):
        raise ScratchError(f"{item.netlist} holds no .subckt {item.cell}")
    return item
