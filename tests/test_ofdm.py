import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from padriver import ofdm
from padriver.envelope import EnvelopeModel, write_table
from padriver.waveforms import MeasurementError

TOOL = Path(__file__).resolve().parents[1] / "tools" / "ofdm_record.py"


def rapp_table(gain_db=25.0, psat_dbm=17.0, smooth=2.0):
    pin = np.arange(-30.0, -1.9, 1.0)
    linear = 10 ** ((pin + gain_db) / 10)
    psat = 10 ** (psat_dbm / 10)
    pout_mw = linear / (1 + (linear / psat) ** smooth) ** (1 / smooth)
    return pin, 10 * np.log10(pout_mw), np.zeros_like(pin)


def spectrum(signal, envelope):
    return ofdm.power_spectrum(envelope, signal.sample_rate)


@pytest.fixture(scope="module", params=[1, 2])
def signal(request):
    return ofdm.s1g_signal(request.param, symbols=120)


@pytest.mark.parametrize("width, size, data, pilots", [(1, 32, 24, 2), (2, 64, 52, 4)])
def test_numerology(width, size, data, pilots):
    plan = ofdm.channel(width)
    assert (plan.fft_size, plan.data.size, len(plan.pilots)) == (size, data, pilots)
    assert 0 not in plan.used and plan.used.size == data + pilots


def test_only_the_used_subcarriers_carry_power(signal):
    """The transmit filter spills the outer subcarriers into the guard bins near -33 dB."""
    size = signal.useful_samples
    rows = signal.envelope.reshape(-1, signal.guard_samples + size)[:, signal.guard_samples:]
    carriers = np.fft.fft(rows, axis=1) * signal.scale
    power = np.mean(np.abs(carriers) ** 2, axis=0)
    used = signal.channel.used % size
    unused = np.setdiff1d(np.arange(-signal.channel.fft_size // 2, signal.channel.fft_size // 2) % size, used)
    assert np.mean(power[used]) == pytest.approx(1.0, abs=0.05) and power[used].min() > 0.7
    assert 10 * np.log10(power[0]) < -45
    assert 10 * np.log10(power[unused].max()) < -30
    pilots = carriers[:, np.array(signal.channel.pilots) % size]
    assert np.allclose(np.abs(pilots), 1, atol=0.02) and np.allclose(pilots.imag, 0, atol=0.02)


def test_average_power_follows_the_requested_level(signal):
    assert 10 * np.log10(np.mean(np.abs(signal.at_power(7.0)) ** 2)) == pytest.approx(7.0, abs=1e-9)


def test_same_seed_same_record():
    first, again = ofdm.s1g_signal(1, symbols=20), ofdm.s1g_signal(1, symbols=20)
    other = ofdm.s1g_signal(1, symbols=20, seed=7)
    assert np.array_equal(first.envelope, again.envelope)
    assert not np.allclose(first.envelope, other.envelope)


def test_unknown_channel_width_fails():
    with pytest.raises(MeasurementError, match="no S1G channel"):
        ofdm.s1g_signal(4)


def test_evm_of_a_known_error_and_gain(signal):
    """A second record of its own seed at -30 dB lands on the data subcarriers at -30 dB."""
    interferer = ofdm.s1g_signal(round(signal.channel.width / 1e6), symbols=120, seed=99)
    gain = 0.5 * np.exp(1j)
    evm_db, percent, found = ofdm.evm(signal, gain * (signal.envelope + 10 ** (-30 / 20) * interferer.envelope))
    assert evm_db == pytest.approx(-30.0, abs=0.5)
    assert percent == pytest.approx(100 * 10 ** (evm_db / 20))
    assert found == pytest.approx(gain, rel=0.01)


@pytest.mark.parametrize("upper_db, lower_db", [(-40.0, -50.0), (-50.0, -40.0)])
def test_acpr_of_shifted_copies(signal, upper_db, lower_db):
    width = signal.channel.width
    time = np.arange(signal.envelope.size) / signal.sample_rate
    envelope = signal.envelope * (1 + 10 ** (upper_db / 20) * np.exp(2j * np.pi * width * time)
                                  + 10 ** (lower_db / 20) * np.exp(-2j * np.pi * width * time))
    worse, lower, upper = ofdm.acpr_dbc(*spectrum(signal, envelope), width)
    assert upper == pytest.approx(upper_db, abs=0.1)
    assert lower == pytest.approx(lower_db, abs=0.1)
    assert worse == pytest.approx(max(upper_db, lower_db), abs=0.1)


def test_periodogram_keeps_the_power(signal):
    frequency, density = spectrum(signal, signal.at_power(3.0))
    total = ofdm.band_power(frequency, density, frequency[0], frequency[-1])
    assert 10 * np.log10(total) == pytest.approx(3.0, abs=0.05)


def test_linear_model_adds_no_distortion(signal):
    pin = np.array([-40.0, -20.0, 20.0])
    model = EnvelopeModel(pin, pin + 20.0, np.zeros(3))
    output = model(signal.at_power(0.0))
    evm_db, _, gain = ofdm.evm(signal, output)
    assert evm_db < -45
    assert gain == pytest.approx(10, rel=1e-3)
    assert ofdm.acpr_dbc(*spectrum(signal, output), signal.channel.width)[0] < -85
    assert 10 * np.log10(np.mean(np.abs(output) ** 2)) == pytest.approx(20.0, abs=1e-6)


def test_compression_worsens_evm_and_acpr_with_drive(signal):
    model = EnvelopeModel(*rapp_table())
    figures = []
    for dbm in (-22.0, -18.0, -14.0):
        output = model(signal.at_power(dbm))
        figures.append((ofdm.evm(signal, output)[0], ofdm.acpr_dbc(*spectrum(signal, output), signal.channel.width)[0]))
    evm_db, acpr = np.array(figures).T
    assert np.all(np.diff(evm_db) > 5) and np.all(np.diff(acpr) > 5)
    assert evm_db[-1] > -30 and acpr[-1] > -40


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *arguments], capture_output=True, text=True, timeout=600)


def test_record_of_a_rapp_table(tmp_path):
    table = tmp_path / "sweep.csv"
    write_table(table, *rapp_table(), "Rapp curve, 25 dB gain, 17 dBm saturation")
    result = run_tool("--table", f"tt={table}", "--out", str(tmp_path), "--symbols", "60")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "record.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by tools/ofdm_record.py")
    rows = np.array([line.split(",")[1:] for line in lines[2:]], dtype=float)
    for width in (1, 2):
        chosen = rows[rows[:, 0] == width]
        assert chosen[0, 3] == pytest.approx(20.0, abs=0.01)
        assert np.all(np.diff(chosen[:, 4]) > 0) and np.all(np.diff(chosen[:, 5]) > 0)


@pytest.mark.parametrize("body, message", [
    (None, "no such drive table"),
    ("pin,pout\n-20,5\n", "header"),
    ("pin_dbm,pout_dbm,phase_deg\n-20,5,0\n-18,seven,0\n-16,9,0\n", "not numbers"),
])
def test_missing_or_bad_table_fails(tmp_path, body, message):
    table = tmp_path / "sweep.csv"
    if body is not None:
        table.write_text(body)
    result = run_tool("--table", f"tt={table}", "--out", str(tmp_path))
    assert result.returncode != 0
    assert message in result.stderr and str(table) in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "record.csv").exists()


def test_table_option_needs_a_corner(tmp_path):
    result = run_tool("--table", str(tmp_path / "sweep.csv"), "--out", str(tmp_path))
    assert result.returncode != 0 and "CORNER=PATH" in result.stderr
