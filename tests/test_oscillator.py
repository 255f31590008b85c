import numpy as np
import pytest

from nahvel import measure, oscillator, spice, testbed


def write_tank(path, frequency, stop=14e-9, step=2e-12):
    time = np.arange(0, stop, step)
    tankp = 1.2 + 0.6 * np.sin(2 * np.pi * frequency * time)
    tankn = 1.2 - 0.6 * np.sin(2 * np.pi * frequency * time)
    with open(path, "w") as handle:
        handle.write(" time v(tankp) v(tankn)\n")
        np.savetxt(handle, np.column_stack([time, tankp, tankn]))


def test_frequency_known_answer(tmp_path):
    path = tmp_path / "tune0.txt"
    write_tank(path, 3.2e9)
    assert oscillator.frequency(path, 9e-9, 14e-9) == pytest.approx(3.2e9, rel=1e-4)
    write_tank(path, 1.6e9)
    assert oscillator.frequency(path, 9e-9, 14e-9) == pytest.approx(1.6e9, rel=1e-4)


def test_frequency_dead_oscillator_fails(tmp_path):
    path = tmp_path / "tune0.txt"
    time = np.arange(0, 14e-9, 2e-12)
    with open(path, "w") as handle:
        handle.write(" time v(tankp) v(tankn)\n")
        np.savetxt(handle, np.column_stack([time, np.full_like(time, 1.2), np.full_like(time, 1.2)]))
    with pytest.raises(measure.MeasureError):
        oscillator.frequency(path, 9e-9, 14e-9)


def test_curve_inverse_and_gain():
    points = oscillator.FIT_POINTS
    frequencies = [3.1e9 + 200e6 * (v - 0.45) for v in points]
    curve = oscillator.Curve(points, frequencies)
    assert curve.voltage_for(3.2e9) == pytest.approx(0.95, abs=1e-3)
    assert curve.gain(0.85) == pytest.approx(200e6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        curve.voltage_for(3.4e9)


def test_curve_rejects_falling_tuning():
    with pytest.raises(measure.MeasureError):
        oscillator.Curve((0.45, 0.85, 1.25, 1.5), (3.2e9, 3.1e9, 3.3e9, 3.4e9))


def test_curve_expression_matches_polynomial():
    curve = oscillator.Curve((0.45, 0.65, 0.85, 1.05, 1.25), (3.0e9, 3.1e9, 3.17e9, 3.21e9, 3.23e9))
    expression = curve.spice_expression("vtune").replace("v(vtune)", "x")
    value = eval(expression, {"x": 0.9})
    assert value == pytest.approx(curve(0.9), rel=1e-9)


def test_search_keeps_the_nearer_of_the_last_pair():
    frequencies = {code: 3.505e9 - 45e6 * code for code in range(16)}
    band, counted = oscillator.search(lambda code: oscillator.count(frequencies[code]))
    assert band == 7
    assert set(counted) == {8, 4, 6, 7}
    frequencies = {code: 3.47e9 - 45e6 * code for code in range(16)}
    band, counted = oscillator.search(lambda code: oscillator.count(frequencies[code]))
    assert band == 6
    assert set(counted) == {8, 4, 6, 5}


def test_search_tie_keeps_the_fourth_trial():
    # codes 6 and 7 count 257 and 255; the fourth trial is 7 (slow), so 7 stays
    counts = {8: 250, 4: 262, 6: 257, 7: 255}
    assert oscillator.search(counts.__getitem__)[0] == 7
    # codes 5 and 6 count 257 and 255; the fourth trial is 5 (fast), so 5 stays
    counts = {8: 250, 4: 262, 6: 255, 5: 257}
    assert oscillator.search(counts.__getitem__)[0] == 5


def test_search_ends_of_the_bank():
    band, counted = oscillator.search(lambda code: 300)
    assert band == 15
    band, counted = oscillator.search(lambda code: 240 - code)
    assert band == 0
    assert 0 in counted


def test_count_is_both_edges_over_the_window():
    assert oscillator.count(3.2e9) == 256
    assert oscillator.count(3.2e9 - 1e6) == 255
    assert oscillator.count(1.6e9) == 128


def test_charge_step_cancels_the_ripple():
    frequency = 3.2e9
    time = np.arange(0, 60e-9, 1e-12)
    differential = np.sin(2 * np.pi * frequency * time)
    step = 30e-9
    # 25 fC delivered over 1 ns, riding on a 300 uA ripple at twice the tank frequency
    ramp = np.where((time > step) & (time < step + 1e-9), 25e-15 / 1e-9, 0.0)
    current = ramp + 300e-6 * np.sin(2 * np.pi * 2 * frequency * time + 0.3)
    assert oscillator.charge_step(time, differential, current, step) == pytest.approx(25e-15, rel=0.02)
    assert oscillator.charge_step(time, differential, -current, step) == pytest.approx(-25e-15, rel=0.02)
    with pytest.raises(measure.MeasureError):
        oscillator.charge_step(time[:20000], differential[:20000], current[:20000], step)


def test_ties_bit_order():
    tied = testbed.ties(band=6, trim=1)
    assert [tied[f"b{index}"] for index in range(4)] == ["lo", "hi", "hi", "lo"]
    assert [tied[f"trim{index}"] for index in range(4)] == ["hi", "lo", "lo", "lo"]


def test_figures_parse_and_missing():
    text = "noise\nlocked = 1\nsettling_us = 2.5e0\nstep = abc\n"
    found = spice.figures(text, ["locked", "settling_us"])
    assert found == {"locked": 1.0, "settling_us": 2.5}
    with pytest.raises(spice.SimulationError):
        spice.figures(text, ["locked", "power_mw"])


def test_time_points():
    assert spice.time_points("Transient timepoints = 20657\n") == 20657
    with pytest.raises(spice.SimulationError):
        spice.time_points("no report here")


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Corner(environ={})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environ = {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
    }
    with pytest.raises(spice.SimulationError):
        spice.Corner(environ=environ)


def corner_in(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return spice.Corner(environ={
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
    })


def test_run_reports_figures(tmp_path):
    corner = corner_in(tmp_path)
    text = spice.run(corner, "divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"half = $&v(b)\"\n.endc\n")
    assert spice.figures(text, ["half"])["half"] == pytest.approx(0.5)


def test_run_fails_on_a_broken_deck(tmp_path):
    corner = corner_in(tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.run(corner, "broken", "x1 a b nosuchcell\n.control\nop\n.endc\n")
