import argparse
import sys
import tempfile
import time
from pathlib import Path

from trenza.characterise import CharacteriseError, characterise
from trenza.spice import SpiceError, load_corners


def characterisation_time(netlist, cell, corner):
    with tempfile.TemporaryDirectory(prefix="trenza-bench-") as folder:
        started = time.monotonic()
        characterise(netlist, cell, corner, folder)
        return time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trenza.bench", description="times of one characterisation run")
    parser.add_argument("--cell", default="trz16_dcvs_oa22_2")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--limits", default="signoff/trz16.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    arguments = parser.parse_args(argv)
    try:
        corners = {corner.name: corner for corner in load_corners(arguments.limits)}
        if arguments.corner not in corners:
            raise CharacteriseError(f"{arguments.limits} has no corner {arguments.corner}")
        netlist = Path(arguments.netlists) / f"{arguments.cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{netlist}: no extracted netlist (run make models first)")
        seconds = characterisation_time(netlist, arguments.cell, corners[arguments.corner])
    except (CharacteriseError, SpiceError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    print(f"characterisation of {arguments.cell} at {arguments.corner}: {seconds:.1f} s on one core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
