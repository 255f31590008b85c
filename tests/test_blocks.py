import numpy as np
import pytest

from nahvel import blocks, measure, oscillator, spice

VALUES = dict(r1=12e3, c1=60e-12, c2=2.2e-12, r3=4e3, c3=1e-12)


def corner_in(tmp_path, cells="* empty\n"):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text(cells)
    return spice.Corner(environ={
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
    })


def admittances(frequency, r1, c1, c2, r3, c3):
    s = 2j * np.pi * frequency
    return 1 / r3 + s * c2 + s * c1 / (1 + s * r1 * c1), 1 / r3 + s * c3


# FILTER

def test_filter_fit_known_values():
    frequency = np.logspace(3, 8, 51)
    fitted = blocks.fit_filter(frequency, *admittances(frequency, **VALUES))
    for name, value in VALUES.items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-4)
    tenth = dict(VALUES, c1=6e-12)
    assert blocks.fit_filter(frequency, *admittances(frequency, **tenth)).c1 == pytest.approx(6e-12, rel=1e-4)


def test_filter_fit_rejects_a_wrong_circuit():
    frequency = np.logspace(3, 8, 51)
    ctrl, tune = admittances(frequency, **VALUES)
    s = 2j * np.pi * frequency
    with pytest.raises(measure.MeasureError):
        blocks.fit_filter(frequency, ctrl, s * 1e-12 / (1 + s * 4e3 * 1e-12))
    with pytest.raises(measure.MeasureError):
        blocks.fit_filter(frequency, ctrl + 1 / (5e3 + 1 / (s * 10e-12)), tune)
    with pytest.raises(measure.MeasureError):
        blocks.fit_filter(frequency[:3], ctrl[:3], tune[:3])


def test_filter_from_ngspice(tmp_path):
    cells = (
        ".subckt nahvel_lpf vss vctrl vtune\n"
        "r1 zero vctrl 10k\nc1 zero vss 50p\nc2 vctrl vss 3p\nr3 vtune vctrl 5k\nc3 vtune vss 0.8p\n.ends\n"
    )
    fitted = blocks.loop_filter(corner_in(tmp_path, cells))
    expected = dict(r1=10e3, c1=50e-12, c2=3e-12, r3=5e3, c3=0.8e-12)
    for name, value in expected.items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-4)


