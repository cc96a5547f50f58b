import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests/cases/fingers.spice"


def test_fingers_become_one_finger_with_m_and_their_mean_junctions():
    merged, fingers, devices = merge_fingers.merge(CASE.read_text().splitlines())
    assert (fingers, devices) == (4, 2)
    lines = [line for line in merged if "sg13_hv_nmos" in line]
    first = lines[0].split()
    params = dict(field.split("=") for field in first[6:])
    # X1 is drawn the other way round, so its drain area counts as source area
    assert first[1:5] == ["D", "G", "S", "VSS"]
    assert (params["ng"], params["m"]) == ("1", "3")
    assert float(params["w"]) == pytest.approx(5e-6)
    # X0 and X1 give 5p of source area and X0 1p of drain area, over three fingers
    assert float(params["as"]) == pytest.approx(5e-12 / 3)
    assert float(params["ad"]) == pytest.approx(1e-12 / 3)
    assert float(params["ps"]) == pytest.approx(10e-6 / 3, rel=1e-5)
    assert 3 * float(params["w"]) == pytest.approx(15e-6)
    assert params["pre_layout"] == "1"
    assert "m=1 " in lines[1]


def test_merged_devices_take_the_schematic_names_and_drains():
    schematic = [
        ".subckt cell D G S VSS",
        "xmain S G D VSS sg13_hv_nmos w=15u l=0.45u ng=3",
        "xsmall D G S VSS sg13_hv_nmos w=2u l=0.45u",
        ".ends cell",
    ]
    names = merge_fingers.schematic_names(schematic)
    merged, _, _ = merge_fingers.merge(CASE.read_text().splitlines(), names)
    main = next(line for line in merged if line.startswith("xmain")).split()
    params = dict(field.split("=") for field in main[6:])
    # the schematic has the drain on S, so the areas swap with the terminals
    assert main[1:5] == ["S", "G", "D", "VSS"]
    assert float(params["ad"]) == pytest.approx(5e-12 / 3)
    assert float(params["as"]) == pytest.approx(1e-12 / 3)
    assert any(line.startswith("xsmall D G S VSS") for line in merged)


def test_a_finger_of_another_width_keeps_its_own_name():
    schematic = ["xother D G S VSS sg13_hv_nmos w=6u l=0.45u ng=1"]
    merged, _, _ = merge_fingers.merge(CASE.read_text().splitlines(), merge_fingers.schematic_names(schematic))
    assert not any(line.startswith("xother") for line in merged)


def test_a_device_with_m_already_is_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 D G S B sg13_hv_nmos w=5u l=0.45u m=2"])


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
