import importlib.util
from pathlib import Path

import pytest

from padriver.waveforms import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

CELLS = ("balun_in", "predriver", "power_cell", "balun_out", "bias_ref", "cg_bias")


def netlist(tmp_path, cells):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return path


def test_top_level_drops_the_leaf_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = model_bench.top_level(netlist(tmp_path, CELLS))
    assert ".include" not in text
    assert ".subckt pa_driver" in text and "xpc pcgp pcgn" in text


def test_top_level_refuses_a_cell_the_netlist_lacks(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(MeasurementError, match="power_cell.sp"):
        model_bench.top_level(netlist(tmp_path, [cell for cell in CELLS if cell != "power_cell"]))


def test_bench_needs_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="through signoff"):
        model_bench.environment("SIGNOFF_HEADER")
