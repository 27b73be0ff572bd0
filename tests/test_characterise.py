import math
import os
import re
import stat
import sys
from dataclasses import asdict

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT
from trenza import spice
from trenza.characterise import (EDGE_START_NS, SLEWS_NS, CharacteriseError, Deck, Pulse, Slot, Table, characterise,
                                 choose, edge_timing, internal_energy, larger, leakage_of, load_cell, moved_by,
                                 pulses_of, slowest, timed_by, window_ns)
from trenza.functions import cell_function
from trenza.views import liberty

INVERTER = ROOT / "cells" / "trz16_inv_4.cdl"
LIMITS = ROOT / "signoff" / "trz16.limits.toml"
VDD = 1.8
NAME = "p2_2_0_y"
POINT = (2, 2)              # slew and load index of the second simulation


def typical():
    return next(corner for corner in spice.load_corners(LIMITS) if corner.process == "tt")


# EDGE TIMING
def measures(final, cross_ns=0.2, first_ns=0.18, second_ns=0.22):
    return {f"{NAME}_end": final, f"{NAME}_cross": cross_ns * 1e-9, f"{NAME}_first": first_ns * 1e-9,
            f"{NAME}_second": second_ns * 1e-9}


def timing(values, rises=True, slew_ns=0.06):
    return edge_timing(values, NAME, "Y", rises, VDD, slew_ns, "trz16_inv_4 at tt")


def off_rail(rises, volts):
    """A final level volts away from the rail that the output heads for."""
    return VDD - volts if rises else volts


@pytest.mark.parametrize("rises", [True, False], ids=["rise", "fall"])
def test_output_just_past_ten_percent_of_its_rail_fails(rises):
    with pytest.raises(CharacteriseError, match=r"Y ends at .* not within 10% of its rail \(p2_2_0_y"):
        timing(measures(off_rail(rises, 0.1 * VDD + 1e-6)), rises)


@pytest.mark.parametrize("rises", [True, False], ids=["rise", "fall"])
def test_output_just_inside_ten_percent_of_its_rail_passes(rises):
    delay, slew = timing(measures(off_rail(rises, 0.1 * VDD - 1e-6)), rises)
    assert (delay, slew) == pytest.approx((0.1, 0.04))


def test_crossing_before_the_input_edge_starts_fails():
    with pytest.raises(CharacteriseError, match="crosses before its input edge starts"):
        timing(measures(VDD, cross_ns=EDGE_START_NS - 1e-6))


def test_crossing_at_the_input_edge_start_fails():
    with pytest.raises(CharacteriseError, match="crosses before its input edge starts"):
        timing(measures(VDD, cross_ns=EDGE_START_NS))


def test_negative_delay_after_the_edge_start_is_accepted():
    # The input's 50 % is at 0.05 + 0.1 / 2 ns, so an output crossing just after the edge starts leads it.
    delay, slew = timing(measures(VDD, cross_ns=EDGE_START_NS + 1e-6))
    assert delay == pytest.approx(-0.05 + 1e-6)
    assert slew == pytest.approx(0.04)


def test_zero_slew_fails():
    with pytest.raises(CharacteriseError, match=r"has no slew \(0.0000 ns\)"):
        timing(measures(VDD, first_ns=0.2, second_ns=0.2))


def test_smallest_slew_passes():
    assert timing(measures(VDD, first_ns=0.2, second_ns=0.2 + 1e-6))[1] == pytest.approx(1e-6)


def test_falling_output_takes_its_slew_from_eighty_to_twenty_percent():
    delay, slew = timing(measures(0.0, cross_ns=0.3, first_ns=0.25, second_ns=0.32), rises=False)
    assert (delay, slew) == pytest.approx((0.2, 0.07))


# SLOWEST SIDE STATE
@pytest.mark.parametrize("delays, index", [([0.1, 0.2], 1), ([0.2, 0.1], 0), ([0.3, 0.1, 0.2], 0)])
def test_slowest_picks_the_largest_in_either_order(delays, index):
    assert slowest(delays) == index


def test_slowest_of_equals_is_the_first():
    assert slowest([0.1, 0.2, 0.2]) == 1


@pytest.mark.parametrize("missing", [None, math.nan, math.inf])
def test_slowest_with_a_missing_delay_fails(missing):
    with pytest.raises(CharacteriseError, match="side state 1 has no delay"):
        slowest([0.2, missing, 0.1])


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        slowest([])


