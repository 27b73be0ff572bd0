from collections import Counter
from itertools import permutations

import pytest

from conftest import CASES, ROOT, SOURCES
from trenza import magic
from trenza.geometry import Rect, bounding
from trenza.mag import MagError, read_mag
from trenza.topology import TopologyError, read_cdl, topology


def test_m_reads_as_fingers():
    topology = read_cdl(ROOT / "cells" / "trz16_inv_4.cdl", "trz16_inv_4")
    nfet = topology.device("XMN1")
    assert (nfet.kind, nfet.width, nfet.length, nfet.fingers) == ("n", 260, 30, 2)
    assert topology.device("XMP1").fingers == 2


@pytest.mark.parametrize("case", ["buf_wrapped.cdl", "buf_wrapped_slash.cdl"])
def test_wrapper_flattened(case):
    topology = read_cdl(CASES / case, "trz16_buf_2")
    assert topology.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert topology.directions["X"] == "output"
    assert sorted(topology.devices) == ["X1_XMN1", "X1_XMN2", "X1_XMP1", "X1_XMP2"]

    # ports map to the wrapper's nets, inner nets take the instance prefix
    first, second = topology.device("X1_XMN1"), topology.device("X1_XMP2")
    assert (first.drain, first.gate, first.source, first.body) == ("X1_mid", "A", "VGND", "VNB")
    assert (second.drain, second.gate, second.source, second.body) == ("X", "X1_mid", "VPWR", "VPB")
    assert (second.width, second.fingers) == (200, 2)
    assert topology.device("X1_XMN1").fingers == 1


# REFUSALS
@pytest.mark.parametrize("case, parts", [
    ("unknown_model.cdl", [":3:", "unknown model or subcircuit nokit_pfet"]),
    ("missing_w.cdl", [":2:", "XMN1 has no w="]),
])
def test_refused(case, parts):
    path = CASES / case
    with pytest.raises(TopologyError) as error:
        read_cdl(path, "trz16_inv_1")
    message = str(error.value)
    assert message.startswith(f"{path}:")
    for part in parts:
        assert part in message


# LAYOUTS
VARIANTS = ("moved", "sideways", "both", "upside")
LATCH = ("Q", "Q_N")

# chains, each device written as its gate
CHAINS = {
    "trz_dcvs_ao221_1": [
        ("n", "VGND A2 n1 A1 Q_N A1 n1 A2 VGND B2 n2 B1 Q_N B1 n2 B2 VGND C1 Q_N C1 VGND C1_N n3 B1_N n4 B1_N n3 "
              "B2_N n4 A1_N Q A1_N n4 A2_N Q A2_N n4 B2_N n3 C1_N VGND"),
        ("n", "X Q_N VGND"),
        ("n", "VGND Q X_N"),
        ("p", "X Q_N VPWR Q_N Q"),
        ("p", "Q_N Q VPWR Q X_N"),
    ],
    "trz_dcvs_oa22_1": [
        ("n", "VGND B1 n1 A1 Q_N A2 n1 B2 VGND A2_N n2 A1_N Q B1_N n3 B2_N VGND"),
        ("n", "X Q_N VGND"),
        ("n", "VGND Q X_N"),
        ("p", "X Q_N VPWR Q_N Q"),
        ("p", "Q_N Q VPWR Q X_N"),
    ],
    "trz_dcvs_xnor2_1": [
        ("n", "n1 A_N Q_N A n2 B VGND B_N n1 A Q A_N n2"),
        ("n", "Y Q_N VGND"),
        ("n", "VGND Q Y_N"),
        ("p", "Y Q_N VPWR Q_N Q"),
        ("p", "Q_N Q VPWR Q Y_N"),
    ],
}


def source_topology(cell):
    return topology(read_mag(ROOT / "src" / "hd" / f"{cell}.mag"))


def device_sizes(found, rename):
    total = Counter()
    for device in found.devices.values():
        ends = frozenset((rename(device.drain), rename(device.source)))
        total[(device.model, rename(device.gate), ends, rename(device.body), device.width, device.length)] += device.fingers
    return total


def gate_chains(found, rename):
    """Chains with devices as their gates, each read from whichever end sorts first."""
    chains = Counter()
    for chain in found.chains:
        words = tuple(rename(item) if index % 2 == 0 else rename(found.devices[item].gate)
                      for index, item in enumerate(chain.order))
        chains[(chain.kind, min(words, words[::-1]))] += 1
    return chains


def numbered(found, rename=str):
    return [rename(net) for net in found.nets if rename(net) not in found.ports and rename(net) not in LATCH]


def renaming(names, targets, agrees):
    """The one-to-one renaming of names onto targets under which agrees() holds, or None."""
    if len(names) != len(targets):
        return None
    for order in permutations(targets):
        mapping = dict(zip(names, order))

        def rename(net, mapping=mapping):
            return mapping.get(net, net)

        if agrees(rename):
            return rename
    return None


