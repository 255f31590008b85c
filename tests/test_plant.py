import json

import numpy as np
import pytest

from nahvel import plant

TOTAL_C = plant.C1 + plant.C2 + plant.C3 + plant.C_VARACTOR


def table(step=45.0):
    """A bank whose code c spans 3500 - step*c around vmid, 300 MHz/V near vmid."""
    return [[3500 - step * code - 110, 3500 - step * code, 3500 - step * code + 90] for code in range(16)]


def printed(rows, skip=None, garble=None):
    lines = []
    for code, row in enumerate(rows):
        for point, value in zip(("lo", "mid", "hi"), row):
            name = f"f_c{code}_{point}_mhz"
            if name == skip:
                continue
            lines.append(f"{name} = {'3e3x' if name == garble else value}")
    return "\n".join(lines) + "\n"


# TUNING TABLES

def test_parse_tuning_reads_every_code():
    rows = table()
    assert plant.parse_tuning("noise = 1\n" + printed(rows)) == rows


def test_parse_tuning_missing_figure():
    with pytest.raises(plant.PlantError, match="f_c7_mid_mhz"):
        plant.parse_tuning(printed(table(), skip="f_c7_mid_mhz"))


def test_parse_tuning_garbled_figure():
    with pytest.raises(plant.PlantError):
        plant.parse_tuning(printed(table(), garble="f_c3_hi_mhz"))


def test_parse_tuning_frequency_out_of_range():
    rows = table()
    rows[5][1] = 32.0
    with pytest.raises(plant.PlantError):
        plant.parse_tuning(printed(rows))


def test_load_tuning_round_trip(tmp_path):
    path = tmp_path / "tuning_tt.json"
    path.write_text(json.dumps({"corner": "tt", "vtune_v": [0.45, 0.85, 1.25], "frequency_mhz": table()}))
    corner, rows = plant.load_tuning(path)
    assert corner == "tt" and rows == table()


def test_load_tuning_missing_and_garbled(tmp_path):
    with pytest.raises(plant.PlantError):
        plant.load_tuning(tmp_path / "absent.json")
    path = tmp_path / "bad.json"
    path.write_text('{"corner": "tt", "vtune_v": [0.45, 0.85]')
    with pytest.raises(plant.PlantError):
        plant.load_tuning(path)
    path.write_text(json.dumps({"corner": "tt", "vtune_v": [0.45, 0.85, 1.25], "frequency_mhz": table()[:15]}))
    with pytest.raises(plant.PlantError):
        plant.load_tuning(path)


# OSCILLATOR

def test_oscillator_passes_through_the_three_points():
    oscillator = plant.Oscillator(table(), 1.8)
    for code in (0, 9, 15):
        for vtune, expected in zip(plant.TUNING_VOLTAGES, table()[code]):
            assert oscillator.frequency(code, vtune) == pytest.approx(expected * 1e6, rel=1e-9)


def test_oscillator_holds_vtune_inside_the_rails():
    oscillator = plant.Oscillator(table(), 1.8)
    assert oscillator.frequency(4, -1.0) == oscillator.frequency(4, 0.1)
    assert oscillator.frequency(4, 3.0) == oscillator.frequency(4, 1.7)
    assert oscillator.frequency(4, 1.7) > oscillator.frequency(4, 0.1)


def test_oscillator_holds_the_vertex_beyond_a_bend():
    bent = [[3000.0, 3200.0, 3240.0] for _ in range(16)]
    oscillator = plant.Oscillator(bent, 1.8)
    frequencies = [oscillator.frequency(0, 0.1 + 0.01 * step) for step in range(161)]
    assert all(later >= earlier for earlier, later in zip(frequencies, frequencies[1:]))
    assert oscillator.frequency(0, 0.85) == pytest.approx(3200e6, rel=1e-9)
    assert oscillator.frequency(0, 1.7) == oscillator.frequency(0, 1.2) >= 3240e6


# FILTER

def test_filter_keeps_the_charge():
    loop_filter = plant.Filter(0.9)
    loop_filter.advance(2e-9, 100e-6)
    loop_filter.advance(20e-6, 0.0)
    assert np.allclose(loop_filter.state, 0.9 + 100e-6 * 2e-9 / TOTAL_C, atol=1e-7)


