import tomllib
from dataclasses import dataclass
from pathlib import Path

from trenza import rules
from trenza.geometry import GridError, to_units

# An installed package carries the templates inside it; a source tree keeps them beside the package.
PACKAGED_TEMPLATES = Path(__file__).resolve().parent / "templates"
TEMPLATE_FOLDER = PACKAGED_TEMPLATES if PACKAGED_TEMPLATES.is_dir() else PACKAGED_TEMPLATES.parent.parent / "templates"

# Expected keys and the kind of each value: "um" a length on the 5 nm grid,
# "span" a [bottom, top] pair, "spans" a list of them, "um list" a list of lengths.
SCHEMA = {
    "name": str,
    "tech": str,
    "prefix": str,
    "height": "um",
    "grid": "um",
    "site": {"name": str, "width": "um", "own": bool},
    "tracks": {"x_offset": "um", "x_pitch": "um", "y_offset": "um", "y_pitch": "um", "count": int},
    "rails": {"met1_width": "um", "li1_width": "um", "contact_pitch": "um"},
    "well": {"nwell_bottom": "um", "overhang": "um"},
    "bands": {"n": "span", "p": "span"},
    "devices": {
        "length": "um",
        "nfet_least_finger": "um",
        "pfet_least_finger": "um",
        "gate_pitch": "um",
        "contact_rows": "um list",
    },
    "keepout": {"diff": "um", "poly": "um", "li1": "um", "npc": "um", "pfet_gate": "um"},
    "implants": {
        "logic": {"nsdm": "spans", "psdm": "spans"},
        "tap": {"nsdm": "spans", "psdm": "spans"},
    },
    "taps": {"cell": str, "pitch": "um", "ptap": "span", "ntap": "span"},
}

CLASSES = ("logic", "tap")


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Span:
    bottom: int
    top: int

    @property
    def height(self):
        return self.top - self.bottom


class Template:
    def __init__(self, name, table, path):
        self.name = name
        self.table = table
        self.path = path
        self.tech = table["tech"]
        self.prefix = table["prefix"]
        self.height = table["height"]
        self.grid = table["grid"]
        self.site_name = table["site"]["name"]
        self.site_width = table["site"]["width"]
        self.own_site = table["site"]["own"]
        tracks = table["tracks"]
        self.track_x_offset = tracks["x_offset"]
        self.track_x_pitch = tracks["x_pitch"]
        self.track_y_offset = tracks["y_offset"]
        self.track_y_pitch = tracks["y_pitch"]
        self.track_count = tracks["count"]
        self.rail_width = table["rails"]["met1_width"]
        self.rail_li1_width = table["rails"]["li1_width"]
        self.rail_contact_pitch = table["rails"]["contact_pitch"]
        self.nwell_bottom = table["well"]["nwell_bottom"]
        self.well_overhang = table["well"]["overhang"]
        self.bands = {kind: Span(*table["bands"][kind]) for kind in ("n", "p")}
        devices = table["devices"]
        self.gate_length = devices["length"]
        self.least_finger = {"n": devices["nfet_least_finger"], "p": devices["pfet_least_finger"]}
        self.gate_pitch = devices["gate_pitch"]
        self.contact_rows = list(devices["contact_rows"])
        self.keepout = dict(table["keepout"])
        self.implants = {
            cell_class: {layer: [Span(*span) for span in spans] for layer, spans in table["implants"][cell_class].items()}
            for cell_class in CLASSES
        }
        taps = table["taps"]
        self.tap_cell = taps["cell"]
        self.tap_pitch = taps["pitch"]
        self.ptap = Span(*taps["ptap"])
        self.ntap = Span(*taps["ntap"])

    def __repr__(self):
        return f"Template({self.name!r})"

    # TRACKS
    def track_x(self, index):
        return self.track_x_offset + index * self.track_x_pitch

    def track_y(self, index):
        return self.track_y_offset + index * self.track_y_pitch

    def on_x_track(self, x):
        return (x - self.track_x_offset) % self.track_x_pitch == 0

    def on_y_track(self, y):
        offset = y - self.track_y_offset
        return offset % self.track_y_pitch == 0 and 0 <= offset // self.track_y_pitch < self.track_count

    def largest_finger(self, kind):
        return self.bands[kind].height

    @classmethod
    def load(cls, name_or_path):
        path = Path(name_or_path)
        if path.suffix != ".toml" and not path.exists():
            path = TEMPLATE_FOLDER / f"{name_or_path}.toml"
        if not path.is_file():
            raise TemplateError(f"{path}: no such template")
        text = path.read_text()

        # PARSE
        try:
            raw = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise TemplateError(f"{path}: not TOML ({error})") from None

        # KEYS AND UNITS
        table = _convert(raw, SCHEMA, path, "")

        template = cls(table["name"], table, path)
        _check_rules(template, path)
        return template


