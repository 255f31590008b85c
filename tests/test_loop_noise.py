import math

import numpy as np
import pytest

from nahvel import loop_noise, measure, model, spice

FILTER = model.Filter(12e3, 60e-12, 2.2e-12, 4.1e3, 1.67e-12)
CURRENT = 91.5e-6
KVCO = 220e6


def lock_loop(current=CURRENT):
    return model.Loop(current, KVCO, FILTER)


def corner_in(tmp_path):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    return spice.Corner(environ={
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
    })


# INTEGRATION

def test_offset_grid_holds_the_decades_and_both_ends():
    grid = model.offset_grid()
    assert grid[0] == pytest.approx(10e3)
    assert grid[-1] == pytest.approx(50e6)
    for decade in (1e5, 1e6, 1e7):
        assert np.min(np.abs(grid / decade - 1)) < 1e-12
    assert grid.size == 75
    assert np.all(np.diff(grid) > 0)


def test_flat_spectrum_integrates_to_its_known_jitter():
    grid = model.offset_grid()
    flat = np.full(grid.size, 1e-12)                       # -120 dBc/Hz
    expected = math.sqrt(2e-12 * (50e6 - 1e4)) / (2 * math.pi * 3.2e9)
    assert expected == pytest.approx(0.4973e-12, rel=1e-4)
    assert model.integrated_jitter_s(grid, flat) == pytest.approx(expected, rel=1e-9)
    assert model.integrated_jitter_s(grid, 2 * flat) == pytest.approx(math.sqrt(2) * expected, rel=1e-9)


def test_falling_spectrum_on_the_log_grid():
    grid = model.offset_grid()
    slope = 1e-2 / grid ** 2                                # -60 dBc/Hz at 100 Hz, 1/f^2
    expected = math.sqrt(2 * 1e-2 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 3.2e9)
    assert model.integrated_jitter_s(grid, slope) == pytest.approx(expected, rel=5e-3)


def test_garbled_spectrum_raises():
    grid = model.offset_grid()
    flat = np.full(grid.size, 1e-12)
    with pytest.raises(model.ModelError):
        model.integrated_jitter_s(grid[::-1], flat)
    with pytest.raises(model.ModelError):
        model.integrated_jitter_s(grid, flat[:-1])
    with pytest.raises(model.ModelError):
        model.integrated_jitter_s(grid, np.where(grid > 1e6, np.nan, flat))
    with pytest.raises(model.ModelError):
        model.integrated_jitter_s(grid, -flat)


# SHAPING BY THE LOOP

def test_reference_is_multiplied_inside_and_falls_outside():
    loop = lock_loop()
    assert loop.reference_noise_gain(1e3) == pytest.approx(model.RATIO ** 2, rel=1e-2)
    assert loop.reference_noise_gain(200e6) < 1e-3 * model.RATIO ** 2


def test_pump_is_referred_through_the_detector_gain():
    loop = lock_loop()
    inside = (model.RATIO * 2 * math.pi / CURRENT) ** 2
    assert loop.pump_noise_gain(1e3) == pytest.approx(inside, rel=1e-2)
    assert lock_loop(2 * CURRENT).pump_noise_gain(1e3) == pytest.approx(inside / 4, rel=1e-2)


def test_oscillator_is_suppressed_inside_and_untouched_outside():
    loop = lock_loop()
    assert loop.oscillator_noise_gain(1e3) < 1e-5
    assert loop.oscillator_noise_gain(200e6) == pytest.approx(1.0, rel=1e-2)


def test_filter_noise_reaches_the_phase_through_kvco():
    offsets = np.array([100e6, 200e6])
    zeros = np.zeros(offsets.size)
    density = np.full(offsets.size, 1e-16)                 # 10 nV/rtHz at vtune
    ssb = loop_noise.shaped(lock_loop(), offsets, zeros, zeros, density, {"divider": zeros, "detector": zeros})
    expected = KVCO ** 2 * 1e-16 / offsets ** 2 / 2
    assert ssb["filter"] == pytest.approx(expected, rel=2e-2)
    assert ssb["reference"][0] < 1e-3 * model.RATIO ** 2 * loop_noise.crystal_ssb(offsets)[0]


def test_crystal_slope_and_floor():
    ssb = loop_noise.dbc(loop_noise.crystal_ssb(np.array([10e3, 20e3, 1e6])))
    assert ssb == pytest.approx([-140.0, -146.0206, -155.0], abs=1e-3)


# GATING AND SAMPLING

FREQUENCY = loop_noise.sweep_grid()


