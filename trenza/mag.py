import os
import tempfile
from pathlib import Path

from trenza.geometry import Rect
from trenza.layout import Label, Layout, Port

# Magic layer names of sky130A that the reader accepts, with their aliases.
LAYERS = {
    "nwell": "nwell", "nw": "nwell",
    "pwell": "pwell", "pw": "pwell",
    "ndiff": "ndiff", "pdiff": "pdiff",
    "ndiffc": "ndiffc", "ndcontact": "ndiffc", "ndc": "ndiffc",
    "pdiffc": "pdiffc", "pdcontact": "pdiffc", "pdc": "pdiffc",
    "psubdiff": "psubdiff", "ptap": "psubdiff", "psd": "psubdiff",
    "nsubdiff": "nsubdiff", "ntap": "nsubdiff", "nsd": "nsubdiff",
    "psubdiffcont": "psubdiffcont", "ptapc": "psubdiffcont", "psc": "psubdiffcont",
    "nsubdiffcont": "nsubdiffcont", "ntapc": "nsubdiffcont", "nsc": "nsubdiffcont",
    "nmos": "nmos", "nfet": "nmos", "pmos": "pmos", "pfet": "pmos",
    "scnmos": "scnmos", "scnfet": "scnmos", "scpmos": "scpmos", "scpfet": "scpmos",
    "scpmoshvt": "scpmoshvt", "scpfethvt": "scpmoshvt",
    "nmoslvt": "nmoslvt", "nfetlvt": "nmoslvt", "pmoshvt": "pmoshvt", "pfethvt": "pmoshvt",
    "pmoslvt": "pmoslvt", "pfetlvt": "pmoslvt",
    "poly": "poly", "polycont": "polycont", "pc": "polycont",
    "locali": "locali", "li1": "locali", "li": "locali",
    "viali": "viali", "mcon": "viali",
    "metal1": "metal1", "m1": "metal1",
    "via1": "via1", "m2contact": "via1",
    "metal2": "metal2", "m2": "metal2",
    "comment": "comment",
}

# Sections that Magic writes and that carry no layout.
IGNORED_SECTIONS = {"checkpaint", "error_p", "error_s", "error_ps"}

DIRECTIONS = {"input", "output", "bidirectional", "tristate", "inout"}
USES = {"signal", "power", "ground", "analog", "digital", "clock"}


class MagError(ValueError):
    pass


def write_mag(layout, path, timestamp=0):
    path = Path(path)
    lines = ["magic", f"tech {layout.tech}", "magscale 1 2", f"timestamp {timestamp}"]

    # SHAPES
    for layer in sorted(layout.shapes):
        rects = sorted(set(layout.shapes[layer]))
        if not rects:
            continue
        lines.append(f"<< {layer} >>")
        lines.extend(f"rect {r.x1} {r.y1} {r.x2} {r.y2}" for r in rects)

    # LABELS
    if layout.labels:
        lines.append("<< labels >>")
        for label in layout.labels:
            r = label.rect
            lines.append(f"rlabel {label.layer} s {r.x1} {r.y1} {r.x2} {r.y2} 0 {label.text}")
            if label.port is not None:
                port = label.port
                record = f"port {port.index} nsew {port.use} {port.direction}"
                if port.abutment:
                    record += " abutment"
                lines.append(record)

    # PROPERTIES
    if layout.properties:
        lines.append("<< properties >>")
        lines.extend(f"string {key} {value}" for key, value in layout.properties.items())
    lines.append("<< end >>")
    write_atomically(path, "\n".join(lines) + "\n")
    return path


def file_mode():
    """The mode that open() gives a new file under the current umask."""
    umask = os.umask(0o022)
    os.umask(umask)
    return 0o666 & ~umask


