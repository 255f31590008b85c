"""Ten reference cycles of the whole loop on transistors, started in lock with a phase error."""

import sys

import numpy as np

from nahvel import measure, oscillator, spice, testbed

TARGET_HZ = 3.2e9
RATIO = 32
INJECTED_S = 50e-12          # divider late, so the pump must charge up
RESET_RELEASE_S = 4e-9
SETTLE_S = 16e-9             # oscillator amplitude and divider settle before the measured cycles
CYCLES = 10
PROBE_NS = 40


def deck(corner, vtune, ref_delay, en_time, stop_ns, enable_pfd):
    pfd_edge = [(0, 0), (en_time, 0), (en_time + 50e-12, 1)] if enable_pfd else [(0, 0)]
    return "".join([
        testbed.supplies(),
        testbed.pll(),
        testbed.reference(ref_delay),
        testbed.control_edge("en_pfd", pfd_edge),
        testbed.control_edge("div_rstn", [(0, 0), (RESET_RELEASE_S, 0), (RESET_RELEASE_S + 50e-12, 1)]),
        f".ic v(vtune)={vtune:.6f} v(xpll.vctrl)={vtune:.6f} v(xpll.xlpf.zero)={vtune:.6f}\n",
        oscillator.tank_kick(corner.vdd),
        ".options method=trap\n",
        ".control\n",
        f"tran 2p {stop_ns:.3f}n 0 6.25p\n",
        "set wr_singlescale\nset wr_vecnames\n",
        "wrdata wave.txt v(ref) v(fdiv) v(conv_clk) v(xpll.up) v(xpll.dn) v(xpll.xlpf.zero) v(vtune) i(vdd)\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


def lock_voltage(corner):
    """vtune for 3.2 GHz: a coarse curve over the window, then two points close by."""
    coarse = oscillator.Curve(oscillator.FIT_POINTS, oscillator.tuning(corner))
    guess = coarse.voltage_for(TARGET_HZ)
    near = (guess - 0.02, guess + 0.02)
    frequencies = oscillator.tuning(corner, points=near)
    slope = (frequencies[1] - frequencies[0]) / (near[1] - near[0])
    return near[0] + (TARGET_HZ - frequencies[0]) / slope, slope


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    vtune, gain = lock_voltage(corner)

    # PROBE RUN: where the divided edges fall, with the detector held off
    text = spice.run(corner, "probe", deck(corner, vtune, 0.0, 0.0, PROBE_NS, enable_pfd=False))
    spice.figures(text, ["done"])
    wave = measure.read_wrdata(corner.folder / "wave.txt", ["v(ref)", "v(fdiv)"])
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
    text = spice.run(corner, "loop_tran", deck(corner, vtune, ref_delay, en_time, stop_ns, enable_pfd=True))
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
    print(f"net_up_ps = {net_up_ps:.3f}")
    print(f"correction_mv = {correction_mv:.4f}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"time_points = {steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
