"""Net pump charge against phase offset, and the reference spur it leaves on vtune."""

import numpy as np

from nahvel import measure


# CHARGE AGAINST OFFSET

def charge(time, current, start, stop):
    """Charge carried by current over [start, stop], in C."""
    return measure.average(time, current, start, stop) * (stop - start)


def ordered(offsets, charges):
    """Offsets and charges as arrays sorted by offset, after checking them."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or charges.shape != offsets.shape:
        raise measure.MeasureError("charge against offset needs two or more offsets, one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("an offset or a charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("two charges were measured at the same offset")
    return offsets, charges


def zero_offset(offsets, charges):
    """Offset at which the net charge crosses zero, interpolated between the two offsets around it.

    The charge must change sign exactly once, from negative to positive: a pump that pushes the
    wrong way, never balances or balances twice gives no static phase error.
    """
    offsets, charges = ordered(offsets, charges)
    exact = np.nonzero(charges == 0)[0]
    signs = np.sign(charges)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if exact.size + changes.size != 1:
        raise measure.MeasureError(
            f"the net charge crosses zero {exact.size + changes.size} times over the offsets")
    if exact.size:
        index = exact[0]
        if (index > 0 and charges[index - 1] > 0) or (index < charges.size - 1 and charges[index + 1] < 0):
            raise measure.MeasureError("the net charge falls as the divider comes later")
        return float(offsets[index])
    index = changes[0]
    if charges[index] > 0:
        raise measure.MeasureError("the net charge falls as the divider comes later")
    low, high = offsets[index], offsets[index + 1]
    return float(low + (high - low) * -charges[index] / (charges[index + 1] - charges[index]))


def extrapolated_zero(offsets, charges):
    """Offset of zero net charge beyond the measured offsets, on the line through the two nearest.

    Serves a pump whose charge keeps one sign over every offset: the balance then lies past the
    end whose charge is smallest, and the line through that end's two offsets must rise.
    """
    offsets, charges = ordered(offsets, charges)
    if np.all(charges < 0):
        pair = slice(-2, None)
    elif np.all(charges > 0):
        pair = slice(0, 2)
    else:
        raise measure.MeasureError("the net charge changes sign, so its zero lies inside the offsets")
    (low, high), (first, second) = offsets[pair], charges[pair]
    rise = (second - first) / (high - low)
    if not rise > 0:
        raise measure.MeasureError("the net charge falls as the divider comes later")
    return float(low - first / rise)


def balance_gain(offsets, charges):
    """Zero-charge offset, and the charge slope between the two offsets on either side of it, in s and A.

    Near the balance the later pulse narrows as the offset grows, so this slope, which sets the
    loop's bandwidth, lies well above the pump's DC current.
    """
    offsets, charges = ordered(offsets, charges)
    balance = zero_offset(offsets, charges)
    index = int(np.clip(np.searchsorted(offsets, balance, side="right") - 1, 0, offsets.size - 2))
    gain = (charges[index + 1] - charges[index]) / (offsets[index + 1] - offsets[index])
    if not gain > 0:
        raise measure.MeasureError("the net charge does not rise across the balance")
    return balance, float(gain)


def slope(offsets, charges, low, high, tolerance=10e-12):
    """Charge slope between the measured offsets nearest low and high, each within tolerance, in C/s."""
    offsets, charges = ordered(offsets, charges)
    first = int(np.argmin(np.abs(offsets - low)))
    last = int(np.argmin(np.abs(offsets - high)))
    if first >= last or abs(offsets[first] - low) > tolerance or abs(offsets[last] - high) > tolerance:
        raise measure.MeasureError(f"no two measured offsets near {low * 1e12:.0f} and {high * 1e12:.0f} ps")
    return float((charges[last] - charges[first]) / (offsets[last] - offsets[first]))


def slope_ratio(offsets, charges, near=20e-12, far=200e-12):
    """Slope of charge near zero offset over its slope across the wide offsets (1 without a dead zone)."""
    wide = slope(offsets, charges, -far, far)
    if not wide > 0:
        raise measure.MeasureError(f"the net charge does not rise across +-{far * 1e12:.0f} ps")
    return slope(offsets, charges, -near, near) / wide


def worst_error(errors):
    """The zero-charge offset farthest from zero, sign kept."""
    return measure.worst(errors, key=abs)


def worst_ratio(ratios):
    """The lowest slope ratio, the deepest dead zone."""
    return measure.worst(ratios, key=lambda ratio: -ratio)


# RIPPLE AND SPUR

def tone(time, value, frequency, start, stop, points_per_cycle=2000):
    """Amplitude of the component of value at frequency over [start, stop], straight-line drift removed.

    The window must hold two or more whole cycles. The drift is the line through the mean of each
    cycle, which a periodic ripple does not move, where a line fitted to the samples would take
    part of the tone with it. The waveform is resampled on an even grid by linear interpolation,
    since a simulator's steps crowd around the edges.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise measure.MeasureError("a tone needs a waveform of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time runs backwards")
    if not (frequency > 0 and time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError(f"window {start}..{stop} lies outside the run {time[0]}..{time[-1]}")
    cycles = (stop - start) * frequency
    if round(cycles) < 2 or abs(cycles - round(cycles)) > 1e-6:
        raise measure.MeasureError(f"the window holds {cycles:.4f} cycles, not two or more whole ones")
    cycles = int(round(cycles))
    count = cycles * points_per_cycle
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, value)

    # drift
    means = samples.reshape(cycles, points_per_cycle).mean(axis=1)
    centres = (np.arange(cycles) + 0.5) / frequency
    samples = samples - np.polyval(np.polyfit(centres, means, 1), grid - start)

    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * np.abs(np.mean(samples * phasor)))


