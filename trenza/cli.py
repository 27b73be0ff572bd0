import argparse
import sys
import tempfile
from importlib import metadata
from pathlib import Path

from trenza import progress
from trenza import check
from trenza.characterise import CharacteriseError
from trenza.draw import DrawError, draw
from trenza.finish import FinishError, finish
from trenza.mag import MagError, read_mag, write_if_changed, write_mag
from trenza.magic import MagicError, run_script
from trenza.placement import PlacementError, load_placement
from trenza.plan import PlanError
from trenza.route import RouteError
from trenza.scratch import ScratchError
from trenza.symmetry import SymmetryError
from trenza.template import Template, TemplateError
from trenza.topology import TopologyError, count_transistors, read_cdl
from trenza.spice import SpiceError
from trenza.views.cells import write_liberty, write_verilog
from trenza.views.lef import LefError, write_lef
from trenza.views.liberty import LibertyError
from trenza.views.verilog import VerilogError

ERRORS = (DrawError, FinishError, MagError, MagicError, PlacementError, TemplateError, TopologyError, LefError,
          PlanError, RouteError, SymmetryError, CharacteriseError, SpiceError, LibertyError, VerilogError,
          check.CheckError, ScratchError)


class UsageError(ValueError):
    pass


# CHECKS OF THE COMMAND LINE
def input_file(path, what):
    path = Path(path)
    if path.is_dir():
        raise UsageError(f"{path}: is a folder, not {what}")
    if not path.is_file():
        raise UsageError(f"{path}: no such {what}")
    return path


def input_folder(path):
    path = Path(path)
    if path.is_file():
        raise UsageError(f"{path}: is a file, not a folder of cells")
    if not path.is_dir():
        raise UsageError(f"{path}: no such folder")
    return path


def output_folder(path):
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise UsageError(f"{path}: is a file, not an output folder")
    return path


def positive(value, option):
    if value is not None and value <= 0:
        raise UsageError(f"{option} {value}: must be 1 or more")
    return value


def summary(path, layout, template):
    """One line on what was written: cell, size in sites and um2, devices, pins."""
    box = layout.bbox
    width, height = box.width / 200, box.height / 200
    sites = box.width / template.site_width
    transistors = count_transistors(layout)
    pins = [label for label in layout.ports() if label.port.use == "signal"]
    site_text = f"{sites:.0f}" if float(sites).is_integer() else f"{sites:.2f}"
    return (f"wrote {path}: {layout.name}, {site_text} sites ({width:.2f} x {height:.2f} um, {width * height:.2f} um2), "
            f"{transistors} transistors, {len(pins)} pins")


# COMMANDS
def command_draw(arguments):
    template = Template.load(arguments.template)
    cell = arguments.cell
    schematic = input_file(arguments.schematic or Path("cells") / f"{cell}.cdl", "schematic")
    placement = input_file(arguments.placement or Path("plans") / f"{cell}.toml", "placement plan")
    folder = output_folder(arguments.output)
    layout = draw(read_cdl(schematic, cell), load_placement(placement), template)
    path = write_mag(layout, folder / f"{cell}.mag")
    print(summary(path, layout, template))


def command_retarget(arguments):
    source = input_file(arguments.source, ".mag file")
    fold = positive(arguments.fold, "--fold")
    drive = positive(arguments.drive, "--drive")
    folder = output_folder(arguments.output)
    template = Template.load(arguments.template)
    layout = read_mag(source).retarget(template, fold=fold, drive=drive, match_rails=arguments.match_rails)
    path = write_mag(layout, folder / f"{layout.name}.mag")
    print(summary(path, layout, template))


def command_gds(arguments):
    mag = input_file(arguments.mag, ".mag file")
    template = Template.load(arguments.template)
    path = finish(mag, arguments.output, template, arguments.log)
    print(f"wrote {path}")


def command_source(arguments):
    script = input_file(arguments.script, "Tcl script")
    scratch = output_folder(arguments.scratch) if arguments.scratch else None
    drawn = run_script(script, arguments.log, scratch)

    # Magic stamps the save time; a zero stamp keeps the committed .mag equal to a redrawn one.
    lines = drawn.splitlines()
    lines = ["timestamp 0" if line.startswith("timestamp ") else line for line in lines]
    target = script.with_suffix(".mag")
    changed = write_if_changed(target, "\n".join(lines) + "\n")
    print(f"ran {script}: {target} {'rewritten' if changed else 'unchanged'}")


def command_views(arguments):
    folder = input_folder(arguments.folder)
    if not (arguments.lef or arguments.lib or arguments.verilog):
        raise UsageError("choose the views to write (--lef, --lib, --verilog)")
    output = output_folder(arguments.output or folder)
    template = Template.load(arguments.template)
    library = template.prefix.rstrip("_")
    if arguments.lef:
        names = write_lef(folder, template, output / f"{library}.lef", output / f"{template.site_name}_site.lef")
        print(f"wrote LEF of {len(names)} cells to {output}")
    limits = Path(arguments.limits or f"signoff/{library}.limits.toml")
    if arguments.lib:
        netlists = Path(arguments.netlists) if arguments.netlists else None
        work = Path(arguments.work) if arguments.work else Path(tempfile.mkdtemp(prefix="trenza-characterise-"))
        written = write_liberty(folder, template, library, limits, netlists, output, work, arguments.workers,
                                arguments.scratch)
        print(f"wrote {', '.join(str(path) for path in written)}")
    if arguments.verilog:
        written = write_verilog(folder, template, library, limits, Path(arguments.lib_dir or output), output)
        print(f"wrote Verilog of {len(written)} cells to {output}")


