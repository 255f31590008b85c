"""Lock voltage of the band chosen at one end of the temperature range, read at the other end.

The band is the one the search picks with the oscillator fixture at the first temperature, and
its lock voltage comes from the fixture's tuning curve at the second. Both use the corner's
process and supply.
"""

import sys

import numpy as np

from nahvel import measure, oscillator, spice

COLD_C = -40.0
HOT_C = 125.0
POINTS = (0.45, 0.65, 1.05, 1.25)        # with the search's own reading at vmid


class AtTemperature:
    """A corner with its temperature moved, running in its own subfolder.

    The header sets .temp, and a later .temp line takes its place (".options temp" does not).
    """

    def __init__(self, corner, temp, label):
        self.name = f"{corner.name} at {temp:g} C"
        self.vdd = corner.vdd
        self.temp = temp
        self.folder = corner.folder / label
        self.base = corner

    def includes(self):
        return self.base.includes() + f".temp {self.temp:g}\n"


def lock_voltage(points, frequencies, target=oscillator.TARGET_HZ):
    """vtune at which the curve through points reaches target.

    Beyond the measured span the end segment is carried on as a straight line, so a band that
    can't reach target inside the window still gives a voltage outside it.
    """
    if len(points) != len(frequencies):
        raise measure.MeasureError(f"{len(points)} tuning points and {len(frequencies)} frequencies")
    order = np.argsort(points)
    points = np.asarray(points, dtype=float)[order]
    frequencies = np.asarray(frequencies, dtype=float)[order]
    curve = oscillator.Curve(points, frequencies)
    if target < frequencies[0]:
        return float(points[0] - (frequencies[0] - target) * (points[1] - points[0]) /
                     (frequencies[1] - frequencies[0]))
    if target > frequencies[-1]:
        return float(points[-1] + (target - frequencies[-1]) * (points[-1] - points[-2]) /
                     (frequencies[-1] - frequencies[-2]))
    return curve.voltage_for(target)


def direction(chosen_at, read_at, searched):
    """The band searched at chosen_at and its lock voltage at read_at."""
    band, _, _ = searched[chosen_at.temp]
    vmid = read_at.vdd / 2
    frequencies = list(oscillator.tuning(read_at, band, points=POINTS, name=f"drift{band}"))
    _, _, read_frequencies = searched[read_at.temp]
    points = list(POINTS)
    if band in read_frequencies:
        points.append(vmid)
        frequencies.append(read_frequencies[band])
    return band, lock_voltage(points, frequencies)


def main():
    corner = spice.Corner()
    cold = AtTemperature(corner, COLD_C, "cold")
    hot = AtTemperature(corner, HOT_C, "hot")

    # SEARCH AT EACH END, THEN THE LOCK VOLTAGE AT THE OTHER
    searched = {place.temp: oscillator.search_at(place) for place in (cold, hot)}
    band_cold, v_cold_hot = direction(cold, hot, searched)
    band_hot, v_hot_cold = direction(hot, cold, searched)

    print(f"band_cold = {band_cold}")
    print(f"band_hot = {band_hot}")
    print(f"lock_cold_band_hot_v = {v_cold_hot:.4f}")
    print(f"lock_hot_band_cold_v = {v_hot_cold:.4f}")
    print(f"drift_lock_min_v = {min(v_cold_hot, v_hot_cold):.4f}")
    print(f"drift_lock_max_v = {max(v_cold_hot, v_hot_cold):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"drift failed: {error}", file=sys.stderr)
        sys.exit(1)