def _convert(raw, schema, path, prefix):
    if not isinstance(raw, dict):
        raise TemplateError(f"{path}: {prefix.rstrip('.')}: expected a table")
    unknown = sorted(set(raw) - set(schema))
    if unknown:
        raise TemplateError(f"{path}: unknown key {prefix}{unknown[0]} (expected one of {', '.join(sorted(schema))})")
    missing = sorted(set(schema) - set(raw))
    if missing:
        raise TemplateError(f"{path}: missing key {prefix}{missing[0]} (expected {_describe(schema[missing[0]])})")
    table = {}
    for key, kind in schema.items():
        value = raw[key]
        where = f"{prefix}{key}"
        if isinstance(kind, dict):
            table[key] = _convert(value, kind, path, where + ".")
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise TemplateError(f"{path}: {where}: expected a name, got {value!r}")
            table[key] = value
        elif kind is bool:
            if not isinstance(value, bool):
                raise TemplateError(f"{path}: {where}: expected true or false, got {value!r}")
            table[key] = value
        elif kind is int:
            if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
                raise TemplateError(f"{path}: {where}: expected a positive count, got {value!r}")
            table[key] = value
        elif kind == "um":
            table[key] = _length(value, path, where)
        elif kind == "um list":
            if not isinstance(value, list) or not value:
                raise TemplateError(f"{path}: {where}: expected a list of lengths in um")
            table[key] = [_length(item, path, where) for item in value]
        elif kind == "span":
            table[key] = _span(value, path, where)
        elif kind == "spans":
            if not isinstance(value, list) or not value:
                raise TemplateError(f"{path}: {where}: expected a list of [bottom, top] pairs")
            table[key] = [_span(item, path, where) for item in value]
    return table


def _describe(kind):
    if isinstance(kind, dict):
        return "a table with " + ", ".join(sorted(kind))
    return {str: "a name", int: "a count", bool: "true or false", "um": "a length in um", "um list": "a list of lengths in um",
            "span": "[bottom, top] in um", "spans": "a list of [bottom, top] pairs in um"}[kind]