def test_filter_short_pulse_lands_on_c2_and_sign():
    loop_filter = plant.Filter(0.9)
    loop_filter.advance(0.1e-9, 100e-6)
    assert loop_filter.vctrl - 0.9 == pytest.approx(100e-6 * 0.1e-9 / plant.C2, rel=0.05)
    loop_filter = plant.Filter(0.9)
    loop_filter.advance(0.1e-9, -100e-6)
    assert loop_filter.vctrl < 0.9 and loop_filter.vtune < 0.9


def test_filter_steps_compose():
    whole, split = plant.Filter(0.9), plant.Filter(0.9)
    whole.advance(10e-9, 50e-6)
    for _ in range(10):
        split.advance(1e-9, 50e-6)
    assert np.allclose(whole.state, split.state, atol=1e-9)


def test_filter_relaxes_to_vmid():
    loop_filter = plant.Filter(0.3)
    loop_filter.relax(100e-9, 0.9, plant.PRESET_TIME_CONSTANT_S)
    assert abs(loop_filter.vtune - 0.9) < 0.01


# DETECTOR

def loop_with_pump(trim=0):
    loop = plant.Plant(plant.Oscillator(table(), 1.8), 1.8)
    loop.en_cp = loop.en_pfd = True
    loop.trim = trim
    return loop


@pytest.mark.parametrize("lag_ns, late, rises", [(2.0, True, True), (0.5, False, True),
                                                   (-2.0, True, False), (-0.5, False, False)])
def test_detector_sign_and_late_flag(lag_ns, late, rises):
    loop = loop_with_pump()
    reference, divider = 10e-9, 10e-9 + lag_ns * 1e-9
    flags = []
    events = [(reference, loop.reference_edge), (divider, loop.divider_edge),
              (reference + plant.LATE_S, lambda time: flags.append(loop.late(time)))]
    for time, event in sorted(events, key=lambda pair: pair[0]):
        event(time)
    loop.settle(20e-9)
    assert flags == [late]
    assert (loop.filter.vtune > 0.9) is rises


def test_detector_charge_follows_trim():
    charges = []
    for trim in (0, 8):
        loop = loop_with_pump(trim)
        loop.reference_edge(10e-9)
        loop.divider_edge(11e-9)
        loop.settle(30e-6)
        charges.append((loop.filter.vtune - 0.9) * TOTAL_C)
    assert charges[0] == pytest.approx(64e-6 * 1e-9, rel=1e-3)
    assert charges[1] == pytest.approx(2 * charges[0], rel=1e-3)


def test_detector_idle_without_enable():
    loop = loop_with_pump()
    loop.en_pfd = False
    loop.reference_edge(10e-9)
    loop.divider_edge(14e-9)
    assert not loop.late(15e-9) and loop.filter.vtune == pytest.approx(0.9)


def test_time_never_runs_backwards():
    loop = loop_with_pump()
    loop.settle(5e-9)
    with pytest.raises(plant.PlantError):
        loop.settle(4e-9)


# LOCK FIGURES FOR THE MODEL

def test_lock_voltage_and_gain_known_answer():
    oscillator = plant.Oscillator(table(), 1.8)
    # code 6 runs at 3230 MHz at 0.85 V; its quadratic passes 3200 MHz below vmid
    vtune, gain = oscillator.lock(6, 3.2e9)
    assert oscillator.frequency(6, vtune) == pytest.approx(3.2e9, rel=1e-5)
    assert 0.45 < vtune < 0.85
    a, b, _ = oscillator.coefficients[6]
    assert gain == pytest.approx(2 * a * vtune + b)
    assert gain > 0
    with pytest.raises(plant.PlantError):
        oscillator.lock(0, 3.2e9)


def test_edge_errors_carry_their_sign_and_settle():
    loop = loop_with_pump()
    loop.reference_edge(10e-9)
    loop.divider_edge(10.3e-9)
    loop.divider_edge(19.8e-9)
    loop.reference_edge(20e-9)
    assert [round(error * 1e12) for _, error in loop.errors] == [300, -200]
    assert loop.settled() is None
    loop.reference_edge(30e-9)
    loop.divider_edge(30.01e-9)
    assert loop.settled() == pytest.approx(30.01e-9)
    assert loop.settled(limit=400e-12) == pytest.approx(10.3e-9)
