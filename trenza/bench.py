import argparse
import math
import os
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
    """Name of the retargeted cell, and the wall and CPU seconds of the retarget."""
    layout = read_mag(source)
    started, used = time.monotonic(), time.process_time()
    retargeted = layout.retarget(template, fold=fold)
    return retargeted.name, time.monotonic() - started, time.process_time() - used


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
    missing = [cell for cell in cells if not is_time(seconds.get(cell))]
    if missing:
        raise BenchError(f"{path}: no time for {', '.join(missing)}")
    return commit, {cell: float(seconds[cell]) for cell in cells}


def is_time(value):
    # TOML's true is an int to Python, and nan and inf are floats.
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def pin_to_one_core():
    """Bind this process and the ngspice it starts to the lowest core it may use, and return that core."""
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    if os.sched_getaffinity(0) != {core}:
        raise BenchError(f"cannot bind to core {core}")
    return core


def retarget_report(sources, before, template):
    commit, earlier = earlier_times(before, [Path(source).stem for source in sources])
    lines = []
    for source in sources:
        name, seconds, processor = retarget_time(source, template)
        lines.append(f"retarget of {Path(source).stem} to {name}: {seconds:.1f} s on one core "
                     f"({processor:.1f} s of CPU), {earlier[Path(source).stem]:.1f} s at {commit}")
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
    cores = os.sched_getaffinity(0)
    try:
        core = pin_to_one_core()
        print(f"bound to core {core}", flush=True)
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
    finally:
        os.sched_setaffinity(0, cores)
    print(f"characterisation of {arguments.cell} at {arguments.corner}: {seconds:.1f} s on core {core}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
