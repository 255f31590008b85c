"""Lock figures of a loop run, from its reference, divided clock and vtune."""

import numpy as np

from nahvel import measure


def analyse(path, vdd, ref="v(ref)", div="v(div)", vtune="v(vtune)", start=0.0, cycles=20):
    """Edge errors and lock state of a settling run written by wrdata.

    Edges are the rising mid-supply crossings of ref and div at the detector's inputs.
    """
    wave = measure.read_wrdata(path, [ref, div, vtune])
    time = wave["time"]
    ref_edges = measure.crossings(time, wave[ref.lower()], vdd / 2, "rise")
    div_edges = measure.crossings(time, wave[div.lower()], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > start]
    div_edges = div_edges[div_edges > start]
    if ref_edges.size < 2:
        raise measure.MeasureError("fewer than two reference edges in the run")
    # A divided edge after the last reference edge has no partner to be measured against.
    half_period = 0.5 * np.median(np.diff(ref_edges))
    div_edges = div_edges[div_edges <= ref_edges[-1] + half_period]
    if div_edges.size < cycles + 1:
        raise measure.MeasureError(f"only {div_edges.size} divided edges in the run")
    errors = measure.edge_errors(ref_edges, div_edges)
    # vtune is averaged over each reference cycle, since the pump's own pulses ride on it at the edges
    cycle_bounds = ref_edges[ref_edges <= time[-1]]
    vtune_cycles = np.array([
        measure.average(time, wave[vtune.lower()], start, stop)
        for start, stop in zip(cycle_bounds[:-1], cycle_bounds[1:])
    ])
    locked, final_error, drift = measure.lock_state(errors, vtune_cycles, cycles=cycles)
    try:
        settled = measure.settling_time(div_edges, errors)
    except measure.MeasureError:
        settled = float("nan")
    return {
        "locked": int(locked),
        "settling_us": settled * 1e6,
        "final_error_ps": final_error * 1e12,
        "vtune_drift_mv": drift * 1e3,
        "vtune_final_v": vtune_cycles[-1],
        "first_error_ps": errors[0] * 1e12,
        "cycles": int(div_edges.size),
        "times": div_edges,
        "errors": errors,
        "vtune": np.interp(div_edges, time, wave[vtune.lower()]),
        "vtune_cycles": vtune_cycles,
    }


# TEN CYCLES ON TRANSISTORS

def cycle_edges(wave, vdd, start, cycles, ref="v(ref)", div="v(fdiv)"):
    """The first cycles + 1 reference and divided rising edges after start."""
    time = wave["time"]
    ref_edges = measure.crossings(time, wave[ref], vdd / 2, "rise")
    div_edges = measure.crossings(time, wave[div], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > start][:cycles + 1]
    div_edges = div_edges[div_edges > start][:cycles + 1]
    if ref_edges.size < cycles + 1 or div_edges.size < cycles + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference and {div_edges.size} divided edges after "
                                   f"{start * 1e9:.2f} ns, {cycles + 1} needed")
    return ref_edges, div_edges


def held_lock(acting, idle, vdd, start, injected, cycles=10, ratio=32):
    """Count, correction and pump charge of two runs from one start, the pump acting and held idle.

    acting and idle are waveforms as read_wrdata gives them. The correction is the last divided
    edge of the acting run less that of the idle run, so the oscillator's own walk, the same in
    both, drops out. It must have the sign opposite to the injected error, and the net up time
    and the step of C1's voltage (acting less idle) must have the injected error's sign.
    """
    needed = ("time", "v(ref)", "v(fdiv)", "v(xpll.xlpf.zero)")
    for wave, names in ((acting, needed + ("v(conv_clk)", "v(xpll.up)", "v(xpll.dn)")), (idle, needed)):
        missing = [name for name in names if name not in wave]
        if missing:
            raise measure.MeasureError(f"a run has no column {', '.join(missing)}")
    time = acting["time"]
    ref_edges, div_edges = cycle_edges(acting, vdd, start, cycles)
    idle_ref, idle_div = cycle_edges(idle, vdd, start, cycles)
    errors = measure.edge_errors(ref_edges, div_edges)
    idle_errors = measure.edge_errors(idle_ref, idle_div)

    # count at the converter's clock pin, 20% and 80% of the supply
    clock_edges = measure.full_swing_edges(time, acting["v(conv_clk)"], 0.2 * vdd, 0.8 * vdd)
    counts = measure.count_in_windows(clock_edges, div_edges)

    # net up time over the cycles
    window = (time > ref_edges[0] - 1e-9) & (time < div_edges[-1] + 1e-9)
    up = measure.pulse_widths(time[window], acting["v(xpll.up)"][window], vdd / 2)
    down = measure.pulse_widths(time[window], acting["v(xpll.dn)"][window], vdd / 2)
    if up.size < cycles or down.size < cycles:
        raise measure.MeasureError(f"{up.size} up and {down.size} dn pulses in {cycles} cycles")
    net_up = (up.sum() - down.sum()) / cycles

    # charge on C1, acting less idle
    first, last = ref_edges[0] - 1e-9, div_edges[-1] + 1e-9

    def c1_step(wave):
        if not (wave["time"][0] <= first and last <= wave["time"][-1]):
            raise measure.MeasureError("a run does not cover the measured cycles")
        c1 = wave["v(xpll.xlpf.zero)"]
        return np.interp(last, wave["time"], c1) - np.interp(first, wave["time"], c1)

    c1_step_v = c1_step(acting) - c1_step(idle)
    correction = div_edges[-1] - idle_div[-1]
    wanted = np.sign(injected)
    right_sign = np.sign(correction) == -wanted and np.sign(net_up) == wanted and np.sign(c1_step_v) == wanted
    return {
        "holds_lock": int(bool(np.all(counts == ratio)) and bool(right_sign)),
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "correction_ps": correction * 1e12,
        "error_first_ps": errors[0] * 1e12,
        "error_last_ps": errors[-1] * 1e12,
        "error_walk_idle_ps": (idle_errors[-1] - idle_errors[0]) * 1e12,
        "net_up_ps": net_up * 1e12,
        "c1_step_mv": c1_step_v * 1e3,
        "ref_edges": ref_edges,
        "div_edges": div_edges,
        "idle_div_edges": idle_div,
    }
