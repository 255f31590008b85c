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
