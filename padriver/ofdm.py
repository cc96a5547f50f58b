"""802.11ah OFDM data symbols at complex baseband (envelopes in sqrt(mW)), with their spectrum, ACPR and EVM."""

from dataclasses import dataclass

import numpy as np

from .waveforms import MeasurementError

# S1G numerology (IEEE Std 802.11-2020, clause 23): the 1 MHz channel has 24 data and 2 pilot
# subcarriers in a 32-point FFT, the 2 MHz channel 52 data and 4 pilots in a 64-point FFT
SUBCARRIER_SPACING = 31.25e3
USEFUL_TIME = 1 / SUBCARRIER_SPACING
GUARD_TIME = USEFUL_TIME / 4
SYMBOLS = 400
OVERSAMPLING = 16
TRANSITION_TIME = GUARD_TIME
PASS_MARGIN = 30e3
SEED = 2026

# 64-QAM levels on each axis, scaled to unit average power
QAM_ORDER = 64
QAM_LEVELS = np.arange(-7, 8, 2) / np.sqrt(42)


@dataclass(frozen=True)
class Channel:
    width: float
    fft_size: int
    edge: int
    pilots: tuple

    @property
    def used(self):
        return np.array([k for k in range(-self.edge, self.edge + 1) if k != 0])

    @property
    def data(self):
        return np.array([k for k in self.used if k not in self.pilots])


CHANNELS = {
    1: Channel(1e6, 32, 13, (-7, 7)),
    2: Channel(2e6, 64, 28, (-21, -7, 7, 21)),
}


@dataclass
class OfdmSignal:
    """A record of data symbols, scaled to 1 mW average power, and the constellation it carries.

    scale takes a subcarrier of the record's FFT window back to the constellation's own size.
    """

    channel: Channel
    oversampling: int
    envelope: np.ndarray
    sent: np.ndarray
    seed: int
    scale: float

    @property
    def sample_rate(self):
        return self.channel.fft_size * self.oversampling * SUBCARRIER_SPACING

    @property
    def guard_samples(self):
        return self.channel.fft_size * self.oversampling // 4

    @property
    def useful_samples(self):
        return self.channel.fft_size * self.oversampling

    def at_power(self, dbm):
        """The record scaled to an average power of dbm."""
        return self.envelope * np.sqrt(10 ** (dbm / 10))


def channel(width_mhz):
    if width_mhz not in CHANNELS:
        raise MeasurementError(f"no S1G channel of {width_mhz} MHz here; choose from {sorted(CHANNELS)}")
    return CHANNELS[width_mhz]