# SHARED SIDE STATE
OUTPUTS = (("X", True), ("X_N", False))
STATES = {"slowest_x": (("B", 0),), "other": (("B", 1),)}


def choose_in_order(delays_x, delays_complement, order):
    """choose() over the two side states of STATES in the given order; delays given in the order of STATES."""
    names = list(STATES)
    chosen = [names[index] for index in order]
    slot = Slot("A", True, OUTPUTS, tuple(STATES[name] for name in chosen), OUTPUTS)
    delays = {"X": [delays_x[index] for index in order], "X_N": [delays_complement[index] for index in order]}
    return choose(slot, delays)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_side_state_within_one_percent_of_each_slowest_is_shared(order):
    slots = choose_in_order([0.1, 0.095], [0.1 * (1 - 0.01) + 1e-6, 0.1], order)
    assert len(slots) == 1
    assert slots[0].outputs == OUTPUTS
    assert slots[0].candidates == (STATES["slowest_x"],)
    assert slots[0].moves == OUTPUTS


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_side_state_just_past_one_percent_gives_a_slot_per_output(order):
    slots = choose_in_order([0.1, 0.095], [0.1 * (1 - 0.01) - 1e-6, 0.1], order)
    assert [(slot.outputs, slot.candidates) for slot in slots] == [
        ((OUTPUTS[0],), (STATES["slowest_x"],)), ((OUTPUTS[1],), (STATES["other"],))]
    assert all(slot.moves == OUTPUTS for slot in slots)


def test_choose_with_a_missing_delay_fails():
    slot = Slot("A", True, OUTPUTS, tuple(STATES.values()), OUTPUTS)
    with pytest.raises(CharacteriseError, match="has no delay"):
        choose(slot, {"X": [0.1, 0.09], "X_N": [math.nan, 0.1]})


# INTERNAL ENERGY
# A slot that watches X_N falling while X, timed in a slot of its own, rises: the supply charges X's load too.
@pytest.mark.parametrize("watched, unwatched", [(("X_N", False), ("X", True)), (("X", True), ("X_N", False))])
def test_energy_takes_off_every_rising_load_watched_or_not(watched, unwatched):
    slot = Slot("B1", True, (watched,), ((("A1", 0),),), (("X", True), ("X_N", False)))
    load_pf, vdd = 0.256, VDD
    charged = load_pf * 1e-12 * vdd ** 2
    drawn = 0.164e-12 + charged
    values = {"g_supply": -drawn / vdd}
    energy = internal_energy(values, "g", slot, vdd, 2, 0.122474, load_pf, 0.0)
    assert energy == pytest.approx(0.164, rel=1e-6)


# The second edge's share of the run starts EDGE_START_NS later than the first's, so it leaks that much less.
@pytest.mark.parametrize("edge_index, leaking_ns", [(0, 0), (1, EDGE_START_NS)])
def test_energy_takes_off_the_leakage_of_its_own_edge(edge_index, leaking_ns):
    slot = Slot("A", True, (("Y", False),), ((),), (("Y", False),))
    slew_ns, load_pf, leakage_w = 0.122474, 0.01, 1e-6
    duration_s = (window_ns(slew_ns, load_pf, 4) - leaking_ns) * 1e-9
    values = {"g_supply": -(0.05e-12 + leakage_w * duration_s) / VDD}
    energy = internal_energy(values, "g", slot, VDD, 4, slew_ns, load_pf, leakage_w, edge_index)
    assert energy == pytest.approx(0.05, rel=1e-6)


# PULSES
XNOR2 = cell_function("trz16_dcvs_xnor2_2")
RISE_LOW = Slot("A", True, (("Y", False),), ((("B", 0),),), (("Y", False), ("Y_N", True)))
FALL_LOW = Slot("A", False, (("Y", True),), ((("B", 0),),), (("Y", True), ("Y_N", False)))


def test_an_edge_is_timed_from_rest_first_and_after_a_switch_second():
    side = (("B", 0),)
    assert timed_by(RISE_LOW, side, "rest") == (Pulse("A", True, side), 0)
    assert timed_by(RISE_LOW, side, "switched") == (Pulse("A", False, side), 1)
    assert moved_by(XNOR2, Pulse("A", True, side), 0) == RISE_LOW.moves
    assert moved_by(XNOR2, Pulse("A", False, side), 1) == RISE_LOW.moves
    assert moved_by(XNOR2, Pulse("A", True, (("B", 1),)), 1) == (("Y", False), ("Y_N", True))


