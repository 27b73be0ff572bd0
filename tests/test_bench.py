import io
import os
import re

import pytest

from conftest import ROOT
from trenza import bench, progress
from trenza.bench import BenchError, earlier_times, retarget_report, retarget_time
from trenza.template import Template

XNOR2 = ROOT / "src" / "hd" / "trz_dcvs_xnor2_1.mag"
AO221 = ROOT / "src" / "hd" / "trz_dcvs_ao221_1.mag"


def write(tmp_path, text):
    path = tmp_path / "before.toml"
    path.write_text(text)
    return path


# RECORDED TIMES
def test_recorded_times_read(tmp_path):
    path = write(tmp_path, 'commit = "abc1234"\n[seconds]\ntrz_dcvs_xnor2_1 = 7.12\ntrz_dcvs_oa22_1 = 7\n')
    assert earlier_times(path, ["trz_dcvs_xnor2_1", "trz_dcvs_oa22_1"]) == (
        "abc1234", {"trz_dcvs_xnor2_1": 7.12, "trz_dcvs_oa22_1": 7.0})


def test_committed_times_name_every_central_cell():
    commit, seconds = earlier_times(ROOT / "bench" / "retarget_before.toml", list(bench.CENTRAL_SOURCES))
    assert commit == "e7f5271" and len(seconds) == 3


@pytest.mark.parametrize("text, message", [
    ('commit = "abc1234"\n[seconds]\ntrz_dcvs_oa22_1 = 7.48\n', "no time for trz_dcvs_xnor2_1"),
    ('commit = "abc1234"\n[seconds]\ntrz_dcvs_xnor2_1 = 0\n', "no time for trz_dcvs_xnor2_1"),
    ('commit = "abc1234"\n[seconds]\ntrz_dcvs_xnor2_1 = "fast"\n', "no time for trz_dcvs_xnor2_1"),
    ('commit = "abc1234"\n[seconds]\ntrz_dcvs_xnor2_1 = true\n', "no time for trz_dcvs_xnor2_1"),
    ('commit = "abc1234"\n[seconds]\ntrz_dcvs_xnor2_1 = nan\n', "no time for trz_dcvs_xnor2_1"),
    ('commit = "abc1234"\n[seconds]\ntrz_dcvs_xnor2_1 = inf\n', "no time for trz_dcvs_xnor2_1"),
    ('commit = "abc1234"\n[seconds]\ntrz_dcvs_xnor2_1 = -7.12\n', "no time for trz_dcvs_xnor2_1"),
    ('[seconds]\ntrz_dcvs_xnor2_1 = 7.12\n', "expected commit"),
    ('commit = "abc1234"\nseconds = 7\n', "expected commit"),
    ('commit = abc1234\n', "before.toml"),
])
def test_bad_recorded_times_refused(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        earlier_times(write(tmp_path, text), ["trz_dcvs_xnor2_1"])


def test_missing_recorded_times_refused(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        earlier_times(tmp_path / "absent.toml", ["trz_dcvs_xnor2_1"])


# MEASUREMENT
def test_report_names_both_times(tmp_path):
    path = write(tmp_path, 'commit = "abc1234"\n[seconds]\ntrz_dcvs_xnor2_1 = 7.12\n')
    lines = retarget_report([XNOR2], path, Template.load("t16"))
    assert len(lines) == 1
    assert lines[0].startswith("retarget of trz_dcvs_xnor2_1 to trz16_dcvs_xnor2_2: ")
    assert re.search(r": \d+\.\d s on one core \(\d+\.\d s of CPU\), 7\.1 s at abc1234$", lines[0]), lines[0]


def test_command_fails_without_recorded_times(tmp_path, capsys):
    code = bench.main(["--sources", str(ROOT / "src" / "hd"), "--before", str(tmp_path / "absent.toml")])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err


def test_bench_binds_one_core_and_gives_the_rest_back(tmp_path, capsys):
    cores = os.sched_getaffinity(0)
    code = bench.main(["--sources", str(ROOT / "src" / "hd"), "--before", str(tmp_path / "absent.toml")])
    assert code == 1
    assert capsys.readouterr().out == f"bound to core {min(cores)}\n"
    assert os.sched_getaffinity(0) == cores


@pytest.mark.slow
def test_retarget_time_against_the_retargeters_own_clock():
    # The retargeter stamps each step with its own clock, in tenths of a second. The bench's time runs from before
    # the first stamp to after the last, which starts the drawing, the only step left.
    stream = io.StringIO()
    progress.enable(stream)
    try:
        _, seconds, _ = retarget_time(AO221, Template.load("t16"))
    finally:
        progress.disable()
    stamps = [float(stamp) for stamp in re.findall(r"^\[\s*([\d.]+) s\]", stream.getvalue(), re.M)]
    assert len(stamps) > 10 and stream.getvalue().splitlines()[-1].endswith("drawing 18 sites")
    span = stamps[-1] - stamps[0]
    assert span - 0.15 <= seconds <= 1.1 * span + 0.3, (seconds, stamps[0], stamps[-1])
