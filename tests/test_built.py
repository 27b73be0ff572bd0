import re

import pytest

from conftest import ROOT
from trenza import check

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
