import pytest

from benches import drift
from nahvel import measure

POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)


def line(volts, at_045=3.1e9, gain=200e6):
    return [at_045 + gain * (volt - 0.45) for volt in volts]


def test_lock_voltage_inside():
    assert drift.lock_voltage(POINTS, line(POINTS)) == pytest.approx(0.95, abs=1e-3)
    assert drift.lock_voltage(POINTS, line(POINTS, gain=100e6)) == pytest.approx(1.45, abs=1e-3)


def test_lock_voltage_any_point_order():
    shuffled = (1.05, 0.45, 1.25, 0.85, 0.65)
    assert drift.lock_voltage(shuffled, line(shuffled)) == pytest.approx(0.95, abs=1e-3)
    backwards = POINTS[::-1]
    assert drift.lock_voltage(backwards, line(backwards)) == pytest.approx(0.95, abs=1e-3)


def test_lock_voltage_beyond_the_top():
    # the band ends at 3.16 GHz, so 3.2 GHz lies 0.2 V past the window
    assert drift.lock_voltage(POINTS, line(POINTS, at_045=3.0e9)) == pytest.approx(1.45, abs=1e-3)


def test_lock_voltage_below_the_bottom():
    assert drift.lock_voltage(POINTS, line(POINTS, at_045=3.24e9)) == pytest.approx(0.25, abs=1e-3)


def test_lock_voltage_falling_curve_fails():
    with pytest.raises(measure.MeasureError):
        drift.lock_voltage(POINTS, line(POINTS, gain=-200e6))


def test_lock_voltage_missing_point_fails():
    with pytest.raises(measure.MeasureError):
        drift.lock_voltage(POINTS, line(POINTS)[:4])
