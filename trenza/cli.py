import argparse
import sys
from pathlib import Path

from trenza.draw import DrawError, draw
from trenza.finish import FinishError, finish
from trenza.mag import MagError, write_atomically, write_mag
from trenza.magic import MagicError, run_script
from trenza.mag import read_mag
from trenza.plan import PlanError
from trenza.route import RouteError
from trenza.symmetry import SymmetryError
from trenza.placement import PlacementError, load_placement
from trenza.template import Template, TemplateError
from trenza.topology import TopologyError, read_cdl
from trenza.views.lef import LefError, write_lef

ERRORS = (DrawError, FinishError, MagError, MagicError, PlacementError, TemplateError, TopologyError, LefError,
          PlanError, RouteError, SymmetryError)


def command_draw(arguments):
    template = Template.load(arguments.template)
    cell = arguments.cell
    schematic = arguments.schematic or Path("cells") / f"{cell}.cdl"
    placement = arguments.placement or Path("plans") / f"{cell}.toml"
    layout = draw(read_cdl(schematic, cell), load_placement(placement), template)
    path = write_mag(layout, Path(arguments.output) / f"{cell}.mag")
    print(f"wrote {path}")


def command_retarget(arguments):
    template = Template.load(arguments.template)
    layout = read_mag(arguments.source).retarget(template, fold=arguments.fold, drive=arguments.drive)
    path = write_mag(layout, Path(arguments.output) / f"{layout.name}.mag")
    print(f"wrote {path}")


def command_gds(arguments):
    template = Template.load(arguments.template)
    path = finish(arguments.mag, arguments.output, template, arguments.log)
    print(f"wrote {path}")


def command_source(arguments):
    run_script(arguments.script, arguments.log)

    # Magic stamps the save time; a zero stamp keeps the committed .mag equal to a redrawn one.
    drawn = Path(arguments.script).with_suffix(".mag")
    if not drawn.is_file():
        raise MagicError(f"{arguments.script}: wrote no {drawn.name}")
    lines = drawn.read_text().splitlines()
    lines = ["timestamp 0" if line.startswith("timestamp ") else line for line in lines]
    write_atomically(drawn, "\n".join(lines) + "\n")
    print(f"ran {arguments.script}")


def command_views(arguments):
    if not arguments.lef:
        raise LefError("choose a view to write (--lef)")
    template = Template.load(arguments.template)
    library = template.prefix.rstrip("_")
    names = write_lef(arguments.folder, template, Path(arguments.lef_dir) / f"{library}.lef",
                      Path(arguments.lef_dir) / f"{template.site_name}_site.lef")
    print(f"wrote LEF of {len(names)} cells to {arguments.lef_dir}")


def parser():
    top = argparse.ArgumentParser(prog="trenza")
    commands = top.add_subparsers(dest="command", required=True)

    draw_command = commands.add_parser("draw", help="draw a cell from its schematic and placement plan")
    draw_command.add_argument("cell")
    draw_command.add_argument("--template", required=True)
    draw_command.add_argument("--schematic")
    draw_command.add_argument("--placement")
    draw_command.add_argument("-o", "--output", required=True)
    draw_command.set_defaults(run=command_draw)

    retarget_command = commands.add_parser("retarget", help="draw a DCVSL cell again on another template")
    retarget_command.add_argument("source")
    retarget_command.add_argument("--template", required=True)
    retarget_command.add_argument("--fold", type=int, default=1)
    retarget_command.add_argument("--drive", type=int)
    retarget_command.add_argument("-o", "--output", required=True)
    retarget_command.set_defaults(run=command_retarget)

    gds_command = commands.add_parser("gds", help="write the layout of record: Magic's GDS plus implant bands")
    gds_command.add_argument("mag")
    gds_command.add_argument("--template", required=True)
    gds_command.add_argument("-o", "--output", required=True)
    gds_command.add_argument("--log")
    gds_command.set_defaults(run=command_gds)

    source_command = commands.add_parser("source", help="run a Magic Tcl drawing script in batch")
    source_command.add_argument("script")
    source_command.add_argument("--log")
    source_command.set_defaults(run=command_source)

    views_command = commands.add_parser("views", help="write views of every cell in a folder")
    views_command.add_argument("folder")
    views_command.add_argument("--template", default="t16")
    views_command.add_argument("--lef", action="store_true")
    views_command.add_argument("--lef-dir", default="lef")
    views_command.set_defaults(run=command_views)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except ERRORS as error:
        print(f"trenza: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
