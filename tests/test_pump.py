import numpy as np
import pytest

from nahvel import measure, pump

SLOPE = 0.1e-15 / 1e-12          # 0.1 fC per ps, about 100 uA


def line(offsets_ps, zero_ps, slope=SLOPE):
    offsets = np.array(offsets_ps) * 1e-12
    return offsets, slope * (offsets - zero_ps * 1e-12)


# CHARGE

def test_charge_of_a_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time >= 2e-9) & (time < 2.5e-9), 100e-6, 0.0)
    assert pump.charge(time, current, 1e-9, 9e-9) == pytest.approx(50e-15, rel=1e-2)
    assert pump.charge(time, -current, 1e-9, 9e-9) == pytest.approx(-50e-15, rel=1e-2)


def test_charge_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        pump.charge(time, np.zeros_like(time), 5e-9, 12e-9)


# ZERO CROSSING

def test_zero_offset_known_line():
    offsets, charges = line([-200, -20, 20, 200], 12.0)
    assert pump.zero_offset(offsets, charges) == pytest.approx(12e-12, abs=1e-15)
    offsets, charges = line([-200, -20, 20, 200], -35.0)
    assert pump.zero_offset(offsets, charges) == pytest.approx(-35e-12, abs=1e-15)


def test_zero_offset_any_order():
    offsets, charges = line([200, -20, 20, -200], 7.5)
    assert pump.zero_offset(offsets, charges) == pytest.approx(7.5e-12, abs=1e-15)


def test_zero_offset_on_a_point():
    offsets, charges = line([-200, -20, 20, 200], 20.0)
    assert pump.zero_offset(offsets, charges) == pytest.approx(20e-12, abs=1e-15)


def test_zero_offset_rejects_a_falling_charge():
    offsets, charges = line([-200, -20, 20, 200], 5.0, slope=-SLOPE)
    with pytest.raises(measure.MeasureError):
        pump.zero_offset(offsets, charges)


def test_zero_offset_without_a_crossing_fails():
    offsets, charges = line([-200, -20, 20, 200], 400.0)
    with pytest.raises(measure.MeasureError):
        pump.zero_offset(offsets, charges)


def test_zero_offset_with_two_crossings_fails():
    offsets = np.array([-200, -20, 20, 200]) * 1e-12
    with pytest.raises(measure.MeasureError):
        pump.zero_offset(offsets, [-1e-15, 1e-15, -1e-15, 2e-15])


@pytest.mark.parametrize("offsets, charges", [
    ([0.0], [0.0]),
    ([-1e-12, 1e-12], [0.0]),
    ([-1e-12, 1e-12, 1e-12], [-1e-15, 1e-15, 2e-15]),
    ([-1e-12, float("nan")], [-1e-15, 1e-15]),
])
def test_zero_offset_garbled_input_fails(offsets, charges):
    with pytest.raises(measure.MeasureError):
        pump.zero_offset(offsets, charges)


# GAIN AT THE BALANCE

def test_balance_gain_takes_the_pair_around_the_balance():
    offsets = np.array([-30, 0, 30]) * 1e-12
    # steeper near the balance at 12 ps than below it
    charges = np.array([-3.0e-15, -1.2e-15, 1.8e-15])
    balance, gain = pump.balance_gain(offsets, charges)
    assert balance == pytest.approx(12e-12, abs=1e-15)
    assert gain == pytest.approx(100e-6, rel=1e-9)
    balance, gain = pump.balance_gain(offsets[::-1], charges[::-1])
    assert balance == pytest.approx(12e-12, abs=1e-15)
    assert gain == pytest.approx(100e-6, rel=1e-9)


def test_balance_gain_below_zero_uses_the_lower_pair():
    offsets = np.array([-30, 0, 30]) * 1e-12
    charges = np.array([-1.5e-15, 2.5e-15, 4.0e-15])
    balance, gain = pump.balance_gain(offsets, charges)
    assert balance == pytest.approx(-30e-12 + 1.5 / 4.0 * 30e-12, abs=1e-15)
    assert gain == pytest.approx(4.0e-15 / 30e-12, rel=1e-9)


