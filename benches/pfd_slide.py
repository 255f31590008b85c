"""Extra pulses and the shortest reset of the detector's sliding-offset run in benches/pfd.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from nahvel import measure

CYCLES = 300
COLUMNS = ["v(vdd)", "v(ref)", "v(up)", "v(dn)", "v(xdut.rst)"]


def extra_pulses(time, up, down, reference, level):
    """Up and dn pulses beyond one each in every cycle, and cycles that end with either still
    high; a cycle runs from half a period before its reference edge to half a period after."""
    edges = measure.crossings(time, reference, level, "rise")
    if edges.size < 2:
        raise measure.MeasureError(f"the reference rises {edges.size} times, too few for a period")
    period = float(np.median(np.diff(edges)))
    bounds = np.append(edges - period / 2, edges[-1] + period / 2)
    if bounds[-1] > time[-1]:
        raise measure.MeasureError("the run stops before the last cycle ends")
    extra = 0
    for line in (up, down):
        counts = measure.count_in_windows(measure.crossings(time, line, level, "rise"), bounds)
        extra += int(np.sum(np.maximum(counts - 1, 0)))
    ends = bounds[1:]
    left_set = (np.interp(ends, time, up) > level) | (np.interp(ends, time, down) > level)
    return extra, int(np.count_nonzero(left_set)), int(edges.size)


def shortest_pulse(time, value, level):
    """The narrowest high pulse of value."""
    widths = measure.pulse_widths(time, value, level)
    if widths.size == 0:
        raise measure.MeasureError("no complete pulse")
    return float(widths.min())


def main(folder):
    wave = measure.read_wrdata(folder / "slide.txt", COLUMNS)
    time = wave["time"]
    level = float(np.mean(wave["v(vdd)"])) / 2
    extra, left_set, cycles = extra_pulses(time, wave["v(up)"], wave["v(dn)"], wave["v(ref)"], level)
    if cycles != CYCLES:
        raise measure.MeasureError(f"the sliding run holds {cycles} reference edges, not {CYCLES}")
    reset = shortest_pulse(time, wave["v(xdut.rst)"], level)
    print(f"slide_cycles = {cycles}")
    print(f"flops_left_set = {left_set}")
    print(f"extra_pulses = {extra + left_set}")
    print(f"reset_pulse_min_ns = {reset * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("pfd_slide: SIGNOFF_DIR is unset, so there is no run folder to read")
    try:
        sys.exit(main(Path(os.environ["SIGNOFF_DIR"])))
    except measure.MeasureError as error:
        print(f"pfd_slide failed: {error}", file=sys.stderr)
        sys.exit(1)