def _length(value, path, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise TemplateError(f"{path}: {where}: expected a length in um, got {value!r}")
    try:
        return to_units(value, where)
    except GridError as error:
        raise TemplateError(f"{path}: {error}") from None


def _span(value, path, where):
    if not isinstance(value, list) or len(value) != 2:
        raise TemplateError(f"{path}: {where}: expected [bottom, top] in um, got {value!r}")
    bottom, top = (_length(item, path, where) for item in value)
    if top <= bottom:
        raise TemplateError(f"{path}: {where}: top {value[1]} is not above bottom {value[0]}")
    return (bottom, top)


def _check_rules(template, path):
    def refuse(key, message):
        raise TemplateError(f"{path}: {key}: {message}")

    def um(units):
        return f"{units / 200:g} um"

    if template.tech != "sky130A":
        refuse("tech", f"expected sky130A, the only kit here, got {template.tech!r}")
    if template.grid != rules.GRID:
        refuse("grid", f"expected {um(rules.GRID)}, the kit's manufacturing grid")

    # PITCHES
    for key, value in (("site.width", template.site_width), ("tracks.x_pitch", template.track_x_pitch),
                       ("tracks.y_pitch", template.track_y_pitch), ("devices.gate_pitch", template.gate_pitch),
                       ("rails.contact_pitch", template.rail_contact_pitch)):
        if value <= 0:
            refuse(key, f"expected a positive pitch, got {um(value)}")
    if template.track_y_pitch * template.track_count != template.height:
        refuse("tracks.count", f"{template.track_count} tracks of {um(template.track_y_pitch)} "
                               f"do not fill the height {um(template.height)}")
    if template.site_width % template.track_x_pitch and template.track_x_pitch % template.site_width:
        refuse("tracks.x_pitch", f"{um(template.track_x_pitch)} does not divide the site {um(template.site_width)}")
    if template.gate_pitch < rules.CONTACTED_GATE_PITCH:
        refuse("devices.gate_pitch", f"{um(template.gate_pitch)} is under the contacted gate pitch "
                                     f"{um(rules.CONTACTED_GATE_PITCH)}")
    if template.gate_length < rules.POLY_WIDTH:
        refuse("devices.length", f"{um(template.gate_length)} is under poly.1a ({um(rules.POLY_WIDTH)})")

    # RAILS
    if template.rail_width < rules.MET1_WIDTH:
        refuse("rails.met1_width", f"{um(template.rail_width)} is under met1.1 ({um(rules.MET1_WIDTH)})")
    if template.rail_li1_width < rules.LI_WIDTH:
        refuse("rails.li1_width", f"{um(template.rail_li1_width)} is under li.1 ({um(rules.LI_WIDTH)})")

    # BANDS
    for kind in ("n", "p"):
        band = template.bands[kind]
        least = template.least_finger[kind]
        if least < rules.STANDARD_CELL_LEAST_WIDTH[kind]:
            refuse(f"devices.{kind}fet_least_finger", f"{um(least)} is under "
                                                       f"{um(rules.STANDARD_CELL_LEAST_WIDTH[kind])}")
        if band.height < least:
            refuse(f"bands.{kind}", f"band of {um(band.height)} is narrower than the least finger {um(least)}")
        if band.bottom < 0 or band.top > template.height:
            refuse(f"bands.{kind}", "band leaves the cell")
    n_band, p_band = template.bands["n"], template.bands["p"]
    if template.nwell_bottom - n_band.top < rules.NWELL_TO_NDIFF:
        refuse("well.nwell_bottom", f"n band top is {um(template.nwell_bottom - n_band.top)} from the nwell, "
                                    f"under difftap.9 ({um(rules.NWELL_TO_NDIFF)})")
    if p_band.bottom - template.nwell_bottom < rules.NWELL_ENCLOSES_PDIFF:
        refuse("well.nwell_bottom", f"nwell encloses the p band by {um(p_band.bottom - template.nwell_bottom)}, "
                                    f"under difftap.8 ({um(rules.NWELL_ENCLOSES_PDIFF)})")

    # IMPLANTS
    low, high = -template.well_overhang, template.height + template.well_overhang
    for cell_class in CLASSES:
        spans = []
        for layer in ("nsdm", "psdm"):
            for span in template.implants[cell_class][layer]:
                key = f"implants.{cell_class}.{layer}"
                if span.height < rules.IMPLANT_WIDTH:
                    refuse(key, f"band [{um(span.bottom)}, {um(span.top)}] is under nsd.1/psd.1 "
                                f"({um(rules.IMPLANT_WIDTH)})")
                if span.bottom < low or span.top > high:
                    refuse(key, f"band [{um(span.bottom)}, {um(span.top)}] leaves [{um(low)}, {um(high)}]")
                spans.append((span.bottom, span.top, key))
        spans.sort()
        for (_, top, key), (bottom, _, next_key) in zip(spans, spans[1:]):
            if bottom < top:
                refuse(next_key, f"bands overlap below {um(top)}")
    logic = template.implants["logic"]
    if not any(s.bottom <= n_band.bottom - rules.IMPLANT_ENCLOSES_DIFF and n_band.top + rules.IMPLANT_ENCLOSES_DIFF <= s.top
               for s in logic["nsdm"]):
        refuse("implants.logic.nsdm", "no band encloses the n band by nsd.5a")
    if not any(s.bottom <= p_band.bottom - rules.IMPLANT_ENCLOSES_DIFF and p_band.top + rules.IMPLANT_ENCLOSES_DIFF <= s.top
               for s in logic["psdm"]):
        refuse("implants.logic.psdm", "no band encloses the p band by psd.5a")
    for tap, layer in ((template.ptap, "psdm"), (template.ntap, "nsdm")):
        if not any(s.bottom <= tap.bottom - rules.IMPLANT_ENCLOSES_DIFF and tap.top + rules.IMPLANT_ENCLOSES_DIFF <= s.top
                   for s in template.implants["tap"][layer]):
            refuse(f"implants.tap.{layer}", f"no band encloses the tap at [{um(tap.bottom)}, {um(tap.top)}]")

    # CONTACT ROWS
    for row in template.contact_rows:
        if not template.on_y_track(row):
            refuse("devices.contact_rows", f"{um(row)} is not on a y track")

    # TAPS
    if template.tap_pitch <= 0 or template.tap_pitch > 2 * rules.TAP_DISTANCE:
        refuse("taps.pitch", f"{um(template.tap_pitch)} would leave diffusion more than "
                             f"{um(rules.TAP_DISTANCE)} from a tap")
    if template.own_site and not template.tap_cell.startswith(template.prefix):
        refuse("taps.cell", f"expected a cell named {template.prefix}* on the template's own site")
