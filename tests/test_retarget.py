import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT, SOURCES
from trenza.cli import main
from trenza.finish import finish
from trenza.mag import read_mag, write_mag
from trenza.plan import PlanError, UnroutedError, build_dcvsl
from trenza import plan as plan_module
from trenza.retarget import MATCH_SHARE, latch_wiring, matched, unmirrored
from trenza.template import Template
from trenza.topology import topology


def signoff_match(folder, gds, cell, schematic):
    """signoff extract in a scratch project: the layout against its schematic."""
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "signoff" / "match.toml").write_text("\n".join([
        'kind = "cells"',
        'kit = "sky130"',
        "[[corner]]",
        'name = "tt_025C_1v80"',
        'process = "tt"',
        "vdd = 1.8",
        "temp = 25",
        "[library]",
        f'cells = ["{cell}"]',
        f'layout = "{gds}"',
        f'schematic = "{schematic}"',
        "",
    ]))
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "extract", "signoff/match.toml", cell], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=600)
    return done.returncode, done.stdout + done.stderr


def retarget_and_match(tmp_path, source, fold=2, drive=None, schematic=None):
    template = Template.load("t16")
    layout = read_mag(source).retarget(template, fold=fold, drive=drive)
    mag = write_mag(layout, tmp_path / "out" / f"{layout.name}.mag")
    gds = finish(mag, tmp_path / "gds" / f"{layout.name}.gds", template)
    base = layout.name.removeprefix("trz16_")
    schematic = schematic or ROOT / "cells" / f"{base}.cdl"
    code, output = signoff_match(tmp_path, gds, layout.name, schematic)
    return layout, code, output


# COMMITTED SOURCES
# `--fold 2` of every committed source is the library build, which signoff's lvs judges, so only the other way of
# making drive 2 is retargeted here.
@pytest.mark.parametrize("cell", [pytest.param("trz_dcvs_ao221_1", marks=pytest.mark.slow), "trz_dcvs_oa22_1"])
def test_drive_2_unfolded_matches(tmp_path, cell):
    source = ROOT / "src" / "hd" / f"{cell}.mag"
    layout, code, output = retarget_and_match(tmp_path, source, fold=1, drive=2)
    assert code == 0, output
    assert "wrote build/extracted" in output
    assert layout.name == cell.replace("trz_", "trz16_").replace("_1", "_2")


# DRIVE 4
# Every tree device stands in two columns, so each internal node of a series stack has a copy in both, and the
# cell matches its drive-4 schematic only where the router has strapped the copies.
# A listed miss: no net order routes ao221 at drive 4, neither with the copies of one ordered tree nested nor with
# the search over both copies; each of its ten inputs joins two gates a quarter of the tree apart, and the li1
# channel between the two gate contact rows of the 2.0 um strips is the only way into the lower row.
DRIVE_4_MISS = pytest.mark.xfail(strict=True, raises=UnroutedError, reason="no net order routes ao221 at drive 4")


@pytest.mark.slow
@pytest.mark.parametrize("cell", [pytest.param("trz_dcvs_ao221_1", marks=DRIVE_4_MISS), "trz_dcvs_oa22_1"])
def test_drive_4_matches_with_straps(tmp_path, cell):
    source = ROOT / "src" / "hd" / f"{cell}.mag"
    base = cell.removeprefix("trz_").removesuffix("_1")
    layout, code, output = retarget_and_match(tmp_path, source, fold=1, drive=4, schematic=CASES / f"{base}_4.cdl")
    assert code == 0, output
    assert layout.name == f"trz16_{base}_4"


# MATCHED LATCH NODES
@pytest.mark.slow
def test_stubs_match_the_latch_nodes():
    # Unmatched, the Q of ao221 has 13 % less wiring than its Q_N in Magic's extraction.
    template = Template.load("t16")
    found = topology(read_mag(ROOT / "src" / "hd" / "trz_dcvs_ao221_1.mag"))
    plan, builder = build_dcvsl(found, template, fold=2)
    layout, shares = matched(builder, found, template)
    assert shares[0] > 0.05 and shares[-1] < MATCH_SHARE, shares
    assert len(shares) > 1
    assert len(builder.result().shapes) > len(plan.shapes)