@pytest.mark.parametrize("cell", SOURCES)
def test_source_matches_schematic(cell):
    found = source_topology(cell)
    schematic = read_cdl(ROOT / "cells" / f"{SOURCES[cell]}.cdl", cell)

    def inner(net):
        return net.removeprefix("X1_")

    assert found.ports == schematic.ports
    assert found.directions == schematic.directions
    assert found.pairs == schematic.pairs
    assert found.outputs == schematic.outputs
    assert (found.latch, tuple(map(inner, schematic.latch))) == (LATCH, LATCH)
    expected = device_sizes(schematic, inner)
    rename = renaming(numbered(found), numbered(schematic, inner),
                      lambda rename: device_sizes(found, rename) == expected)
    assert rename is not None, (device_sizes(found, str), expected)


@pytest.mark.parametrize("cell", SOURCES)
def test_source_chains(cell):
    found = source_topology(cell)
    written = [(chain.kind, " ".join(item if index % 2 == 0 else found.devices[item].gate
                                     for index, item in enumerate(chain.order))) for chain in found.chains]
    assert written == CHAINS[cell]
    uses = Counter(device for chain in found.chains for device in chain.devices)
    assert uses == {name: device.fingers for name, device in found.devices.items()}
    widths = {"trz_dcvs_ao221_1": 2760, "trz_dcvs_oa22_1": 1656, "trz_dcvs_xnor2_1": 1472}
    assert found.frame == Rect(0, 0, widths[cell], 544)
    assert found.taps == []


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("cell", SOURCES)
def test_magic_copy(drawn, cell, variant):
    path = drawn / variant / f"{cell}.mag"
    source = read_mag(ROOT / "src" / "hd" / f"{cell}.mag")
    copy = read_mag(path)
    assert bounding(copy.shapes["metal1"]) != bounding(source.shapes["metal1"])
    assert copy.properties["FIXED_BBOX"] == source.properties["FIXED_BBOX"]
    expected, found = topology(source), topology(copy)

    # Moving or turning a cell upside down changes nothing, names included.
    if variant in ("moved", "upside"):
        assert found == expected
        return

    # A mirrored cell reads right to left, so only its names differ.
    assert (found.ports, found.directions, found.pairs, found.outputs, found.latch, found.frame, found.taps) == \
        (expected.ports, expected.directions, expected.pairs, expected.outputs, expected.latch, expected.frame,
         expected.taps)
    sizes, chains = device_sizes(expected, str), gate_chains(expected, str)
    rename = renaming(numbered(found), numbered(expected),
                      lambda rename: device_sizes(found, rename) == sizes and gate_chains(found, rename) == chains)
    assert rename is not None


def test_parallel_fingers_grouped(drawn):
    found = topology(read_mag(drawn / "trz_dcvs_buf_1.mag"))
    pull_down = [device for device in found.devices.values() if device.gate == "A"]
    assert [(device.drain, device.source, device.width, device.fingers) for device in pull_down] == \
        [("Q_N", "VGND", 130, 2)]
    assert found.chains[0].order == ("Q", "MN1", "VGND", "MN2", "Q_N", "MN2", "VGND")
    assert found.pairs == [("A", "A_N")] and found.outputs == ("X", "X_N")
    assert sum(device.fingers for device in found.devices.values()) == 9


def test_schematic_structure():
    schematic = read_cdl(ROOT / "cells" / "dcvs_oa22_1.cdl", "trz_dcvs_oa22_1")
    assert schematic.pairs == [("A1", "A1_N"), ("A2", "A2_N"), ("B1", "B1_N"), ("B2", "B2_N")]
    assert (schematic.outputs, schematic.latch) == (("X", "X_N"), ("X1_Q", "X1_Q_N"))
    inverter = read_cdl(ROOT / "cells" / "trz16_inv_4.cdl", "trz16_inv_4")
    assert (inverter.pairs, inverter.outputs, inverter.latch) == ([], None, None)


# LAYOUT REFUSALS
@pytest.mark.parametrize("case, parts", [
    ("no_ports/trz16_bare_1.mag", ["trz16_bare_1: no labelled ports"]),
    ("trz_floating_pin_1.mag", ["trz_floating_pin_1: port A at (0.100, 1.500) to (0.270, 1.670) um",
                                "on no net"]),
    ("trz_unpaired_1.mag", ["trz_unpaired_1: input A (gate of MN1) has no partner A_N"]),
    ("trz_branched_1.mag", ["trz_branched_1: diffusion strip at (0.100, 0.500) to (1.150, 1.150) um",
                            "not a simple line of fingers", "meets 3 gates"]),
])
def test_layout_refused(case, parts):
    with pytest.raises(TopologyError) as error:
        topology(read_mag(CASES / case))
    for part in parts:
        assert part in str(error.value)


@pytest.mark.parametrize("case, part", [
    ("trz_absent_1.mag", "cannot read"),
    ("garbled_rect.mag", "garbled rectangle"),
])
def test_unreadable_layout_fails(case, part):
    path = CASES / case
    with pytest.raises(MagError) as error:
        topology(read_mag(path))
    assert str(error.value).startswith(f"{path}:") and part in str(error.value)
