import numpy as np
import pytest

from padriver.stress import cell_device
from padriver.sweep import Level, split_error, stage_changes, verify_channel_current
from padriver.waveforms import MeasurementError


class Stub:
    """A level with the phasors of a two-stage chain."""

    def __init__(self, pin_dbm, gate, drain):
        self.pin_dbm = pin_dbm
        self.phasors = {"source": -1j, "gate": gate, "drain": drain}

    def stage(self, name):
        if name not in self.phasors:
            raise MeasurementError(name)
        return self.phasors[name]


PIN = np.arange(-20.0, 1.0, 1.0)
CHAIN = {"first": ("source", "gate"), "second": ("gate", "drain"), "whole": ("source", "drain")}


def sweep(first_deg, second_deg, second_db):
    levels = []
    for pin, a, b, g in zip(PIN, first_deg, second_deg, second_db):
        gate = 3 * np.exp(1j * np.radians(40 + a))
        drain = gate * 10 ** ((20 + g) / 20) * np.exp(1j * np.radians(170 + b))
        levels.append(Stub(pin, gate, drain))
    return levels


def test_opposite_stages_cancel_in_the_whole_chain():
    rise = np.linspace(0, 8, PIN.size)
    figures = stage_changes(sweep(rise, -rise, np.zeros(PIN.size)), CHAIN, PIN, -4.0)
    largest, at_point, gain = figures["first"]
    assert at_point == pytest.approx(6.4, abs=1e-6)
    assert largest == pytest.approx(6.4, abs=1e-6)
    assert figures["second"][1] == pytest.approx(-6.4, abs=1e-6)
    assert figures["second"][0] == pytest.approx(6.4, abs=1e-6)
    assert figures["whole"][0] == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.0, abs=1e-9)


def test_gain_change_has_its_sign_and_size():
    drop = np.linspace(0, -2, PIN.size)
    figures = stage_changes(sweep(np.zeros(PIN.size), np.zeros(PIN.size), drop), CHAIN, PIN, 0.0)
    assert figures["second"][2] == pytest.approx(-2.0, abs=1e-6)
    assert figures["first"][2] == pytest.approx(0.0, abs=1e-9)


def test_phase_through_180_degrees_is_unwrapped():
    rise = np.linspace(0, 20, PIN.size)
    levels = sweep(rise, np.zeros(PIN.size), np.zeros(PIN.size))
    figures = stage_changes(levels, {"whole": ("source", "drain")}, PIN, 0.0)
    assert figures["whole"][1] == pytest.approx(20.0, abs=1e-6)


def test_stage_not_saved_fails():
    levels = sweep(np.zeros(PIN.size), np.zeros(PIN.size), np.zeros(PIN.size))
    with pytest.raises(MeasurementError):
        stage_changes(levels, {"tank": ("source", "tank")}, PIN, 0.0)


SPLIT = {"whole": ("gate", "drain"), "first": ("gate", "current"), "second": ("current", "drain")}


def test_split_error_is_the_parts_less_the_whole():
    figures = {"first": (9.0, 2.0, -0.5), "second": (9.0, 3.0, -0.25), "whole": (9.0, 4.5, -1.0)}
    assert split_error(figures, SPLIT, ("first", "second"), "whole") == pytest.approx((0.5, 0.25))


def test_split_error_of_a_chain_that_adds_up_is_zero():
    rise = np.linspace(0, 8, PIN.size)
    figures = stage_changes(sweep(rise, 2 * rise, -rise / 4), CHAIN, PIN, -4.0)
    assert figures["whole"][1] == pytest.approx(19.2, abs=1e-6)
    assert split_error(figures, CHAIN, ("first", "second"), "whole") == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("parts", [("second", "first"), ("first",), (), ("first", "third")])
def test_split_error_of_parts_that_do_not_join_fails(parts):
    figures = {name: (0.0, 1.0, 0.0) for name in SPLIT}
    with pytest.raises(MeasurementError):
        split_error(figures, SPLIT, parts, "whole")


def test_split_error_without_figures_fails():
    with pytest.raises(MeasurementError):
        split_error({"first": (0.0, 1.0, 0.0), "whole": (0.0, 1.0, 0.0)}, SPLIT, ("first", "second"), "whole")


IDLE = np.linspace(0, 100e-9, 1001)


def idle_waves(positive_a, negative_a, supply_a):
    return {"time": IDLE, cell_device(1, "ids"): np.full(IDLE.size, positive_a),
            cell_device(2, "ids"): np.full(IDLE.size, negative_a), "i(vsup_vddpa)": np.full(IDLE.size, -supply_a)}


def test_channel_current_matches_the_supply():
    assert verify_channel_current(idle_waves(7e-3, 7.1e-3, 14.2e-3), (10e-9, 90e-9)) == pytest.approx(14.1e-3)


@pytest.mark.parametrize("positive_a, negative_a, supply_a", [
    (7e-3 / 90, 7e-3 / 90, 14e-3),
    (7e-3, 0.0, 14e-3),
    (7e-3, 7e-3, -14e-3),
])
def test_channel_current_off_the_supply_fails(positive_a, negative_a, supply_a):
    with pytest.raises(MeasurementError):
        verify_channel_current(idle_waves(positive_a, negative_a, supply_a), (10e-9, 90e-9))


def test_channel_current_not_saved_fails():
    waves = idle_waves(7e-3, 7e-3, 14e-3)
    del waves[cell_device(2, "ids")]
    with pytest.raises(MeasurementError):
        verify_channel_current(waves, (10e-9, 90e-9))


def level_waves(frequency):
    time = np.linspace(0, 20 / frequency, 4001)
    carrier = np.cos(2 * np.pi * frequency * time)
    waves = {"time": time, "v(rfout_pad)": 0.5 * carrier, "v(xdut.pcgp)": carrier}
    for index, current in ((3, 1e-3), (5, 2e-3), (4, -1e-3), (6, -2e-3)):
        waves[cell_device(index, "ids")] = current * carrier
    return waves


def test_cg_channel_is_both_devices_of_p_less_both_of_n():
    frequency = 1e9
    waves = level_waves(frequency)
    level = Level(waves, 0.0, 20 / frequency, 0.1, frequency)
    assert level.stage("cg_channel") == pytest.approx(6e-3, abs=1e-6)

    del waves[cell_device(6, "ids")]
    level = Level(waves, 0.0, 20 / frequency, 0.1, frequency)
    with pytest.raises(MeasurementError):
        level.stage("cg_channel")


def test_predriver_channel_is_p_less_n():
    frequency = 1e9
    waves = level_waves(frequency)
    carrier = waves["v(xdut.pcgp)"]
    waves["@n.xdut.xpd.xm1.nsg13_hv_nmos[ids]"] = 3e-3 * carrier
    waves["@n.xdut.xpd.xm2.nsg13_hv_nmos[ids]"] = -1e-3 * carrier
    level = Level(waves, 0.0, 20 / frequency, 0.1, frequency)
    assert level.stage("pd_channel") == pytest.approx(4e-3, abs=1e-6)
