import numpy as np
import pytest

from nahvel import measure
from nahvel import oscillator_noise as noise

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY


def true_isf(phase):
    return 0.2e12 + 0.5e12 * np.sin(phase) + 0.1e12 * np.cos(2 * phase)


def write_tank(path, time, phase):
    differential = 1.3 * np.sin(2 * np.pi * FREQUENCY * time + phase)
    with open(path, "w") as handle:
        handle.write(" time v(tankp) v(tankn)\n")
        np.savetxt(handle, np.column_stack([time, 1.17 + differential / 2, 1.17 - differential / 2]))


def kicked_pair(tmp_path, isf=true_isf, charge=16e-15, settle_cycles=2.0):
    """An unkicked and a kicked tank whose phase steps by isf(x) * charge at each kick, settling
    exponentially over settle_cycles."""
    centres = noise.kick_centres(kicks=24, spacing=8, start=3e-9, period=PERIOD)
    stop = centres[-1] + 10 * PERIOD
    time = np.arange(0, stop, noise.STEP_S)
    phases = (2 * np.pi * FREQUENCY * centres) % (2 * np.pi)
    lead = np.zeros_like(time)
    for centre, shift in zip(centres, isf(phases) * charge):
        after = time > centre
        lead[after] += shift * (1 - np.exp(-(time[after] - centre) / (settle_cycles * PERIOD)))
    write_tank(tmp_path / "free.txt", time, np.zeros_like(time))
    write_tank(tmp_path / "kick.txt", time, lead)
    return centres, phases, charge


# ISF FROM THE KICKED PAIR

def test_isf_reader_known_shifts(tmp_path):
    centres, phases, charge = kicked_pair(tmp_path)
    measured, h, _, _ = noise.read_isf(tmp_path / "free.txt", tmp_path / "kick.txt", centres, charge)
    assert np.allclose(measured, phases, atol=1e-3)
    assert np.max(np.abs(h - true_isf(phases))) < 0.03 * 0.5e12
    isf = noise.Isf(measured, h, noise.fourier_fit(measured, h, harmonics=4))
    assert isf.dc == pytest.approx(0.2e12, rel=0.03)
    assert isf.rms == pytest.approx(np.sqrt(0.2 ** 2 + (0.5 ** 2 + 0.1 ** 2) / 2) * 1e12, rel=0.03)


def test_isf_reader_sign_and_charge(tmp_path):
    centres, phases, charge = kicked_pair(tmp_path)
    _, h, _, _ = noise.read_isf(tmp_path / "kick.txt", tmp_path / "free.txt", centres, charge)
    assert np.max(np.abs(h + true_isf(phases))) < 0.03 * 0.5e12
    _, doubled, _, _ = noise.read_isf(tmp_path / "free.txt", tmp_path / "kick.txt", centres, charge / 2)
    assert np.max(np.abs(doubled - 2 * true_isf(phases))) < 0.06 * 0.5e12


def test_isf_reader_rejects_short_runs(tmp_path):
    centres, _, charge = kicked_pair(tmp_path)
    with pytest.raises(measure.MeasureError):
        noise.read_isf(tmp_path / "free.txt", tmp_path / "kick.txt", centres + 30 * PERIOD, charge)
    with pytest.raises(measure.MeasureError):
        noise.read_isf(tmp_path / "free.txt", tmp_path / "missing.txt", centres, charge)
    (tmp_path / "garbled.txt").write_text(" time v(tankp) v(tankn)\n0 1.2 1.2\n1e-12 x 1.2\n")
    with pytest.raises(measure.MeasureError):
        noise.read_isf(tmp_path / "free.txt", tmp_path / "garbled.txt", centres, charge)


def test_fourier_fit_known_series():
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * np.pi, 32))
    isf = noise.Isf(phases, true_isf(phases), noise.fourier_fit(phases, true_isf(phases)), q_max=2e-12)
    grid = np.linspace(0, 2 * np.pi, 7)
    assert np.allclose(isf(grid), true_isf(grid), rtol=1e-9)
    assert isf.gamma_dc == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        noise.fourier_fit(phases[:10], true_isf(phases[:10]), harmonics=8)