def write_atomically(path, text):
    path = Path(path)
    if path.is_dir():
        raise MagError(f"{path}: is a folder, not a file to write")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except (FileExistsError, NotADirectoryError):
        raise MagError(f"{path.parent}: is a file, not a folder to write into") from None

    # mkstemp makes its file 0600, so the mode is set to what open() would give.
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, file_mode())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_if_changed(path, text):
    """Rewrite a file only when its text differs, so that make sees no change where there is none."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    write_atomically(path, text)
    return True


def read_mag(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except IsADirectoryError:
        raise MagError(f"{path}: is a folder, not a .mag file") from None
    except OSError as error:
        raise MagError(f"{path}: cannot read ({error.strerror})") from None
    if b"\0" in data:
        raise MagError(f"{path}: a binary file, not Magic text")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise MagError(f"{path}: not UTF-8 text (byte {error.start})") from None
    lines = text.splitlines()
    if not lines or lines[0].strip() != "magic":
        raise MagError(f"{path}:1: expected the line 'magic'")
    layout = Layout(name=path.stem, source=path)

    # Without a magscale line Magic writes lambda, two of our 5 nm units.
    scale = 2
    section = None
    last_label = None
    saw_tech = False

    for number, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        if not line:
            continue
        where = f"{path}:{number}"
        words = line.split()

        # SECTIONS
        if line.startswith("<<"):
            if not line.endswith(">>") or len(words) != 3:
                raise MagError(f"{where}: garbled section line {line!r}")
            name = words[1]
            if name == "end":
                section = "end"
                break
            if name in ("labels", "properties") or name in IGNORED_SECTIONS:
                section = name
            elif name in LAYERS:
                section = LAYERS[name]
            else:
                raise MagError(f"{where}: unknown layer {name!r} for tech sky130A")
            last_label = None
            continue

        # HEADER
        if section is None:
            if words[0] == "tech":
                if len(words) != 2 or words[1] != "sky130A":
                    raise MagError(f"{where}: tech {' '.join(words[1:])!r}, expected sky130A")
                saw_tech = True
            elif words[0] == "magscale":
                if words[1:] != ["1", "2"]:
                    raise MagError(f"{where}: magscale {' '.join(words[1:])}, expected 1 2")
                scale = 1
            elif words[0] == "timestamp":
                pass
            else:
                raise MagError(f"{where}: unexpected line {line!r} before the first layer")
            continue
        if section in IGNORED_SECTIONS:
            continue

        # PROPERTIES
        if section == "properties":
            if words[0] != "string" or len(words) < 3:
                raise MagError(f"{where}: garbled property {line!r}")
            layout.properties[words[1]] = line.split(None, 2)[2]
            continue

        # LABELS
        if section == "labels":
            if words[0] == "port":
                if last_label is None:
                    raise MagError(f"{where}: port record with no label before it")
                layout.labels[-1] = _with_port(last_label, words, where)
                last_label = None
                continue
            label = _parse_label(words, where, scale)
            layout.labels.append(label)
            last_label = label
            continue

        # RECTANGLES
        if words[0] == "use":
            raise MagError(f"{where}: {layout.name} places the subcell {words[1] if len(words) > 1 else '?'}, "
                           f"expected one flat cell")
        if words[0] != "rect" or len(words) != 5:
            raise MagError(f"{where}: garbled line {line!r}, expected 'rect x1 y1 x2 y2'")
        try:
            x1, y1, x2, y2 = (int(word) for word in words[1:])
        except ValueError:
            raise MagError(f"{where}: garbled rectangle {line!r}") from None
        if x2 <= x1 or y2 <= y1:
            raise MagError(f"{where}: empty or inverted rectangle {line!r}")
        layout.shapes[section].append(Rect(x1 * scale, y1 * scale, x2 * scale, y2 * scale))

    if scale != 1 and "FIXED_BBOX" in layout.properties:
        try:
            values = [int(value) * scale for value in layout.properties["FIXED_BBOX"].split()]
        except ValueError:
            raise MagError(f"{path}: garbled FIXED_BBOX {layout.properties['FIXED_BBOX']!r}") from None
        layout.properties["FIXED_BBOX"] = " ".join(str(value) for value in values)
    if not saw_tech:
        raise MagError(f"{path}: no 'tech' line, expected tech sky130A")
    if section != "end":
        raise MagError(f"{path}:{len(lines)}: file ends without '<< end >>'")
    return layout


def _parse_label(words, where, scale):
    # rlabel LAYER [s] X1 Y1 X2 Y2 POSITION TEXT
    # flabel LAYER [s] X1 Y1 X2 Y2 ROTATION FONT SIZE XOFF YOFF ANCHOR TEXT
    kind = words[0]
    if kind not in ("rlabel", "flabel") or len(words) < 4:
        raise MagError(f"{where}: garbled label line {' '.join(words)!r}")
    layer_name = words[1]

    # Magic writes a label that is attached to no layer as "space".
    if layer_name not in LAYERS and layer_name != "space":
        raise MagError(f"{where}: unknown layer {layer_name!r} in a label")
    rest = words[2:]
    if rest and rest[0] == "s":
        rest = rest[1:]
    needed = 6 if kind == "rlabel" else 11
    if len(rest) < needed:
        raise MagError(f"{where}: garbled {kind} {' '.join(words)!r}")
    try:
        x1, y1, x2, y2 = (int(word) for word in rest[:4])
    except ValueError:
        raise MagError(f"{where}: garbled {kind} coordinates {' '.join(words)!r}") from None
    text = " ".join(rest[needed - 1:])
    if x2 < x1 or y2 < y1:
        raise MagError(f"{where}: inverted label box {' '.join(words)!r}")
    return Label(LAYERS.get(layer_name, layer_name), Rect(x1 * scale, y1 * scale, x2 * scale, y2 * scale), text)


def _with_port(label, words, where):
    if len(words) < 2:
        raise MagError(f"{where}: garbled port record {' '.join(words)!r}")
    try:
        index = int(words[1])
    except ValueError:
        raise MagError(f"{where}: port index {words[1]!r} is not a number") from None
    use, direction, abutment = "signal", "bidirectional", False
    for word in words[2:]:
        if word in USES:
            use = word
        elif word in DIRECTIONS:
            direction = word
        elif word == "abutment":
            abutment = True
    return Label(label.layer, label.rect, label.text, Port(index, use, direction, abutment))
