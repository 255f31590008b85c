"""The oscillator's tuning curve at a corner, from short runs of the whole IP."""

import numpy as np

from nahvel import measure, spice, testbed

FIT_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)
RUN_NS = 14.0
WINDOW_NS = 5.0
KICK_V = 0.02


def tank_kick(common_mode):
    """A 40 mV differential start around the tank's own common mode.

    A start away from the common mode drags the tail's bias node through the pair, and the
    frequency then creeps by about 1% over 100 ns while that node recovers.
    """
    return (f".ic v(xpll.tankp)={common_mode + KICK_V:.4f} "
            f"v(xpll.tankn)={common_mode - KICK_V:.4f}\n")


def frequency(path, start, stop):
    """Mean frequency of the differential tank voltage between start and stop."""
    wave = measure.read_wrdata(path, ["v(xpll.tankp)", "v(xpll.tankn)"])
    time = wave["time"]
    differential = wave["v(xpll.tankp)"] - wave["v(xpll.tankn)"]
    rises = measure.crossings(time, differential, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 5:
        raise measure.MeasureError(f"{path}: the oscillator did not run ({rises.size} edges)")
    return (rises.size - 1) / (rises[-1] - rises[0])


def open_loop(band, vtune):
    """The IP with the loop open and vtune held by a source."""
    return "".join([
        testbed.supplies(),
        testbed.pll(band=band, en_cp="lo", en_pfd="lo", div_rstn="lo"),
        "vref_hold ref 0 0\n",
        "vtune_src vtune 0 {vt}\n",
        f".param vt={vtune}\n",
    ])


def common_mode(corner, band=testbed.PRESET_BAND, vtune=0.85):
    """The tank's common mode at the operating point, before it oscillates."""
    body = open_loop(band, vtune) + ".control\nop\necho \"tank_cm = $&v(xpll.tankp)\"\n.endc\n"
    return spice.figures(spice.run(corner, "tank_cm", body), ["tank_cm"])["tank_cm"]


def tuning_deck(corner, points, band, tank_cm, name="tune"):
    """Each point holds vtune from a source and runs the oscillator with the loop open."""
    lines = [
        open_loop(band, points[0]),
        tank_kick(tank_cm),
        ".options method=trap\n",
        ".control\n",
        "set wr_singlescale\nset wr_vecnames\n",
    ]
    for index, point in enumerate(points):
        lines.append(f"alterparam vt={point}\nreset\n")
        lines.append(f"tran 5p {RUN_NS}n 0 5p\n")
        lines.append(f"wrdata {name}{index}.txt v(xpll.tankp) v(xpll.tankn)\n")
        lines.append(f"echo \"vt{index} = {point}\"\n")
    lines.append(".endc\n")
    return "".join(lines)


def tuning(corner, band=testbed.PRESET_BAND, points=FIT_POINTS, tank_cm=None, name="tune"):
    """Frequency at each vtune point, in Hz, from one ngspice run named after name."""
    if tank_cm is None:
        tank_cm = common_mode(corner, band)
    text = spice.run(corner, name, tuning_deck(corner, points, band, tank_cm, name))
    spice.figures(text, [f"vt{index}" for index in range(len(points))])
    stop = RUN_NS * 1e-9
    start = stop - WINDOW_NS * 1e-9
    return np.array([
        frequency(corner.folder / f"{name}{index}.txt", start, stop) for index in range(len(points))
    ])


class Curve:
    """A cubic through the measured points, with its gain and its inverse."""

    def __init__(self, points, frequencies):
        self.points = np.asarray(points, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        if np.any(np.diff(self.frequencies) <= 0):
            raise measure.MeasureError("the tuning curve is not monotonic")
        self.coefficients = np.polyfit(self.points, self.frequencies, 3)

    def __call__(self, vtune):
        return np.polyval(self.coefficients, vtune)

    def gain(self, vtune):
        return np.polyval(np.polyder(self.coefficients), vtune)

    def voltage_for(self, target):
        if not (self.frequencies[0] <= target <= self.frequencies[-1]):
            raise measure.MeasureError(
                f"{target / 1e9:.4f} GHz lies outside {self.frequencies[0] / 1e9:.4f} to "
                f"{self.frequencies[-1] / 1e9:.4f} GHz")
        grid = np.linspace(self.points[0], self.points[-1], 4001)
        return float(np.interp(target, self(grid), grid))

    def spice_expression(self, node):
        """f(vtune) as a polynomial for a behavioural source."""
        terms = []
        for power, value in enumerate(self.coefficients[::-1]):
            terms.append(f"({value:.10e})" + "".join(f"*v({node})" for _ in range(power)))
        return " + ".join(terms)