def test_opposite_edges_in_one_side_state_share_their_pulses():
    side = (("B", 0),)
    assert pulses_of([(RISE_LOW, side), (FALL_LOW, side)]) == [Pulse("A", True, side), Pulse("A", False, side)]
    assert len(pulses_of([(RISE_LOW, side), (FALL_LOW, (("B", 1),))])) == 4


@pytest.mark.parametrize("count", [0, 3])
def test_pulses_that_do_not_fit_the_deck_fail(count):
    deck = Deck(load_cell(INVERTER, "trz16_inv_4"), typical(), INVERTER, 2)
    pulses = [Pulse("A", rising, ()) for rising in (True, False, True)][:count]
    with pytest.raises(CharacteriseError, match=f"{count} pulses for a deck of 2 instances"):
        deck.set_pulses(pulses, SLEWS_NS[0], 0.0005)


def test_spare_instances_are_held_where_the_first_pulse_starts():
    deck = Deck(load_cell(INVERTER, "trz16_inv_4"), typical(), INVERTER, 2)
    deck.set_pulses([Pulse("A", False, ())], SLEWS_NS[0], 0.0005)
    assert deck.lines[0] == "alter @vin1_a[pwl] = [ 0n 1.8 1e+06n 1.8 ]"
    assert deck.lines[-1].startswith("alter @vin0_a[pwl] = [ 0n 1.8 0.05n 1.8 ")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_point_takes_the_larger_case(order):
    cases = [Table([[0.30, 0.20]], [[0.05, 0.08]], [[0.010, 0.020]]),
             Table([[0.28, 0.25]], [[0.06, 0.07]], [[0.012, 0.018]])]
    found = larger(*(cases[index] for index in order))
    assert found == Table([[0.30, 0.25]], [[0.06, 0.08]], [[0.012, 0.020]])


# LEAKAGE
@pytest.mark.parametrize("level, volts", [(0, 0.1 * VDD + 1e-6), (1, VDD - 0.1 * VDD - 1e-6)])
def test_leakage_with_an_output_just_past_ten_percent_of_its_level_fails(level, volts):
    values = {"leak0_0_current": -1e-9, "leak0_0_y": volts}
    with pytest.raises(CharacteriseError, match=f"at A={1 - level} Y is .* V, but the function gives {level}"):
        leakage_of(values, "leak0", [{"A": 1 - level}], cell_function("trz16_inv_4"), VDD, "trz16_inv_4 at tt")


@pytest.mark.parametrize("level, volts", [(0, 0.1 * VDD - 1e-6), (1, VDD - 0.1 * VDD + 1e-6)])
def test_leakage_with_an_output_just_inside_ten_percent_of_its_level_passes(level, volts):
    values = {"leak0_0_current": -1e-9, "leak0_0_y": volts}
    found = leakage_of(values, "leak0", [{"A": 1 - level}], cell_function("trz16_inv_4"), VDD, "trz16_inv_4 at tt")
    assert found == [({"A": 1 - level}, pytest.approx(1.8))]


