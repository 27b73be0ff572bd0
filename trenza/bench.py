import argparse
import sys
import tempfile
import time
import tomllib
from pathlib import Path

from trenza.characterise import CharacteriseError, characterise
from trenza.mag import read_mag
from trenza.plan import PlanError
from trenza.spice import SpiceError, load_corners
from trenza.template import Template, TemplateError

CENTRAL_SOURCES = ("trz_dcvs_oa22_1", "trz_dcvs_xnor2_1", "trz_dcvs_ao221_1")


class BenchError(RuntimeError):
    pass


def characterisation_time(netlist, cell, corner):
    with tempfile.TemporaryDirectory(prefix="trenza-bench-") as folder:
        started = time.monotonic()
        characterise(netlist, cell, corner, folder)
        return time.monotonic() - started


def retarget_time(source, template, fold=2):
    layout = read_mag(source)
    started = time.monotonic()
    retargeted = layout.retarget(template, fold=fold)
    return retargeted.name, time.monotonic() - started


def earlier_times(path, cells):
    """The recorded retarget time of each cell, and the commit that they were measured at."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    seconds = table.get("seconds")
    commit = table.get("commit")
    if not isinstance(seconds, dict) or not isinstance(commit, str):
        raise BenchError(f"{path}: expected commit = \"...\" and a [seconds] table")
    missing = [cell for cell in cells if not isinstance(seconds.get(cell), (int, float)) or seconds[cell] <= 0]
    if missing:
        raise BenchError(f"{path}: no time for {', '.join(missing)}")
    return commit, {cell: float(seconds[cell]) for cell in cells}


def retarget_report(sources, before, template):
    commit, earlier = earlier_times(before, [Path(source).stem for source in sources])
    lines = []
    for source in sources:
        name, seconds = retarget_time(source, template)
        lines.append(f"retarget of {Path(source).stem} to {name}: {seconds:.1f} s on one core, "
                     f"{earlier[Path(source).stem]:.1f} s at {commit}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trenza.bench",
                                     description="retarget times of the central cells and one characterisation time")
    parser.add_argument("--cell", default="trz16_dcvs_oa22_2")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--limits", default="signoff/trz16.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--sources", default="src/hd")
    parser.add_argument("--before", default="bench/retarget_before.toml")
    parser.add_argument("--template", default="t16")
    arguments = parser.parse_args(argv)
    try:
        sources = [Path(arguments.sources) / f"{cell}.mag" for cell in CENTRAL_SOURCES]
        for line in retarget_report(sources, arguments.before, Template.load(arguments.template)):
            print(line, flush=True)
        corners = {corner.name: corner for corner in load_corners(arguments.limits)}
        if arguments.corner not in corners:
            raise CharacteriseError(f"{arguments.limits} has no corner {arguments.corner}")
        netlist = Path(arguments.netlists) / f"{arguments.cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{netlist}: no extracted netlist (run make models first)")
        seconds = characterisation_time(netlist, arguments.cell, corners[arguments.corner])
    except (BenchError, CharacteriseError, SpiceError, PlanError, TemplateError, OSError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    print(f"characterisation of {arguments.cell} at {arguments.corner}: {seconds:.1f} s on one core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
