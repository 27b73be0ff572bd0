import pytest

from conftest import CASES, ROOT
from trenza.topology import TopologyError, read_cdl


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