def test_print_table_garbled_or_missing(tmp_path):
    path = tmp_path / "lpf.txt"
    with pytest.raises(measure.MeasureError):
        blocks.read_print(path, ["a"])
    path.write_text("Index   frequency       a       b\n---\n0\t1.0e3\t2.0\t3.0\n1\t2.0e3\t4.0\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_print(path, ["a", "b"])
    path.write_text("Index   frequency       a       b\n---\n0\t1.0e3\t2.0\t3.0\n1\t2.0e3\t4.0\tx\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_print(path, ["a", "b"])
    path.write_text("Index   frequency       a       b\n---\n0\t1.0e3\t2.0\t3.0\n1\t2.0e3\t4.0\t5.0\n")
    columns = blocks.read_print(path, ["a", "b"])
    assert list(columns["b"]) == [3.0, 5.0]
    assert list(columns["scale"]) == [1.0e3, 2.0e3]
    with pytest.raises(measure.MeasureError):
        blocks.read_print(path, ["b", "a"])


# PUMP

def test_pump_directions_and_signs(tmp_path, monkeypatch):
    deck, names = blocks.pump_deck([("c6", 5, 0.9)])
    assert names == ["c6_up", "c6_dn"]
    assert "xcp_c6_up vdd 0 hi lo lo hi vctrl_c6_up" in deck
    assert "xcp_c6_dn vdd 0 lo hi hi lo vctrl_c6_dn" in deck
    assert "hi lo hi lo hi lo vmid_c6_up nahvel_cp" in deck          # trim 5, LSB first, en high, preset low
    corner = corner_in(tmp_path)
    monkeypatch.setattr(spice, "run", lambda *args: "t5_0_up = 1.04e-04\nt5_0_dn = -0.96e-04\n")
    assert blocks.pump_currents(corner, [("c6", 5, 0.9)])["c6"] == pytest.approx((104e-6, 96e-6))
    monkeypatch.setattr(spice, "run", lambda *args: "t5_0_up = -1.04e-04\nt5_0_dn = -0.96e-04\n")
    with pytest.raises(measure.MeasureError):
        blocks.pump_currents(corner, [("c6", 5, 0.9)])
    monkeypatch.setattr(spice, "run", lambda *args: "t5_0_up = 1.04e-04\n")
    with pytest.raises(spice.SimulationError):
        blocks.pump_currents(corner, [("c6", 5, 0.9)])


def test_pump_runs_the_ends_of_each_trim(tmp_path, monkeypatch):
    corner = corner_in(tmp_path)
    decks = []

    def run(corner, name, deck):
        decks.append(deck)
        return ("t0_0_up = 1.00e-04\nt0_0_dn = -1.00e-04\nt0_1_up = 1.10e-04\nt0_1_dn = -0.90e-04\n"
                "t3_2_up = 2.00e-04\nt3_2_dn = -2.00e-04\n")

    monkeypatch.setattr(spice, "run", run)
    cases = [("c5", 0, 0.9), ("c2", 0, 0.5), ("c4", 0, 0.7), ("c9", 3, 1.0)]
    found = blocks.pump_currents(corner, cases)
    assert found["c2"] == pytest.approx((100e-6, 100e-6))
    assert found["c5"] == pytest.approx((110e-6, 90e-6))
    assert found["c4"] == pytest.approx((105e-6, 95e-6))
    assert found["c9"] == pytest.approx((200e-6, 200e-6))
    assert decks[0].count("nahvel_cp\n") == 6
    assert "vhold_t0_0_up vctrl_t0_0_up 0 0.5000" in decks[0]
    assert "vhold_t0_1_up vctrl_t0_1_up 0 0.9000" in decks[0]
    reordered = blocks.pump_currents(corner, cases[::-1])
    assert reordered == found


# PUSHING

def write_tank(path, frequency):
    time = np.arange(0, oscillator.RUN_NS * 1e-9, 2e-12)
    wave = 0.6 * np.sin(2 * np.pi * frequency * time)
    with open(path, "w") as handle:
        handle.write(" time v(tankp) v(tankn)\n")
        np.savetxt(handle, np.column_stack([time, 1.2 + wave, 1.2 - wave]))


def test_pushing_known_answer_and_sign(tmp_path, monkeypatch):
    corner = corner_in(tmp_path)
    corner.folder.mkdir()
    monkeypatch.setattr(spice, "run", lambda *args: "dvdd0 = 0.05\ndvdd1 = -0.05\n")
    write_tank(corner.folder / "push0.txt", 3.2025e9)
    write_tank(corner.folder / "push1.txt", 3.1975e9)
    assert blocks.pushing(corner, 6, 0.9, 1.2) == pytest.approx(50e6, rel=0.01)
    write_tank(corner.folder / "push0.txt", 3.1975e9)
    write_tank(corner.folder / "push1.txt", 3.2025e9)
    assert blocks.pushing(corner, 6, 0.9, 1.2) == pytest.approx(-50e6, rel=0.01)
    (corner.folder / "push1.txt").write_text("garbled\n")
    with pytest.raises(measure.MeasureError):
        blocks.pushing(corner, 6, 0.9, 1.2)


# OSCILLATOR BANK

def tank(code, vtune):
    """An LC tank: 2 nH, 1.1 pF fixed, 30 fF a bank code, and a varactor of 150 fF swing."""
    varactor = 150e-15 * (1 - np.tanh((np.asarray(vtune) - 0.85) / 0.5)) / 2
    return 1 / (2 * np.pi * np.sqrt(2e-9 * (1.1e-12 + 30e-15 * code + varactor)))


def true_lock(code):
    grid = np.linspace(*oscillator.WINDOW_V, 200001)
    values = tank(code, grid)
    if not values[0] <= oscillator.TARGET_HZ <= values[-1]:
        return None
    return float(np.interp(oscillator.TARGET_HZ, values, grid))


def band_of(code):
    points = np.array(oscillator.FIT_POINTS)
    return blocks.Bank(code, oscillator.Curve(points, tank(code, points)))


def test_bank_lock_and_gain_of_other_codes():
    held = [code for code in range(16) if true_lock(code) is not None]
    assert len(held) >= 3
    band = held[len(held) // 2]
    bank = band_of(band)
    for code in held:
        bank.add(code, 0.9, tank(code, 0.9))
        assert bank.lock_voltage(code) == pytest.approx(true_lock(code), abs=0.01)
        step = 1e-5
        slope = (tank(code, true_lock(code) + step) - tank(code, true_lock(code) - step)) / (2 * step)
        assert bank.gain(code) == pytest.approx(slope, rel=0.05)


def test_walk_finds_every_held_code_and_stops():
    held = [code for code in range(16) if true_lock(code) is not None]
    band = held[len(held) // 2]
    runs = []

    def measure_point(code, vtune):
        runs.append(code)
        return tank(code, vtune)

    counted = {code: tank(code, 0.9) for code in (band, band + 1)}
    codes = blocks.walk(band_of(band), measure_point, 0.9, counted)
    assert codes == held
    assert sorted(runs) == sorted(set(range(min(held) - 1, max(held) + 2)) - set(counted))


def test_walk_fails_when_the_band_misses_the_target():
    bank = band_of(15)
    if true_lock(15) is None:
        with pytest.raises(measure.MeasureError):
            blocks.walk(bank, lambda code, vtune: tank(code, vtune), 0.9, {15: tank(15, 0.9), 14: tank(14, 0.9)})
    bank = band_of(0)
    with pytest.raises(measure.MeasureError):
        blocks.walk(bank, lambda code, vtune: tank(code, vtune), 0.9, {0: tank(0, 0.9), 1: tank(1, 0.9)})


# VARACTOR LOAD

def test_varactor_loads_run_the_ends_and_interpolate():
    runs = []

    def steep(code, vtune):
        runs.append(code)
        return 2e-12 - 1.5e-12 * (vtune - 0.5) / 0.6

    locks = {2: 0.5, 5: 0.8, 7: 0.95, 8: 1.1}
    loads, measured = blocks.varactor_loads(steep, locks)
    assert sorted(runs) == [2, 8]
    assert loads[2] == pytest.approx(2e-12) and loads[8] == pytest.approx(0.5e-12)
    assert loads[5] == pytest.approx(2e-12 - 1.5e-12 * 0.3 / 0.6, rel=1e-6)
    runs.clear()
    assert blocks.varactor_loads(steep, {8: 1.1, 7: 0.95, 5: 0.8, 2: 0.5})[0] == loads
    assert sorted(runs) == [2, 8]
    runs.clear()
    loads, measured = blocks.varactor_loads(steep, {6: 0.9})
    assert runs == [6] and len(measured) == 1
    with pytest.raises(measure.MeasureError):
        blocks.varactor_loads(lambda code, vtune: -1e-15, locks)


def test_corner_knows_a_mismatch_sample(tmp_path):
    corner = corner_in(tmp_path)
    assert not corner.sample
    environ = {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
    }
    assert not spice.Corner(environ=dict(environ, SIGNOFF_SEED="")).sample
    assert spice.Corner(environ=dict(environ, SIGNOFF_SEED="3")).sample
