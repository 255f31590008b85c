"""The pfdcp bench's readings on synthetic runs with known answers, and on garbled ones."""

import types

import numpy as np
import pytest

from benches import pfdcp
from nahvel import measure, spice

VDD = 1.8
STEP = 1e-12
I_UP, I_DN = 91e-6, 89e-6
UP_DELAY, DN_DELAY = 0.40e-9, 0.38e-9      # input to output: the detector's skew is 20 ps
RESET = 0.30e-9                            # both outputs fall this long after the later one rises
UP_GATE = (60e-12, 90e-12)                 # the up switch's gate lags up's rise and fall
DN_GATE = (50e-12, 60e-12)
OFFSET_V = 1.5e-3                          # idle above vctrl
UP_IDLE, UP_STEP = 1.0920, 2.0e-3
DN_IDLE, DN_STEP = 0.7350, -3.0e-3


def high_between(time, spans):
    value = np.zeros_like(time)
    for start, stop in spans:
        value[(time >= start) & (time < stop)] = VDD
    return value


def synthetic_run(path, plan, columns=None):
    """A charge run as ngspice would write it, of an ideal detector and pump."""
    time = np.arange(0, plan.stop + STEP / 2, STEP)
    up_spans, dn_spans = [], []
    for reference, divider in zip(plan.references, plan.dividers):
        end = max(reference + UP_DELAY, divider + DN_DELAY) + RESET
        up_spans.append((reference + UP_DELAY, end))
        dn_spans.append((divider + DN_DELAY, end))
    wave = {
        "v(ref)": high_between(time, [(edge, edge + pfdcp.HIGH_S) for edge in plan.references]),
        "v(fdiv)": high_between(time, [(edge, edge + pfdcp.HIGH_S) for edge in plan.dividers]),
        "v(up)": high_between(time, up_spans),
        "v(dn)": high_between(time, dn_spans),
    }
    up_on = wave["v(up)"] > 0
    dn_on = wave["v(dn)"] > 0
    wave["i(vhold)"] = I_UP * up_on - I_DN * dn_on
    wave["v(vctrl)"] = np.full_like(time, 0.85)
    wave["v(xcp.idle)"] = 0.85 + OFFSET_V * np.ones_like(time)
    wave["v(xcp.up_common)"] = UP_IDLE + UP_STEP * up_on
    wave["v(xcp.dn_common)"] = DN_IDLE + DN_STEP * dn_on
    up_gate = high_between(time, [(a + UP_GATE[0], b + UP_GATE[1]) for a, b in up_spans])
    dn_gate = high_between(time, [(a + DN_GATE[0], b + DN_GATE[1]) for a, b in dn_spans])
    wave["v(xcp.uo_n)"] = up_gate
    wave["v(xcp.uo_p)"] = VDD - up_gate
    wave["v(xcp.do_n)"] = dn_gate
    wave["v(xcp.do_p)"] = VDD - dn_gate
    names = columns or pfdcp.COLUMNS.split()
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack([time] + [wave[name] for name in names]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.fixture(scope="module")
def long_run(tmp_path_factory):
    plan = pfdcp.Plan([-60e-12, 20e-12])
    path = tmp_path_factory.mktemp("run") / "charge0.txt"
    synthetic_run(path, plan)
    return path, plan


def test_plan_reads_the_long_cycles_before_their_closing_edges():
    plan = pfdcp.Plan([-60e-12, 20e-12])
    up_edge, down_edge = plan.references[-2], plan.dividers[-1]
    assert plan.dividers[-2] - up_edge == pytest.approx(pfdcp.LONG_S)
    assert plan.references[-1] - down_edge == pytest.approx(pfdcp.LONG_S)
    assert plan.idle_window[1] < up_edge
    for windows, edge in ((plan.up_windows, up_edge), (plan.down_windows, down_edge)):
        (early_start, early_stop), (late_start, late_stop) = windows
        assert early_stop == pytest.approx(late_start)
        assert late_stop == pytest.approx(edge + pfdcp.LONG_S)
    assert plan.stop >= plan.down_windows[1][1]
    short = pfdcp.Plan([-60e-12, 20e-12], long_cycles=False)
    assert len(short.references) == len(plan.references) - 2
    assert not hasattr(short, "up_windows")


def test_read_run_known_carriers(long_run):
    path, plan = long_run
    reading = pfdcp.read_run(path, plan, VDD)
    assert reading["buffer_offset_mv"] == pytest.approx(OFFSET_V * 1e3, abs=1e-3)
    assert reading["detector_skew_ps"] == pytest.approx((UP_DELAY - DN_DELAY) * 1e12, abs=2)
    # (90 - 60) ps longer at the up switch, (60 - 50) ps at the dn switch
    assert reading["switch_width_ps"] == pytest.approx(20, abs=2)
    assert reading["up_common_step_mv"] == pytest.approx(UP_STEP * 1e3, abs=1e-3)
    assert reading["dn_common_step_mv"] == pytest.approx(DN_STEP * 1e3, abs=1e-3)
    assert reading["up_common_drift_mv"] == pytest.approx(0, abs=1e-6)
    assert reading["i_up_ua"] == pytest.approx(I_UP * 1e6, rel=1e-6)
    assert reading["i_dn_ua"] == pytest.approx(I_DN * 1e6, rel=1e-6)
    assert reading["current_mismatch_pct"] == pytest.approx(200 * (I_UP - I_DN) / (I_UP + I_DN), rel=1e-6)
    overlap = reading["overlap_ns"] * 1e-9
    assert reading["current_term_ps"] == pytest.approx((I_UP - I_DN) * overlap / 90e-6 * 1e12, rel=1e-3)


def test_read_run_without_long_cycles_has_no_long_carriers(tmp_path):
    plan = pfdcp.Plan([-60e-12, 20e-12], long_cycles=False)
    synthetic_run(tmp_path / "charge.txt", plan)
    reading = pfdcp.read_run(tmp_path / "charge.txt", plan, VDD)
    assert "switch_width_ps" in reading
    assert not set(pfdcp.LONG_CARRIERS) & set(reading)


def test_read_run_fails_on_a_missing_gate(tmp_path):
    plan = pfdcp.Plan([-60e-12, 20e-12], long_cycles=False)
    columns = [name for name in pfdcp.COLUMNS.split() if name != "v(xcp.do_p)"]
    synthetic_run(tmp_path / "charge.txt", plan, columns)
    with pytest.raises(measure.MeasureError, match="do_p"):
        pfdcp.read_run(tmp_path / "charge.txt", plan, VDD)


def test_gate_table_names_every_gate_in_the_saved_columns():
    for gates in pfdcp.SWITCH_GATES.values():
        for net, active in gates:
            assert f"v(xcp.{net})" in pfdcp.COLUMNS.split()
            assert active in ("high", "low")


# AT THE LOCK VOLTAGE

def test_carrier_at_lock_interpolates_or_takes_the_one_run():
    readings = [{"a": 1.0, "b": 5.0}, {"a": 3.0}, {"a": 7.0}]
    assert pfdcp.carrier_at("a", 0.65, readings) == pytest.approx(2.0)
    assert pfdcp.carrier_at("a", 1.05, readings) == pytest.approx(5.0)
    assert pfdcp.carrier_at("b", 1.0, readings) == 5.0
    with pytest.raises(measure.MeasureError):
        pfdcp.carrier_at("c", 0.85, readings)


def test_long_cycles_in_every_corner_run_and_the_nearest_sample_run():
    corner = types.SimpleNamespace(sample=False)
    assert pfdcp.long_cycle_points(corner, 0.73) == pfdcp.VTUNE_POINTS
    sample = types.SimpleNamespace(sample=True)
    assert pfdcp.long_cycle_points(sample, 0.73) == (0.85,)
    assert pfdcp.long_cycle_points(sample, 0.60) == (0.45,)
    assert pfdcp.long_cycle_points(sample, 1.10) == (1.25,)


# COMMON-NODE CAPACITANCE

def test_wire_capacitance_reads_each_node_and_names_an_absent_one(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nahvel_cp vdd vss\nX0 a b up_common vdd p\nC1 up_common vss 16f\n"
                       "C2 vdd up_common 4f\n.ends\n")
    found, absent = pfdcp.wire_capacitance(netlist)
    assert found == {"up_common": pytest.approx(20e-15)}
    assert len(absent) == 1 and "dn_common" in absent[0]


def fake_sweep(values, count=3):
    lines = ["done = 1"] + [f"hz_{index} = {3.16e9 * 10 ** (index / 4):.5g}" for index in range(count)]
    for run, farads in values.items():
        lines.append(f"{run}_points = {count}")
        lines += [f"{run}_f_{index} = {farads:.5g}" for index in range(count)]
    return "\n".join(lines)


def test_node_capacitance_reads_each_node_steered_to_vctrl(monkeypatch):
    values = {"up_common_vctrl": 64e-15, "dn_common_vctrl": 63e-15}
    monkeypatch.setattr(spice, "run", lambda corner, name, body: fake_sweep(values))
    found = pfdcp.node_capacitance(types.SimpleNamespace(vdd=VDD), 3)
    assert found == {"up_common": pytest.approx(64e-15), "dn_common": pytest.approx(63e-15)}


def test_node_capacitance_takes_a_reading_that_falls_within_the_flatness(monkeypatch):
    def sweep(corner, name, body):
        text = fake_sweep({"up_common_vctrl": 64e-15, "dn_common_vctrl": 63e-15})
        return text.replace("up_common_vctrl_f_0 = 6.4e-14", "up_common_vctrl_f_0 = 6.9e-14")
    monkeypatch.setattr(spice, "run", sweep)
    assert pfdcp.node_capacitance(types.SimpleNamespace(vdd=VDD), 3)["up_common"] == pytest.approx(64e-15)
    monkeypatch.setattr(spice, "run", lambda corner, name, body: sweep(corner, name, body).replace(
        "6.9e-14", "7.2e-14"))
    with pytest.raises(measure.MeasureError):
        pfdcp.node_capacitance(types.SimpleNamespace(vdd=VDD), 3)


def test_node_capacitance_fails_on_a_missing_or_short_sweep(monkeypatch):
    values = {"up_common_vctrl": 64e-15}
    monkeypatch.setattr(spice, "run", lambda corner, name, body: fake_sweep(values))
    with pytest.raises(spice.SimulationError):
        pfdcp.node_capacitance(types.SimpleNamespace(vdd=VDD), 3)
    values["dn_common_vctrl"] = 63e-15
    monkeypatch.setattr(spice, "run", lambda corner, name, body: fake_sweep(values).replace(
        "dn_common_vctrl_points = 3", "dn_common_vctrl_points = 2"))
    with pytest.raises(measure.MeasureError):
        pfdcp.node_capacitance(types.SimpleNamespace(vdd=VDD), 3)


def test_capacitance_deck_steers_through_kit_chains():
    deck = pfdcp.capacitance_deck(3, VDD)
    for line in ("up", "upb", "dn", "dnb"):
        assert f"x{line}_i2 {line}_b 0 0 vddb vddb {line} sky130_fd_sc_hd__inv_4" in deck
    assert "alter vup_src dc = 1.8000" in deck and "alter vupb_src dc = 0.0000" in deck
    assert "alter vup_src dc = 0.0000" not in deck
    assert "iinject_up 0 xcp.up_common" in deck and "iinject_dn 0 xcp.dn_common" in deck
    # nothing but the kit chains stands between the held levels and the pump
    assert not any(line.split()[0][0].lower() in "sweghf" for line in deck.splitlines()
                   if line and not line.startswith((".", "*", "let", "echo", "alter", "ac ")))


# RETRIES OF A COLLAPSED RUN

def test_charge_run_retries_each_option_in_turn(monkeypatch):
    decks = []

    def run(corner, name, body):
        decks.append(body)
        if len(decks) < 3:
            raise spice.SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small; see log")
        return "done = 1"

    monkeypatch.setattr(spice, "run", run)
    plan = pfdcp.Plan([-60e-12, 20e-12], long_cycles=False)
    text, retried = pfdcp.charge_run(types.SimpleNamespace(vdd=VDD), 3, 0.85, plan, "charge0")
    assert text == "done = 1" and retried
    assert "reltol" not in decks[0] and "reltol=5e-4" in decks[1] and "xmu=0.4" in decks[2]


def test_charge_run_gives_up_after_the_last_option_and_on_other_errors(monkeypatch):
    plan = pfdcp.Plan([-60e-12, 20e-12], long_cycles=False)

    def collapse(corner, name, body):
        raise spice.SimulationError(f"{name}: Timestep too small")

    monkeypatch.setattr(spice, "run", collapse)
    with pytest.raises(spice.SimulationError):
        pfdcp.charge_run(types.SimpleNamespace(vdd=VDD), 3, 0.85, plan, "charge0")

    calls = []

    def other(corner, name, body):
        calls.append(body)
        raise spice.SimulationError(f"{name} exited 1")

    monkeypatch.setattr(spice, "run", other)
    with pytest.raises(spice.SimulationError):
        pfdcp.charge_run(types.SimpleNamespace(vdd=VDD), 3, 0.85, plan, "charge0")
    assert len(calls) == 1


# GAIN AT THE BALANCE

def ideal_gain_run(path, plan, balance, up, down):
    """A gain run of a pump whose net charge is up (or down) times the offset's distance from balance."""
    time = np.arange(0, plan.stop + STEP / 2, STEP)
    current = np.zeros_like(time)
    for reference, divider in zip(plan.references, plan.dividers):
        late = divider - reference - balance
        start = reference + 1e-9
        inside = (time >= start - STEP / 2) & (time < start + abs(late) - STEP / 2)
        current[inside] = up if late > 0 else -down
    # edges a half step early, so that float offsets land on the grid points they name
    columns = {
        "v(ref)": high_between(time, [(edge - STEP / 2, edge + pfdcp.HIGH_S) for edge in plan.references]),
        "v(fdiv)": high_between(time, [(edge - STEP / 2, edge + pfdcp.HIGH_S) for edge in plan.dividers]),
        "i(vhold)": current,
    }
    names = pfdcp.GAIN_COLUMNS.split()
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack([time] + [columns[name] for name in names]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def fake_gain_runs(monkeypatch, tmp_path, balance, up, down):
    plans = []
    original = pfdcp.GainPlan

    def plan_of(centre, skew):
        plans.append(original(centre, skew))
        return plans[-1]

    def run(corner, name, body):
        ideal_gain_run(tmp_path / f"{name}.txt", plans[-1], balance, up, down)
        return "done = 1\nTransient timepoints = 100\n"

    monkeypatch.setattr(pfdcp, "GainPlan", plan_of)
    monkeypatch.setattr(spice, "run", run)
    return types.SimpleNamespace(vdd=VDD, folder=tmp_path), plans


def test_gain_plan_climbs_in_equal_steps_to_two_held_offsets():
    skew = 20e-12
    plan = pfdcp.GainPlan(5e-12, skew)
    offsets = np.array(plan.dividers) - np.array(plan.references) + skew
    held = pfdcp.GAIN_HOLD_CYCLES
    expected = [-70e-12, -40e-12] + [-10e-12] * held + [20e-12] * held
    assert offsets == pytest.approx(expected, abs=1e-16)
    assert len(plan.windows) == 2 and all(len(windows) == pfdcp.GAIN_READ_CYCLES for windows in plan.windows)
    last = plan.references[-1]
    assert plan.windows[1][-1][0] < last < plan.windows[1][-1][1] <= plan.stop


def test_detector_gain_inside_the_pair(monkeypatch, tmp_path):
    corner, plans = fake_gain_runs(monkeypatch, tmp_path, 7e-12, 120e-6, 80e-6)
    reading = pfdcp.detector_gain(corner, 3, 0.85, 0.0)
    assert reading["runs"] == 1 and len(plans) == 1
    # 8 ps of up current at +15 ps and 22 ps of down current at -15 ps, and the line between them
    assert reading["gain"] == pytest.approx((8 * 120e-6 + 22 * 80e-6) / 30e-12 * 1e-12, rel=1e-3)
    assert reading["balance"] == pytest.approx(-15e-12 + 30e-12 * 22 * 80 / (8 * 120 + 22 * 80), abs=0.05e-12)


def test_detector_gain_centres_again_on_a_balance_outside_the_pair(monkeypatch, tmp_path):
    corner, plans = fake_gain_runs(monkeypatch, tmp_path, 40e-12, 120e-6, 80e-6)
    reading = pfdcp.detector_gain(corner, 3, 0.85, 0.0)
    assert reading["runs"] == 2 and len(plans) == 2
    # centred again on 40 ps, the line through the down currents' zero: 25 and 55 ps
    assert reading["gain"] == pytest.approx(100e-6, rel=1e-3)
    assert reading["balance"] == pytest.approx(37e-12, abs=0.05e-12)
    assert reading["time_points"] == 200


def test_detector_gain_of_a_reversed_pump_fails(monkeypatch, tmp_path):
    corner, _ = fake_gain_runs(monkeypatch, tmp_path, 0.0, -120e-6, -80e-6)
    with pytest.raises(measure.MeasureError):
        pfdcp.detector_gain(corner, 3, 0.85, 0.0)