def command_check(arguments):
    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    lines, passed, _ = check.run(arguments.cell, corners, arguments.template, arguments.schematic, arguments.limits,
                                 arguments.scratch)
    print("\n".join(lines))
    return 0 if passed else 1


# PARSER
def version():
    try:
        return metadata.version("trenza")
    except metadata.PackageNotFoundError:
        return "unknown (not installed)"


def parser():
    top = argparse.ArgumentParser(prog="trenza", description="retargets DCVSL cells of SKY130 to the t16 template")
    top.add_argument("--version", action="version", version=f"trenza {version()}")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    template_help = "template name (t16, hd) or path of its .toml file"

    draw_command = commands.add_parser("draw", help="draw a cell from its schematic and placement plan")
    draw_command.add_argument("cell", help="cell name, for example trz16_inv_4")
    draw_command.add_argument("--template", required=True, help=template_help)
    draw_command.add_argument("--schematic", help="CDL file holding the cell (default cells/CELL.cdl)")
    draw_command.add_argument("--placement", help="placement plan (default plans/CELL.toml)")
    draw_command.add_argument("-o", "--output", required=True, help="folder for CELL.mag, made if missing")
    draw_command.set_defaults(run=command_draw)

    retarget_command = commands.add_parser("retarget", help="draw a DCVSL cell again on another template")
    retarget_command.add_argument("source", help="Magic .mag of the source cell (tech sky130A)")
    retarget_command.add_argument("--template", required=True, help=template_help)
    retarget_command.add_argument("--fold", type=int, default=1,
                                  help="target fingers for every source finger, 1 or more (default 1)")
    retarget_command.add_argument("--drive", type=int,
                                  help="output drive, 1 or more (default: the source drive times the fold)")
    retarget_command.add_argument("--match-rails", action="store_true",
                                  help="extract the cell in Magic and add stubs to the lighter latch node until Q and "
                                       "Q_N differ by under 2 %%")
    retarget_command.add_argument("-o", "--output", required=True, help="folder for PREFIX_NAME_DRIVE.mag, made if missing")
    retarget_command.set_defaults(run=command_retarget)

    gds_command = commands.add_parser("gds", help="write the layout of record: Magic's GDS plus implant bands")
    gds_command.add_argument("mag", help="Magic .mag of the cell")
    gds_command.add_argument("--template", required=True, help=template_help)
    gds_command.add_argument("-o", "--output", required=True, help="GDS file to write")
    gds_command.add_argument("--log", help="file for Magic's output")
    gds_command.set_defaults(run=command_gds)

    source_command = commands.add_parser("source", help="run a Magic Tcl drawing script in batch")
    source_command.add_argument("script", help="Tcl script under src/hd; its .mag beside it is rewritten when it differs")
    source_command.add_argument("--log", help="file for Magic's output")
    source_command.add_argument("--scratch", help="folder where Magic saves its drawing (default: a temporary folder)")
    source_command.set_defaults(run=command_source)

    views_command = commands.add_parser("views", help="write views of every cell in a folder")
    views_command.add_argument("folder", help="folder of PREFIX*.mag cells")
    views_command.add_argument("--template", default="t16", help=f"{template_help} (default t16)")
    views_command.add_argument("--lef", action="store_true", help="write LIBRARY.lef and, for t16, the site LEF")
    views_command.add_argument("--lib", action="store_true",
                               help="characterise every cell at the corners of --limits and write LIBRARY__CORNER.lib")
    views_command.add_argument("--verilog", action="store_true",
                               help="write CELL.v with the delays of the typical corner's Liberty")
    views_command.add_argument("-o", "--output", help="folder for the views (default: FOLDER itself)")
    views_command.add_argument("--limits", help="sign-off limits file whose corners are characterised "
                               "(default signoff/LIBRARY.limits.toml)")
    views_command.add_argument("--netlists",
                               help="folder of CELL.spice written by signoff extract, as the library build keeps them "
                                    "(default: extract the layouts of FOLDER in a scratch folder of their own)")
    views_command.add_argument("--scratch", help="folder for the scratch extraction (default: a temporary folder)")
    views_command.add_argument("--work", help="folder for the ngspice runs, one folder each (default: a temporary "
                                              "folder)")
    views_command.add_argument("--workers", type=int, help="ngspice runs at once (default: every core)")
    views_command.add_argument("--lib-dir", help="folder of the Liberty that --verilog reads (default: the output)")
    views_command.set_defaults(run=command_views)

    check_command = commands.add_parser("check", help="the project's own checks on one cell, extracted apart from "
                                                      "the library's build")
    check_command.add_argument("cell", help="FOLDER/CELL, the cell's .mag without its extension")
    check_command.add_argument("--corners", default="tt,ss",
                               help="corners of the specification, by name or process, with commas (default tt,ss)")
    check_command.add_argument("--template", default="t16", help=f"{template_help} (default t16)")
    check_command.add_argument("--schematic", help="CDL of the cell (default: that of the library cell of the same "
                                                   "family and drive under cells/)")
    check_command.add_argument("--limits", help="sign-off limits file (default signoff/LIBRARY.limits.toml)")
    check_command.add_argument("--scratch", help="folder for the extraction and the benches (default: a temporary "
                                                 "folder)")
    check_command.set_defaults(run=command_check)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    progress.enable(sys.stderr)
    try:
        status = arguments.run(arguments)
    except (*ERRORS, UsageError) as error:
        print(f"trenza: {error}", file=sys.stderr)
        return 1
    finally:
        progress.disable()
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
