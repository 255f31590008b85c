import math

import numpy as np
import pytest

from nahvel import model

CURRENT = 100e-6
KVCO = 200e6
R1 = 10e3
C1 = 50e-12


def classic(current=CURRENT, kvco=KVCO):
    """R1 and C1 alone: G(s) = Icp K (1 + s R1 C1) / (N C1 s^2)."""
    return model.Loop(current, kvco, model.Filter(R1, C1, 0.0, 0.0, 0.0))


def classic_crossover(current=CURRENT, kvco=KVCO):
    a = current * kvco / (model.RATIO * C1)
    tau = R1 * C1
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    return omega, tau


# OPEN LOOP

def test_classic_unity_gain_and_margin():
    omega, tau = classic_crossover()
    loop = classic()
    assert loop.unity_gain_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-4)
    omega, tau = classic_crossover(current=2 * CURRENT)
    assert classic(current=2 * CURRENT).unity_gain_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-6)


def test_classic_closed_loop_3db():
    omega_n = math.sqrt(CURRENT * KVCO / (model.RATIO * C1))
    zeta = R1 * C1 * omega_n / 2
    b = 1 + 2 * zeta ** 2
    expected = omega_n * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)
    assert classic().closed_loop_3db_hz() == pytest.approx(expected, rel=1e-6)


def test_third_pole_takes_its_phase():
    c3 = 5e-12
    loop = model.Loop(CURRENT, KVCO, model.Filter(R1, C1, 0.0, 0.0, c3))
    omega = 2 * math.pi * loop.unity_gain_hz()
    pole = R1 * C1 * c3 / (C1 + c3)
    expected = math.degrees(math.atan(omega * R1 * C1) - math.atan(omega * pole))
    assert loop.phase_margin_deg() == pytest.approx(expected, abs=1e-4)
    assert abs(loop.gain(omega / (2 * math.pi))) == pytest.approx(1.0, rel=1e-6)


def test_transimpedance_against_nodes():
    loop_filter = model.Filter(12e3, 60e-12, 2.2e-12, 4e3, 1.55e-12)
    numerator, denominator = loop_filter.transimpedance()
    for frequency in (1e5, 1e6, 3e7):
        s = 2j * math.pi * frequency
        branch = 1 / (loop_filter.r3 + 1 / (s * loop_filter.c3))
        vctrl = 1 / (1 / (loop_filter.r1 + 1 / (s * loop_filter.c1)) + s * loop_filter.c2 + branch)
        vtune = vctrl * branch / (s * loop_filter.c3)
        assert np.polyval(numerator, s) / np.polyval(denominator, s) == pytest.approx(vtune, rel=1e-9)


def test_varactor_load_slows_the_third_pole():
    bare = model.Loop(CURRENT, KVCO, model.Filter(12e3, 60e-12, 2.2e-12, 4e3, 1e-12))
    loaded = model.Loop(CURRENT, KVCO, bare.filter.with_load(0.55e-12))
    assert loaded.filter.c3 == pytest.approx(1.55e-12)
    assert loaded.phase_margin_deg() < bare.phase_margin_deg()


# STEP RESPONSE

def test_phase_step_starts_at_the_step_and_settles_to_zero():
    times = np.arange(0, 20e-6, 10e-9)
    late = classic().phase_step_error(times, 1e-9)
    assert late[0] == pytest.approx(1e-9, rel=1e-6)
    assert abs(late[-1]) < 1e-13
    early = classic().phase_step_error(times, -1e-9)
    assert np.allclose(early, -late)


def test_fast_oscillator_moves_edges_early():
    times = np.arange(0, 20e-6, 10e-9)
    errors = classic().frequency_step_error(times, 10e6)
    # ramp of -offset/f0 at first: -10 MHz / 3.2 GHz over 10 ns is -31.25 ps
    assert errors[1] == pytest.approx(-31.25e-12, rel=0.02)
    assert errors.min() < 0 and abs(errors[-1]) < 1e-13


def test_settling_and_lock_time_pieces():
    loop = model.Loop(100e-6, 150e6, model.Filter(12e3, 60e-12, 2.2e-12, 4e3, 1.55e-12))
    above = model.settling_s(loop, 0.1)
    below = model.settling_s(loop, -0.1)
    assert above == pytest.approx(below)
    assert model.settling_s(loop, 0.0) < above
    pieces = model.lock_time(loop, 0.1)
    assert pieces.bias == pytest.approx(0.64e-6)
    assert pieces.search == pytest.approx(8.96e-6)
    flag = model.settling_s(loop, 0.1, limit=model.LATE_S) + 0.64e-6
    assert model.settling_s(loop, 0.1, limit=model.LATE_S) < above
    assert pieces.detection == pytest.approx(max(0.0, flag - above))
    assert pieces.total == pytest.approx(0.64e-6 + 8.96e-6 + 10e-9 + max(above, flag))


def test_settling_that_never_ends_fails():
    loop = model.Loop(100e-6, 150e6, model.Filter(12e3, 60e-12, 2.2e-12, 4e3, 1.55e-12))
    with pytest.raises(model.ModelError):
        model.settling_s(loop, 0.1, horizon=1e-6)


# SUPPLY RIPPLE

def test_ripple_against_hand_figure():
    # 250 MHz/V and 10 mV give 2.5 MHz; 2 * 2.5e6 / (2 pi * 1e6 * 3.2e9) = 248.7 ps pp
    assert model.free_running_jitter_pp_s(250e6) == pytest.approx(248.7e-12, rel=1e-3)
    assert model.free_running_jitter_pp_s(-250e6) == pytest.approx(248.7e-12, rel=1e-3)
    assert model.free_running_jitter_pp_s(5e6) == pytest.approx(4.974e-12, rel=1e-3)


