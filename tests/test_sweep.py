import numpy as np
import pytest

from padriver.sweep import stage_changes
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
