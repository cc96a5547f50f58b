import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools/run_unit.py"
spec = importlib.util.spec_from_file_location("run_unit", SCRIPT)
run_unit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_unit)


def test_corner_from_limits():
    corner = run_unit.lookup("ss_hot")
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"]) == ("ss", 3.0, 85, "wcs")


def test_crossing_from_benches():
    crossing = run_unit.lookup("ff_hot_3v0")
    assert (crossing["process"], crossing["vdd"], crossing["temp"]) == ("ff", 3.0, 85)
    assert (crossing["res"], crossing["cap"]) == ("bcs", "bcs")
    assert "mos_ff" in run_unit.header(crossing, [])
    assert "res_bcs" in run_unit.header(crossing, [])


def test_unknown_name_lists_both():
    with pytest.raises(SystemExit) as failure:
        run_unit.lookup("ss_warm")
    message = str(failure.value)
    assert "'ss_warm'" in message
    assert "ff_cold" in message and "ss_cold_3v6" in message
