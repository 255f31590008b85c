"""Waveform measurements shared by the loop benches."""

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or too short to measure."""


# WAVEFORM FILES

def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by column name, the first column being "time".
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    columns["time"] = columns.pop(header[0].lower())
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    for name in names or []:
        if name.lower() not in columns:
            raise MeasureError(f"{path} has no column {name}")
    return columns


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("a waveform needs at least two points of time and value")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def full_swing_edges(time, value, low, high):
    """Rising edges that swing from below low to above high, timed at the mid level.

    A glitch that crosses the middle without reaching both levels is not an edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    middle = 0.5 * (low + high)
    rises = crossings(time, value, middle, "rise")
    edges = []
    armed = False
    position = 0
    for index in range(value.size):
        if value[index] <= low:
            armed = True
            while position < rises.size and rises[position] <= time[index]:
                position += 1
        elif value[index] >= high and armed:
            last = None
            while position < rises.size and rises[position] <= time[index]:
                last = rises[position]
                position += 1
            if last is None:
                raise MeasureError("a full swing without a mid-level crossing")
            edges.append(last)
            armed = False
    return np.array(edges)


def count_in_windows(edges, bounds):
    """Number of edges in each window [bounds[i], bounds[i + 1])."""
    edges = np.sort(np.asarray(edges, dtype=float))
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 2:
        raise MeasureError("windows need at least two bounds")
    if np.any(np.diff(bounds) <= 0):
        raise MeasureError("window bounds must rise")
    left = np.searchsorted(edges, bounds[:-1], side="left")
    right = np.searchsorted(edges, bounds[1:], side="left")
    return right - left


def pulse_widths(time, value, level):
    """Widths of the high pulses, each from a rising crossing to the next falling one."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            widths.append(later[0] - start)
    return np.array(widths)


def edge_errors(reference, divided):
    """Time of each divided edge minus the nearest reference edge (positive: divider late)."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size == 0 or divided.size == 0:
        raise MeasureError("no edges to pair")
    index = np.clip(np.searchsorted(reference, divided), 1, reference.size - 1)
    if reference.size == 1:
        nearest = np.zeros_like(divided, dtype=int)
    else:
        before = reference[index - 1]
        after = reference[index]
        nearest = np.where(divided - before <= after - divided, index - 1, index)
    return divided - reference[nearest]


# AVERAGES

def average(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start}..{stop} lies outside the run {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def worst(values, key=abs):
    """The value with the largest key, whichever order the values come in."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=key)


# LOCK

def lock_state(errors, vtune_at_edges, cycles=20, error_limit=50e-12, drift_limit=2e-3):
    """Lock over the last cycles reference cycles.

    Returns (locked, worst error, vtune drift). Locked means every edge error stays within
    error_limit and vtune moves by less than drift_limit over those cycles.
    """
    errors = np.asarray(errors, dtype=float)
    vtune_at_edges = np.asarray(vtune_at_edges, dtype=float)
    if errors.size < cycles or vtune_at_edges.size < cycles:
        raise MeasureError(f"lock needs {cycles} cycles, the run has {min(errors.size, vtune_at_edges.size)}")
    tail = errors[-cycles:]
    drift = np.ptp(vtune_at_edges[-cycles:])
    largest = worst(tail)
    return bool(abs(largest) <= error_limit and drift < drift_limit), largest, drift


def settling_time(times, errors, error_limit=50e-12):
    """Time of the first edge after which every edge error stays within error_limit."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(np.abs(errors) > error_limit)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] == errors.size - 1:
        raise MeasureError("the last edge is still outside the limit")
    return times[outside[-1] + 1]