def test_peak_charge_and_coil():
    time = np.arange(0, 3e-9, noise.STEP_S)
    differential = 1.3 * np.sin(2 * np.pi * FREQUENCY * time)
    crossings = measure.crossings(time, differential, 0.0, "rise")
    inductance = noise.coil_inductance(".subckt nahvel_coil vss a b\nR1 a na 2.01\nL1 na nb 2n m=1\n.ends\n")
    assert inductance == pytest.approx(2e-9)
    charge = noise.peak_charge(time, 1.2 + differential / 2, 1.2 - differential / 2, crossings, inductance)
    assert charge == pytest.approx(1.3 / ((2 * np.pi * FREQUENCY) ** 2 * 2e-9), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        noise.coil_inductance(".subckt nahvel_vco a b\n.ends\n")


# CYCLOSTATIONARY SUM

PHASES = 2 * np.pi * np.arange(32) / 32
OFFSETS = np.array([1e5, 1e6])


def one_node(values):
    """A source into tankp alone: its difference current is itself."""
    values = np.asarray(values, dtype=float)
    return noise.Held(values, np.zeros_like(values), values)


def test_white_source_constant_isf():
    h = np.full(PHASES.size, 3e11)
    white = one_node(np.full(PHASES.size, 4e-22))
    baseband = one_node(np.full((PHASES.size, OFFSETS.size), 4e-22))
    expected = (3e11) ** 2 * 4e-22 / (2 * np.pi * OFFSETS) ** 2
    assert np.allclose(noise.phase_psd(h, h, white, baseband, OFFSETS), expected, rtol=1e-12)
    doubled = one_node(np.full(PHASES.size, 8e-22))
    doubled_low = one_node(np.full((PHASES.size, OFFSETS.size), 8e-22))
    assert np.allclose(noise.phase_psd(h, h, doubled, doubled_low, OFFSETS), 2 * expected, rtol=1e-12)


def test_flicker_needs_the_isf_mean():
    flicker = one_node(np.outer(np.ones(PHASES.size), 1e-18 / OFFSETS))
    nothing = one_node(np.zeros(PHASES.size))
    sine = 5e11 * np.sin(PHASES)
    assert np.max(noise.phase_psd(sine, sine, nothing, flicker, OFFSETS)) < 1e-20
    shifted = 2e11 + sine
    expected = (2e11) ** 2 * 1e-18 / OFFSETS / (2 * np.pi * OFFSETS) ** 2
    assert np.allclose(noise.phase_psd(shifted, shifted, nothing, flicker, OFFSETS), expected, rtol=1e-9)


def test_white_harmonics_without_the_mean():
    sine = 5e11 * np.sin(PHASES)
    white = one_node(np.full(PHASES.size, 4e-22))
    silent = one_node(np.zeros((PHASES.size, OFFSETS.size)))
    expected = (5e11) ** 2 / 2 * 4e-22 / (2 * np.pi * OFFSETS) ** 2
    assert np.allclose(noise.phase_psd(sine, sine, white, silent, OFFSETS), expected, rtol=1e-9)


def test_differential_source_takes_both_nodes():
    # a coil-like source: equal and opposite currents, so the difference carries four times each
    h_p = 5e11 * np.sin(PHASES)
    h_n = 5e11 * np.sin(PHASES + np.pi)
    level = np.full(PHASES.size, 1e-23)
    coil = noise.Held(level, level, 4 * level)
    silent = noise.Held(*(np.zeros((PHASES.size, OFFSETS.size)),) * 3)
    expected = (1e12) ** 2 / 2 * 1e-23 / (2 * np.pi * OFFSETS) ** 2
    assert np.allclose(noise.phase_psd(h_p, h_n, coil, silent, OFFSETS), expected, rtol=1e-9)
    # the same currents in common mode cancel in a sine ISF
    common = noise.Held(level, level, np.zeros_like(level))
    assert np.max(noise.phase_psd(h_p, h_n, common, silent, OFFSETS)) < 1e-3 * np.min(expected)


def held_from(root_p, root_n):
    return noise.Held(root_p ** 2, root_n ** 2, (root_p - root_n) ** 2)


def test_tail_like_source_keeps_one_sign():
    # the tail draws its current from whichever node is low, with a small leak of the other
    # sign into the node that is off
    share = (1 + np.tanh(3 * np.sin(PHASES))) / 2
    root_p = -share + 0.01 * (1 - share)
    root_n = -(1 - share) + 0.01 * share
    h_p = 2e11 + 5e11 * np.sin(PHASES)
    h_n = 2e11 + 5e11 * np.sin(PHASES + np.pi)
    expected = np.mean(h_p * root_p + h_n * root_n)
    assert abs(noise.mean_root(h_p, h_n, held_from(root_p, root_n))) == pytest.approx(abs(expected), rel=1e-9)


def test_pair_like_source_across_its_gaps():
    # equal and opposite currents only near the crossings, with nothing in between
    bump = np.exp(-np.sin(PHASES) ** 2 / 0.05) * (1 + 0.5 * np.cos(PHASES))
    h_p = 2e11 + 5e11 * np.sin(PHASES + 0.4)
    h_n = 2e11 + 5e11 * np.sin(PHASES + 0.4 + np.pi)
    expected = np.mean((h_p - h_n) * -bump)
    assert abs(noise.mean_root(h_p, h_n, held_from(-bump, bump))) == pytest.approx(abs(expected), rel=1e-9)
    assert abs(expected) > 0.1 * np.mean(np.abs((h_p - h_n) * bump))


def test_frequency_noise_and_probe():
    assert np.allclose(noise.frequency_psd(200e6, [1e-14, 2e-14], OFFSETS),
                       [(200e6) ** 2 * 1e-14 / 1e10, (200e6) ** 2 * 2e-14 / 1e12])
    h = np.full(4, 2e11)
    probe = np.full((4, 1), -35.0 + 0j)
    rate = noise.probed_rate(h, h, probe, probe, np.array([2800.0]), -200e6)
    assert rate[0] == pytest.approx(2e11 * -70 + 2 * np.pi * -200e6 * 2800)
    held = noise.Held(np.full((4, 1), 35.0 ** 2 * 1e-20), np.full((4, 1), 35.0 ** 2 * 1e-20), np.zeros((4, 1)))
    assert noise.referred(held, probe, probe)[0] == pytest.approx(1e-20)


def test_spot_figures_are_single_sideband():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)
    assert noise.spot_tag(1e5) == "100khz" and noise.spot_tag(1e7) == "10mhz"


