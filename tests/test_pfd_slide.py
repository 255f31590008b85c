"""Pulse counts of the detector's sliding-offset run on synthetic waveforms."""

import numpy as np
import pytest

from benches import pfd_slide
from nahvel import measure

STEP = 5e-12
PERIOD = 10e-9
EDGES = 5e-9 + PERIOD * np.arange(6)


def high_between(time, spans):
    value = np.zeros_like(time)
    for start, stop in spans:
        value[(time >= start) & (time < stop)] = 1.8
    return value


def run(up_extra=(), down_extra=()):
    """Six clean cycles (ref high half a period, up and dn 0.3 ns each), with extra spans added."""
    time = np.arange(0, EDGES[-1] + PERIOD, STEP)
    reference = high_between(time, [(edge, edge + PERIOD / 2) for edge in EDGES])
    up = high_between(time, [(edge + 0.2e-9, edge + 0.5e-9) for edge in EDGES] + list(up_extra))
    down = high_between(time, [(edge + 0.21e-9, edge + 0.5e-9) for edge in EDGES] + list(down_extra))
    return time, up, down, reference


def test_clean_cycles_have_no_extra_pulse():
    assert pfd_slide.extra_pulses(*run(), 0.9) == (0, 0, 6)


def test_an_extra_pulse_counts_on_either_line():
    glitch = [(EDGES[2] + 1.0e-9, EDGES[2] + 1.05e-9)]
    assert pfd_slide.extra_pulses(*run(up_extra=glitch), 0.9) == (1, 0, 6)
    assert pfd_slide.extra_pulses(*run(down_extra=glitch), 0.9) == (1, 0, 6)
    twice = glitch + [(EDGES[4] - 3e-9, EDGES[4] - 2.9e-9)]
    assert pfd_slide.extra_pulses(*run(up_extra=twice, down_extra=glitch), 0.9) == (3, 0, 6)


def test_a_flop_left_set_counts_each_cycle_it_ends():
    # up stays high from cycle 1 into cycle 3: cycles 1 and 2 end with it set, and the pulses of
    # cycles 2 and 3 merge into the stuck one
    stuck = [(EDGES[1] + 0.5e-9, EDGES[3] + 0.2e-9)]
    extra, left_set, cycles = pfd_slide.extra_pulses(*run(up_extra=stuck), 0.9)
    assert (extra, left_set, cycles) == (0, 2, 6)
    extra, left_set, _ = pfd_slide.extra_pulses(*run(down_extra=stuck), 0.9)
    assert (extra, left_set) == (0, 2)


def test_extra_pulses_fail_without_a_reference_or_a_whole_last_cycle():
    time, up, down, reference = run()
    with pytest.raises(measure.MeasureError):
        pfd_slide.extra_pulses(time, up, down, np.zeros_like(time), 0.9)
    cut = time < EDGES[-1] + 2e-9
    with pytest.raises(measure.MeasureError):
        pfd_slide.extra_pulses(time[cut], up[cut], down[cut], reference[cut], 0.9)


def test_shortest_pulse_in_any_order():
    time = np.arange(0, 20e-9, STEP)
    for widths in ((1.1e-9, 0.9e-9, 1.3e-9), (0.9e-9, 1.3e-9, 1.1e-9), (1.3e-9, 1.1e-9, 0.9e-9)):
        value = high_between(time, [(2e-9 + 5e-9 * index, 2e-9 + 5e-9 * index + width)
                                    for index, width in enumerate(widths)])
        assert pfd_slide.shortest_pulse(time, value, 0.9) == pytest.approx(0.9e-9, abs=2 * STEP)
    with pytest.raises(measure.MeasureError):
        pfd_slide.shortest_pulse(time, np.zeros_like(time), 0.9)


def write(path, columns, time, values):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for row in np.column_stack([time] + values):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_main_needs_exactly_the_planned_cycles_and_every_column(tmp_path, monkeypatch, capsys):
    time, up, down, reference = run()
    reset = high_between(time, [(edge + 0.5e-9, edge + 1.6e-9) for edge in EDGES])
    values = [np.full_like(time, 1.8), reference, up, down, reset]
    write(tmp_path / "slide.txt", pfd_slide.COLUMNS, time, values)
    monkeypatch.setattr(pfd_slide, "CYCLES", 6)
    assert pfd_slide.main(tmp_path) == 0
    printed = capsys.readouterr().out
    assert "extra_pulses = 0" in printed
    assert "reset_pulse_min_ns = 1.10" in printed
    monkeypatch.setattr(pfd_slide, "CYCLES", 300)
    with pytest.raises(measure.MeasureError, match="6 reference edges"):
        pfd_slide.main(tmp_path)
    write(tmp_path / "slide.txt", pfd_slide.COLUMNS[:-1], time, values[:-1])
    with pytest.raises(measure.MeasureError, match="rst"):
        pfd_slide.main(tmp_path)
    (tmp_path / "slide.txt").unlink()
    with pytest.raises(measure.MeasureError):
        pfd_slide.main(tmp_path)
