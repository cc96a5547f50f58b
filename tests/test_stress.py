import numpy as np
import pytest

from padriver.stress import cascode_headroom, cell_device, extreme, mean, share_below, source_headroom, stack_peaks
from padriver.waveforms import MeasurementError

TIME = np.linspace(0, 10e-6, 10001)
SINE = 0.5 + 0.8 * np.sin(2 * np.pi * TIME / 1e-6)


def test_extremes_and_mean_of_a_known_sine():
    assert extreme(TIME, SINE, 2e-6, 4e-6, "max") == pytest.approx(1.3, abs=1e-6)
    assert extreme(TIME, SINE, 2e-6, 4e-6, "min") == pytest.approx(-0.3, abs=1e-6)
    assert mean(TIME, SINE, 2e-6, 4e-6) == pytest.approx(0.5, abs=1e-5)
    # half a step either side, so the window holds the samples from 2 to 4 us
    assert mean(TIME, 3 - TIME / 1e-6, 1.9995e-6, 4.0005e-6) == pytest.approx(0.0, abs=1e-9)


def test_window_outside_the_record_fails():
    for start, stop in ((8e-6, 12e-6), (-2e-6, 2e-6)):
        with pytest.raises(MeasurementError):
            extreme(TIME, SINE, start, stop, "max")
        with pytest.raises(MeasurementError):
            mean(TIME, SINE, start, stop)


def test_non_finite_samples_fail():
    holed = SINE.copy()
    holed[3000] = np.nan
    with pytest.raises(MeasurementError):
        extreme(TIME, holed, 2e-6, 4e-6, "max")
    with pytest.raises(MeasurementError):
        extreme(TIME, holed, 2e-6, 4e-6, "min")
    with pytest.raises(MeasurementError):
        mean(TIME, holed, 2e-6, 4e-6)


def below_sine(offset, amplitude):
    """Share of a period in which offset + amplitude sin lies below zero."""
    return 0.5 - np.arcsin(np.clip(offset / amplitude, -1, 1)) / np.pi


def test_share_below_of_a_known_sine():
    assert share_below(TIME, SINE - 0.1, 0.0, 2e-6, 4e-6) == pytest.approx(1 / 3, abs=1e-4)
    assert share_below(TIME, SINE, np.full(TIME.size, 0.9), 2e-6, 4e-6) == pytest.approx(2 / 3, abs=1e-4)


def test_share_below_weights_time_not_samples():
    # ten times denser where the sine is low, as a simulator's steps would be
    coarse = np.linspace(0, 2e-6, 401)
    fine = np.linspace(0, 2e-6, 4001)
    low = np.sin(2 * np.pi * fine / 1e-6) < 0
    time = np.union1d(coarse, fine[low])
    signal = np.sin(2 * np.pi * time / 1e-6)
    assert share_below(time, signal, 0.0, 0.0, 2e-6) == pytest.approx(0.5, abs=2e-3)


def test_share_below_with_bad_input_fails():
    holed = np.full(TIME.size, 0.9)
    holed[3000] = np.inf
    with pytest.raises(MeasurementError):
        share_below(TIME, SINE, holed, 2e-6, 4e-6)
    with pytest.raises(MeasurementError):
        share_below(TIME, SINE, 0.0, 8e-6, 12e-6)


# a stack whose two sides swing unequally: drain, cascode node and CS gate amplitudes
STRONG = {"drain": 2.0, "node": 0.5, "gate": 1.0}
WEAK = {"drain": 1.4, "node": 0.7, "gate": 0.8}
CLOCK = np.linspace(0, 4e-9, 4001)
CARRIER = np.sin(2 * np.pi * CLOCK / 1e-9)
WINDOW = (1e-9, 3e-9)