# NOISE FILES

GRID = noise.noise_grid()


def write_noise(path, columns, grid=GRID):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([grid] + [columns[name] for name in names]))


def device_columns():
    tail = np.full(GRID.size, 2e-24)
    flicker = 1e-20 / GRID
    return {
        "onoise_spectrum": tail + flicker + 1e-27,
        "onoise.m.xvco.xmtail.msky130_fd_pr__nfet_01v8": tail + flicker,
        "onoise.m.xvco.xmtail.msky130_fd_pr__nfet_01v8.id": tail,
        "onoise.m.xvco.xmtail.msky130_fd_pr__nfet_01v8.1overf": flicker,
        "onoise_r.xcoil.r1": np.full(GRID.size, 1e-27),
        "onoise_r.xcoil.r1_thermal": np.full(GRID.size, 1e-27),
        "onoise_r.xcoil.r1_1overf": np.zeros(GRID.size),
    }


def test_read_noise_generators(tmp_path):
    write_noise(tmp_path / "noise.txt", device_columns())
    generators = noise.read_noise(tmp_path / "noise.txt", GRID)
    assert set(generators) == {
        "onoise.m.xvco.xmtail.msky130_fd_pr__nfet_01v8.id", "onoise.m.xvco.xmtail.msky130_fd_pr__nfet_01v8.1overf",
        "onoise_r.xcoil.r1_thermal", "onoise_r.xcoil.r1_1overf"}
    assert {noise.group_of(name) for name in generators} == {"tail", "coil"}


