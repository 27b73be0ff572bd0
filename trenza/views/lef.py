from pathlib import Path

from trenza.geometry import merge, um_text
from trenza.mag import read_mag, write_atomically

LI1_PLANE = ("locali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali")
MET1_PLANE = ("metal1", "viali")
WELLS = {"nwell": "nwell", "pwell": "pwell"}
HEADER = """VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
"""


class LefError(ValueError):
    pass


def _components(rects):
    parent = list(range(len(rects)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(rects)), key=lambda index: rects[index].x1)
    for position, i in enumerate(order):
        for j in order[position + 1:]:
            if rects[j].x1 > rects[i].x2:
                break
            if rects[i].touches(rects[j]):
                parent[find(i)] = find(j)
    groups = {}
    for index in range(len(rects)):
        groups.setdefault(find(index), []).append(rects[index])
    return list(groups.values())


def _plane(layout, layers):
    return [rect for layer in layers for rect in layout.shapes.get(layer, [])]


def _rect_lines(rects, indent):
    return [f"{indent}RECT {um_text(r.x1)} {um_text(r.y1)} {um_text(r.x2)} {um_text(r.y2)} ;"
            for r in sorted(merge(rects))]


def macro(layout, site):
    bbox = layout.bbox
    if "FIXED_BBOX" not in layout.properties:
        raise LefError(f"{layout.name}: no FIXED_BBOX, so the cell has no outline")
    if not layout.ports():
        raise LefError(f"{layout.name}: no labelled ports")
    li1_groups = _components(_plane(layout, LI1_PLANE))
    met1_groups = _components(_plane(layout, MET1_PLANE))

    def group_at(groups, label):
        for group in groups:
            if any(rect.touches(label.rect) for rect in group):
                return group
        raise LefError(f"{layout.name}: label {label.text} on {label.layer} touches no {label.layer}")

    lines = [f"MACRO {layout.name}",
             f"  CLASS {layout.properties.get('LEFclass', 'CORE')} ;",
             f"  FOREIGN {layout.name} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {um_text(bbox.width)} BY {um_text(bbox.height)} ;",
             f"  SYMMETRY {layout.properties.get('LEFsymmetry', 'X Y')} ;",
             f"  SITE {site} ;"]
    claimed_li1, claimed_met1 = set(), set()
    for label in layout.ports():
        port = label.port
        same = [other for other in layout.labels if other.text == label.text and other.port is not None]
        if port.use in ("power", "ground"):
            use, direction = port.use.upper(), "INOUT"
        else:
            use = "SIGNAL"
            direction = {"input": "INPUT", "output": "OUTPUT"}.get(port.direction, "INOUT")
        lines += [f"  PIN {label.text}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port.abutment:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"]
        for other in same:
            if other.layer == "locali":
                group = group_at(li1_groups, other)
                claimed_li1.add(id(group))
                lines += ["      LAYER li1 ;"] + _rect_lines(group, "        ")
            elif other.layer == "metal1":
                group = group_at(met1_groups, other)
                claimed_met1.add(id(group))
                lines += ["      LAYER met1 ;"] + _rect_lines(group, "        ")
            elif other.layer in WELLS:
                wells = [rect for rect in layout.shapes.get(other.layer, []) if rect.touches(other.rect)]
                if not wells:
                    raise LefError(f"{layout.name}: label {other.text} lies on no {other.layer}")
                lines += [f"      LAYER {WELLS[other.layer]} ;"] + _rect_lines(
                    [rect for rect in layout.shapes[other.layer]], "        ")
            else:
                raise LefError(f"{layout.name}: pin {other.text} on {other.layer}, expected li1, met1 or a well")
        lines += ["    END", f"  END {label.text}"]

    # OBSTRUCTIONS
    obstruction_li1 = [rect for group in li1_groups if id(group) not in claimed_li1 for rect in group]
    obstruction_met1 = [rect for group in met1_groups if id(group) not in claimed_met1 for rect in group]
    if obstruction_li1 or obstruction_met1:
        lines.append("  OBS")
        if obstruction_li1:
            lines += ["    LAYER li1 ;"] + _rect_lines(obstruction_li1, "      ")
        if obstruction_met1:
            lines += ["    LAYER met1 ;"] + _rect_lines(obstruction_met1, "      ")
        lines.append("  END")
    lines.append(f"END {layout.name}")
    return "\n".join(lines) + "\n"


def site_lef(template):
    return HEADER + "\n".join([
        f"SITE {template.site_name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um_text(template.site_width)} BY {um_text(template.height)} ;",
        f"END {template.site_name}",
        "",
        "END LIBRARY",
    ]) + "\n"


def library_lef(layouts, template, source):
    body = "\n".join(macro(layout, template.site_name) for layout in sorted(layouts, key=lambda l: l.name))
    note = f"# Generated by trenza views --lef from {source}; edit the layouts, not this file.\n"
    return note + HEADER + "\n" + body + "\nEND LIBRARY\n"


def write_lef(folder, template, lef_path, site_path=None):
    folder = Path(folder)
    layouts = [read_mag(path) for path in sorted(folder.glob(f"{template.prefix}*.mag"))]
    if not layouts:
        raise LefError(f"{folder}: no {template.prefix}*.mag cells")
    write_atomically(lef_path, library_lef(layouts, template, folder.as_posix()))
    if template.own_site:
        if site_path is None:
            raise LefError(f"{template.name} has a site of its own, so it needs a site LEF path")
        write_atomically(site_path, "# Generated by trenza views --lef; edit the template, not this file.\n"
                         + site_lef(template))
    return [layout.name for layout in layouts]
