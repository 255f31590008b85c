import numpy as np
import pytest

from nahvel import measure


def square(period, duty=0.5, cycles=10, delay=0.0, points=200, low=0.0, high=1.8):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    value = np.where(phase < duty, high, low)
    return time, value


def ramp_wave(period, cycles=10, points=400):
    """A sine of known phase: rising mid crossings at k * period."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * time / period)


# FILES

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert np.allclose(data["time"], [0, 1e-9])
    assert np.allclose(data["v(b)"], [2, 4])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_short_row(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(vtune)"])


# EDGES

def test_crossings_of_sine_are_at_period_multiples():
    time, value = ramp_wave(312.5e-12)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert np.allclose(np.diff(rises), 312.5e-12, rtol=1e-4)
    assert np.allclose(rises[0], 312.5e-12, rtol=1e-3)
    assert np.allclose(falls[0], 0.5 * 312.5e-12, rtol=1e-3)


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_pulse_widths_duty():
    time, value = square(10e-9, duty=0.3)
    widths = measure.pulse_widths(time, value, 0.9)
    assert np.allclose(widths, 3e-9, rtol=0.02)


def test_full_swing_edges_ignore_small_glitch():
    time = np.linspace(0, 10, 1001)
    value = np.zeros_like(time)
    value[(time > 1) & (time < 2)] = 1.8
    value[(time > 4) & (time < 5)] = 1.0          # crosses the middle, never reaches 80%
    value[(time > 7) & (time < 8)] = 1.8
    edges = measure.full_swing_edges(time, value, 0.36, 1.44)
    assert edges.size == 2
    assert np.allclose(edges, [1.0, 7.0], atol=0.02)


def test_count_in_windows():
    edges = np.arange(0, 100) * 1.0 + 0.5
    counts = measure.count_in_windows(edges, [0, 32, 64, 96])
    assert list(counts) == [32, 32, 32]


def test_count_in_windows_needs_rising_bounds():
    with pytest.raises(measure.MeasureError):
        measure.count_in_windows([1, 2], [5, 3])


def test_edge_errors_sign_both_orders():
    reference = np.arange(10) * 10e-9
    late = measure.edge_errors(reference, reference + 50e-12)
    early = measure.edge_errors(reference, reference - 50e-12)
    assert np.allclose(late[1:], 50e-12)
    assert np.allclose(early[1:], -50e-12)


# AVERAGES AND LOCK

def test_average_of_square_is_half():
    time, value = square(10e-9, duty=0.5, low=0.0, high=2.0)
    assert measure.average(time, value, 0, 100e-9) == pytest.approx(1.0, rel=0.01)


def test_average_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0, 1], [1, 1], 0, 2)


def test_worst_in_both_orders():
    assert measure.worst([10e-12, -40e-12]) == -40e-12
    assert measure.worst([-40e-12, 10e-12]) == -40e-12
    assert measure.worst([40e-12, -10e-12]) == 40e-12
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_lock_state_locked_and_not():
    errors = np.full(30, 20e-12)
    vtune = np.full(30, 0.9)
    assert measure.lock_state(errors, vtune)[0]
    errors_late = errors.copy()
    errors_late[-3] = 120e-12
    assert not measure.lock_state(errors_late, vtune)[0]
    drifting = vtune + np.linspace(0, 5e-3, 30)
    assert not measure.lock_state(errors, drifting)[0]


def test_lock_state_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock_state(np.zeros(5), np.zeros(5))


def test_settling_time():
    times = np.arange(50) * 10e-9
    errors = np.where(times < 200e-9, 1e-9, 10e-12)
    assert measure.settling_time(times, errors) == pytest.approx(200e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, np.full(50, 1e-9))
