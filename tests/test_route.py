import tomllib
from collections import defaultdict

import pytest

from conftest import CASES, ROOT
from trenza.geometry import Rect
from trenza.mag import read_mag
from trenza.notch import NotchError, notches
from trenza.plan import plan_dcvsl
from trenza import rules
from trenza.route import HALF_LANDING, LI1, MET1, SPACING, Obstacles, RouteError, Router
from trenza.topology import topology

LI_SPACING = SPACING[LI1]


def load_case(path):
    case = tomllib.loads(path.read_text())
    grid = case["grid"]
    router = Router(range(*grid["columns"]), range(*grid["rows"]), lambda column: column * grid["x_pitch"],
                    lambda row: grid["y_offset"] + row * grid["y_pitch"], Rect(*grid["limits"]),
                    lambda net, layer: case["costs"][layer])
    for layer, net, *corners in case["shapes"]:
        router.block(layer, Rect(*corners), net)
    router.contacts = [Rect(*corners) for corners in case["contacts"]]
    return case, router


def net_rects(router, case, net, layer=LI1):
    drawn = [Rect(*corners) for shape_layer, owner, *corners in case["shapes"] if (shape_layer, owner) == (layer, net)]
    return drawn + [rect for shape_layer, rect, owner in router.shapes if (shape_layer, owner) == (layer, net)]


# NOTCH CHECK
def pair(gap, vertical=False):
    first = Rect(0, 0, 34, 200)
    second = Rect(34 + gap, 0, 68 + gap, 200)
    if vertical:
        first, second = Rect(0, 0, 200, 34), Rect(0, 34 + gap, 200, 68 + gap)
    return first, second


@pytest.mark.parametrize("vertical", [False, True])
def test_gap_between_two_pieces(vertical):
    first, second = pair(33, vertical)
    expected = [Rect(34, 0, 67, 200)] if not vertical else [Rect(0, 34, 200, 67)]
    assert notches([first, second], 34) == expected
    assert notches([second, first], 34) == expected
    assert notches(pair(34, vertical), 34) == []


@pytest.mark.parametrize("channel", [33, 34])
def test_inside_step(channel):
    # two legs on one bar, a U whose inside is the channel
    bar = Rect(0, 0, 68 + channel, 34)
    legs = [Rect(0, 0, 34, 200), Rect(34 + channel, 0, 68 + channel, 200)]
    found = notches([bar, *legs], 34)
    assert found == ([Rect(34, 34, 34 + channel, 200)] if channel < 34 else [])


def test_notch_of_ao221():
    strap = Rect(259, 958, 293, 1024)
    across = Rect(259, 969, 339, 1003)
    down = Rect(305, 901, 339, 1003)
    assert notches([strap, across, down], LI_SPACING) == [Rect(293, 958, 305, 969)]
    assert notches([strap, across], LI_SPACING) == []


@pytest.mark.parametrize("dx, dy, faulty", [(24, 24, True), (24, 25, False), (25, 24, False), (0, 33, True),
                                            (33, 0, True), (0, 34, False)])
@pytest.mark.parametrize("mirrored", [False, True])
def test_corners(dx, dy, faulty, mirrored):
    # 24 * sqrt(2) is 33.9, under the spacing; 24 by 25 is 34.7, past it
    low = Rect(0, 0, 100, 100)
    high = Rect(100 + dx, 100 + dy, 200 + dx, 200 + dy)
    if mirrored:
        low, high = low.mirrored(0), high.mirrored(0)
    box = Rect(100, 100, 100 + dx, 100 + dy)
    assert notches([low, high], 34) == ([box.mirrored(0) if mirrored else box] if faulty else [])


def test_corners_that_meet():
    assert notches([Rect(0, 0, 50, 50), Rect(50, 50, 100, 100)], 34) == [Rect(50, 50, 50, 50)]
    assert notches([Rect(0, 50, 50, 100), Rect(50, 0, 100, 50)], 34) == [Rect(50, 50, 50, 50)]


def test_pieces_that_join_leave_no_notch():
    assert notches([Rect(0, 0, 100, 34), Rect(66, 0, 100, 200), Rect(0, 166, 100, 200), Rect(0, 0, 34, 200)],
                   34) == [Rect(34, 34, 66, 166)]
    assert notches([Rect(0, 0, 100, 34), Rect(100, 0, 200, 34)], 34) == []