def test_latch_wiring_refuses_a_node_that_is_not_there():
    template = Template.load("t16")
    found = topology(read_mag(ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag"))
    plan, builder = build_dcvsl(found, template, fold=2)
    layout = matched(builder, found, template)[0]
    with pytest.raises(PlanError, match="no capacitor on net NOWHERE"):
        latch_wiring(layout, {"Q": plan.nets["Q"][0], "NOWHERE": plan.nets["Y"][0].grown(400)})


# MAGIC'S OWN COPIES
@pytest.mark.parametrize("variant", ["moved", "sideways", "both", "upside"])
@pytest.mark.parametrize("cell", [pytest.param(cell, marks=pytest.mark.slow) if "ao221" in cell else cell
                                  for cell in sorted(SOURCES)])
def test_magic_copy_matches(drawn, tmp_path, cell, variant):
    layout, code, output = retarget_and_match(tmp_path, drawn / variant / f"{cell}.mag")
    assert code == 0, output


# TWO FINGERS OF ONE SOURCE DEVICE
# A listed miss: the planner stacks every device of a tree to one size and mirrors its gates, and this buffer's
# trees (two fingers against one) have no mirror order.
@pytest.mark.xfail(strict=True, raises=PlanError, reason="unequal trees have no mirror-symmetric order")
def test_source_with_two_fingers(drawn, tmp_path):
    schematic = CASES / "dcvs_buf_1.cdl"
    layout, code, output = retarget_and_match(tmp_path, drawn / "trz_dcvs_buf_1.mag", fold=1, schematic=schematic)
    assert code == 0, output


# OTHER CONVENTIONS
# The AND2 cases are drawn with plain Magic commands: scnmos and scpmos at the kit's 0.42 um pitch, two contacts a
# finger, straps across the signal contacts, gate contacts beside their gates, the inverter nfet sharing the tree's
# VGND and Q_N on metal1. The tap case adds a substrate and a well tap past the X_N inverter.
AND2_CASES = ["trz_dcvs_and2_1", "trz_dcvs_and2_tap_1"]


@pytest.mark.parametrize("cell", AND2_CASES)
def test_other_source_matches_its_schematic(drawn, tmp_path, cell):
    code, output = signoff_match(tmp_path, drawn / f"{cell}.mag", cell, CASES / "dcvs_and2_1.cdl")
    assert code == 0, output


@pytest.mark.parametrize("cell", AND2_CASES)
def test_other_source_folded_twice_matches(drawn, tmp_path, cell):
    layout, code, output = retarget_and_match(tmp_path, drawn / f"{cell}.mag", schematic=CASES / "dcvs_and2_2.cdl")
    assert layout.name == cell.replace("trz_", "trz16_").replace("_1", "_2")
    assert code == 0, output


# MIRROR OF THE DRAWN CELL
# The AND2's true tree is a series stack from Q_N to VGND, so its two halves end on different nets. At drive 4 its
# copies were once nested with the diffusion break on one side only.
def test_tree_with_unequal_ends_nests_mirrored_at_drive_4(drawn, tmp_path):
    template = Template.load("t16")
    layout = read_mag(drawn / "trz_dcvs_and2_1.mag").retarget(template, fold=1, drive=4)
    assert unmirrored(layout, template) == []
    gds = finish(write_mag(layout, tmp_path / f"{layout.name}.mag"), tmp_path / f"{layout.name}.gds", template)
    done = subprocess.run([sys.executable, "-m", "trenza.checks.pins", str(gds)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout


def test_unmirrored_result_is_not_written(drawn, tmp_path, monkeypatch):
    # The nesting as it was before the fix, written for this test: each side joins its halves alone, so the break
    # falls on the left only.
    def one_sided(slots, copies, single):
        def renamed(part, copy):
            return [f"{slot.rpartition('.')[0]}.{copy}" if slot in single else slot for slot in part]

        def joined(pieces):
            result = []
            for piece in pieces:
                if result and result[-1] == piece[0]:
                    piece = piece[1:]
                elif result:
                    result.append(plan_module.BREAK)
                result += piece
            return result

        middle = len(slots) // 2
        left = [renamed(slots[:middle + 1], copy) for copy in copies]
        right = [renamed(slots[middle:], copy) for copy in reversed(copies)]
        return joined(left + right)

    monkeypatch.setattr(plan_module, "_nested", one_sided)
    output = tmp_path / "out"
    code = main(["retarget", str(drawn / "trz_dcvs_and2_1.mag"), "--template", "t16", "--drive", "4", "-o", str(output)])
    assert code == 1
    assert not output.exists() or not list(output.iterdir())


def test_self_check_sees_pins_and_gates_off_their_mirror_images():
    # The source rows put the halves in sequence, so the rule that t16 keeps finds them on every side.
    found = unmirrored(read_mag(ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag"), Template.load("hd"))
    assert "trz_dcvs_xnor2_1 A_N is -5.520, 0.680 um from the mirror image of A (limit 0.460 um in x, the same y " \
           "track)" in found
    assert sum("has no mirror partner" in offender for offender in found) == 8


def test_taps_of_the_source_are_dropped(drawn, tmp_path):
    source = read_mag(drawn / "trz_dcvs_and2_tap_1.mag")
    assert sorted(kind for kind, _ in topology(source).taps) == ["ntap", "ptap"]

    written = write_mag(source.retarget(Template.load("t16"), fold=2), tmp_path / "trz16_dcvs_and2_tap_2.mag")
    shapes = read_mag(written).shapes
    for layer in ("psubdiff", "psubdiffcont", "nsubdiff", "nsubdiffcont"):
        assert not shapes.get(layer), layer


# REFUSALS
def test_fold_that_does_not_fit(tmp_path):
    with pytest.raises(PlanError, match=r"finger of 0\.325 um is under the least nfet finger of 0\.420 um"):
        read_mag(ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag").retarget(Template.load("t16"), fold=2, drive=1)


@pytest.mark.parametrize("source, message", [
    (CASES / "nokit.mag", "expected sky130A"),
    (CASES / "garbled_rect.mag", "garbled rectangle"),
    (CASES / "no_ports" / "trz16_bare_1.mag", "no labelled ports"),
    (CASES / "trz_unpaired_1.mag", "has no partner"),
])
def test_bad_source_leaves_output_alone(tmp_path, capsys, source, message):
    output = tmp_path / "out"
    output.mkdir()
    kept = output / "trz16_dcvs_xnor2_2.mag"
    kept.write_text("kept\n")
    code = main(["retarget", str(source), "--template", str(ROOT / "templates" / "t16.toml"), "--fold", "2",
                 "-o", str(output)])
    assert code == 1
    assert message in capsys.readouterr().err
    assert sorted(path.name for path in output.iterdir()) == [kept.name]
    assert kept.read_text() == "kept\n"


def test_kit_cell_is_refused_naming_its_file(tmp_path, capsys):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag" / \
        "sky130_fd_sc_hd__inv_1.mag"
    assert main(["retarget", str(kit), "--template", "t16", "-o", str(tmp_path / "out")]) == 1
    assert f"{kit}: sky130_fd_sc_hd__inv_1: input A (gate of MN1, MP1) has no partner A_N" in capsys.readouterr().err


def test_template_with_missing_key(tmp_path, capsys):
    broken = tmp_path / "t16.toml"
    broken.write_text((ROOT / "templates" / "t16.toml").read_text().replace("gate_pitch = 0.46\n", ""))
    output = tmp_path / "out"
    code = main(["retarget", str(ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag"), "--template", str(broken),
                 "-o", str(output)])
    assert code == 1
    assert "missing key devices.gate_pitch" in capsys.readouterr().err
    assert not output.exists()


def test_command_line_writes_the_cell(tmp_path):
    done = subprocess.run([sys.executable, "-m", "trenza.cli", "retarget",
                           str(ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag"), "--template", "templates/t16.toml",
                           "--fold", "2", "-o", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "trz16_dcvs_xnor2_2.mag").is_file()
    assert read_mag(tmp_path / "trz16_dcvs_xnor2_2.mag").properties["LEFsite"] == "trz16"
