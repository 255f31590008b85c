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


# DETECTOR'S CHARACTERISTIC

THIRD_ORDER = model.Filter(8e3, 90e-12, 3.3e-12, 4e3, 1.55e-12)


def steep_detector(gain=130e-6, current=90e-6, reach=15e-12):
    return model.Detector((-reach, -gain * reach), (reach, gain * reach), current)


def test_detector_runs_through_its_points_and_on_at_its_current():
    detector = steep_detector()
    assert detector.gain == pytest.approx(130e-6)
    assert detector.charge(0.0) == pytest.approx(0.0, abs=1e-30)
    assert detector.charge(10e-12) == pytest.approx(1.3e-15)
    assert detector.charge(115e-12) == pytest.approx(130e-6 * 15e-12 + 90e-6 * 100e-12)
    assert detector.charge(-115e-12) == pytest.approx(-(130e-6 * 15e-12 + 90e-6 * 100e-12))


def test_detector_from_a_run_in_either_order():
    offsets, charges = [-10e-12, 20e-12], [-1.5e-15, 1.5e-15]
    forward = model.Detector.from_run(offsets, charges, 5e-12, 90e-6)
    backward = model.Detector.from_run(offsets[::-1], charges[::-1], 5e-12, 90e-6)
    assert forward == backward
    assert forward.low == pytest.approx((-15e-12, -1.5e-15)) and forward.gain == pytest.approx(100e-6)


@pytest.mark.parametrize("low, high, current", [
    ((5e-12, 1e-15), (15e-12, 2e-15), 90e-6),       # both above the balance
    ((-15e-12, 1e-15), (15e-12, 2e-15), 90e-6),     # charge of the wrong sign
    ((-15e-12, -1e-15), (15e-12, 2e-15), 0.0),
])
def test_garbled_detector_fails(low, high, current):
    with pytest.raises(model.ModelError):
        model.Detector(low, high, current)


def test_loop_takes_the_detector_gain_as_icp():
    detector = steep_detector()
    with pytest.raises(model.ModelError):
        model.Loop(90e-6, KVCO, THIRD_ORDER, detector=detector)
    model.Loop(detector.gain, KVCO, THIRD_ORDER, detector=detector)


def test_straight_detector_matches_the_linear_response():
    times = np.arange(0, 8e-6, 10e-9)
    straight = model.Detector((-15e-12, -1.35e-15), (15e-12, 1.35e-15), 90e-6)
    loop = model.Loop(90e-6, KVCO, THIRD_ORDER, detector=straight)
    linear = model.Loop(90e-6, KVCO, THIRD_ORDER)
    for step, offset in ((1e-9, 0.0), (-30e-12, 0.0), (0.0, 5e6), (1e-9, -5e6)):
        expected = linear.error_response(times, step, offset)
        scale = max(abs(step), np.max(np.abs(expected)))
        assert np.max(np.abs(loop.error_response(times, step, offset) - expected)) < 1e-4 * scale


def test_steep_detector_acts_at_its_gain_near_the_balance_and_its_current_far_off():
    times = np.arange(0, 3e-6, 10e-9)
    detector = steep_detector()
    loop = model.Loop(detector.gain, KVCO, THIRD_ORDER, detector=detector)
    near = model.Loop(detector.gain, KVCO, THIRD_ORDER)
    far = model.Loop(detector.current, KVCO, THIRD_ORDER)
    # a 10 ps step stays within the points
    small = loop.phase_step_error(times, 10e-12)
    assert np.max(np.abs(small - near.phase_step_error(times, 10e-12))) < 1e-4 * 10e-12
    # a 1 ns step falls at the DC current's pace while it is large
    large = loop.phase_step_error(times, 1e-9)
    early = times < 0.3e-6
    assert np.max(np.abs(large[early] - far.phase_step_error(times, 1e-9)[early])) < 0.05e-9
    assert np.max(np.abs(large[early] - near.phase_step_error(times, 1e-9)[early])) > 0.05e-9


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
    from scripts import trim_table as script
    return script


FILTER_KOHM_PF = {"r1_kohm": 12.0, "c1_pf": 60.0, "c2_pf": 2.2, "r3_kohm": 4.0, "c3_mim_pf": 1.0}


def write_case(path, codes, gain_ua=130.0, measured_trim=3):
    """A loop case: every code at 0.85 V with the given K_VCO in MHz/V and one detector gain."""
    import json
    path.write_text(json.dumps({"case": "tt", "filter": FILTER_KOHM_PF, "codes": [
        {"code": code, "trim": measured_trim, "vlock_v": 0.85, "kvco_mhz_per_v": kvco, "varactor_pf": 0.55,
         "gain_ua": gain_ua, "up_ua": 90.0, "dn_ua": 90.0} for code, kvco in codes.items()]}))


def test_trim_case_reader(tmp_path):
    script = trim_table()
    path = tmp_path / "loop_tt.json"
    with pytest.raises(script.CaseError, match="missing"):
        script.read_case(path)
    write_case(path, {6: 200.0, 7: 180.0})
    loop_filter, codes = script.read_case(path)
    assert loop_filter.r1 == pytest.approx(12e3) and loop_filter.c1 == pytest.approx(60e-12)
    assert codes[7] == pytest.approx((3, 0.85, 180e6, 0.55e-12, 130e-6))
    write_case(path, {16: 200.0})
    with pytest.raises(script.CaseError):
        script.read_case(path)
    write_case(path, {6: 200.0}, gain_ua=-1.0)
    with pytest.raises(script.CaseError):
        script.read_case(path)
    path.write_text('{"filter": {"r1_kohm": 12.0}, "codes": []}')
    with pytest.raises(script.CaseError):
        script.read_case(path)
    path.write_text("not json")
    with pytest.raises(script.CaseError):
        script.read_case(path)


def derive_from(tmp_path, cases):
    script = trim_table()
    read = {}
    for name, (codes, gain_ua) in cases.items():
        write_case(tmp_path / f"loop_{name}.json", codes, gain_ua)
        read[name] = script.read_case(tmp_path / f"loop_{name}.json")
    return script.derive(read)


def test_trim_entries_follow_gain_and_oscillator(tmp_path):
    entries, report = derive_from(tmp_path, {"tt": ({6: 200.0, 7: 150.0}, 100.0)})
    assert entries[:6] == [entries[6]] * 6 and entries[8:] == [entries[7]] * 8
    # a steeper oscillator needs less current
    assert entries[6] < entries[7]
    for code in (6, 7):
        (name, vtune, kvco, bandwidth), = report[code]
        assert name == "tt" and 0.7e6 < bandwidth < 1.4e6
    # a detector with more gain at the balance needs less current
    steep, _ = derive_from(tmp_path, {"tt": ({6: 200.0, 7: 150.0}, 140.0)})
    assert steep[6] < entries[6] and steep[7] < entries[7]


def test_trim_entry_serves_every_case_of_its_code(tmp_path):
    entries, report = derive_from(tmp_path, {"tt": ({7: 220.0}, 130.0), "slow": ({7: 130.0}, 110.0)})
    alone, _ = derive_from(tmp_path, {"tt": ({7: 220.0}, 130.0)})
    assert entries[7] > alone[7]
    assert sorted(name for name, *_ in report[7]) == ["slow", "tt"]
    assert all(0.7e6 < bandwidth < 1.4e6 for *_, bandwidth in report[7])
