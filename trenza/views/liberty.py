from liberty.types import Attribute, EscapedString, Group

from trenza.functions import cell_function

SUPPLY_PINS = (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell"))


class LibertyError(ValueError):
    pass


def quoted(text):
    return EscapedString(text)


def number(value):
    return float(f"{value:.6g}")


def row(values):
    return quoted(", ".join(f"{value:.6g}" for value in values))


def attributes(pairs):
    return [Attribute(name, value) for name, value in pairs]


# RESULTS
def sense(arcs):
    """positive_unate, negative_unate or non_unate, from the edges that the arcs of one input and output pair."""
    ways = {arc["rising"] == arc["output_rises"] for arc in arcs}
    if not ways:
        raise LibertyError("no arc to take a sense from")
    if ways == {True}:
        return "positive_unate"
    if ways == {False}:
        return "negative_unate"
    return "non_unate"


def worst(arcs, key):
    """The elementwise largest of the arcs' tables; a missing or ragged table fails."""
    tables = [arc["table"][key] for arc in arcs]
    shape = {(len(table), *{len(line) for line in table}) for table in tables}
    if len(shape) != 1 or len(next(iter(shape))) != 2:
        raise LibertyError(f"the {key} tables of {arcs[0]['input']} to {arcs[0]['output']} are not of one shape")
    found = []
    for lines in zip(*tables):
        found.append([])
        for values in zip(*lines):
            if any(value is None for value in values):
                raise LibertyError(f"the {key} table of {arcs[0]['input']} to {arcs[0]['output']} has a hole")
            found[-1].append(max(values))
    return found


# GROUPS
def template_name(kind, drive):
    return f"{kind}_template_drive{drive}"


def templates(results):
    groups = {}
    for result in results:
        for kind, group_name in (("delay", "lu_table_template"), ("energy", "power_lut_template")):
            name = template_name(kind, result["drive"])
            groups[name] = Group(group_name, [name], attributes([
                ("variable_1", "input_transition_time" if kind == "energy" else "input_net_transition"),
                ("variable_2", "total_output_net_capacitance"),
                ("index_1", [row(result["slews_ns"])]),
                ("index_2", [row(result["loads_pf"])]),
            ]))
    return list(groups.values())


def table(kind, drive, values):
    return Group(kind, [template_name("energy" if kind.endswith("power") else "delay", drive)],
                 attributes([("values", [row(line) for line in values])]))


def output_pin(name, function, result):
    arcs = [arc for arc in result["arcs"] if arc["output"] == name]
    drive, share = result["drive"], len(function.outputs)
    pin = Group("pin", [quoted(name)], attributes([
        ("direction", "output"),
        ("function", quoted(function.liberty(name))),
        ("max_capacitance", number(result["loads_pf"][-1])),
        ("related_power_pin", quoted("VPWR")),
        ("related_ground_pin", quoted("VGND")),
    ]))
    for input_name in function.inputs:
        own = [arc for arc in arcs if arc["input"] == input_name]
        if not own:
            raise LibertyError(f"{result['cell']}: no arc from {input_name} to {name}")
        rises = [arc for arc in own if arc["output_rises"]]
        falls = [arc for arc in own if not arc["output_rises"]]
        if not rises or not falls:
            raise LibertyError(f"{result['cell']}: {input_name} to {name} lacks a {'rise' if not rises else 'fall'}")
        way = sense(own)
        rails = [(input_name, way)]
        if function.dual:
            rails.append((f"{input_name}_N", {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
                          .get(way, way)))

        # One switching pair moves both rails at once, so each rail gets the same tables with its own sense.
        for rail, rail_sense in rails:
            pin.groups.append(Group("timing", [], attributes([
                ("related_pin", quoted(rail)),
                ("timing_sense", rail_sense),
                ("timing_type", "combinational"),
            ]), [
                table("cell_rise", drive, worst(rises, "delay_ns")),
                table("rise_transition", drive, worst(rises, "slew_ns")),
                table("cell_fall", drive, worst(falls, "delay_ns")),
                table("fall_transition", drive, worst(falls, "slew_ns")),
            ]))

            # Both outputs of a DCVSL cell switch in every transition, so each takes half of its energy.
            pin.groups.append(Group("internal_power", [], attributes([("related_pin", quoted(rail))]), [
                table("rise_power", drive, mean_energy(rises, share)),
                table("fall_power", drive, mean_energy(falls, share)),
            ]))
    return pin


def mean_energy(arcs, share):
    tables = [arc["table"]["energy_pj"] for arc in arcs]
    return [[sum(values) / len(values) / share for values in zip(*lines)] for lines in zip(*tables)]


def cell_group(result, area):
    function = cell_function(result["cell"])
    leakage = result["leakage_nw"]
    if not leakage:
        raise LibertyError(f"{result['cell']}: no leakage state")
    group = Group("cell", [quoted(result["cell"])], attributes([
        ("area", number(area)),
        ("cell_leakage_power", number(sum(watts for _, watts in leakage) / len(leakage))),
    ]))
    # A tie cell has one state and no input to name it by, so cell_leakage_power alone gives it.
    for state, watts in leakage if function.inputs else ():
        when = "&".join(name if level else f"!{name}" for name, level in state.items())
        group.groups.append(Group("leakage_power", [], attributes([("value", number(watts)), ("when", quoted(when))])))
    group.groups += supply_pins()
    for name in function.pins:
        if name not in result["capacitance_pf"]:
            raise LibertyError(f"{result['cell']}: no capacitance of {name}")
        group.groups.append(Group("pin", [quoted(name)], attributes([
            ("direction", "input"),
            ("capacitance", number(result["capacitance_pf"][name])),
            ("max_transition", number(result["slews_ns"][-1])),
            ("related_power_pin", quoted("VPWR")),
            ("related_ground_pin", quoted("VGND")),
        ])))
    for name in function.outputs:
        group.groups.append(output_pin(name, function, result))
    return group


def supply_pins():
    groups = []
    for name, kind in SUPPLY_PINS:
        pairs = [("pg_type", kind), ("voltage_name", quoted(name))]
        if kind.endswith("well"):
            pairs.insert(1, ("physical_connection", "device_layer"))
        groups.append(Group("pg_pin", [quoted(name)], attributes(pairs)))
    return groups


def bare_cell(name, area):
    """A cell with no signal pin, such as the tap: area and supplies."""
    group = Group("cell", [quoted(name)], attributes([("area", number(area)), ("dont_touch", "true"),
                                                       ("dont_use", "true")]))
    group.groups += supply_pins()
    return group


# LIBRARY
def library(name, corner, results, areas, bare=()):
    """The Liberty text of one corner. results are characterisation results, areas {cell: um2}."""
    if not results:
        raise LibertyError(f"{name}: no characterised cell")
    for result in results:
        if result["corner"] != corner.name or abs(result["vdd"] - corner.vdd) > 1e-9 or result["temp"] != corner.temp:
            raise LibertyError(f"{result['cell']}: characterised at {result['corner']}, not {corner.name}")
    top = Group("library", [quoted(name)], attributes([
        ("delay_model", "table_lookup"),
        ("time_unit", quoted("1ns")),
        ("voltage_unit", quoted("1V")),
        ("current_unit", quoted("1mA")),
        ("leakage_power_unit", quoted("1nW")),
        ("pulling_resistance_unit", quoted("1kohm")),
        ("capacitive_load_unit", [1.0, "pf"]),
        ("nom_process", 1.0),
        ("nom_voltage", number(corner.vdd)),
        ("nom_temperature", number(corner.temp)),
        ("default_operating_conditions", quoted(corner.name)),
        ("input_threshold_pct_rise", 50.0),
        ("input_threshold_pct_fall", 50.0),
        ("output_threshold_pct_rise", 50.0),
        ("output_threshold_pct_fall", 50.0),
        ("slew_lower_threshold_pct_rise", 20.0),
        ("slew_lower_threshold_pct_fall", 20.0),
        ("slew_upper_threshold_pct_rise", 80.0),
        ("slew_upper_threshold_pct_fall", 80.0),
        ("slew_derate_from_library", 1.0),
        ("default_max_transition", number(max(result["slews_ns"][-1] for result in results))),
        ("default_cell_leakage_power", 0.0),
        ("default_inout_pin_cap", 0.0),
        ("default_input_pin_cap", 0.0),
        ("default_output_pin_cap", 0.0),
        ("default_fanout_load", 1.0),
        ("voltage_map", ["VPWR", number(corner.vdd)]),
        ("voltage_map", ["VGND", 0.0]),
        ("voltage_map", ["VPB", number(corner.vdd)]),
        ("voltage_map", ["VNB", 0.0]),
    ]))
    top.groups.append(Group("operating_conditions", [quoted(corner.name)], attributes([
        ("process", 1.0), ("voltage", number(corner.vdd)), ("temperature", number(corner.temp))])))
    top.groups += templates(results)
    missing = sorted({result["cell"] for result in results} | set(bare))
    missing = [cell for cell in missing if cell not in areas]
    if missing:
        raise LibertyError(f"{name}: no area of {', '.join(missing)}")
    cells = [(result["cell"], cell_group(result, areas[result["cell"]])) for result in results]
    cells += [(cell, bare_cell(cell, areas[cell])) for cell in bare]
    top.groups += [group for _, group in sorted(cells, key=lambda pair: pair[0])]
    return f"/* {name}: written by trenza views --lib from the project's own ngspice runs; do not edit. */\n{top}\n"
