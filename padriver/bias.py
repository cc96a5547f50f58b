"""The bias check that every bench but startup makes before it measures."""

from . import design, stress
from .waveforms import MeasurementError, column

IDLE_MIN_A = 10e-3


class BiasError(MeasurementError):
    """The amplifier was not biased, so the run measures nothing."""


def verify(idle_a, reference_a, design_reference_a):
    if not idle_a >= IDLE_MIN_A:
        raise BiasError(f"idle supply current {1e3 * idle_a:.3f} mA is under {1e3 * IDLE_MIN_A:.0f} mA")
    if not reference_a >= design_reference_a / 2:
        raise BiasError(
            f"reference current {1e6 * reference_a:.2f} uA is under half its design value "
            f"{1e6 * design_reference_a:.1f} uA")


def supply_current(waves, window):
    """Mean current drawn from VDD and VDDPA together over a window, in A."""
    supply = -(column(waves, "i(vsup_vdd)") + column(waves, "i(vsup_vddpa)"))
    return stress.mean(waves["time"], supply, *window)


def supply_change_pct(idle_a, idle_low_a):
    """Change of the idle current from the lowered supply to the full one, in % of the latter (signed)."""
    if not (idle_a > 0 and idle_low_a > 0):
        raise MeasurementError(f"idle currents {idle_a!r} A and {idle_low_a!r} A are not both positive")
    return 100 * (idle_a - idle_low_a) / idle_a


def verify_window(waves, window):
    """Check the idle supply and reference current over a window of a transient; returns both in A."""
    idle = supply_current(waves, window)
    reference = stress.mean(waves["time"], column(waves, "v(xdut.xbias.rs)"), *window) / design.REFERENCE_OHM
    verify(idle, reference, design.REFERENCE_DESIGN_A)
    return idle, reference