def test_ripple_is_shaped_by_the_loop():
    loop = classic()
    shaping = abs(1 / (1 + loop.gain(1e6)))
    assert loop.supply_jitter_pp_s(250e6) == pytest.approx(248.7e-12 * shaping, rel=1e-3)
    slow = model.Loop(CURRENT / 10, KVCO, loop.filter)
    assert slow.supply_jitter_pp_s(250e6) == pytest.approx(248.7e-12, rel=0.1)


# GARBLED INPUTS

@pytest.mark.parametrize("values", [
    dict(r1=12e3, c1=-60e-12, c2=2.2e-12, r3=4e3, c3=1e-12),
    dict(r1=0.0, c1=60e-12, c2=2.2e-12, r3=4e3, c3=1e-12),
    dict(r1=12e3, c1=60e-12, c2=float("nan"), r3=4e3, c3=1e-12),
])
def test_garbled_filter_fails(values):
    with pytest.raises(model.ModelError):
        model.Filter(**values)


def test_garbled_loop_fails():
    loop_filter = model.Filter(12e3, 60e-12, 2.2e-12, 4e3, 1e-12)
    with pytest.raises(model.ModelError):
        model.Loop(0.0, KVCO, loop_filter)
    with pytest.raises(model.ModelError):
        model.Loop(CURRENT, -KVCO, loop_filter)
    with pytest.raises(model.ModelError):
        classic().supply_jitter_pp_s(float("nan"))
    with pytest.raises(model.ModelError):
        loop_filter.with_load(-1e-15)


# TRIM CHOICE

def current_of(trim):
    return (8 + trim) * 8e-6


def test_trim_holds_cases_near_the_middle():
    loop_filter = model.Filter(12e3, 60e-12, 2.2e-12, 4e3, 1.55e-12)
    cases = [(150e6, loop_filter, 1.0), (240e6, loop_filter, 1.0)]
    chosen = model.choose_trim(cases, current_of)
    assert model.choose_trim(cases[::-1], current_of) == chosen
    worst = [model.trim_cost([model.Loop(current_of(trim), k, f).unity_gain_hz() for k, f, _ in cases])
             for trim in range(16)]
    assert worst[chosen] == min(worst)
    assert 0 < chosen < 15
    # a lone fast case needs less current than a lone slow one
    assert model.choose_trim(cases[1:], current_of) < model.choose_trim(cases[:1], current_of)
    with pytest.raises(model.ModelError):
        model.choose_trim([], current_of)


def test_codes_without_cases_take_the_nearest_entry():
    assert model.fill_from_neighbours([None, 3, None, None, 7, None]) == [3, 3, 3, 7, 7, 7]
    assert model.fill_from_neighbours([5, None, 9]) == [5, 5, 9]
    assert model.fill_from_neighbours([9, None, 5]) == [9, 9, 5]
    with pytest.raises(model.ModelError):
        model.fill_from_neighbours([None, None])


# TRIM TABLE GENERATOR

def trim_table():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "scripts" / "trim_table.py"
    spec = importlib.util.spec_from_file_location("trim_table", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def linear_table(kvco, code_step=45e6, top=3.5e9):
    """Sixteen codes, each linear in vtune with the same K_VCO, 45 MHz apart."""
    return [[top - code_step * code + kvco * (voltage - 0.85) for voltage in (0.45, 0.85, 1.25)]
            for code in range(16)]


def write_case(path, table):
    import json
    path.write_text(json.dumps({"corner": "tt", "vtune_v": [0.45, 0.85, 1.25],
                                "frequency_mhz": [[value / 1e6 for value in row] for row in table]}))


def test_trim_case_reader(tmp_path):
    script = trim_table()
    path = tmp_path / "tuning_tt.json"
    with pytest.raises(script.CaseError, match="missing"):
        script.read_case(path)
    write_case(path, linear_table(200e6))
    assert script.read_case(path)[6][1] == pytest.approx(3.5e9 - 6 * 45e6)
    write_case(path, linear_table(200e6)[:15])
    with pytest.raises(script.CaseError):
        script.read_case(path)
    path.write_text('{"vtune_v": [0.45, 0.85, 1.25], "frequency_mhz": "none"}')
    with pytest.raises(script.CaseError):
        script.read_case(path)


def test_trim_locks_and_entries():
    script = trim_table()
    supplies = {"tt": 1.8, "slow": 1.71, "fast": 1.89}
    table = linear_table(200e6)
    points = script.lock_points(table)
    # code 6 runs 3230 MHz at 0.85 V, so 3.2 GHz lies 0.15 V lower
    assert points[6][0] == pytest.approx(0.7, abs=1e-3)
    assert points[6][1] == pytest.approx(200e6, rel=1e-6)
    assert points[0] is None and points[15] is None
    entries, report = script.derive({"tt": table}, supplies)
    held = [code for code in range(16) if points[code] is not None]
    assert all(entries[code] == entries[held[0]] for code in range(held[0]))
    assert all(entries[code] == entries[held[-1]] for code in range(held[-1] + 1, 16))
    # a steeper oscillator needs less current
    steep, _ = script.derive({"tt": linear_table(300e6)}, supplies)
    assert steep[held[1]] < entries[held[1]]
    for corner, vtune, kvco, bandwidth in report[held[1]]:
        assert 0.7e6 < bandwidth < 1.4e6
