import tomllib
from dataclasses import dataclass
from pathlib import Path

from trenza import spice
from trenza.checks import balance, margin, pins
from trenza.scratch import ScratchError, extract, schematic_of
from trenza.template import Template

# Spec rows that this command measures, by the bench that prints their figure.
BENCHES = ("balance", "margin")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str             # BENCH.NAME
    low: float | None
    high: float | None
    unit: str

    def limit(self):
        parts = ([f"min {self.low:g}"] if self.low is not None else []) + \
                ([f"max {self.high:g}"] if self.high is not None else [])
        return " ".join(parts) + (f" {self.unit}" if self.unit else "")

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


# SPECIFICATION
def load_specification(path):
    """The corners and the binding single-sample rows of the benches above, from a locked limits file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not TOML ({error})") from None
    try:
        corners = spice.load_corners(path)
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None
    rows = [Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""))
            for entry in table.get("spec", []) if entry.get("figure", "").split(".")[0] in BENCHES
            and not entry.get("stretch") and not entry.get("samples")]
    if not rows:
        raise CheckError(f"{path}: no spec row of the benches {', '.join(BENCHES)}")
    return corners, rows


def chosen_corners(corners, names):
    """The corners named on the command line, by name or by process."""
    picked = []
    for name in names:
        found = [corner for corner in corners if name in (corner.name, corner.process)]
        if len(found) != 1:
            known = ", ".join(f"{corner.name} ({corner.process})" for corner in corners)
            raise CheckError(f"corner {name!r} is not one that the specification names; it names {known}")
        if found[0] not in picked:
            picked.append(found[0])
    if not picked:
        raise CheckError("no corner given")
    return picked


# MEASUREMENTS
def pin_offenders(gds, template):
    try:
        results, failures = pins.check([gds], template)
    except pins.PinCheckError as error:
        raise CheckError(str(error)) from None
    if failures:
        raise CheckError(f"the pin check could not read {failures[0]}")
    return [offender for _, offenders, _ in results for offender in offenders]


def balance_figures(netlist):
    try:
        found = balance.run(netlist)
    except (balance.BalanceError, margin.MarginError) as error:
        raise CheckError(str(error)) from None
    return {"worst_pct": balance.worst(found)[1].imbalance_pct}


def margin_figures(netlist, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    try:
        header.write_text("\n".join(spice.corner_header(corner)) + "\n")
        found = margin.run(header, netlist, folder, corner.vdd, corner.process)
    except (spice.SpiceError, margin.MarginError) as error:
        raise CheckError(f"margin at {corner.name}: {error}") from None
    skewed = [max(group, key=lambda result: result.contention_pct)
              for group in zip(*(found[skew] for skew in margin.SKEWS))]
    return margin.worst(found[corner.process], skewed)


# COMMAND
def run(cell_path, corner_names, template_name="t16", schematic=None, limits=None, scratch=None, cells="cells"):
    """The project's own checks on one cell: (table lines, passed, scratch folder)."""
    cell_path = Path(cell_path)
    mag = cell_path if cell_path.suffix == ".mag" else cell_path.with_name(cell_path.name + ".mag")
    if not mag.parent.is_dir():
        raise CheckError(f"{mag.parent}: no such folder")
    if not mag.is_file():
        raise CheckError(f"{mag}: no such cell")
    cell = mag.stem
    template = Template.load(template_name)
    library = template.prefix.rstrip("_")
    limits = Path(limits or f"signoff/{library}.limits.toml")
    corners, rows = load_specification(limits)
    corners = chosen_corners(corners, corner_names)
    schematic = Path(schematic) if schematic else schematic_of(cell, cells)
    if not schematic.is_file():
        raise CheckError(f"{schematic}: no such schematic")

    # EXTRACTION IN A SCRATCH FOLDER
    try:
        item = extract({cell: mag}, template, {cell: schematic}, scratch)[cell]
    except ScratchError as error:
        raise CheckError(str(error)) from None
    folder = item.netlist.parents[2]

    # FIGURES
    lines = [f"{cell}: {mag}, extracted in {folder} against {schematic}", "",
             "| check | corner | figure | value | the specification's limit | result |", "|---|---|---|---|---|---|"]
    offenders = pin_offenders(item.gds, template)
    passed = not offenders
    lines.append(f"| pin grid, mirror and landings | | offenders | {len(offenders)} | none | "
                 f"{'pass' if not offenders else 'FAIL'} |")
    measured = [(None, "balance", balance_figures(item.netlist))]
    for corner in corners:
        measured.append((corner, "margin", margin_figures(item.netlist, corner, folder / "margin" / corner.name)))
    for row in rows:
        bench, name = row.figure.split(".", 1)
        for corner, source, figures in measured:
            if source != bench:
                continue
            if name not in figures:
                raise CheckError(f"the {bench} bench gave no figure {name} for the row {row.name}")
            value = figures[name]
            holds = row.holds(value)
            passed &= holds
            lines.append(f"| {row.name} | {corner.name if corner else 'any'} | {row.figure} | {value:.4g} | "
                         f"{row.limit()} | {'pass' if holds else 'FAIL'} |")
    lines += [f"  {offender}" for offender in offenders]
    lines += ["", "Mismatch samples, DRC, LVS, Liberty and the block are left to signoff, which signs the cell off "
              "once it joins a configuration such as this one:", "",
              f"    [[cell]]", f'    name = "{cell}"', f'    schematic = "{schematic}"', "",
              f"with its GDS at build/gds/{cell}.gds, and then: signoff run signoff/{library}.toml", "",
              f"check: {'PASS' if passed else 'FAIL'}"]
    return lines, passed, folder
