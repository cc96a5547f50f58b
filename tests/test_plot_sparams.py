import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/sparam_run/tt"


def run(script, *arguments, cwd):
    return subprocess.run([sys.executable, str(ROOT / "tools" / script), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120, cwd=cwd,
                          env={**os.environ, "MPLCONFIGDIR": str(cwd / "mpl")})


def test_plot_from_the_case_and_a_missing_corner(tmp_path):
    shutil.copytree(CASE, tmp_path / "run/tt")
    assert run("touchstone.py", tmp_path / "run/tt", "--out", tmp_path, cwd=tmp_path).returncode == 0

    drawn = run("plot_sparams.py", tmp_path, tmp_path / "sparams.png", "--corners", "tt", cwd=tmp_path)
    assert drawn.returncode == 0, drawn.stderr
    assert (tmp_path / "sparams.png").read_bytes().startswith(b"\x89PNG")

    missing = run("plot_sparams.py", tmp_path, tmp_path / "other.png", "--corners", "tt", "ss_hot", cwd=tmp_path)
    assert missing.returncode != 0
    assert missing.stderr.startswith("plot_sparams.py: ") and "pa_driver_ss_hot_split.s2p" in missing.stderr
    assert not (tmp_path / "other.png").exists()


def test_file_of_another_corner_is_refused(tmp_path):
    shutil.copytree(CASE, tmp_path / "run/tt")
    assert run("touchstone.py", tmp_path / "run/tt", "--out", tmp_path, cwd=tmp_path).returncode == 0
    shutil.copy(tmp_path / "pa_driver_tt_split.s2p", tmp_path / "pa_driver_ff_cold_split.s2p")
    result = run("plot_sparams.py", tmp_path, tmp_path / "sparams.png", "--corners", "ff_cold", cwd=tmp_path)
    assert result.returncode != 0
    assert "do not name corner ff_cold" in result.stderr
