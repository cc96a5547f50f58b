import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from padriver import envelope, twotone
from padriver.waveforms import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
STEP = 25e-12
END = 1450e-9


def ramp(time, amplitude=0.05):
    """The bench's tone amplitude: idle to 150 ns, a raised cosine to 200 ns, then steady."""
    rising = 0.5 - 0.5 * np.cos(np.pi * (time - 150e-9) / 50e-9)
    return amplitude * np.where(time < 150e-9, 0, np.where(time < 200e-9, rising, 1))


def tones(time, spacing=2e6):
    return (np.cos(2 * np.pi * (850e6 - spacing / 2) * time + 0.4)
            + np.cos(2 * np.pi * (850e6 + spacing / 2) * time - 1.1))


def cubic_im3_dbc(a1, a3, amplitude):
    """Two tones of amplitude A through a1 x + a3 x^3: tones a1 A + 9/4 a3 A^3, products 3/4 a3 A^3."""
    return 20 * np.log10(abs(0.75 * a3 * amplitude ** 3) / abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3))


def test_im3_of_a_cubic_on_two_tones():
    time = np.arange(0, END + STEP / 2, STEP)
    x = 0.3 * tones(time)
    # the square adds lines at 2 MHz and near 1.7 GHz only, none at 847 or 853 MHz
    y = 10 * x + 0.8 * x ** 2 - 1.5 * x ** 3
    phasors = twotone.lines(time, y, END - twotone.RECORD_S)
    assert twotone.im3_dbc(phasors) == pytest.approx(cubic_im3_dbc(10, -1.5, 0.3), abs=0.01)
    assert abs(phasors[0]) == pytest.approx(abs(phasors[3]), rel=1e-4)


def test_schedule_of_the_bench():
    time = np.arange(0, END + STEP / 2, STEP)
    lead_in, start = twotone.schedule(time, ramp(time))
    assert lead_in == pytest.approx((100e-9, 145e-9), abs=0.1e-9)
    assert start == pytest.approx(450e-9)


def test_schedule_refuses_short_settling():
    time = np.arange(0, 1400e-9, STEP)
    with pytest.raises(MeasurementError, match="before the record"):
        twotone.schedule(time, ramp(time))


def test_schedule_refuses_tones_without_lead_in():
    time = np.arange(0, END + STEP / 2, STEP)
    with pytest.raises(MeasurementError, match="lead-in"):
        twotone.schedule(time, np.full(time.size, 0.05))


def test_model_tone_level_gives_the_total():
    pin = np.arange(-30.0, -2.9, 3.0)
    gain = 10.0 - 4.0 * np.exp(-0.2j) * 10 ** (pin / 10)
    model = envelope.EnvelopeModel(pin, pin + 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain)))
    tone_dbm = float(envelope.envelope_to_dbm(envelope.two_tone_drive(model, 5.0)))
    lower, upper, total = twotone.model_im3(model, tone_dbm)
    assert total == pytest.approx(5.0, abs=1e-6)
    assert max(lower, upper) == pytest.approx(envelope.im3_dbc(model, 5.0)[0], abs=1e-6)


def write_run(folder, a3=-1.5, spacing=2e6):
    """A two-tone run folder as the bench writes it, with the output a cubic of the source."""
    time = np.arange(0, END + STEP / 2, STEP)
    control = ramp(time)
    source = control * tones(time, spacing)
    output = 10 * source + a3 * source ** 3
    columns = {
        "time": time, "v(ampctl)": control, "v(rfout_pad)": output,
        "i(vsup_vdd)": np.full(time.size, -8e-3), "i(vsup_vddpa)": np.full(time.size, -14e-3),
        "v(vss_pad)": np.zeros(time.size), "v(xdut.xbias.rs)": np.full(time.size, 0.132),
        "v(xdut.pcgp)": 0.87 + 2 * source, "v(xdut.pcgn)": 0.87 - 2 * source,
        "v(xdut.drp)": 3.3 + 0.5 * output, "v(xdut.drn)": 3.3 - 0.5 * output,
    }
    data = np.column_stack(list(columns.values()))
    np.savetxt(folder / "twotone.txt", data, fmt="%.10e", header=" ".join(columns), comments="")
    (folder / "spacing.txt").write_text(f"spacing_hz = {spacing:.6E}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "benches/twotone_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script_on_a_cubic(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["im3_dbc"]) == pytest.approx(cubic_im3_dbc(10, -1.5, 0.05), abs=0.01)
    assert float(figures["im3_gate_dbc"]) < -100
    assert float(figures["tone_in_dbm"]) == pytest.approx(10 * np.log10(0.05 ** 2 / 400 / 1e-3), abs=0.01)


def test_post_script_reads_the_spacing_of_its_run(tmp_path):
    write_run(tmp_path, spacing=10e6)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["spacing_mhz"]) == pytest.approx(10)
    assert float(figures["im3_dbc"]) == pytest.approx(cubic_im3_dbc(10, -1.5, 0.05), abs=0.01)


def test_lines_at_the_wrong_spacing_miss_the_tones():
    time = np.arange(0, END + STEP / 2, STEP)
    signal = tones(time, 10e6)
    start = END - twotone.RECORD_S
    right = np.abs(twotone.lines(time, signal, start, spacing=10e6))
    wrong = np.abs(twotone.lines(time, signal, start, spacing=2e6))
    assert right[1:3] == pytest.approx([1, 1], abs=1e-3)
    assert wrong.max() < 0.01


def test_a_run_without_its_spacing_is_void(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spacing.txt").unlink()
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "spacing.txt" in done.stderr


def test_post_script_voids_a_missing_waveform(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "no such waveform file" in done.stderr


def record_tool(*arguments):
    return subprocess.run([sys.executable, "tools/twotone_record.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_record_refuses_a_missing_table(tmp_path):
    done = record_tool("level", tmp_path / "sweep.csv", tmp_path / "tone.inc")
    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and "no such drive table" in done.stderr
    assert not (tmp_path / "tone.inc").exists()


def test_record_refuses_a_missing_run_folder(tmp_path):
    pin = np.arange(-20.0, 4.1, 1.0)
    linear = 10 ** ((pin + 25) / 10)
    pout = 10 * np.log10(linear / (1 + (linear / 60) ** 2) ** 0.5)
    envelope.write_table(tmp_path / "sweep.csv", pin, pout, np.zeros(pin.size), "Rapp characteristic")
    done = record_tool("record", tmp_path / "sweep.csv", tmp_path / "run", tmp_path / "record.txt")
    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and "no such run folder" in done.stderr
