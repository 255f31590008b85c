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


# STEERING SWITCHES

def gate(on, off, active, step=1e-12, stop=10e-9, low=0.0, high=1.8):
    """A gate that sits at its inactive level and goes to its active one from on to off."""
    time = np.arange(0, stop, step)
    inside = (time >= on) & (time < off)
    if active == "high":
        return time, np.where(inside, high, low)
    return time, np.where(inside, low, high)


def test_gate_pulse_of_either_level():
    time, value = gate(2.1e-9, 2.5e-9, "low")
    on, off = pump.gate_pulse(time, value, "low", 1e-9, 4e-9)
    assert on == pytest.approx(2.1e-9, abs=1.5e-12)
    assert off == pytest.approx(2.5e-9, abs=1.5e-12)
    time, value = gate(2.2e-9, 2.3e-9, "high")
    on, off = pump.gate_pulse(time, value, "high", 1e-9, 4e-9)
    assert (on, off) == (pytest.approx(2.2e-9, abs=1.5e-12), pytest.approx(2.3e-9, abs=1.5e-12))


def test_gate_pulse_times_at_mid_swing():
    # a ramp from 0.4 to 1.4 V crosses its own middle, 0.9 V, halfway up
    time = np.arange(0, 10e-9, 1e-12)
    value = np.interp(time, [0, 2e-9, 2.2e-9, 3e-9, 3.2e-9], [0.4, 0.4, 1.4, 1.4, 0.4])
    on, off = pump.gate_pulse(time, value, "high", 1e-9, 5e-9)
    assert on == pytest.approx(2.1e-9, abs=1.5e-12)
    assert off == pytest.approx(3.1e-9, abs=1.5e-12)


def test_gate_pulse_fails_on_a_wrong_level_or_a_still_gate():
    time, value = gate(2e-9, 2.5e-9, "low")
    with pytest.raises(measure.MeasureError):
        pump.gate_pulse(time, value, "on", 1e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        pump.gate_pulse(time, np.full_like(time, 1.8), "low", 1e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        pump.gate_pulse(time, value, "low", 20e-9, 30e-9)
    # read as active high, the low pulse's rise comes first and no pulse falls inside the run
    time, value = gate(2e-9, 2.5e-9, "low", stop=4e-9)
    with pytest.raises(measure.MeasureError):
        pump.gate_pulse(time, value, "high", 2.2e-9, 3.9e-9)


def test_switch_pulse_takes_the_mean_of_its_gates():
    time, n_gate = gate(2.00e-9, 2.40e-9, "high")
    _, p_gate = gate(2.02e-9, 2.46e-9, "low")
    on, off = pump.switch_pulse(time, [(n_gate, "high"), (p_gate, "low")], 1e-9, 4e-9)
    assert on == pytest.approx(2.01e-9, abs=1.5e-12)
    assert off == pytest.approx(2.43e-9, abs=1.5e-12)
    with pytest.raises(measure.MeasureError):
        pump.switch_pulse(time, [], 1e-9, 4e-9)


def test_switch_width_known_and_in_both_orders():
    # up 300 ps and its switch 330 ps; dn 290 ps and its switch 310 ps: (30) - (20) = 10 ps
    time, up = pulses(2.000e-9, 2.300e-9)
    _, down = pulses(2.010e-9, 2.300e-9)
    _, up_gate = gate(2.100e-9, 2.430e-9, "low")
    _, down_gate = gate(2.120e-9, 2.430e-9, "high")
    width = pump.switch_width(time, [(up_gate, "low")], up, [(down_gate, "high")], down, 0.9, 1e-9, 4e-9)
    assert width == pytest.approx(10e-12, abs=3e-12)
    width = pump.switch_width(time, [(down_gate, "high")], down, [(up_gate, "low")], up, 0.9, 1e-9, 4e-9)
    assert width == pytest.approx(-10e-12, abs=3e-12)


def test_switch_width_fails_without_a_gate_pulse():
    time, up = pulses(2.0e-9, 2.3e-9)
    _, down = pulses(2.0e-9, 2.3e-9)
    still = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError):
        pump.switch_width(time, [(still, "low")], up, [(up, "high")], down, 0.9, 1e-9, 4e-9)


# CURRENTS AND SETTLING

def test_current_term_known_and_signed():
    # 1% more up current over a 300 ps overlap is 3 ps at the mean current
    assert pump.current_term(100.5e-6, 99.5e-6, 300e-12) == pytest.approx(3e-12)
    assert pump.current_term(99.5e-6, 100.5e-6, 300e-12) == pytest.approx(-3e-12)
    for up, down, overlap in ((0.0, 100e-6, 300e-12), (100e-6, -1e-6, 300e-12), (100e-6, 100e-6, 0.0)):
        with pytest.raises(measure.MeasureError):
            pump.current_term(up, down, overlap)


def test_settled_mean_and_its_drift():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.7 + 0.02 * np.exp(-time / 0.5e-9)
    late, drift = pump.settled_mean(time, value, (2e-9, 3e-9), (3e-9, 4e-9))
    assert late == pytest.approx(0.7 + 0.02 * 0.5 * (np.exp(-6) - np.exp(-8)), rel=1e-4)
    assert drift < 0 and abs(drift) == pytest.approx(0.02 * 0.5 * (1 - np.exp(-2)) ** 2 * np.exp(-4), rel=1e-2)
    with pytest.raises(measure.MeasureError):
        pump.settled_mean(time, value, (2e-9, 3e-9), (3e-9, 5e-9))


# NODE CAPACITANCE

def test_flat_capacitance_reads_the_middle():
    assert pump.flat_capacitance([3e9, 5e9, 1e10], [310e-15, 308e-15, 309e-15]) == pytest.approx(308e-15)
    assert pump.flat_capacitance([3e9, 5e9, 1e10], [160e-15, 162e-15, 163e-15]) == pytest.approx(162e-15)


def test_flat_capacitance_fails_where_it_moves_or_is_garbled():
    with pytest.raises(measure.MeasureError):
        pump.flat_capacitance([1e8, 3e8, 1e9], [400e-15, 250e-15, 170e-15])
    with pytest.raises(measure.MeasureError):
        pump.flat_capacitance([1e8, 3e8, 1e9], [-400e-15, -410e-15, -405e-15])
    with pytest.raises(measure.MeasureError):
        pump.flat_capacitance([1e8, 3e8], [300e-15, 300e-15])
    with pytest.raises(measure.MeasureError):
        pump.flat_capacitance([1e9, 3e8, 1e8], [300e-15, 300e-15, 300e-15])
    with pytest.raises(measure.MeasureError):
        pump.flat_capacitance([1e8, 3e8, 1e9], [300e-15, float("nan"), 300e-15])
