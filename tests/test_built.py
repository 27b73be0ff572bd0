import re

import pytest

from conftest import ROOT
from trenza import check, spice
from trenza.checks import kit
from trenza.checks.kit import Arc
from trenza.checks.margin import read_netlist

# These run after `make test` has built the library and signed it off, on what that left under build/.
pytestmark = pytest.mark.built

MARGIN_LOG = ROOT / "build" / "signoff" / "trz16" / "spec" / "margin" / "ss_100C_1v60" / "command.log"


def library_margin(cell, models):
    """Contention, flip time and rail gap of one cell in the table that the library's margin bench printed."""
    if not MARGIN_LOG.is_file():
        pytest.fail(f"{MARGIN_LOG}: no margin bench output; run signoff run signoff/trz16.toml first")
    for line in MARGIN_LOG.read_text().splitlines():
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(cells) == 9 and cells[0] == cell and cells[1] == models:
            return float(cells[5]), float(cells[6]), float(cells[7])
    pytest.fail(f"{MARGIN_LOG}: no row of {cell} with the {models} models")


def test_check_gives_the_margin_of_the_library_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines, passed, _ = check.run(ROOT / "build" / "t16" / "trz16_dcvs_ao221_2", ["ss"], scratch=tmp_path / "scratch")
    assert passed, "\n".join(lines)
    found = {}
    for line in lines:
        row = re.match(r"\| (\w+) \| ss_100C_1v60 \| margin\.(\w+) \| ([-\d.e+]+) \|", line)
        if row:
            found[row[2]] = float(row[3])
    contention, flip, gap = library_margin("trz16_dcvs_ao221_2", "ss")
    skew = library_margin("trz16_dcvs_ao221_2", "fs")[0]
    assert found["contention_pct"] == pytest.approx(contention, rel=0.01)
    assert found["skew_contention_pct"] == pytest.approx(max(skew, library_margin("trz16_dcvs_ao221_2", "sf")[0]),
                                                        rel=0.01)
    assert found["flip_ns"] == pytest.approx(flip, rel=0.01)
    assert found["rail_gap_pct"] == pytest.approx(gap, rel=0.01, abs=1e-3)


# KIT BENCH, A SECOND SIMULATION
KIT_RUN = ROOT / "build" / "signoff" / "trz16" / "spec" / "kit" / "tt_025C_1v80"
VDD = 1.8


def one_arc_deck(cell, header, netlist, ports):
    """A1 rises with A2 low, B1 high and B2 low, so X rises; written here apart from the bench's own decks."""
    dual = cell.startswith("trz16_")
    levels = {"A2": 0, "B1": 1, "B2": 0}
    nodes = {"VPWR": "vdut", "VPB": "vdut", "VGND": "0", "VNB": "0", "A1": "a1", "X": "x"}
    lines = [f"one arc of {cell}, written for the test", f".include {header}", f".include {netlist}",
             f"VDUT vdut 0 {VDD}", f"VDRIVE vdrive 0 {VDD}",
             f"VRAMP ramp 0 PWL(0 0 {kit.START_NS}n 0 {kit.START_NS + kit.RAMP_NS}n {VDD})",
             "XDRIVE ramp 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2", "CX x 0 10f"]
    if dual:
        nodes.update({"A1_N": "a1_n", "X_N": "x_n"})
        lines += [f"VRAMPN ramp_n 0 PWL(0 {VDD} {kit.START_NS}n {VDD} {kit.START_NS + kit.RAMP_NS}n 0)",
                  "XDRIVEN ramp_n 0 0 vdrive vdrive a1_n sky130_fd_sc_hd__buf_2", "CXN x_n 0 10f"]
    for pin, level in levels.items():
        nodes[pin] = "vdrive" if level else "0"
        if dual:
            nodes[f"{pin}_N"] = "0" if level else "vdrive"
    lines.append(f"XDUT {' '.join(nodes[port] for port in ports)} {cell}")
    end = kit.START_NS + kit.WINDOW_NS
    lines += [".control", f"tran 5p {end}n",
              f"meas tran cross when v(x)={VDD / 2} td={kit.START_NS}n cross=1",
              f"meas tran quiet find i(vdut) at={kit.START_NS / 2}n",
              f"meas tran charge integ i(vdut) from={kit.START_NS}n to={end}n", "echo done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("cell", ["trz16_dcvs_oa22_2", "sky130_fd_sc_hd__o22a_2"])
def test_kit_bench_arc_against_a_deck_of_its_own(tmp_path, cell):
    header, netlist = KIT_RUN / "header.spice", KIT_RUN / "cells.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no kit bench run; run signoff run signoff/trz16.toml first")
    circuits = read_netlist(netlist.read_text(), netlist)
    deck, plan = kit.arc_deck(circuits, [cell], VDD)
    values = kit.simulate(deck, header, netlist, tmp_path / "bench", "arcs")
    wanted = Arc(cell, "A1", True, (("A2", 0), ("B1", 1), ("B2", 0)), True)
    tag = next(tag for tag, arc in plan if arc == wanted)
    bench_delay = values[f"{tag}_cross"] * 1e9 - (kit.START_NS + kit.RAMP_NS / 2)
    bench_energy = -VDD * (values[f"{tag}_charge"] - values[f"{tag}_static"] * kit.WINDOW_NS * 1e-9) * 1e15

    output = spice.run(one_arc_deck(cell, header, netlist, circuits[cell.lower()].ports), tmp_path / "own", "arc")
    own = spice.read_log(output, ["cross", "quiet", "charge"], (), "arc", "done")
    own_delay = own["cross"] * 1e9 - (kit.START_NS + kit.RAMP_NS / 2)
    own_energy = -VDD * (own["charge"] - own["quiet"] * kit.WINDOW_NS * 1e-9) * 1e15
    assert bench_delay == pytest.approx(own_delay, rel=0.05)
    assert bench_energy == pytest.approx(own_energy, rel=0.05)

    # The 10 fF on X is charged from the supply as X rises: C V^2 = 32.4 fJ at 1.8 V, which the energy holds.
    load = 10e-15 * VDD ** 2 * 1e15
    assert load == pytest.approx(32.4)
    assert bench_energy > load
