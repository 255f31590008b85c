"""Ten reference cycles of the whole loop on transistors, started in lock with a phase error."""

import sys

import numpy as np

from nahvel import measure, oscillator, spice, testbed

TARGET_HZ = 3.2e9
RATIO = 32
INJECTED_S = 50e-12          # divider late, so the pump must charge up
RESET_RELEASE_S = 4e-9
SETTLE_S = 40e-9             # oscillator, varactor charge and divider settle before the measured cycles
CYCLES = 10
PROBE_NS = 50
PROBES = 4
TOLERANCE_HZ = 0.5e6         # 1.6 ps a cycle of drift at most
COARSE_POINTS = (0.45, 0.85, 1.25)


def deck(corner, vtune, tank_cm, ref_delay, en_time, stop_ns, enable_pfd):
    pfd_edge = [(0, 0), (en_time, 0), (en_time + 50e-12, 1)] if enable_pfd else [(0, 0)]
    return "".join([
        testbed.supplies(),
        testbed.pll(),
        testbed.reference(ref_delay),
        testbed.control_edge("en_pfd", pfd_edge),
        testbed.control_edge("div_rstn", [(0, 0), (RESET_RELEASE_S, 0), (RESET_RELEASE_S + 50e-12, 1)]),
        f".ic v(vtune)={vtune:.6f} v(xpll.vctrl)={vtune:.6f} v(xpll.xlpf.zero)={vtune:.6f}\n",
        oscillator.tank_kick(tank_cm),
        ".options method=trap\n",
        ".control\n",
        f"tran 2p {stop_ns:.3f}n 0 6.25p\n",
        "set wr_singlescale\nset wr_vecnames\n",
        "wrdata wave.txt v(ref) v(fdiv) v(conv_clk) v(xpll.up) v(xpll.dn) v(xpll.xlpf.zero) v(vtune) i(vdd)"
        " v(xpll.tankp) v(xpll.tankn)\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


def first_guess(corner, tank_cm):
    """vtune for 3.2 GHz and the gain there, from three points with vtune held by a source."""
    frequencies = oscillator.tuning(corner, points=COARSE_POINTS, tank_cm=tank_cm)
    if not (frequencies[0] < TARGET_HZ < frequencies[-1]):
        raise measure.MeasureError(
            f"3.2 GHz lies outside {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz at the preset band")
    vtune = float(np.interp(TARGET_HZ, frequencies, COARSE_POINTS))
    segment = min(np.searchsorted(frequencies, TARGET_HZ), len(COARSE_POINTS) - 1)
    gain = (frequencies[segment] - frequencies[segment - 1]) / (COARSE_POINTS[segment] - COARSE_POINTS[segment - 1])
    return vtune, gain


def probe(corner, vtune, tank_cm):
    """The loop held open: the oscillator's frequency and the divided edges."""
    text = spice.run(corner, "probe", deck(corner, vtune, tank_cm, 0.0, 0.0, PROBE_NS, enable_pfd=False))
    spice.figures(text, ["done"])
    wave = measure.read_wrdata(corner.folder / "wave.txt", ["v(ref)", "v(fdiv)", "v(xpll.tankp)", "v(xpll.tankn)"])
    frequency = oscillator.frequency(corner.folder / "wave.txt", SETTLE_S - 4e-9, PROBE_NS * 1e-9)
    return frequency, wave


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    tank_cm = oscillator.common_mode(corner)
    vtune, gain = first_guess(corner, tank_cm)

    # PROBE RUNS: the loop held open with vtune on the filter, until the oscillator sits at 3.2 GHz
    # vtune held by a source read 4.8 MHz away from the same vtune on the filter at tt, and the
    # varactors' charge at start-up takes some tens of ns to leave vtune, so the correction is
    # made with the filter in place and after that settling.
    previous = None
    for attempt in range(PROBES):
        frequency, wave = probe(corner, vtune, tank_cm)
        print(f"probe {attempt}: vtune {vtune:.5f} V, {frequency / 1e6:.3f} MHz", file=sys.stderr)
        if abs(frequency - TARGET_HZ) <= TOLERANCE_HZ:
            break
        if previous is not None and previous[1] != frequency:
            gain = (frequency - previous[1]) / (vtune - previous[0])
        previous = (vtune, frequency)
        vtune += (TARGET_HZ - frequency) / gain
    else:
        raise measure.MeasureError(f"the open loop runs at {frequency / 1e6:.2f} MHz after {PROBES} probes")
    fdiv_edges = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2, "rise")
    ref_edges = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    fdiv_edges = fdiv_edges[fdiv_edges > SETTLE_S]
    if fdiv_edges.size < 1 or ref_edges.size < 1:
        raise measure.MeasureError("the probe run shows no divided or reference edge")
    chain_delay = ref_edges[0] - 0.0          # the pulse source rises at its own delay, 0 here
    target = fdiv_edges[0] - INJECTED_S
    ref_delay = (target - chain_delay) % testbed.REF_PERIOD
    en_time = target - 3e-9
    stop_ns = (target + (CYCLES + 0.3) * testbed.REF_PERIOD) * 1e9

    # MEASURED RUN
    text = spice.run(corner, "loop_tran", deck(corner, vtune, tank_cm, ref_delay, en_time, stop_ns, enable_pfd=True))
    spice.figures(text, ["done"])
    steps = spice.time_points(text)
    wave = measure.read_wrdata(corner.folder / "wave.txt")
    time = wave["time"]
    ref_edges = measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    fdiv_edges = measure.crossings(time, wave["v(fdiv)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > target - 1e-9]
    fdiv_edges = fdiv_edges[fdiv_edges > target - 1e-9]
    if ref_edges.size < CYCLES + 1 or fdiv_edges.size < CYCLES + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference and {fdiv_edges.size} divided edges, "
                                   f"{CYCLES + 1} needed")
    ref_edges = ref_edges[:CYCLES + 1]
    fdiv_edges = fdiv_edges[:CYCLES + 1]
    errors = measure.edge_errors(ref_edges, fdiv_edges)

    # COUNT AT THE CONVERTER'S CLOCK PIN, 20% AND 80% OF THE SUPPLY
    clock_edges = measure.full_swing_edges(time, wave["v(conv_clk)"], 0.2 * vdd, 0.8 * vdd)
    counts = measure.count_in_windows(clock_edges, fdiv_edges)

    # CORRECTION: NET UP TIME AND THE CHARGE ON C1
    up_widths = measure.pulse_widths(time, wave["v(xpll.up)"], vdd / 2)
    dn_widths = measure.pulse_widths(time, wave["v(xpll.dn)"], vdd / 2)
    if up_widths.size < CYCLES or dn_widths.size < CYCLES:
        raise measure.MeasureError(f"{up_widths.size} up and {dn_widths.size} dn pulses in {CYCLES} cycles")
    net_up_ps = (up_widths.sum() - dn_widths.sum()) * 1e12 / CYCLES
    c1 = wave["v(xpll.xlpf.zero)"]
    start, stop = ref_edges[0] - 1e-9, ref_edges[-1]
    correction_mv = (np.interp(stop, time, c1) - np.interp(start, time, c1)) * 1e3
    wanted = np.sign(INJECTED_S)
    right_sign = np.sign(correction_mv) == wanted and np.sign(net_up_ps) == wanted

    power_mw = -measure.average(time, wave["i(vdd)"], ref_edges[0], ref_edges[-1]) * vdd * 1e3
    holds = int(bool(np.all(counts == RATIO)) and bool(right_sign))

    print(f"holds_lock = {holds}")
    print(f"count_min = {int(counts.min())}")
    print(f"count_max = {int(counts.max())}")
    print(f"error_first_ps = {errors[0] * 1e12:.2f}")
    print(f"error_last_ps = {errors[-1] * 1e12:.2f}")
    print(f"error_walk_ps = {(errors[-1] - errors[0]) * 1e12:.2f}")
    print(f"net_up_ps = {net_up_ps:.3f}")
    print(f"correction_mv = {correction_mv:.4f}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"f_open_mhz = {frequency / 1e6:.2f}")
    print(f"probes = {attempt + 1}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"time_points = {steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
