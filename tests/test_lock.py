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