@pytest.mark.parametrize("rects, spacing, message", [
    (None, 34, "no shapes"),
    ([], 34, "no shapes"),
    ([(0, 0, 34, 34)], 34, "not a rectangle"),
    ([Rect(0, 0, 0, 34)], 34, "no area"),
    ([Rect(0, 0, 34, 34)], 0, "spacing 0"),
    ([Rect(0, 0, 34, 34)], 17.5, "spacing 17.5"),
])
def test_notch_check_refuses_bad_input(rects, spacing, message):
    with pytest.raises(NotchError, match=message):
        notches(rects, spacing)


# ROUTER
def test_case_routes_without_notch():
    case, router = load_case(CASES / "notch_route.toml")
    path = router.connect(case["net"], [{tuple(node) for node in group} for group in case["terminals"]])
    assert path[0] == (LI1, (6, 14)) and path[-1][0] == LI1 and path[-1][1][0] == 8
    for layer in (LI1, MET1):
        rects = net_rects(router, case, case["net"], layer)
        if rects:
            assert notches(rects, SPACING[layer]) == [], layer


def test_step_beside_its_own_strap_is_refused():
    # Down column 7 after the step across at row 14: the strap and the new wire are 0.06 um apart below the wire
    # that joins them.
    case, router = load_case(CASES / "notch_route.toml")
    across = router.wire(LI1, (6, 14), (7, 14))
    down = router.wire(LI1, (7, 14), (7, 13))
    assert not router.obstacles.clear(LI1, down, case["net"], behind=[across])
    assert router.obstacles.clear(LI1, router.wire(LI1, (6, 14), (6, 13)), case["net"])


def test_case_path_before_the_fix_is_refused():
    case, router = load_case(CASES / "notch_route.toml")
    path = [(layer, (column, row)) for layer, column, row in case["notched_path"]]
    assert not router.commit_if_clear(case["net"], path)
    assert router.shapes == []

    # the same path committed unchecked leaves the notch of the case
    router._commit(case["net"], path)
    assert notches(net_rects(router, case, case["net"]), LI_SPACING) == [Rect(*case["notch"])]
    with pytest.raises(RouteError, match=r"Q leaves a locali notch at \(293, 958\) to \(305, 969\)"):
        router.assert_no_notch(case["net"], router.shapes)


def test_route_heads_into_a_strap_from_the_side():
    # The step before the strap stops 0.06 um short of it; only the step into the strap fills that gap.
    router = Router(range(1, 12), range(1, 12), lambda column: 46 * column, lambda row: 34 + 68 * row,
                    Rect(0, 0, 600, 900))
    strap = Rect(259, 170, 293, 650)
    router.block(LI1, strap, "A")
    router.block(LI1, Rect(236, 102, 316, 136), "B")
    router.block(LI1, Rect(236, 686, 316, 720), "B")
    path = router.connect("A", [{(1, 6)}, {(6, row) for row in range(3, 9)}])
    assert path[-2:] == [(LI1, (5, 6)), (LI1, (6, 6))]
    assert notches([strap] + [rect for layer, rect, _ in router.shapes if layer == LI1], LI_SPACING) == []


# RETARGETED CELL
def test_ao221_unfolded_has_no_notch(template):
    plan = plan_dcvsl(topology(read_mag(ROOT / "src" / "hd" / "trz_dcvs_ao221_1.mag")), template, fold=1)
    nets = defaultdict(list)
    for layer, rect, net in plan.shapes:
        if layer in (LI1, MET1) and net:
            nets[(layer, net)].append(rect)
    assert (LI1, "Q") in nets
    faults = {key: notches(rects, SPACING[key[0]]) for key, rects in nets.items()}
    assert {key: found for key, found in faults.items() if found} == {}


# PIN LANDINGS
def landing_router():
    router = Router(range(1, 12), range(1, 12), lambda column: 46 * column, lambda row: 34 + 68 * row,
                    Rect(0, 0, 600, 900))
    router.block(MET1, Rect(0, -48, 600, 48), "VGND")
    return router


def test_landing_meets_the_area_alone():
    assert (2 * HALF_LANDING) ** 2 >= rules.MET1_AREA
    assert (2 * HALF_LANDING - 1) ** 2 < rules.MET1_AREA


