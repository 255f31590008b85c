import numpy as np
import pytest

from nahvel import lock, measure


def write_run(path, error_of_cycle, vtune_of_time, cycles=40, period=10e-9, points=100):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    ref = 0.9 + 0.9 * np.sin(2 * np.pi * time / period - np.pi / 2)
    # divided clock: the same wave shifted by the cycle's error
    shift = np.array([error_of_cycle(int(t // period)) for t in time])
    div = 0.9 + 0.9 * np.sin(2 * np.pi * (time - shift) / period - np.pi / 2)
    vtune = vtune_of_time(time)
    rows = np.column_stack([time, ref, div, vtune])
    with open(path, "w") as handle:
        handle.write(" time v(ref) v(fdiv) v(vtune)\n")
        np.savetxt(handle, rows)


def test_locked_run(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, lambda cycle: 20e-12, lambda t: np.full_like(t, 0.85))
    result = lock.analyse(path, 1.8, div="v(fdiv)")
    assert result["locked"] == 1
    assert result["final_error_ps"] == pytest.approx(20, abs=1)


def test_divider_early_is_negative(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, lambda cycle: -30e-12, lambda t: np.full_like(t, 0.85))
    result = lock.analyse(path, 1.8, div="v(fdiv)")
    assert result["final_error_ps"] == pytest.approx(-30, abs=1)


def test_settling_error_not_locked(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, lambda cycle: 100e-12 if cycle > 30 else 0.0, lambda t: np.full_like(t, 0.85))
    assert lock.analyse(path, 1.8, div="v(fdiv)")["locked"] == 0


def test_drifting_vtune_not_locked(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, lambda cycle: 0.0, lambda t: 0.85 + t * 2e4)       # 20 mV/us
    result = lock.analyse(path, 1.8, div="v(fdiv)")
    assert result["locked"] == 0
    assert result["vtune_drift_mv"] == pytest.approx(3.8, rel=0.1)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, lambda cycle: 0.0, lambda t: np.full_like(t, 0.85))
    with pytest.raises(measure.MeasureError):
        lock.analyse(path, 1.8)          # no v(div) column


# TEN CYCLES ON TRANSISTORS

VDD = 1.8
START = 30e-9


def edge_wave(time, rises, width):
    """Pulses of the given width rising through mid-supply at rises, 5 ps edges."""
    value = np.zeros_like(time)
    for rise in rises:
        near = slice(np.searchsorted(time, rise - 50e-12), np.searchsorted(time, rise + width + 50e-12))
        value[near] += 0.5 * (np.tanh((time[near] - rise) / 5e-12) - np.tanh((time[near] - rise - width) / 5e-12))
    return VDD * np.clip(value, 0, 1)


def branch(walk_per_cycle, up=60e-12, down=10e-12, c1_slope=0.0, skip_clock=None, extra_clock=None):
    time = np.arange(START - 2e-9, START + 120e-9, 1e-12)
    ref = START + 4e-9 + np.arange(13) * 10e-9
    div = ref + 50e-12 + np.arange(13) * walk_per_cycle
    clock = [div[0] - 10e-9 + index * 10e-9 / 32 for index in range(32 * 13)]
    if skip_clock is not None:
        clock = [edge for edge in clock if abs(edge - skip_clock) > 1e-12]
    if extra_clock is not None:
        clock = sorted(clock + [extra_clock])
    return {
        "time": time,
        "v(ref)": edge_wave(time, ref, 5e-9),
        "v(fdiv)": edge_wave(time, div, 5e-9),
        "v(conv_clk)": edge_wave(time, clock, 100e-12),
        "v(xpll.up)": edge_wave(time, ref[:11], up) if up else np.zeros_like(time),
        "v(xpll.dn)": edge_wave(time, ref[:11], down) if down else np.zeros_like(time),
        "v(xpll.xlpf.zero)": 0.9 + c1_slope * (time - time[0]),
    }


def test_held_lock_right_correction():
    acting = branch(-2e-12, c1_slope=1e4)
    idle = branch(1e-12, up=0, down=0)
    result = lock.held_lock(acting, idle, VDD, START, 50e-12)
    assert result["holds_lock"] == 1
    assert result["count_min"] == result["count_max"] == 32
    assert result["correction_ps"] == pytest.approx(-30, abs=0.5)
    assert result["error_walk_idle_ps"] == pytest.approx(10, abs=0.5)
    assert result["error_first_ps"] == pytest.approx(50, abs=0.5)
    assert result["net_up_ps"] == pytest.approx(55, abs=1)
    assert result["c1_step_mv"] > 0


def test_held_lock_runs_swapped():
    acting = branch(1e-12, c1_slope=0.0)
    idle = branch(-2e-12, up=0, down=0, c1_slope=1e4)
    result = lock.held_lock(acting, idle, VDD, START, 50e-12)
    assert result["correction_ps"] == pytest.approx(30, abs=0.5)
    assert result["holds_lock"] == 0


def test_held_lock_wrong_pump_sign():
    acting = branch(-2e-12, up=10e-12, down=60e-12, c1_slope=1e4)
    idle = branch(1e-12, up=0, down=0)
    result = lock.held_lock(acting, idle, VDD, START, 50e-12)
    assert result["net_up_ps"] == pytest.approx(-55, abs=1)
    assert result["holds_lock"] == 0


def test_held_lock_counts_both_orders():
    idle = branch(0.0, up=0, down=0)
    first = START + 4e-9 + 50e-12
    missing_early = branch(-2e-12, c1_slope=1e4, skip_clock=first + 2 * 10e-9 / 32,
                           extra_clock=first + 7 * 10e-9 + 0.5 * 10e-9 / 32)
    result = lock.held_lock(missing_early, idle, VDD, START, 50e-12)
    assert (result["count_min"], result["count_max"]) == (31, 33)
    assert result["holds_lock"] == 0
    missing_late = branch(-2e-12, c1_slope=1e4, skip_clock=first + 7 * 10e-9 + 2 * 10e-9 / 32,
                          extra_clock=first + 0.5 * 10e-9 / 32)
    result = lock.held_lock(missing_late, idle, VDD, START, 50e-12)
    assert (result["count_min"], result["count_max"]) == (31, 33)


def test_held_lock_missing_column_fails():
    acting = branch(-2e-12, c1_slope=1e4)
    del acting["v(conv_clk)"]
    with pytest.raises(measure.MeasureError):
        lock.held_lock(acting, branch(0.0, up=0, down=0), VDD, START, 50e-12)


def test_held_lock_short_run_fails():
    acting = branch(-2e-12, c1_slope=1e4)
    short = {name: values[:60000] for name, values in acting.items()}
    with pytest.raises(measure.MeasureError):
        lock.held_lock(short, branch(0.0, up=0, down=0), VDD, START, 50e-12)