def test_white_pump_noise_scales_with_the_duty():
    offsets = model.offset_grid()
    white = np.full(FREQUENCY.size, 1e-22)
    for duty in (0.03, 0.06):
        assert loop_noise.gated(FREQUENCY, white, offsets, duty) == pytest.approx(duty * 1e-22, rel=1e-2)


def test_slow_pump_noise_scales_with_the_duty_squared():
    offsets = model.offset_grid()[:61]                       # to 10 MHz
    slow = np.where(FREQUENCY <= 20e6, 1e-22, 1e-40)
    assert loop_noise.gated(FREQUENCY, slow, offsets, 0.03) == pytest.approx(0.03 ** 2 * 1e-22, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        loop_noise.gated(FREQUENCY, slow, offsets, 1.5)
    with pytest.raises(measure.MeasureError):
        loop_noise.gated(FREQUENCY, slow, offsets, 0.0)


def single_pole(gain=30.0, pole=100e6, density=1e-16):
    frequency = FREQUENCY
    return frequency, gain ** 2 * density / (1 + (frequency / pole) ** 2), np.full(frequency.size, density)


def test_edge_stage_cuts_at_unity_gain_and_samples_white():
    frequency, output, inputs = single_pole()
    edge = loop_noise.edge_stage("cell", frequency, output, inputs, 0.8, 10e9)
    assert edge.unity_hz == pytest.approx(100e6 * math.sqrt(30 ** 2 - 1), rel=2e-2)
    sigma = math.sqrt(1e-16 * edge.unity_hz) / 10e9
    assert edge.jitter_s == pytest.approx(sigma, rel=1e-2)
    white = 2 * (2 * math.pi * model.REFERENCE_HZ * sigma) ** 2 / model.REFERENCE_HZ
    assert edge.phase_psd(np.array([1e5, 1e6]))[0] == pytest.approx(white, rel=5e-2)
    faster = loop_noise.edge_stage("cell", frequency, output, inputs, 0.8, 20e9)
    assert faster.jitter_s == pytest.approx(sigma / 2, rel=1e-2)


def test_edge_stage_without_gain_or_with_gain_to_the_top_raises():
    frequency, output, inputs = single_pole()
    with pytest.raises(measure.MeasureError):
        loop_noise.edge_stage("cell", frequency, inputs / 4, inputs, 0.8, 10e9)
    with pytest.raises(measure.MeasureError):
        loop_noise.edge_stage("cell", frequency, 4 * inputs, inputs, 0.8, 10e9)
    with pytest.raises(measure.MeasureError):
        loop_noise.edge_stage("cell", frequency, output, inputs, 0.8, 0.0)


# EDGES

def pulse(time, rise, fall, edge=50e-12):
    return 1.8 * np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((fall - time) / edge + 0.5, 0, 1)


def test_overlap_runs_from_the_later_rise_to_the_earlier_fall():
    time = np.linspace(0, 3e-9, 3001)
    early = pulse(time, 1.00e-9, 1.32e-9)
    late = pulse(time, 1.05e-9, 1.30e-9)
    assert loop_noise.overlap_s(time, early, late, 0.9) == pytest.approx(0.25e-9, abs=2e-12)
    assert loop_noise.overlap_s(time, late, early, 0.9) == pytest.approx(0.25e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        loop_noise.overlap_s(time, early, np.zeros(time.size), 0.9)


def test_slew_reads_a_rising_ramp_only():
    time = np.linspace(0, 1e-9, 1001)
    ramp = np.clip((time - 0.4e-9) * 18e9, 0, 1.8)             # 18 V/ns
    assert loop_noise.slew_at(time, ramp, 0.9, 0.18) == pytest.approx(18e9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        loop_noise.slew_at(time, ramp[::-1], 0.9, 0.18)


def test_trip_needs_one_crossing():
    sweep = np.linspace(0.5, 1.3, 81)
    falling = 1.8 / (1 + np.exp((sweep - 0.8) / 0.02))
    assert loop_noise.trip(sweep, falling, 0.9) == pytest.approx(0.8, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        loop_noise.trip(sweep, np.full(sweep.size, 1.8), 0.9)


# NETLIST

NETLIST = """* cells
.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__clkbuf_2
.subckt nahvel_tspc16 vdd vss clk rstn out
x1 rstn vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
x2 q4 vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_2
XM47 q4 nb4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.6
.ends nahvel_tspc16
.subckt nahvel_pfd vdd vss ref div en up upb dn dnb late
X0 vss div a_141_47# vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X56 vdd div a_141_47# vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X14 vss div a_119_597# vss sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
X3 a_119_597# ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 a_119_597# ref vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X5 up_n ref up_eval vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X6 up_pre ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
C1 div vss 0.765f
.ends
"""


def test_output_stage_and_driven_nodes_from_the_netlist():
    assert loop_noise.output_stage(NETLIST) == "{input} 0 0 vdd vdd {output} sky130_fd_sc_hd__clkbuf_2"
    assert loop_noise.driven_nodes(NETLIST, "nahvel_pfd", "div") == ["a_141_47#"]
    assert loop_noise.driven_nodes(NETLIST, "nahvel_pfd", "ref") == ["a_119_597#"]
    dynamic_only = NETLIST.replace("X4 a_119_597# ref vdd", "X4 a_119_597# en vdd")
    with pytest.raises(measure.MeasureError):
        loop_noise.driven_nodes(dynamic_only, "nahvel_pfd", "ref")
    with pytest.raises(measure.MeasureError):
        loop_noise.driven_nodes(NETLIST, "nahvel_pfd", "en")
    with pytest.raises(measure.MeasureError):
        loop_noise.output_stage(NETLIST.replace("x2 q4 vss", "x2 q4 q3 vss"))
    with pytest.raises(measure.MeasureError):
        loop_noise.output_stage(NETLIST, cell="nahvel_div2")


# .NOISE OUTPUT

def noise_print(path, rows):
    lines = ["Index   frequency       onoise_spectrum", "-" * 40]
    lines += [f"{index}\t{frequency:.12e}\t{value:.12e}" for index, (frequency, value) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_missing_or_garbled_noise_output_raises(tmp_path):
    path = tmp_path / "pump_noise.txt"
    with pytest.raises(measure.MeasureError):
        loop_noise.read_noise(path)
    noise_print(path, [(frequency, 1e-22) for frequency in FREQUENCY])
    frequency, (density,) = loop_noise.read_noise(path)
    assert density == pytest.approx(np.full(FREQUENCY.size, 1e-22))
    noise_print(path, [(frequency, 1e-22) for frequency in FREQUENCY[:-3]])
    with pytest.raises(measure.MeasureError):
        loop_noise.read_noise(path)
    noise_print(path, [(frequency, -1e-22) for frequency in FREQUENCY])
    with pytest.raises(measure.MeasureError):
        loop_noise.read_noise(path)
    path.write_text(path.read_text().replace("e-22", "e-2x", 1))
    with pytest.raises(measure.MeasureError):
        loop_noise.read_noise(path)


def test_resistor_noise_through_ngspice(tmp_path):
    corner = corner_in(tmp_path)
    start, stop, per_decade = loop_noise.NOISE_SWEEP
    deck = (f"r1 a 0 10k\nropen a b {loop_noise.OPEN_OHM:g} noisy=0\nvin b 0 dc 0 ac 1\n"
            ".control\nset sqrnoise\nset width=400\nset nobreak\nset numdgt=12\n"
            f"noise v(a) vin dec {per_decade} {start:g} {stop:g}\nsetplot noise1\n"
            "print onoise_spectrum > pump_noise.txt\necho \"done = 1\"\n.endc\n")
    spice.figures(spice.run(corner, "resistor", deck), ["done"])
    _, (density,) = loop_noise.read_noise(corner.folder / "pump_noise.txt")
    kelvin = 27 + 273.15
    assert density[0] == pytest.approx(4 * 1.380649e-23 * kelvin * 10e3, rel=1e-3)


# TABLE

def test_phase_noise_table_round_trip_and_garbled(tmp_path):
    offsets = model.offset_grid()
    ssb = {source: np.full(offsets.size, 10 ** (-12 - index / 10)) for index, source in enumerate(loop_noise.SOURCES)}
    noise = loop_noise.LoopNoise(offsets, ssb, 0.3e-9, np.ones(offsets.size), np.ones(offsets.size))
    path = tmp_path / "phase_noise.csv"
    noise.write_csv(path)
    read_offsets, columns = loop_noise.read_csv(path)
    assert read_offsets == pytest.approx(offsets, rel=1e-5)
    assert columns["oscillator"] == pytest.approx(np.full(offsets.size, -120.0), abs=1e-3)
    assert columns["total"] == pytest.approx(loop_noise.dbc(noise.total), abs=1e-3)
    assert noise.figures()["jitter_rms_ps"] == pytest.approx(
        math.sqrt(sum(noise.jitter_s(source) ** 2 for source in loop_noise.SOURCES)) * 1e12, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        loop_noise.read_csv(tmp_path / "missing.csv")
    path.write_text(path.read_text().replace("-120.000", "x", 1))
    with pytest.raises(measure.MeasureError):
        loop_noise.read_csv(path)