def stack(positive, negative, vdsat=(1.35, 1.8, 1.35, 1.8)):
    waves = {"time": CLOCK, "v(vss_pad)": np.zeros(CLOCK.size)}
    for side, swing, sign in (("p", positive, 1), ("n", negative, -1)):
        waves[f"v(xdut.xpc.cg1{side})"] = np.full(CLOCK.size, 2.7)
        waves[f"v(xdut.xpc.cg2{side})"] = np.full(CLOCK.size, 2.4)
        waves[f"v(xdut.dr{side})"] = 3.3 + sign * swing["drain"] * CARRIER
        waves[f"v(xdut.xpc.csd{side})"] = 1.2 + sign * swing["node"] * CARRIER
        waves[f"v(xdut.pcg{side})"] = 0.9 + sign * swing["gate"] * CARRIER
    for index, level in zip((3, 5, 4, 6), vdsat):
        waves[cell_device(index, "vdss")] = np.full(CLOCK.size, level)
    for index in (1, 2):
        waves[cell_device(index, "vdss")] = np.full(CLOCK.size, 0.9)
    return waves


def test_stack_peaks_take_the_worse_side_in_either_order():
    expected = {
        "vds_cs": 1.2 + 0.7, "vgd_cs": 0.3 + 0.5, "vgs_cs": 0.9 + 1.0,
        "vds_cg1": 2.1 + 1.5, "vgd_cg1": 0.6 + 2.0, "vgs_cg1": 1.5 + 0.7,
        "vds_cg2": 2.1 + 1.5, "vgd_cg2": 0.9 + 2.0, "vgs_cg2": 1.2 + 0.7,
    }
    for positive, negative in ((STRONG, WEAK), (WEAK, STRONG)):
        peaks = stack_peaks(stack(positive, negative), WINDOW)
        assert peaks == pytest.approx(expected, abs=1e-5)


# vds swings 1.5 V on the strong side and 0.7 V on the weak one, about 2.1 V; the
# saturation voltages are those of CG1 and CG2 on the strong side, then on the weak side
HEADROOM_CASES = [
    ((1.35, 1.8, 1.35, 1.8), 1 / 3, below_sine(0.3, 1.5)),
    ((1.35, 1.35, 1.35, 2.0), 1 / 3, below_sine(0.1, 0.7)),
]


@pytest.mark.parametrize("vdsat, cg1_share, cg2_share", HEADROOM_CASES)
def test_cascode_headroom_takes_the_worse_side_in_either_order(vdsat, cg1_share, cg2_share):
    strong, weak = vdsat[:2], vdsat[2:]
    for waves in (stack(STRONG, WEAK, strong + weak), stack(WEAK, STRONG, weak + strong)):
        figures = cascode_headroom(waves, WINDOW)
        assert figures["cg1"] == pytest.approx((0.6, cg1_share), abs=1e-4)
        assert figures["cg2"] == pytest.approx((0.6, cg2_share), abs=1e-4)


def test_stack_with_a_missing_or_garbled_vector_fails():
    waves = stack(STRONG, WEAK)
    del waves[cell_device(6, "vdss")]
    with pytest.raises(MeasurementError):
        cascode_headroom(waves, WINDOW)
    waves = stack(STRONG, WEAK)
    waves["v(xdut.drn)"][2000] = np.nan
    with pytest.raises(MeasurementError):
        stack_peaks(waves, WINDOW)
    with pytest.raises(MeasurementError):
        cascode_headroom(waves, WINDOW)


def test_source_headroom_takes_the_worse_side_in_either_order():
    # against 0.9 V of saturation, the strong side's node swings 1.2 +- 0.5 V and the weak side's 1.2 +- 0.7 V
    for positive, negative in ((STRONG, WEAK), (WEAK, STRONG)):
        least, share = source_headroom(stack(positive, negative), WINDOW)
        assert least == pytest.approx(1.2 - 0.7 - 0.9, abs=1e-5)
        assert share == pytest.approx(below_sine(0.3, 0.7), abs=1e-4)


def test_source_headroom_with_a_missing_or_garbled_vector_fails():
    waves = stack(STRONG, WEAK)
    del waves[cell_device(2, "vdss")]
    with pytest.raises(MeasurementError):
        source_headroom(waves, WINDOW)
    waves = stack(STRONG, WEAK)
    waves["v(xdut.xpc.csdp)"][2000] = np.nan
    with pytest.raises(MeasurementError):
        source_headroom(waves, WINDOW)