@pytest.mark.parametrize("gap, clear", [(28, True), (27, False)])
@pytest.mark.parametrize("side", ["left", "right", "above", "below"])
@pytest.mark.parametrize("net", ["A", "B"])
def test_reserved_area_keeps_metal1_away(gap, clear, side, net):
    obstacles = Obstacles()
    obstacles.reserve(MET1, Rect(100, 100, 158, 158))
    rect = {"right": Rect(158 + gap, 100, 186 + gap, 158), "left": Rect(72 - gap, 100, 100 - gap, 158),
            "above": Rect(100, 158 + gap, 158, 186 + gap), "below": Rect(100, 72 - gap, 158, 100 - gap)}[side]
    assert obstacles.clear(MET1, rect, net) == clear
    assert obstacles.crowded(MET1, rect) != clear
    assert obstacles.pieces[MET1] == {}


@pytest.mark.parametrize("offset, clear", [(20, True), (19, False)])
def test_reserved_area_corner_is_round(offset, clear):
    # 20 by 20 is 28.3 units from the corner, 19 by 19 is 26.9
    obstacles = Obstacles()
    obstacles.reserve(MET1, Rect(100, 100, 158, 158))
    assert obstacles.clear(MET1, Rect(158 + offset, 158 + offset, 200, 200), "A") == clear


@pytest.mark.parametrize("net", ["A", "B"])
@pytest.mark.parametrize("start, end, clear", [
    ((3, 6), (7, 6), False),
    ((3, 7), (7, 7), True),
    ((6, 3), (6, 7), False),
    ((7, 3), (7, 7), True),
])
def test_landing_keeps_every_net_off(net, start, end, clear):
    # A landing at node (5, 5); the wire on the next row passes 0.125 um from its pad, the next column 0.015 um.
    router = landing_router()
    router.reserve_landing("A", 230, 374)
    assert router.obstacles.clear(MET1, router.wire(MET1, start, end), net) == clear
    assert router.shapes == [] and router.vias == []


@pytest.mark.parametrize("y, passes", [(105, True), (104, False)])
def test_landing_beside_a_rail(y, passes):
    router = landing_router()
    if passes:
        router.reserve_landing("A", 230, y)
    else:
        with pytest.raises(RouteError, match=r"landing of pin A at \(230, 104\) comes within metal1 spacing"):
            router.reserve_landing("A", 230, y)


@pytest.mark.parametrize("dx, passes", [(86, True), (-86, True), (85, False), (-85, False)])
def test_two_landings(dx, passes):
    router = landing_router()
    router.reserve_landing("A", 230, 374)
    if passes:
        router.reserve_landing("B", 230 + dx, 374)
    else:
        with pytest.raises(RouteError, match="landing of pin B"):
            router.reserve_landing("B", 230 + dx, 374)


@pytest.mark.parametrize("gap, passes", [(38, True), (37, False)])
def test_landing_beside_an_mcon(gap, passes):
    router = landing_router()
    router.via_squares.append(Rect(247 + gap, 357, 281 + gap, 391))
    if passes:
        router.reserve_landing("A", 230, 374)
    else:
        with pytest.raises(RouteError, match="within mcon spacing"):
            router.reserve_landing("A", 230, 374)


def test_landing_outside_the_cell():
    with pytest.raises(RouteError, match="leaves the cell"):
        landing_router().reserve_landing("A", 20, 374)


@pytest.mark.parametrize("source", ["trz_dcvs_oa22_1", "trz_dcvs_xnor2_1"])
def test_retargeted_pins_keep_their_landings(template, source):
    plan = plan_dcvsl(topology(read_mag(ROOT / "src" / "hd" / f"{source}.mag")), template, fold=2)
    for name, x, y, _ in plan.pins:
        pad = Rect.around(x, y, HALF_LANDING)
        cut = Rect.around(x, y, rules.MCON // 2)
        for layer, rect, net in plan.shapes:
            if layer == MET1:
                assert distance(pad, rect) >= rules.MET1_SPACING, (name, net, rect)
            if layer == "viali":
                assert distance(cut, rect) >= rules.MCON_SPACING, (name, net, rect)


def distance(first, second):
    dx = max(first.x1 - second.x2, second.x1 - first.x2, 0)
    dy = max(first.y1 - second.y2, second.y1 - first.y2, 0)
    return (dx * dx + dy * dy) ** 0.5
