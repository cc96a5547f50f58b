"""An amplifier whose bias never started must void quiescent and drive, not pass them.

Each case runs a copy of the project with the start-up fault patched in and the
beta multiplier held at zero current through the operating point (.ic in place of
the running-point .nodeset). The drive copy uses 25 ns levels and a 25 ps step to
save time, since the bias is checked before the first level. The copy has no drawn power cell, so
it runs on the schematic.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARTS = ("circuits", "benches", "models", "signoff", "tests/faults", "tests/cases")


@pytest.fixture
def dead_bias_copy(tmp_path):
    for part in PARTS:
        shutil.copytree(ROOT / part, tmp_path / part)
    subprocess.run(["patch", "-p1", "-s", "-i", "tests/faults/startup_on_en_edge.patch"],
                   cwd=tmp_path, check=True)
    shutil.copy(tmp_path / "tests/cases/bias_zero.inc", tmp_path / "benches/nodeset.inc")
    levels = tmp_path / "benches/drive_levels.inc"
    levels.write_text(levels.read_text().replace(".param level=50n", ".param level=25n"))
    deck = tmp_path / "benches/drive.sp"
    deck.write_text(deck.read_text().replace("tran 8p $&sweep_end 0 8p", "tran 25p $&sweep_end 0 25p"))
    assert "tran 25p" in deck.read_text()
    return tmp_path


@pytest.mark.parametrize("bench", ["quiescent", "drive"])
def test_unbiased_run_is_voided(dead_bias_copy, bench):
    run = subprocess.run(["signoff", "sim", "signoff/pa_driver.toml", bench, "--corner", "tt", "--samples", "0", "--schematic"],
                         cwd=dead_bias_copy, capture_output=True, text=True, timeout=1800)
    log = dead_bias_copy / f"build/signoff/pa_driver.sim.{bench}/spec/{bench}/tt/post.log"
    assert log.is_file(), run.stdout + run.stderr
    text = log.read_text()
    assert run.returncode != 0
    assert text.startswith("void: "), text
    assert "under 10 mA" in text or "under half its design value" in text
