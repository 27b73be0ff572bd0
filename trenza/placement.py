import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Chain:
    band: str                   # "n" or "p"
    column: int                 # half-site column of the first diffusion contact
    order: tuple                # net, device, net, device, ..., net
    align: str = ""             # "rail" (default) or "middle"


@dataclass(frozen=True)
class GateContact:
    net: str
    columns: tuple
    row: int


@dataclass(frozen=True)
class Route:
    net: str
    points: tuple               # (half-site column, track row) pairs


@dataclass(frozen=True)
class Pin:
    name: str
    column: int
    row: int


@dataclass(frozen=True)
class Tap:
    kind: str                   # "ptap" or "ntap"
    column: int


@dataclass
class Placement:
    cell: str
    cell_class: str
    sites: int
    chains: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    routes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    taps: list = field(default_factory=list)


KEYS = {"cell", "class", "sites", "chain", "contact", "route", "pin", "tap"}
CLASSES = ("logic", "tap", "fill")
DRAWN = ("chain", "contact", "route", "pin", "tap")


def load_placement(path):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except OSError as error:
        raise PlacementError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise PlacementError(f"{path}: not TOML ({error})") from None

    unknown = sorted(set(raw) - KEYS)
    if unknown:
        raise PlacementError(f"{path}: unknown key {unknown[0]}")
    for key in ("cell", "class", "sites"):
        if key not in raw:
            raise PlacementError(f"{path}: missing key {key}")
    if raw["class"] not in CLASSES:
        raise PlacementError(f"{path}: class {raw['class']!r}, expected logic, tap or fill")
    placement = Placement(raw["cell"], raw["class"], _count(raw["sites"], path, "sites"))

    # FILLERS
    # A filler is its frame alone, so a plan that draws anything in it is a mistake in the plan.
    if placement.cell_class == "fill":
        drawn = [key for key in DRAWN if key in raw]
        if drawn:
            raise PlacementError(f"{path}: a fill cell holds only rails and wells, so it takes no {drawn[0]}")

    def entries(key, fields):
        for index, entry in enumerate(raw.get(key, []), start=1):
            where = f"{path}: {key} {index}"
            if not isinstance(entry, dict):
                raise PlacementError(f"{where}: expected a table")
            missing = sorted(fields - set(entry))
            if missing:
                raise PlacementError(f"{where}: missing {missing[0]}")
            yield where, entry

    # CHAINS
    for where, entry in entries("chain", {"band", "column", "order"}):
        if entry["band"] not in ("n", "p"):
            raise PlacementError(f"{where}: band {entry['band']!r}, expected n or p")
        order = tuple(entry["order"])
        if len(order) < 3 or len(order) % 2 == 0:
            raise PlacementError(f"{where}: order must run net, device, net, ... and end on a net")
        align = entry.get("align", "rail")
        if align not in ("rail", "middle"):
            raise PlacementError(f"{where}: align {align!r}, expected rail or middle")
        placement.chains.append(Chain(entry["band"], _column(entry["column"], where, even=True), order, align))

    # GATE CONTACTS
    for where, entry in entries("contact", {"net", "columns", "row"}):
        columns = tuple(_column(column, where, even=False) for column in entry["columns"])
        placement.contacts.append(GateContact(entry["net"], columns, _count(entry["row"], where, "row", zero=True)))

    # ROUTES
    for where, entry in entries("route", {"net", "points"}):
        points = []
        for point in entry["points"]:
            if not isinstance(point, list) or len(point) != 2:
                raise PlacementError(f"{where}: point {point!r}, expected [column, row]")
            points.append((_count(point[0], where, "column", zero=True), _count(point[1], where, "row", zero=True)))
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise PlacementError(f"{where}: step from {[x1, y1]} to {[x2, y2]} is not straight")
        placement.routes.append(Route(entry["net"], tuple(points)))

    # PINS
    for where, entry in entries("pin", {"name", "at"}):
        if not isinstance(entry["at"], list) or len(entry["at"]) != 2:
            raise PlacementError(f"{where}: at = {entry['at']!r}, expected [column, row]")
        column, row = entry["at"]
        placement.pins.append(Pin(entry["name"], _column(column, where, even=False), _count(row, where, "row", zero=True)))

    # TAPS
    for where, entry in entries("tap", {"kind", "column"}):
        if entry["kind"] not in ("ptap", "ntap"):
            raise PlacementError(f"{where}: kind {entry['kind']!r}, expected ptap or ntap")
        placement.taps.append(Tap(entry["kind"], _column(entry["column"], where, even=False)))
    return placement


def _count(value, where, key, zero=False):
    if not isinstance(value, int) or isinstance(value, bool) or value < (0 if zero else 1):
        raise PlacementError(f"{where}: {key} = {value!r}, expected a whole number")
    return value


def _column(value, where, even):
    column = _count(value, where, "column", zero=True)
    if (column % 2 == 0) != even:
        kind = "a site boundary (even)" if even else "a track (odd)"
        raise PlacementError(f"{where}: column {column} is not {kind}")
    return column