def spur_dbc(gain_hz_per_v, amplitude_v, reference_hz):
    """One sideband of narrow-band FM by a ripple of amplitude_v on a tuning gain, in dBc."""
    if not (gain_hz_per_v > 0 and amplitude_v > 0 and reference_hz > 0):
        raise measure.MeasureError(
            f"a spur needs a positive gain, ripple and reference, not {gain_hz_per_v:.3g} Hz/V, "
            f"{amplitude_v:.3g} V and {reference_hz:.3g} Hz")
    return float(20 * np.log10(gain_hz_per_v * amplitude_v / (2 * reference_hz)))


# CARRIERS OF THE BALANCE

def first_pulse(time, value, level, start, stop):
    """Rise and fall through level of the first pulse that rises inside [start, stop]."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0:
        raise measure.MeasureError(f"no pulse rises between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasureError(f"the pulse that rises at {rises[0] * 1e9:.3f} ns never falls")
    return float(rises[0]), float(falls[0])


def skew_and_overlap(time, up, down, level, start, stop):
    """The up pulse's rise less the dn pulse's, and the time both are high, of their first pulses in [start, stop]."""
    up_rise, up_fall = first_pulse(time, up, level, start, stop)
    down_rise, down_fall = first_pulse(time, down, level, start, stop)
    overlap = min(up_fall, down_fall) - max(up_rise, down_rise)
    if overlap <= 0:
        raise measure.MeasureError("the up and dn pulses do not overlap")
    return up_rise - down_rise, overlap


def mismatch_pct(up, down):
    """Up less down current over their mean, in percent."""
    if not (up > 0 and down > 0):
        raise measure.MeasureError(f"currents must be positive, not {up:.3g} and {down:.3g} A")
    return 200 * (up - down) / (up + down)


def spur_of_balance(balance_s, current, transimpedance_ohm, gain_hz_per_v, reference_hz):
    """Reference spur that a static balance leaves, in dBc: a narrow current pulse of current for
    |balance_s| each cycle, whose fundamental (twice its charge times the reference) develops
    transimpedance_ohm on vtune."""
    if not (current > 0 and transimpedance_ohm > 0):
        raise measure.MeasureError("a spur of the balance needs a positive current and transimpedance")
    if balance_s == 0:
        raise measure.MeasureError("a balance of zero leaves no spur of its own")
    amplitude = 2 * current * abs(balance_s) * reference_hz * transimpedance_ohm
    return spur_dbc(gain_hz_per_v, amplitude, reference_hz)


# STEERING SWITCHES

ACTIVE_LEVELS = ("high", "low")


def gate_pulse(time, value, active, start, stop):
    """Turn-on and turn-off times of a switch gate's first pulse to its active level inside
    [start, stop], each at mid-swing (halfway between the gate's extremes over the window)."""
    if active not in ACTIVE_LEVELS:
        raise measure.MeasureError(f"a gate is active high or low, not {active!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no gate waveform between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    low, high = float(np.min(value[inside])), float(np.max(value[inside]))
    if not high - low > 0.1:
        raise measure.MeasureError(f"the gate swings {(high - low) * 1e3:.1f} mV only")
    middle = 0.5 * (low + high)
    if active == "high":
        return first_pulse(time, value, middle, start, stop)
    return first_pulse(time, -value, -middle, start, stop)


def switch_pulse(time, gates, start, stop):
    """Turn-on and turn-off of a switch driven by gates, a list of (waveform, active level): each
    edge is the mean of its gates' mid-swing crossings."""
    if not gates:
        raise measure.MeasureError("a switch needs one gate or more")
    edges = np.array([gate_pulse(time, value, active, start, stop) for value, active in gates])
    return float(np.mean(edges[:, 0])), float(np.mean(edges[:, 1]))


def switch_width(time, up_gates, up, down_gates, down, level, start, stop):
    """How much longer the up switch's pulse is than up's, less the same for dn, in the first
    pulses inside [start, stop]."""
    differences = []
    for gates, line in ((up_gates, up), (down_gates, down)):
        rise, fall = first_pulse(time, line, level, start, stop)
        on, off = switch_pulse(time, gates, start, stop)
        differences.append((off - on) - (fall - rise))
    return differences[0] - differences[1]


def current_term(up, down, overlap):
    """The up and down currents' difference over their mean, times the overlap, in s: the charge
    that the mismatch leaves each cycle, as a time at the mean current."""
    if not (up > 0 and down > 0 and overlap > 0):
        raise measure.MeasureError(f"the current term needs positive currents and overlap, not "
                                   f"{up:.3g} A, {down:.3g} A and {overlap:.3g} s")
    return (up - down) * overlap / (0.5 * (up + down))


def settled_mean(time, value, early, late):
    """Mean of value over the late window, and how far it moved from the early one."""
    first = measure.average(time, value, *early)
    second = measure.average(time, value, *late)
    return float(second), float(second - first)


# NODE CAPACITANCE

def flat_capacitance(frequencies, capacitances, tolerance=0.05):
    """The capacitance at the middle frequency of a sweep over which it is flat within tolerance."""
    frequencies = np.asarray(frequencies, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if frequencies.size < 3 or capacitances.shape != frequencies.shape:
        raise measure.MeasureError("a flat capacitance needs three frequencies or more, one value each")
    if not (np.all(np.isfinite(capacitances)) and np.all(capacitances > 0)):
        raise measure.MeasureError("a capacitance is not positive")
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("the frequencies must rise")
    spread = capacitances.max() / capacitances.min() - 1
    if spread > tolerance:
        raise measure.MeasureError(f"the capacitance moves by {spread * 100:.1f}% over "
                                   f"{frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")
    return float(capacitances[frequencies.size // 2])
