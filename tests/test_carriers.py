"""The balance's carriers read from synthetic pulses with known answers."""

import numpy as np
import pytest

from nahvel import measure, pump


def pulses(rise, fall, step=1e-12, stop=10e-9):
    time = np.arange(0, stop, step)
    value = np.where((time >= rise) & (time < fall), 1.8, 0.0)
    return time, value


def test_skew_and_overlap_known():
    time, up = pulses(2.010e-9, 2.320e-9)
    _, down = pulses(2.000e-9, 2.310e-9)
    skew, overlap = pump.skew_and_overlap(time, up, down, 0.9, 1e-9, 4e-9)
    assert skew == pytest.approx(10e-12, abs=1.5e-12)
    assert overlap == pytest.approx(300e-12, abs=1.5e-12)
    # in the other order the skew changes sign and the overlap stays
    skew, overlap = pump.skew_and_overlap(time, down, up, 0.9, 1e-9, 4e-9)
    assert skew == pytest.approx(-10e-12, abs=1.5e-12)
    assert overlap == pytest.approx(300e-12, abs=1.5e-12)


def test_skew_reads_the_first_pulse_in_the_window():
    time = np.arange(0, 10e-9, 1e-12)
    up = np.where(((time >= 2e-9) & (time < 2.3e-9)) | ((time >= 6e-9) & (time < 6.3e-9)), 1.8, 0.0)
    down = np.where(((time >= 2.05e-9) & (time < 2.3e-9)) | ((time >= 6e-9) & (time < 6.3e-9)), 1.8, 0.0)
    skew, _ = pump.skew_and_overlap(time, up, down, 0.9, 5e-9, 7e-9)
    assert skew == pytest.approx(0, abs=1.5e-12)


def test_pulses_that_do_not_overlap_fail():
    time, up = pulses(2e-9, 2.2e-9)
    _, down = pulses(3e-9, 3.2e-9)
    with pytest.raises(measure.MeasureError):
        pump.skew_and_overlap(time, up, down, 0.9, 1e-9, 4e-9)


def test_missing_pulse_fails():
    time, up = pulses(2e-9, 2.2e-9)
    with pytest.raises(measure.MeasureError):
        pump.first_pulse(time, up, 0.9, 5e-9, 8e-9)
    time, stuck = pulses(2e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        pump.first_pulse(time, stuck, 0.9, 1e-9, 4e-9)


def test_mismatch_sign_and_size():
    assert pump.mismatch_pct(101e-6, 99e-6) == pytest.approx(2.0)
    assert pump.mismatch_pct(99e-6, 101e-6) == pytest.approx(-2.0)
    with pytest.raises(measure.MeasureError):
        pump.mismatch_pct(0.0, 100e-6)


def test_spur_of_balance_known():
    # 100 uA for 10 ps each 10 ns: 1 fC, fundamental 0.2 uA; on 1 kOhm 0.2 mV; at 200 MHz/V a
    # deviation of 40 kHz, one sideband 20 kHz over 100 MHz: -74 dBc
    spur = pump.spur_of_balance(10e-12, 100e-6, 1e3, 200e6, 100e6)
    assert spur == pytest.approx(20 * np.log10(200e6 * 0.2e-3 / 2e8), abs=1e-9)
    assert pump.spur_of_balance(-20e-12, 100e-6, 1e3, 200e6, 100e6) == pytest.approx(spur + 20 * np.log10(2))
    with pytest.raises(measure.MeasureError):
        pump.spur_of_balance(0.0, 100e-6, 1e3, 200e6, 100e6)
