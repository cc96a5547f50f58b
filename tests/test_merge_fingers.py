import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests/cases/fingers.spice"


def test_fingers_merge_with_their_junctions_summed():
    merged, fingers, devices = merge_fingers.merge(CASE.read_text().splitlines())
    assert (fingers, devices) == (4, 2)
    lines = [line for line in merged if "sg13_hv_nmos" in line]
    first = lines[0].split()
    params = dict(field.split("=") for field in first[6:])
    # X1 is drawn the other way round, so its drain area counts as source area
    assert first[1:5] == ["D", "G", "S", "VSS"]
    assert params["ng"] == "3"
    assert float(params["w"]) == pytest.approx(15e-6)
    assert float(params["as"]) == pytest.approx(5e-12)
    assert float(params["ad"]) == pytest.approx(1e-12)
    assert params["pre_layout"] == "0"
    assert "ng=1" in lines[1]


def test_other_lines_are_kept():
    merged, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    assert "C0 D S 1.5e-15" in merged
    assert "X4 D S VSS rppd l=11.2u w=1u b=0" in merged
    assert merged[-1] == ".ends cell"


def test_unreadable_numbers_are_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 D G S B sg13_hv_nmos w=5x l=0.45u"])


def test_a_missing_netlist_gives_a_clear_error(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools/merge_fingers.py"), str(tmp_path / "none.spice"), str(tmp_path / "out")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "run signoff extract first" in result.stderr