def test_balance_gain_of_a_line_is_its_slope():
    offsets, charges = line([-30, 0, 30], -7.0, slope=2 * SLOPE)
    balance, gain = pump.balance_gain(offsets, charges)
    assert balance == pytest.approx(-7e-12, abs=1e-15)
    assert gain == pytest.approx(2 * SLOPE, rel=1e-9)


def test_balance_gain_on_a_point():
    offsets, charges = line([-30, 0, 30], 0.0)
    assert pump.balance_gain(offsets, charges)[1] == pytest.approx(SLOPE, rel=1e-9)


@pytest.mark.parametrize("charges", [
    [1e-15, 2e-15, 3e-15],          # no balance inside the offsets
    [3e-15, 0.5e-15, -2e-15],       # a pump that pushes the wrong way
    [-1e-15, float("nan"), 1e-15],
])
def test_balance_gain_without_a_rising_balance_fails(charges):
    with pytest.raises(measure.MeasureError):
        pump.balance_gain(np.array([-30, 0, 30]) * 1e-12, charges)


# SLOPES

def test_slope_ratio_of_a_straight_pump_is_one():
    offsets, charges = line([-200, -20, 20, 200], 10.0)
    assert pump.slope(offsets, charges, -200e-12, 200e-12) == pytest.approx(SLOPE, rel=1e-9)
    assert pump.slope_ratio(offsets, charges) == pytest.approx(1.0, rel=1e-9)


def test_slope_ratio_sees_a_dead_zone():
    offsets = np.array([-200, -20, 20, 200]) * 1e-12
    # flat within +-30 ps, then 0.1 fC/ps
    charges = SLOPE * np.sign(offsets) * np.maximum(np.abs(offsets) - 30e-12, 0)
    assert pump.slope_ratio(offsets, charges) == pytest.approx(0.0, abs=1e-12)
    charges = SLOPE * np.sign(offsets) * np.maximum(np.abs(offsets) - 10e-12, 0)
    # near: 2 fC over 40 ps, wide: 38 fC over 400 ps
    assert pump.slope_ratio(offsets, charges) == pytest.approx((2 / 40) / (38 / 400), rel=1e-9)


def test_slope_ratio_picks_measured_points_nearest_the_targets():
    offsets, charges = line([-193, -18, 23, 205], 30.0)
    assert pump.slope(offsets, charges, -20e-12, 20e-12) == pytest.approx(SLOPE, rel=1e-9)


def test_slope_ratio_of_a_reversed_pump_fails():
    offsets, charges = line([-200, -20, 20, 200], 0.0, slope=-SLOPE)
    with pytest.raises(measure.MeasureError):
        pump.slope_ratio(offsets, charges)


def test_slope_needs_points_near_both_targets():
    offsets, charges = line([-200, 200], 0.0)
    with pytest.raises(measure.MeasureError):
        pump.slope(offsets, charges, -20e-12, 20e-12)
    offsets, charges = line([-181, -1, 39, 219], 30.0)
    with pytest.raises(measure.MeasureError):
        pump.slope(offsets, charges, -20e-12, 20e-12)


# WORST OVER VTUNE

def test_worst_error_in_both_orders():
    assert pump.worst_error([12e-12, -34e-12, 20e-12]) == -34e-12
    assert pump.worst_error([20e-12, -34e-12, 12e-12]) == -34e-12
    assert pump.worst_error([-12e-12, 34e-12]) == 34e-12
    assert pump.worst_error([34e-12, -12e-12]) == 34e-12
    with pytest.raises(measure.MeasureError):
        pump.worst_error([])


def test_worst_ratio_in_both_orders():
    assert pump.worst_ratio([1.2, 0.7, 0.9]) == 0.7
    assert pump.worst_ratio([0.9, 0.7, 1.2]) == 0.7
    with pytest.raises(measure.MeasureError):
        pump.worst_ratio([])


