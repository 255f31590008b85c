"""Plots for the docs from runs at tt: the lock transient, the tuning curves and the phase noise."""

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
from nahvel import lock, loop_noise, measure, oscillator, plant  # noqa: E402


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


def phase_noise_plot(folder, output):
    """Each source's L(f) at the output and their sum, from the model bench's phase_noise.csv."""
    offsets, columns = loop_noise.read_csv(folder / "phase_noise.csv")
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, values in columns.items():
        if name == "total":
            axis.semilogx(offsets, values, lw=1.2, ls="--", color="black", label="total", zorder=3)
        else:
            axis.semilogx(offsets, values, lw=1, label=name)
    axis.set_xlim(offsets[0], offsets[-1])
    lowest = min(np.min(values) for values in columns.values())
    axis.set_ylim(max(lowest, np.min(columns["total"]) - 50) - 5, np.max(columns["total"]) + 5)
    axis.grid(True, which="both", lw=0.3, color="0.85")
    axis.set_xlabel("offset from 3.2 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("model bench at tt: estimate from .noise and the impulse sensitivity function\n"
                   "(schematic, detector and pump extracted)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", help="run folder of loop_settle at tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--phase-noise", type=Path, metavar="FOLDER",
                        help="run folder of the model bench at tt; draws phase_noise_tt.png")
    arguments = parser.parse_args()
    if arguments.folder is None and arguments.phase_noise is None:
        parser.error("give a loop_settle folder, --phase-noise FOLDER, or both")
    if arguments.folder is not None:
        lock_plot(arguments.folder, arguments.vdd, arguments.out / "lock_transient_tt.png")
        tuning_plot(arguments.folder, arguments.out / "tuning_preset_tt.png")
        bank_plot(Path(__file__).resolve().parent.parent / "tests" / "cases" / "tuning_tt.json",
                  arguments.out / "tuning_bank_tt.png")
    if arguments.phase_noise is not None:
        phase_noise_plot(arguments.phase_noise, arguments.out / "phase_noise_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