def s1g_signal(width_mhz, symbols=SYMBOLS, seed=SEED, oversampling=OVERSAMPLING, transition=TRANSITION_TIME):
    """Data symbols of random 64-QAM on every data subcarrier and BPSK pilots of random polarity.

    Each symbol is shaped at both ends by a raised cosine of length transition, which overlaps
    the previous symbol inside its guard interval, so that the FFT window stays untouched. The
    record wraps around (the last symbol's tail overlaps the first one's start), and a transmit
    filter then band-limits it over the whole record: flat to PASS_MARGIN beyond the outer
    subcarrier and a raised cosine down to zero at the channel edge.
    """
    plan = channel(width_mhz)
    if symbols < 1 or oversampling < 1:
        raise MeasurementError("an OFDM record needs at least one symbol and an oversampling of at least 1")
    size = plan.fft_size * oversampling
    guard = size // 4
    length = size + guard
    ramp = int(round(transition * size * SUBCARRIER_SPACING))
    if not 0 <= ramp <= guard:
        raise MeasurementError(f"transition time {transition:g} s must lie within the {GUARD_TIME:g} s guard interval")

    # payload and pilots
    generator = np.random.default_rng(seed)
    points = generator.integers(0, QAM_ORDER, size=(symbols, plan.data.size))
    sent = QAM_LEVELS[points % 8] + 1j * QAM_LEVELS[points // 8]
    polarity = generator.choice([-1.0, 1.0], size=symbols)

    # subcarriers into an oversampled IFFT, one symbol a row
    bins = np.zeros((symbols, size), dtype=complex)
    bins[:, plan.data % size] = sent
    bins[:, np.array(plan.pilots) % size] = polarity[:, None]
    useful = np.fft.ifft(bins, axis=1)

    # guard interval in front, cyclic tail behind for the overlap
    extended = np.concatenate([useful[:, -guard:], useful, useful[:, :ramp]], axis=1)
    window = np.ones(length + ramp)
    if ramp:
        rise = 0.5 * (1 - np.cos(np.pi * (np.arange(ramp) + 0.5) / ramp))
        window[:ramp] = rise
        window[-ramp:] = 1 - rise
    extended *= window

    record = np.zeros(symbols * length, dtype=complex)
    for index, symbol in enumerate(extended):
        start = index * length
        record[start:start + length] += symbol[:length]
        tail = (start + length + np.arange(ramp)) % record.size
        record[tail] += symbol[length:]

    # The filter's response is longer than the guard interval, so it leaves an EVM floor near
    # -48 dB (1 MHz) and -53 dB (2 MHz) on the outer subcarriers, in exchange for a source
    # whose adjacent channels lie near -100 dBc and leave the regrowth to the amplifier.
    record = transmit_filter(record, plan, oversampling)

    rms = np.sqrt(np.mean(np.abs(record) ** 2))
    return OfdmSignal(plan, oversampling, record / rms, sent, seed, rms)


def transmit_filter(record, plan, oversampling):
    sample_rate = plan.fft_size * oversampling * SUBCARRIER_SPACING
    frequency = np.abs(np.fft.fftfreq(record.size, 1 / sample_rate))
    passband = plan.edge * SUBCARRIER_SPACING + PASS_MARGIN
    stopband = plan.width / 2
    share = np.clip((frequency - passband) / (stopband - passband), 0, 1)
    response = 0.5 * (1 + np.cos(np.pi * share))
    return np.fft.ifft(np.fft.fft(record) * response)


def peak_to_average_db(envelope):
    power = np.abs(envelope) ** 2
    return float(10 * np.log10(power.max() / power.mean()))


def power_spectrum(envelope, sample_rate, resolution=4e3):
    """Averaged periodogram with a Hann window and half-overlapped segments.

    Returns the frequencies (Hz, ascending, zero at the carrier) and the power density in mW/Hz,
    which sums to the average power of the envelope.
    """
    envelope = np.asarray(envelope, dtype=complex)
    segment = int(2 ** np.ceil(np.log2(sample_rate / resolution)))
    if envelope.size < 2 * segment:
        raise MeasurementError(
            f"a record of {envelope.size} samples is too short for a {resolution:g} Hz periodogram "
            f"({segment}-sample segments)")
    window = np.hanning(segment)
    step = segment // 2
    starts = np.arange(0, envelope.size - segment + 1, step)
    segments = np.stack([envelope[start:start + segment] for start in starts]) * window
    density = np.mean(np.abs(np.fft.fft(segments, axis=1)) ** 2, axis=0) / (sample_rate * np.sum(window ** 2))
    frequency = np.fft.fftfreq(segment, 1 / sample_rate)
    return np.fft.fftshift(frequency), np.fft.fftshift(density)


def band_power(frequency, density, low, high):
    """Power (mW) between low and high, with each bin counted by the share of its width inside the band."""
    frequency = np.asarray(frequency)
    step = frequency[1] - frequency[0]
    if low < frequency[0] - step / 2 or high > frequency[-1] + step / 2:
        raise MeasurementError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    overlap = np.clip(np.minimum(frequency + step / 2, high) - np.maximum(frequency - step / 2, low), 0, step)
    return float(np.sum(density * overlap))


def acpr_dbc(frequency, density, width, spacing=None):
    """Adjacent-channel power against the main channel, each over the channel width.

    Returns (worse, lower, upper) in dBc, with the adjacent channels one spacing (by default
    one channel width) below and above the carrier.
    """
    spacing = width if spacing is None else spacing
    main = band_power(frequency, density, -width / 2, width / 2)
    if main <= 0:
        raise MeasurementError("no power in the main channel")
    sides = []
    for centre in (-spacing, spacing):
        side = band_power(frequency, density, centre - width / 2, centre + width / 2)
        sides.append(10 * np.log10(max(side, 1e-300) / main))
    return max(sides), sides[0], sides[1]


def received_data(signal, received):
    """The data subcarriers of every symbol, taken from the FFT window after the guard interval."""
    received = np.asarray(received, dtype=complex)
    if received.shape != signal.envelope.shape:
        raise MeasurementError(
            f"received record has {received.size} samples, the sent one {signal.envelope.size}")
    symbols = signal.sent.shape[0]
    rows = received.reshape(symbols, signal.guard_samples + signal.useful_samples)
    spectrum = np.fft.fft(rows[:, signal.guard_samples:], axis=1)
    return spectrum[:, signal.channel.data % signal.useful_samples] * signal.scale


def evm(signal, received):
    """RMS error of the data subcarriers against the sent constellation after one best-fit complex gain.

    Returns (dB, percent, gain); the error is taken relative to the scaled constellation's average power.
    """
    data = received_data(signal, received).ravel()
    sent = signal.sent.ravel()
    gain = np.vdot(sent, data) / np.vdot(sent, sent).real
    if gain == 0:
        raise MeasurementError("nothing received on the data subcarriers")
    error = np.sum(np.abs(data - gain * sent) ** 2) / (abs(gain) ** 2 * np.sum(np.abs(sent) ** 2))
    error = max(float(error), 1e-30)
    return 10 * np.log10(error), 100 * np.sqrt(error), complex(gain)