def test_read_noise_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.read_noise(tmp_path / "missing.txt", GRID)
    columns = device_columns()
    columns["onoise.m.xvco.xmtail.msky130_fd_pr__nfet_01v8.1overf"] = 2e-20 / GRID
    write_noise(tmp_path / "unbalanced.txt", columns)
    with pytest.raises(measure.MeasureError):
        noise.read_noise(tmp_path / "unbalanced.txt", GRID)
    write_noise(tmp_path / "grid.txt", device_columns(), grid=GRID * 1.1)
    with pytest.raises(measure.MeasureError):
        noise.read_noise(tmp_path / "grid.txt", GRID)
    text = (tmp_path / "grid.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(text[:3] + [text[3].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(measure.MeasureError):
        noise.read_noise(tmp_path / "short.txt", GRID)


def test_read_probe_needs_its_columns(tmp_path):
    write_noise(tmp_path / "probe.txt", {"p_re": np.ones(GRID.size), "p_im": np.zeros(GRID.size)})
    assert np.allclose(noise.read_probe(tmp_path / "probe.txt", GRID, "p")["p"], 1.0)
    with pytest.raises(measure.MeasureError):
        noise.read_probe(tmp_path / "probe.txt", GRID, "pn")


def test_groups_by_instance():
    assert noise.group_of("onoise.m.xvco.xmn2.msky130_fd_pr__nfet_01v8_lvt.id") == "nmos_pair"
    assert noise.group_of("onoise.m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt.1overf") == "pmos_pair"
    assert noise.group_of("onoise.m.xvco.xmsw12.msky130_fd_pr__nfet_01v8.id") == "bank"
    assert noise.group_of("onoise_r.xvco.xrgp.rbody_thermal") == "varactors"
    assert noise.group_of("onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8.1overf") == "bias"
    assert noise.group_of("onoise_r.xlpf.xr3.rbody_thermal") is None
    assert noise.group_of("onoise.m.xdiv2.xmm5.msky130_fd_pr__nfet_01v8_lvt.id") == "rest"


def test_combine_by_source():
    # a constant ISF: the coil's equal and opposite currents cancel, and the bias cell's current
    # reaches both nodes as the probe says
    isf = noise.Isf(PHASES, np.full(PHASES.size, 3e11), np.array([3e11, 0.0, 0.0]), q_max=1.6e-12)
    shape = (PHASES.size, GRID.size)
    coil = np.full(shape, 1e-23)
    bias = np.full(shape, 35.0 ** 2 * 1e-21)
    held = {
        "onoise_r.xcoil.r1_thermal": noise.Held(coil, coil, 4 * coil),
        "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8.1overf": noise.Held(bias, bias, np.zeros(shape)),
    }
    gate = {key: {name: np.zeros(GRID.size) for name in held} for key in "pnd"}
    probes = (np.full(shape, -35.0 + 0j), np.full(shape, -35.0 + 0j), np.zeros(GRID.size, complex))
    result = noise.combine(isf, PHASES, GRID, held, gate, probes, 200e6, OFFSETS)
    expected = 1e-21 * (70 * 3e11) ** 2 / (2 * np.pi * OFFSETS) ** 2
    assert np.allclose(result.by_source["bias"], expected, rtol=1e-6)
    assert np.max(result.by_source["coil"]) < 1e-6 * np.min(expected)
    assert np.allclose(result.total, expected, rtol=1e-6)
    assert result.figures()["osc_pn_1mhz_dbc"] == pytest.approx(noise.dbc(expected[1]), abs=1e-6)


def test_offsets_outside_the_grid_fail():
    with pytest.raises(measure.MeasureError):
        noise.phase_noise(None, 8, 0.856, 1.22, np.array([1e4, 2e9]))
    with pytest.raises(measure.MeasureError):
        noise.phase_noise(None, 8, 0.856, 1.22, np.array([]))
