import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from conventional import rewrite  # noqa: E402

CELL = Path(__file__).resolve().parents[1] / "circuits" / "power_cell.sp"


def test_every_gate_lands_on_vcg1_and_the_networks_go():
    text = rewrite(CELL.read_text())
    assert not any(line.startswith(("xrf", "xrs", "xcs", "xcd")) for line in text.splitlines())
    feeds = [line.split() for line in text.splitlines() if line.startswith("xrconv")]
    assert sorted(feed[2] for feed in feeds) == ["cg1n", "cg1p", "cg2n", "cg2p"]
    assert {feed[1] for feed in feeds} == {"VCG1"}
    assert text.rstrip().endswith(".ends power_cell")
    # the devices themselves are untouched
    assert [line for line in text.splitlines() if line.startswith("xm")] == \
        [line for line in CELL.read_text().splitlines() if line.startswith("xm")]


def test_a_cell_without_networks_or_end_fails(tmp_path):
    with pytest.raises(ValueError):
        rewrite(rewrite(CELL.read_text()))
    with pytest.raises(ValueError):
        rewrite(CELL.read_text().replace(".ends power_cell", ""))
    missing = tmp_path / "none.sp"
    result = subprocess.run([sys.executable, str(CELL.parents[1] / "tools" / "conventional.py"), str(missing)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "none.sp" in result.stderr
