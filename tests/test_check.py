import json
import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from trenza import check, scratch
from trenza.cli import main
from trenza.mag import read_mag, write_mag
from trenza.scratch import Extracted, ScratchError
from trenza.template import Template


def tree(folder):
    """Every file under a folder with its size and time, to show that nothing was written there."""
    if not folder.exists():
        return {}
    return {path: (path.stat().st_size, path.stat().st_mtime_ns) for path in folder.rglob("*") if path.is_file()}


def retargeted(folder, cell="trz_dcvs_oa22_1"):
    layout = read_mag(ROOT / "src" / "hd" / f"{cell}.mag").retarget(Template.load("t16"), fold=2)
    return write_mag(layout, folder / f"{layout.name}.mag")


# A CELL OUTSIDE THE LIBRARY
@pytest.mark.slow
def test_check_passes_a_retargeted_cell_and_leaves_the_build_alone(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    before = tree(ROOT / "build")
    mag = retargeted(tmp_path / "out")
    status = main(["check", str(mag.with_suffix("")), "--corners", "tt,ss", "--scratch", str(tmp_path / "scratch")])
    output = capsys.readouterr().out
    assert status == 0, output
    assert output.rstrip().endswith("check: PASS")
    for row in ("pulldown_contention | tt_025C_1v80", "pulldown_contention | ss_100C_1v60",
                "pulldown_skew_contention | ss_100C_1v60", "rails_balanced | any"):
        assert f"| {row} |" in output
    assert "signoff run signoff/trz16.toml" in output
    assert tree(ROOT / "build") == before


# A PLANTED MISS
# The patch is a deliberate test bug: it moves the X label of the retargeted oa22 half a track along its strap.
@pytest.mark.slow
def test_pin_half_a_track_off_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    mag = retargeted(tmp_path / "out")
    done = subprocess.run(["patch", "-s", str(mag), str(CASES / "pin_half_track.patch")], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    status = main(["check", str(mag.with_suffix("")), "--corners", "tt", "--scratch", str(tmp_path / "scratch")])
    output = capsys.readouterr().out
    assert status == 1
    assert "trz16_dcvs_oa22_2 X off grid by 0.230, 0.000 um" in output
    assert "| pin grid, mirror and landings | | offenders | 1 | none | FAIL |" in output
    assert output.rstrip().endswith("check: FAIL")


# REFUSALS
@pytest.mark.parametrize("arguments, message", [
    (["--corners", "ff"], "corner 'ff' is not one that the specification names"),
    (["--corners", ","], "no corner given"),
    (["--schematic", "cells/none.cdl"], "cells/none.cdl: no such schematic"),
    (["--limits", "signoff/none.limits.toml"], "cannot read"),
])
def test_bad_arguments_are_refused(tmp_path, capsys, monkeypatch, arguments, message):
    monkeypatch.chdir(ROOT)
    mag = retargeted(tmp_path / "out")
    assert main(["check", str(mag.with_suffix("")), *arguments]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("where, message", [("none/trz16_dcvs_oa22_2", "no such folder"),
                                            ("out/trz16_dcvs_none_2", "no such cell")])
def test_missing_folder_or_cell_is_refused(tmp_path, capsys, where, message):
    (tmp_path / "out").mkdir()
    assert main(["check", str(tmp_path / where)]) == 1
    assert message in capsys.readouterr().err


def test_cell_with_no_schematic_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    mag = retargeted(tmp_path / "out")
    renamed = mag.with_name("trz16_dcvs_nand9_2.mag")
    mag.rename(renamed)
    assert main(["check", str(renamed.with_suffix(""))]) == 1
    assert "trz16_dcvs_nand9_2: no schematic, neither cells/dcvs_nand9_2.cdl nor" in capsys.readouterr().err


def test_schematic_of_a_cell_is_its_family_and_drive():
    assert scratch.schematic_of("trz16_dcvs_ao221_2", ROOT / "cells") == ROOT / "cells" / "dcvs_ao221_2.cdl"
    assert scratch.schematic_of("trz_dcvs_nor2_1", ROOT / "cells") == ROOT / "cells" / "dcvs_nor2_1.cdl"
    assert scratch.schematic_of("trz16_inv_4", ROOT / "cells") == ROOT / "cells" / "trz16_inv_4.cdl"


# A NETLIST OF ANOTHER LAYOUT
def recorded(tmp_path, cell="trz16_test_2"):
    """A scratch folder as an extraction leaves it, with its record."""
    folder = tmp_path / "scratch"
    (folder / "gds").mkdir(parents=True)
    (folder / "build" / "extracted").mkdir(parents=True)
    mag = tmp_path / f"{cell}.mag"
    mag.write_text("magic\n")
    gds = folder / "gds" / f"{cell}.gds"
    gds.write_bytes(b"layout of record")
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    netlist.write_text(f"* {cell}, extracted by Magic\n.subckt {cell} A Y\n.ends\n")
    (folder / scratch.MANIFEST).write_text(json.dumps({cell: {"layout": str(mag.resolve()), "gds": str(gds),
                                                              "gds_sha256": scratch.fingerprint(gds),
                                                              "netlist": str(netlist)}}))
    for age, path in enumerate((mag, gds, netlist)):
        os.utime(path, (1000 + age, 1000 + age))
    return folder, Extracted(cell, mag.resolve(), gds.resolve(), netlist.resolve())


def test_recorded_extraction_is_taken(tmp_path):
    folder, item = recorded(tmp_path)
    assert scratch.verify(item, folder) == item


@pytest.mark.parametrize("damage, message", [
    (lambda item: os.utime(item.layout, (2000, 2000)), "is newer than"),
    (lambda item: os.utime(item.netlist, (1000, 1000)), "is older than"),
    (lambda item: item.gds.write_bytes(b"another layout"), "changed after"),
    (lambda item: item.netlist.write_text(".subckt other A Y\n.ends\n"), "holds no .subckt trz16_test_2"),
    (lambda item: item.netlist.unlink(), "no such file"),
])
def test_netlist_of_another_layout_is_refused(tmp_path, damage, message):
    folder, item = recorded(tmp_path)
    damage(item)
    if "older" not in message and "newer" not in message and item.netlist.exists():
        os.utime(item.netlist, (1002, 1002))
    with pytest.raises(ScratchError, match=message):
        scratch.verify(item, folder)


def test_netlist_of_another_file_is_refused(tmp_path):
    folder, item = recorded(tmp_path)
    other = tmp_path / "other" / "trz16_test_2.mag"
    other.parent.mkdir()
    shutil.copy2(item.layout, other)
    with pytest.raises(ScratchError, match=f"was extracted from {item.layout}, not from {other.resolve()}"):
        scratch.verify(Extracted(item.cell, other.resolve(), item.gds, item.netlist), folder)


def test_folder_with_no_record_is_refused(tmp_path):
    folder, item = recorded(tmp_path)
    (folder / scratch.MANIFEST).unlink()
    with pytest.raises(ScratchError, match="no record of an extraction"):
        scratch.verify(item, folder)


# THE SPECIFICATION
def test_rows_measured_here_are_the_single_sample_rows():
    corners, rows = check.load_specification(ROOT / "signoff" / "trz16.limits.toml")
    assert [corner.process for corner in corners] == ["tt", "ss"]
    assert [row.name for row in rows] == ["rails_balanced", "pulldown_flips", "latch_rail_gap", "pulldown_contention",
                                          "pulldown_skew_contention", "pulldown_flip_time"]


@pytest.mark.parametrize("value, holds", [(35.0, True), (35.001, False), (-0.001, True)])
def test_limit_just_past(value, holds):
    row = check.Row("pulldown_contention", "margin.contention_pct", None, 35, "%")
    assert row.holds(value) == holds


@pytest.mark.parametrize("value, holds", [(4, True), (3, False), (5, False)])
def test_limits_on_both_sides(value, holds):
    assert check.Row("error_vectors", "cmp42_opt.error_vectors", 4, 4, "").holds(value) == holds


def test_corner_by_name_or_process():
    corners, _ = check.load_specification(ROOT / "signoff" / "trz16.limits.toml")
    assert [corner.name for corner in check.chosen_corners(corners, ["ss", "tt_025C_1v80", "ss_100C_1v60"])] == \
        ["ss_100C_1v60", "tt_025C_1v80"]