# TONE AND SPUR

def ripple(amplitude, frequency=100e6, cycles=3, drift=0.0, phase=0.3, points=3001):
    time = np.linspace(0, cycles / frequency, points)
    value = 0.85 + drift * time + amplitude * np.sin(2 * np.pi * frequency * time + phase)
    value += 0.5 * amplitude * np.sin(4 * np.pi * frequency * time)
    return time, value


def test_tone_amplitude_known():
    time, value = ripple(1e-3)
    assert pump.tone(time, value, 100e6, 0, 30e-9) == pytest.approx(1e-3, rel=1e-3)
    time, value = ripple(2e-3)
    assert pump.tone(time, value, 100e6, 0, 30e-9) == pytest.approx(2e-3, rel=1e-3)


def test_tone_removes_a_drift():
    # 1 mV a cycle of drift would read as a large tone if it were left in
    time, value = ripple(50e-6, drift=1e-3 / 10e-9)
    assert pump.tone(time, value, 100e6, 0, 30e-9) == pytest.approx(50e-6, rel=1e-2)


def test_tone_on_uneven_steps():
    time, value = ripple(1e-3, points=20001)
    keep = np.sort(np.random.default_rng(1).choice(time.size - 2, 4000, replace=False) + 1)
    keep = np.concatenate(([0], keep, [time.size - 1]))
    assert pump.tone(time[keep], value[keep], 100e6, 0, 30e-9) == pytest.approx(1e-3, rel=1e-2)


@pytest.mark.parametrize("start, stop", [(0, 25e-9), (0, 10e-9), (5e-9, 40e-9)])
def test_tone_needs_whole_cycles_inside_the_run(start, stop):
    time, value = ripple(1e-3)
    with pytest.raises(measure.MeasureError):
        pump.tone(time, value, 100e6, start, stop)


def test_tone_garbled_input_fails():
    time, value = ripple(1e-3)
    value[10] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.tone(time, value, 100e6, 0, 30e-9)
    with pytest.raises(measure.MeasureError):
        pump.tone(time[::-1], value, 100e6, 0, 30e-9)
    with pytest.raises(measure.MeasureError):
        pump.tone(time, value[:-1], 100e6, 0, 30e-9)


def test_spur_known_answer():
    # 200 MHz/V and 1 mV: 200 kHz of deviation at 100 MHz, beta 2e-3, one sideband 1e-3
    assert pump.spur_dbc(200e6, 1e-3, 100e6) == pytest.approx(-60.0, abs=1e-9)
    assert pump.spur_dbc(200e6, 2e-3, 100e6) == pytest.approx(-60.0 + 20 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("gain, amplitude", [(0.0, 1e-3), (200e6, 0.0), (-200e6, 1e-3), (200e6, float("nan"))])
def test_spur_without_gain_or_ripple_fails(gain, amplitude):
    with pytest.raises(measure.MeasureError):
        pump.spur_dbc(gain, amplitude, 100e6)


def test_extrapolated_zero_beyond_either_end():
    offsets, charges = line([-200, -40, 40, 200], 300.0)
    assert pump.extrapolated_zero(offsets, charges) == pytest.approx(300e-12, abs=1e-15)
    offsets, charges = line([-200, -40, 40, 200], -260.0)
    assert pump.extrapolated_zero(offsets, charges) == pytest.approx(-260e-12, abs=1e-15)


def test_extrapolated_zero_needs_one_sign_and_a_rise():
    offsets, charges = line([-200, -20, 20, 200], 5.0)
    with pytest.raises(measure.MeasureError):
        pump.extrapolated_zero(offsets, charges)
    offsets, charges = line([-200, -20, 20, 200], 400.0, slope=-SLOPE)
    with pytest.raises(measure.MeasureError):
        pump.extrapolated_zero(offsets, charges)