# CELLS AND NETLISTS
@pytest.mark.parametrize("name, message", [
    ("trz16_inv_4", "trz16_inv_4 has ports A VGND VNB VPB VPWR Y Z, expected A VGND VNB VPB VPWR Y"),
    ("trz16_inv_2", "trz16_inv_2 has ports A VGND VPB VPWR Y, expected A VGND VNB VPB VPWR Y"),
    ("trz16_inv_8", "no .subckt trz16_inv_8"),
])
def test_netlist_not_matching_the_function_fails(tmp_path, name, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        characterise(CASES / "inv_wrong_ports.cdl", name, typical(), tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="trz16_nand9_1: no logic function is known"):
        characterise(INVERTER, "trz16_nand9_1", typical(), tmp_path)
    assert list(tmp_path.iterdir()) == []


# NGSPICE OUTPUT
# The fake answers an inverter's decks: each output settles on the rail that its edge heads for, and each operating
# point's output is the complement of the input that the deck last held.
FAKE_NGSPICE = """
import os, re, sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
fault, target = os.environ.get("FAKE_FAULT", ""), os.environ.get("FAKE_NAME", "")
slower = os.environ.get("FAKE_SLOWER", "")
vdd = float(re.search(r"(?m)^\\.param vdd=(\\S+)", deck)[1])
held, rises = {}, {}
for line in deck.splitlines():
    words = line.split()
    if line.startswith("alter @vin"):
        held[re.match(r"alter @vin(\\d+)_a", line)[1]] = float(words[-2])
        continue
    if line.startswith("echo "):
        if fault != "truncated":
            print(line[5:])
        continue
    if not line.startswith(("print ", "meas tran ")):
        continue
    name = words[1] if words[0] == "print" else words[2]
    prefix, end = name.rsplit("_", 1)
    if end == "cross":
        rises[prefix] = "rise=1" in line
    if name.endswith("_current"):
        value = -1e-9
    elif words[0] == "print":
        value = 0.0 if held[name.split("_")[1]] > vdd / 2 else vdd
    elif end == "end":
        value = vdd if rises[prefix] else 0.0
        if fault == "stuck" and name == target:
            value = vdd - value
    elif end == "supply":
        value = -2e-14
    elif name.endswith("_q_a"):
        value = 1.5e-14
    else:
        # Each edge comes 0.15 ns after its own start, and 10 ps later on the edge that FAKE_SLOWER names.
        start = float(re.search(r"td=(\\S+)n", line)[1]) * 1e-9
        edge = prefix.split("_")[-2]
        value = {"first": 1.8e-10, "cross": 2e-10, "second": 2.2e-10}[end] + start - 5e-11 + 1e-11 * (edge == slower)
    if name == target and fault == "missing":
        continue
    if name == target and fault == "garbled":
        value = "0.3.1"
    print(f"{name} = {value}")
if fault == "error":
    print("Error: no such vector v(s0_y)")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text(f"#!{sys.executable}\n{FAKE_NGSPICE}")
    binary.chmod(binary.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{binary.parent}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "run"


def test_fake_ngspice_gives_a_whole_result(fake_ngspice):
    result = characterise(INVERTER, "trz16_inv_4", typical(), fake_ngspice)
    assert [(arc.input, arc.rising, arc.output, arc.output_rises) for arc in result.arcs] == [
        ("A", True, "Y", False), ("A", False, "Y", True)]
    assert result.arcs[0].table.delay_ns[6][6] == pytest.approx(0.15 - SLEWS_NS[6] / 0.6 / 2)
    assert result.capacitance_pf == {"A": pytest.approx(1.5e-14 / VDD * 1e12)}
    assert result.leakage_nw == [({"A": 0}, pytest.approx(1.8)), ({"A": 1}, pytest.approx(1.8))]
    assert sorted(path.name for path in fake_ngspice.glob("*.sp")) == ["grid.sp", "search.sp"]


@pytest.mark.parametrize("slower", ["0", "1"])
def test_each_table_takes_the_slower_of_rest_and_switched(fake_ngspice, monkeypatch, slower):
    monkeypatch.setenv("FAKE_SLOWER", slower)
    result = characterise(INVERTER, "trz16_inv_4", typical(), fake_ngspice)
    for arc in result.arcs:
        rest, switched = arc.rest.delay_ns[3][3], arc.switched.delay_ns[3][3]
        assert (rest - switched) * (1 if slower == "0" else -1) == pytest.approx(0.01, abs=1e-5)
        assert arc.table.delay_ns[3][3] == max(rest, switched)
        assert arc.search_delays_ns == [pytest.approx(max(rest, switched))]


@pytest.mark.parametrize("fault, target, message", [
    ("missing", "leak0_1_current", "no value for leak0_1_current"),
    ("missing", "search0_0_0_y_second", "no value for search0_0_0_y_second"),
    ("missing", "search0_0_1_y_cross", "no value for search0_0_1_y_cross"),
    ("missing", "p6_6_1_0_y_end", "no value for p6_6_1_0_y_end"),
    ("missing", "p6_6_1_1_supply", "no value for p6_6_1_1_supply"),
    ("garbled", "search0_1_0_y_cross", "search0_1_0_y_cross = '0.3.1' is not a number"),
    ("garbled", "p0_0_1_1_y_first", "p0_0_1_1_y_first = '0.3.1' is not a number"),
    ("garbled", "p0_0_1_q_a", "p0_0_1_q_a = '0.3.1' is not a number"),
    ("stuck", "p3_3_0_1_y_end", "Y ends at 0.000 V, not within 10% of its rail (p3_3_0_1_y"),
    ("error", "", "ngspice reported 'Error: no such vector v(s0_y)'"),
    ("truncated", "", "the deck did not run to its end"),
])
def test_bad_ngspice_output_fails_the_run(fake_ngspice, monkeypatch, fault, target, message):
    monkeypatch.setenv("FAKE_FAULT", fault)
    monkeypatch.setenv("FAKE_NAME", target)
    with pytest.raises(CharacteriseError, match=re.escape(message)) as error:
        characterise(INVERTER, "trz16_inv_4", typical(), fake_ngspice)
    assert str(error.value).startswith("trz16_inv_4 at tt_025C_1v80: ")


# SECOND SIMULATION
# The inverter at one grid point in the test's own deck: a straight ramp on the input, a capacitor on the output, a
# step of 1 ps at most and ngspice's default integration, none of it shared with the characteriser's decks.
START_NS = 0.1
END_NS = 3.0


def second_simulation(corner, slew_ns, load_pf, folder):
    """Delay, slew, input charge, leakage and supply charge of the inverter, with the output rising in instance
    rise and falling in instance fall."""
    vdd, ramp = corner.vdd, slew_ns / 0.6
    lines = ["* trz16_inv_4 at one grid point", *spice.corner_header(corner), f'.include "{INVERTER}"']
    for instance, (start, end) in (("rise", (vdd, 0)), ("fall", (0, vdd))):
        lines += [f"x{instance} a_{instance} 0 0 vpwr_{instance} vpwr_{instance} y_{instance} trz16_inv_4",
                  f"vpwr_{instance} vpwr_{instance} 0 {vdd:g}",
                  f"vin_{instance} a_{instance} 0 pwl(0 {start:g} {START_NS:g}n {start:g} {START_NS + ramp:.6g}n "
                  f"{end:g})",
                  f"cload_{instance} y_{instance} 0 {load_pf:g}p"]
    wanted = []
    control = ["op"]
    for instance in ("rise", "fall"):
        control += [f"let leak_{instance} = i(vpwr_{instance})", f"print leak_{instance}"]
        wanted.append(f"leak_{instance}")
    control.append(f"tran 0.1p {END_NS:g}n 0 1p")
    for instance, way, back in (("rise", "rise", "fall"), ("fall", "fall", "rise")):
        low, high = (0.2, 0.8) if way == "rise" else (0.8, 0.2)
        control += [
            f"meas tran delay_{instance} trig v(a_{instance}) val={vdd / 2:g} {back}=1 "
            f"targ v(y_{instance}) val={vdd / 2:g} {way}=1",
            f"meas tran slew_{instance} trig v(y_{instance}) val={low * vdd:g} {way}=1 "
            f"targ v(y_{instance}) val={high * vdd:g} {way}=1",
            f"meas tran charge_{instance} integ i(vin_{instance}) from=0 to={END_NS:g}n",
            f"meas tran supply_{instance} integ i(vpwr_{instance}) from=0 to={END_NS:g}n"]
        wanted += [f"{figure}_{instance}" for figure in ("delay", "slew", "charge", "supply")]
    control.append("echo second simulation finished")
    text = "\n".join([*lines, ".control", *control, ".endc", ".end", ""])
    output = spice.run(text, folder, "second")
    return spice.read_log(output, wanted, (), folder / "second.log", "second simulation finished")


def deck_figures(corner, slew_ns, load_pf, values):
    """The deck's figures in the characteriser's units: ns, pF, nW and pJ, by output edge."""
    vdd = corner.vdd
    leakage_w = {"rise": -vdd * values["leak_rise"], "fall": -vdd * values["leak_fall"]}
    middle_s = (START_NS + slew_ns / 0.6 / 2) * 1e-9
    figures = {}
    for instance, other in (("rise", "fall"), ("fall", "rise")):
        # Each instance leaks in its first state until the input's 50 % and in the other state after it.
        leaked = leakage_w[instance] * middle_s + leakage_w[other] * (END_NS * 1e-9 - middle_s)
        charged = load_pf * 1e-12 * vdd ** 2 if instance == "rise" else 0.0
        figures[instance] = {
            "delay": values[f"delay_{instance}"] * 1e9,
            "slew": values[f"slew_{instance}"] * 1e9,
            "capacitance": abs(values[f"charge_{instance}"]) / vdd * 1e12,
            "energy": (-vdd * values[f"supply_{instance}"] - charged - leaked) * 1e12}

    # The rise instance starts with its input high, the fall instance with it low.
    figures["leakage"] = {1: leakage_w["rise"] * 1e9, 0: leakage_w["fall"] * 1e9}
    return figures


def characterised_figures(result, point):
    """The characteriser's figures at one grid point, by output edge."""
    slew_index, load_index = point
    figures = {}
    for arc in result.arcs:
        figures["rise" if arc.output_rises else "fall"] = {
            "delay": arc.table.delay_ns[slew_index][load_index],
            "slew": arc.table.slew_ns[slew_index][load_index],
            "capacitance": result.capacitance_pf["A"],
            "energy": arc.table.energy_pj[slew_index][load_index]}
    figures["leakage"] = {state["A"]: nanowatts for state, nanowatts in result.leakage_nw}
    return figures


def compare(folder, point=POINT):
    """Characterise the inverter at tt into folder and simulate it again there; (characterised, deck) figures."""
    corner = typical()
    result = characterise(INVERTER, "trz16_inv_4", corner, folder / "characterise")
    slew_ns, load_pf = result.slews_ns[point[0]], result.loads_pf[point[1]]
    values = second_simulation(corner, slew_ns, load_pf, folder / "second")
    return result, characterised_figures(result, point), deck_figures(corner, slew_ns, load_pf, values)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return compare(tmp_path_factory.mktemp("inverter"))


def assert_matches(found, expected, tolerance, wrong):
    """found lies within tolerance of expected, and each wrong value (the other edge's, double or half) lies outside
    it, so a swapped edge or a factor of 2 would fail."""
    assert found == pytest.approx(expected, rel=tolerance)
    for value in (*wrong, 2 * found, found / 2):
        assert value != pytest.approx(expected, rel=tolerance)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_delay_and_slew_match_a_second_simulation(inverter, edge, other, figure):
    _, characterised, deck = inverter
    assert_matches(characterised[edge][figure], deck[edge][figure], 0.03, [characterised[other][figure]])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_capacitance_matches_a_second_simulation(inverter, edge):
    _, characterised, deck = inverter
    assert_matches(characterised[edge]["capacitance"], deck[edge]["capacitance"], 0.1, [])


@pytest.mark.parametrize("state", [0, 1])
def test_leakage_matches_a_second_simulation(inverter, state):
    _, characterised, deck = inverter
    assert_matches(characterised["leakage"][state], deck["leakage"][state], 0.1, [characterised["leakage"][1 - state]])


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_internal_energy_matches_a_second_simulation(inverter, edge, other):
    _, characterised, deck = inverter
    assert_matches(characterised[edge]["energy"], deck[edge]["energy"], 0.1, [characterised[other]["energy"]])


def test_grid_is_the_kits(inverter):
    result, _, _ = inverter
    assert result.slews_ns == SLEWS_NS
    assert (result.loads_pf[0], result.loads_pf[-1]) == pytest.approx((0.0005, 0.128 * 4))
    assert (result.corner, result.vdd, result.temp, result.drive) == ("tt_025C_1v80", 1.8, 25.0, 4)


def test_inverter_liberty_takes_each_table_from_its_own_edge(inverter):
    result, characterised, _ = inverter
    text = liberty.library("trz16__tt_025C_1v80", typical(), [asdict(result)], {"trz16_inv_4": 3.68})
    pin = parse_liberty(text).get_groups("cell")[0].get_groups("pin", "Y")[0]
    timing = pin.get_groups("timing")[0]
    assert (str(timing["related_pin"]), timing["timing_sense"]) == ('"A"', "negative_unate")
    slew_index, load_index = POINT
    for kind, edge, figure in (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
                               ("rise_transition", "rise", "slew"), ("fall_transition", "fall", "slew")):
        values = timing.get_groups(kind)[0].get_array("values")
        assert values[slew_index][load_index] == pytest.approx(characterised[edge][figure], rel=1e-5), kind


# TIE CELL
def test_tie_cell_holds_its_levels_under_load(tmp_path):
    result = characterise(ROOT / "cells" / "trz16_tie_1.cdl", "trz16_tie_1", typical(), tmp_path)
    assert result.arcs == [] and result.capacitance_pf == {}
    assert result.loaded_v["HI"] > 0.95 * VDD and result.loaded_v["LO"] < 0.05 * VDD
    assert [state for state, _ in result.leakage_nw] == [{}]
    assert result.leakage_nw[0][1] > 0


def test_tie_cell_whose_high_is_a_threshold_short_fails(tmp_path):
    with pytest.raises(CharacteriseError, match=r"trz16_tie_1 at tt_025C_1v80: HI is 1\.\d+ V with no load, but "
                                                r"the cell holds it at 1"):
        characterise(CASES / "tie_weak_high.cdl", "trz16_tie_1", typical(), tmp_path)
