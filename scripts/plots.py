"""Plots for the docs from a loop_settle run at tt: the lock transient and the tuning curve."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop_settle import FIRST_EDGE_S  # noqa: E402
from nahvel import lock, measure, oscillator, plant  # noqa: E402


def tuning_points(folder):
    """vtune points and frequencies of the tuning runs left in the folder."""
    log = (folder / "tune.log").read_text()
    points = {int(index): float(value) for index, value in re.findall(r"^vt(\d+) = ([-+0-9.eE]+)", log, re.M)}
    if not points:
        raise measure.MeasureError(f"{folder / 'tune.log'} names no tuning point")
    stop = oscillator.RUN_NS * 1e-9
    start = stop - oscillator.WINDOW_NS * 1e-9
    volts = np.array([points[index] for index in sorted(points)])
    hertz = np.array([oscillator.frequency(folder / f"tune{index}.txt", start, stop) for index in sorted(points)])
    return volts, hertz


def lock_plot(folder, vdd, output):
    result = lock.analyse(folder / "settle.txt", vdd, div="v(fdiv)", start=FIRST_EDGE_S - 1e-9)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    upper.plot(result["times"] * 1e6, result["errors"] * 1e9, lw=1)
    upper.axhline(0.05, color="grey", lw=0.5, ls="--")
    upper.axhline(-0.05, color="grey", lw=0.5, ls="--")
    upper.set_ylabel("edge error (ns)")
    lower.plot(result["times"] * 1e6, result["vtune"], lw=1)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time (us)")
    upper.set_title("loop_settle at tt (detector and pump extracted, fitted oscillator)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning_plot(folder, output):
    volts, hertz = tuning_points(folder)
    curve = oscillator.Curve(volts, hertz)
    grid = np.linspace(volts[0], volts[-1], 200)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(grid, curve(grid) / 1e9, lw=1, label="cubic fit")
    axis.plot(volts, hertz / 1e9, "o", ms=4, label="tuning runs")
    axis.axhline(3.2, color="grey", lw=0.5, ls="--")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("oscillator fixture at the band the search picks, tt (schematic)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def bank_plot(case, output):
    """Every code's tuning curve at tt, a quadratic through the vco bench's three points."""
    _, rows = plant.load_tuning(case)
    volts = np.array(plant.TUNING_VOLTAGES)
    grid = np.linspace(volts[0], volts[-1], 100)
    figure, axis = plt.subplots(figsize=(6, 4))
    for code, row in enumerate(rows):
        coefficients = np.polyfit(volts, row, 2)
        axis.plot(grid, np.polyval(coefficients, grid) / 1e3, lw=1, color=plt.cm.viridis(code / 15))
        axis.text(grid[-1] + 0.01, row[-1] / 1e3, str(code), fontsize=6, va="center")
    axis.axhline(3.2, color="grey", lw=0.5, ls="--")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("every bank code at tt, vco bench (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of loop_settle at tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    lock_plot(arguments.folder, arguments.vdd, arguments.out / "lock_transient_tt.png")
    tuning_plot(arguments.folder, arguments.out / "tuning_preset_tt.png")
    bank_plot(Path(__file__).resolve().parent.parent / "tests" / "cases" / "tuning_tt.json",
              arguments.out / "tuning_bank_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
