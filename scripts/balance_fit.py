"""Least-squares fit of the mismatch samples' balance at lock on its carriers.

Reads the pfdcp samples that a signoff run left (build/signoff/nahvel/spec/pfdcp/*_sample_*),
removes each corner's mean, and fits the balance on the idle branch's offset, the two common
nodes' steps, the switches' pulse widths against the detector's, the current mismatch over the
overlap and the detector's own up and dn skew. Each carrier's share of the spread is its
coefficient times its covariance with the balance over the balance's variance; the shares add up
to the fit's R^2, and the rest is what no measured carrier carries.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from scripts.datasheet import read_figures

BALANCE = "balance_lock_ps"
CARRIERS = {
    "buffer offset (mV)": "buffer_offset_mv_lock",
    "up_common step (mV)": "up_common_step_mv_lock",
    "dn_common step (mV)": "dn_common_step_mv_lock",
    "switch width (ps)": "switch_width_ps_lock",
    "current term (ps)": "current_term_ps_lock",
    "detector skew (ps)": "detector_skew_ps_lock",
}


class FitError(Exception):
    """The samples are missing, garbled or too few for the fit."""


def samples(folder, exclude=()):
    """(corner, figures) of every sample folder under folder, in name order, but those named in exclude."""
    rows = []
    for log in sorted(folder.glob("*_sample_*/command.log")):
        if log.parent.name in exclude:
            continue
        found = read_figures(log.parent)
        needed = [BALANCE, *CARRIERS.values()]
        missing = [name for name in needed if name not in found]
        if missing:
            raise FitError(f"{log} has no {', '.join(missing)}")
        rows.append((log.parent.name.split("_sample_")[0], found))
    return rows


def fit(rows):
    """Coefficients, shares and R^2 of the balance on the carriers, corner means removed."""
    names = list(CARRIERS)
    if len(rows) < len(names) + 3:
        raise FitError(f"{len(rows)} samples are too few for {len(names)} carriers")
    corners = sorted({corner for corner, _ in rows})
    y = np.array([found[BALANCE] for _, found in rows])
    try:
        x = np.array([[found[CARRIERS[name]] for name in names] for _, found in rows], dtype=float)
    except KeyError as error:
        raise FitError(f"a sample has no {error.args[0]}") from error
    for corner in corners:
        inside = np.array([row_corner == corner for row_corner, _ in rows])
        y[inside] -= y[inside].mean()
        x[inside] -= x[inside].mean(axis=0)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("a carrier or a balance is not finite")
    coefficients, *_ = np.linalg.lstsq(x, y, rcond=None)
    variance = np.mean(y ** 2)
    if variance == 0:
        raise FitError("the balance does not move over the samples")
    shares = {name: coefficients[i] * np.mean(x[:, i] * y) / variance for i, name in enumerate(names)}
    residual = y - x @ coefficients
    return {
        "coefficients": dict(zip(names, coefficients)),
        "shares": shares,
        "r2": 1 - np.mean(residual ** 2) / variance,
        "spread_ps": float(np.sqrt(variance)),
        "carrier_rms": {name: float(np.sqrt(np.mean(x[:, i] ** 2))) for i, name in enumerate(names)},
        "count": len(rows),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", default=Path("build/signoff/nahvel/spec/pfdcp"))
    parser.add_argument("--exclude", nargs="*", default=[], help="sample folders left out, each named in the output")
    arguments = parser.parse_args()
    try:
        result = fit(samples(arguments.folder, arguments.exclude))
    except FitError as error:
        sys.exit(f"balance_fit: {error}")
    for name in arguments.exclude:
        print(f"left out: {name}")
    print(f"{result['count']} samples, balance spread {result['spread_ps']:.1f} ps rms about each corner's mean, "
          f"R^2 {result['r2']:.3f}")
    for name in CARRIERS:
        print(f"- {name}: rms {result['carrier_rms'][name]:.3f}, {result['coefficients'][name]:.3f} ps each, "
              f"share {result['shares'][name] * 100:.1f}%")
    print(f"- not carried by these: {(1 - result['r2']) * 100:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
