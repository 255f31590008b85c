"""Phase-domain model of the loop: detector and pump, third-order filter, oscillator, divider."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, signal

RATIO = 32
REFERENCE_HZ = 100e6
TARGET_HZ = RATIO * REFERENCE_HZ
REFERENCE_PERIOD_S = 1 / REFERENCE_HZ
BANDWIDTH_WINDOW_HZ = (0.7e6, 1.4e6)

RIPPLE_PP_V = 20e-3
RIPPLE_HZ = 1e6

JITTER_BAND_HZ = (10e3, 50e6)
JITTER_POINTS_PER_DECADE = 20

LOCK_ERROR_S = 50e-12
LATE_S = 1e-9                # below the detector's late delay, so lock is judged late
CLOSING_ERROR_S = 1e-9
BIAS_WAIT_CYCLES = 64
FIRST_TRIAL_WAIT_CYCLES = 128
TRIAL_WAIT_CYCLES = 32
SEARCH_TRIALS = 5
COUNT_CYCLES = 128
RELEASE_CYCLES = 1
LOCK_DETECT_CYCLES = 64
SETTLING_HORIZON_S = 40e-6


class ModelError(Exception):
    """A loop parameter is missing, not a number or out of its physical range."""


def positive(name, value, allow_zero=False):
    if value is None or not math.isfinite(value):
        raise ModelError(f"{name} is not a number: {value}")
    if value < 0 or (value == 0 and not allow_zero):
        raise ModelError(f"{name} must be {'at least' if allow_zero else 'above'} zero, not {value}")
    return float(value)


# LOOP FILTER

@dataclass(frozen=True)
class Filter:
    """R1 in series with C1 and C2 from vctrl, then R3 to vtune and C3 from vtune.

    C3 is the filter's own capacitor plus the varactor load on vtune.
    """

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        positive("R1", self.r1)
        positive("C1", self.c1)
        positive("C2", self.c2, allow_zero=True)
        positive("R3", self.r3, allow_zero=True)
        positive("C3", self.c3, allow_zero=True)

    def with_load(self, capacitance):
        """The same filter with capacitance added to C3."""
        return Filter(self.r1, self.c1, self.c2, self.r3, self.c3 + positive("load", capacitance, True))

    def transimpedance(self):
        """Z(s) = vtune / i_pump as (numerator, denominator), highest power first.

        Y(vctrl) = sC1/(1 + sR1C1) + sC2 + sC3/(1 + sR3C3) and vtune = vctrl/(1 + sR3C3), so
        Z(s) = (1 + sR1C1) / (s D(s)) with
        D(s) = C1(1 + sR3C3) + C2(1 + sR1C1)(1 + sR3C3) + C3(1 + sR1C1).
        """
        zero = np.array([self.r1 * self.c1, 1.0])
        pole = np.array([self.r3 * self.c3, 1.0])
        d = (np.polyadd(np.polyadd(self.c1 * pole, self.c2 * np.polymul(zero, pole)), self.c3 * zero))
        return zero, np.polymul(d, [1.0, 0.0])


# DETECTOR AND PUMP

@dataclass(frozen=True)
class Detector:
    """Net pump charge a cycle against the divider's lateness from the balance.

    Two measured points straddle the balance, and the characteristic runs straight through them
    (the gain at the balance) and on at the pump's DC current beyond them, since the later pulse
    narrows with the offset only near the balance.
    """

    low: tuple          # (lateness s, charge C), below the balance
    high: tuple         # (lateness s, charge C), above it
    current: float      # A, the slope beyond the two points

    def __post_init__(self):
        (low_s, low_c), (high_s, high_c) = self.low, self.high
        if not (low_s < 0 < high_s and low_c < 0 < high_c):
            raise ModelError("the detector's points must straddle the balance with charges of the sign of "
                             "their lateness")
        positive("the detector's DC current", self.current)

    @classmethod
    def from_run(cls, offsets, charges, balance, current):
        """From two measured offsets and charges around balance, all in s, C and A."""
        if len(offsets) != 2 or len(charges) != 2:
            raise ModelError("the detector's characteristic needs two measured points")
        order = np.argsort(offsets)
        points = [(float(offsets[index] - balance), float(charges[index])) for index in order]
        return cls(points[0], points[1], float(current))

    @property
    def gain(self):
        """Slope at the balance, in A."""
        (low_s, low_c), (high_s, high_c) = self.low, self.high
        return (high_c - low_c) / (high_s - low_s)

    def charge(self, lateness):
        """Charge a cycle in C at lateness s (divider late positive)."""
        (low_s, low_c), (high_s, high_c) = self.low, self.high
        if lateness > high_s:
            return high_c + self.current * (lateness - high_s)
        if lateness < low_s:
            return low_c + self.current * (lateness - low_s)
        return low_c + self.gain * (lateness - low_s)


# OPEN LOOP

@dataclass(frozen=True)
class Loop:
    """Icp in A, K_VCO in Hz/V, the filter with its load, the divide ratio.

    Icp is the detector and pump's gain at the balance (net charge a cycle per second of offset),
    which the loop sees in lock, not the pump's DC current. With a detector's characteristic the
    time responses follow it, and Icp must be its gain.
    """

    current: float
    kvco: float
    filter: Filter
    ratio: int = RATIO
    detector: Detector = None

    def __post_init__(self):
        positive("Icp", self.current)
        positive("K_VCO", self.kvco)
        positive("N", self.ratio)
        if self.detector is not None and not math.isclose(self.current, self.detector.gain, rel_tol=1e-9):
            raise ModelError(f"Icp {self.current:.4g} A is not the detector's gain {self.detector.gain:.4g} A")

    def open_loop(self):
        """G(s) = Icp/(2 pi) * Z(s) * 2 pi K_VCO/s / N, as (numerator, denominator)."""
        z_num, z_den = self.filter.transimpedance()
        detector = self.current / (2 * np.pi)
        oscillator = 2 * np.pi * self.kvco
        return detector * oscillator * z_num, self.ratio * np.polymul(z_den, [1.0, 0.0])

    def gain(self, frequency):
        numerator, denominator = self.open_loop()
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def unity_gain_hz(self):
        """Frequency at which |G| falls through 1 (the loop bandwidth of the rows)."""
        def excess(log_frequency):
            return np.log(abs(self.gain(10.0 ** log_frequency)))
        low, high = 0.0, 11.0
        if excess(low) < 0 or excess(high) > 0:
            raise ModelError("the open loop does not cross unity between 1 Hz and 100 GHz")
        return 10.0 ** optimize.brentq(excess, low, high, xtol=1e-10)

    def phase_margin_deg(self):
        crossover = self.unity_gain_hz()
        numerator, denominator = self.open_loop()
        s = 2j * np.pi * crossover
        # Each polynomial's phase is taken separately, so the s^2 of a type-2 loop never wraps
        phase = np.angle(np.polyval(numerator, s)) - np.angle(np.polyval(np.trim_zeros(denominator, "b"), s))
        poles_at_origin = len(denominator) - len(np.trim_zeros(denominator, "b"))
        return 180.0 + np.degrees(phase) - 90.0 * poles_at_origin

    # CLOSED LOOP

    def closed_loop(self):
        """Output phase over reference phase, G/(1 + G), divided by N."""
        numerator, denominator = self.open_loop()
        return numerator, np.polyadd(denominator, numerator)

    def error_transfer(self):
        """1/(1 + G): edge error over a phase step at the divider or the oscillator."""
        numerator, denominator = self.open_loop()
        return denominator, np.polyadd(denominator, numerator)

    def closed_loop_3db_hz(self):
        """Highest frequency at which |G/(1 + G)| falls to 1/sqrt(2), peaking included."""
        numerator, denominator = self.closed_loop()

        def excess(log_frequency):
            s = 2j * np.pi * 10.0 ** log_frequency
            return abs(np.polyval(numerator, s) / np.polyval(denominator, s)) - 1 / np.sqrt(2)
        grid = np.linspace(0.0, 11.0, 2201)
        values = np.array([excess(point) for point in grid])
        above = np.nonzero(values >= 0)[0]
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ModelError("the closed loop has no -3 dB point between 1 Hz and 100 GHz")
        last = above[-1]
        return 10.0 ** optimize.brentq(excess, grid[last], grid[last + 1], xtol=1e-10)

    # NOISE TRANSFERS

    def reference_noise_gain(self, frequency):
        """|N G/(1 + G)|^2, from phase at the detector's input to the output's phase."""
        gain = self.gain(frequency)
        return np.abs(self.ratio * gain / (1 + gain)) ** 2

    def pump_noise_gain(self, frequency):
        """|N (2 pi/Icp) G/(1 + G)|^2, from noise current into vctrl (A) to the output's phase.

        2 pi/Icp is the inverse of the detector's gain Icp/(2 pi) in open_loop.
        """
        return (2 * np.pi / self.current) ** 2 * self.reference_noise_gain(frequency)

    def oscillator_noise_gain(self, frequency):
        """|1/(1 + G)|^2, from the free-running oscillator's phase to the output's phase."""
        return np.abs(1 / (1 + self.gain(frequency))) ** 2

    # TIME RESPONSE

    def phase_step_error(self, times, step_s):
        """Edge error after a step of step_s at the divider (positive: divider late)."""
        return self.error_response(times, step_s, 0.0)

    def frequency_step_error(self, times, offset_hz):
        """Edge error after the oscillator starts offset_hz away from its locked frequency."""
        return self.error_response(times, 0.0, offset_hz)

    def error_response(self, times, step_s, offset_hz):
        """Edge error after a phase step of step_s at the divider, with the oscillator started
        offset_hz away from its locked frequency.

        A fast oscillator moves the divided edges early at offset/f0 seconds a second, a ramp
        that 1/(1 + G) shapes; 1/(s(1 + G)) is proper because G's denominator holds s^2. With a
        detector's characteristic the loop is not linear, so both run together in time.
        """
        if self.detector is not None:
            return self.nonlinear_response(times, step_s, offset_hz)
        numerator, denominator = self.error_transfer()
        if numerator[-1] != 0:
            raise ModelError("the open loop is not type 2")
        error = step_s * step_response(numerator, denominator, times)
        if offset_hz:
            ramp = step_response(numerator[:-1], denominator, times)
            error = error - offset_hz / (self.ratio * REFERENCE_HZ) * ramp
        return error

    def nonlinear_response(self, times, step_s, offset_hz, unit=1e-6):
        """The edge error in time, the pump's mean current following the detector's charge a
        cycle. States are the zero's, vctrl's and vtune's deviations from lock and the error;
        time runs in microseconds inside."""
        loop_filter = self.filter
        if not (loop_filter.c2 > 0 and loop_filter.r3 > 0 and loop_filter.c3 > 0):
            raise ModelError("the time response with a detector's characteristic needs C2, R3 and C3")
        carrier = self.ratio * REFERENCE_HZ

        def slope(_, state):
            zero, vctrl, vtune, error = state
            current = self.detector.charge(error) * REFERENCE_HZ
            into_zero = (vctrl - zero) / loop_filter.r1
            into_tune = (vctrl - vtune) / loop_filter.r3
            return unit * np.array([
                into_zero / loop_filter.c1,
                (current - into_zero - into_tune) / loop_filter.c2,
                into_tune / loop_filter.c3,
                -(self.kvco * vtune + offset_hz) / carrier,
            ])

        times = np.asarray(times, dtype=float)
        span = (0.0, float(times[-1]) / unit)
        result = integrate.solve_ivp(slope, span, [0.0, 0.0, 0.0, step_s], method="LSODA", t_eval=times / unit,
                                     rtol=1e-8, atol=[1e-9, 1e-9, 1e-9, 1e-16], max_step=0.01)
        if not result.success:
            raise ModelError(f"the loop's time response did not integrate: {result.message}")
        return result.y[3]

    def supply_jitter_pp_s(self, pushing, ripple_pp=RIPPLE_PP_V, ripple_hz=RIPPLE_HZ):
        """Peak-to-peak time deviation of the output for a sine of ripple_pp on vdd.

        The pushing turns the ripple into a frequency deviation of amplitude |Kp| A, whose phase
        has amplitude |Kp| A / f_m and a time amplitude of that over 2 pi f0; 1/(1 + G) shapes it.
        """
        if pushing is None or not math.isfinite(pushing):
            raise ModelError(f"pushing is not a number: {pushing}")
        open_loop_pp = free_running_jitter_pp_s(pushing, ripple_pp, ripple_hz, self.ratio * REFERENCE_HZ)
        return open_loop_pp * abs(1 / (1 + self.gain(ripple_hz)))


def step_response(numerator, denominator, times, unit=1e-6):
    """Step response of a rational transfer, sampled at times (s).

    Time runs in microseconds inside, since the coefficients in seconds span some 40 decades.
    """
    def rescaled(polynomial):
        polynomial = np.trim_zeros(np.asarray(polynomial, dtype=float), "f")
        powers = np.arange(polynomial.size - 1, -1, -1)
        return polynomial / unit ** powers
    times = np.asarray(times, dtype=float)
    _, response = signal.step(signal.lti(rescaled(numerator), rescaled(denominator)), T=times / unit)
    return response


def free_running_jitter_pp_s(pushing, ripple_pp=RIPPLE_PP_V, ripple_hz=RIPPLE_HZ, carrier_hz=TARGET_HZ):
    """Time deviation of an oscillator alone, pushing in Hz/V, for a sine of ripple_pp on vdd."""
    amplitude = positive("ripple", ripple_pp) / 2
    deviation = abs(pushing) * amplitude
    return 2 * deviation / (positive("ripple frequency", ripple_hz) * 2 * np.pi * carrier_hz)


# INTEGRATED JITTER

def offset_grid(band=JITTER_BAND_HZ, per_decade=JITTER_POINTS_PER_DECADE):
    """Offsets from band[0] to band[1] on a log grid through every whole decade, both ends included."""
    low, high = (positive("band edge", edge) for edge in band)
    if high <= low:
        raise ModelError(f"the band {low:g} to {high:g} Hz is empty")
    steps = np.arange(int(np.floor(per_decade * np.log10(high / low) + 1e-9)) + 1)
    grid = low * 10.0 ** (steps / per_decade)
    return grid if np.isclose(grid[-1], high, rtol=1e-9) else np.append(grid, high)


def integrated_jitter_s(offsets, ssb, carrier_hz=TARGET_HZ):
    """sigma_t = sqrt(2 * integral of L(f) df) / (2 pi f0), L the linear SSB density in 1/Hz.

    The trapezoid runs on the linear values over the offsets as given.
    """
    offsets = np.asarray(offsets, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or ssb.shape != offsets.shape:
        raise ModelError("the phase noise needs two or more offsets and one density at each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(ssb))):
        raise ModelError("the phase noise holds a value that is not a number")
    if offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise ModelError("the offsets must be positive and rising")
    if np.any(ssb < 0):
        raise ModelError("a phase noise density is negative")
    return math.sqrt(2 * np.trapezoid(ssb, offsets)) / (2 * np.pi * positive("carrier", carrier_hz))


# SETTLING AND LOCK TIME

def settling_s(loop, lock_offset_v, horizon=SETTLING_HORIZON_S, closing_error=CLOSING_ERROR_S,
               limit=LOCK_ERROR_S):
    """Time from release until every edge error stays within limit, worse sign of the closing error.

    The oscillator starts at vmid, lock_offset_v = v_lock - vmid away from its lock voltage, so
    its frequency offset is -K_VCO (v_lock - vmid), a step that the loop must slew out. The sign of the closing phase error is not
    known, so both signs are run and the longer settling is kept.
    """
    times = np.arange(0.0, horizon, REFERENCE_PERIOD_S)
    worst = 0.0
    for sign in (1, -1):
        errors = loop.error_response(times, sign * closing_error, -loop.kvco * lock_offset_v)
        outside = np.nonzero(np.abs(errors) > limit)[0]
        if outside.size and outside[-1] == times.size - 1:
            raise ModelError(f"the edge error is still over {limit * 1e12:.0f} ps after {horizon * 1e6:.0f} us")
        settled = times[outside[-1] + 1] if outside.size else 0.0
        worst = max(worst, settled)
    return worst


@dataclass(frozen=True)
class LockTime:
    """Lock after reset release, piece by piece, in seconds.

    Lock is reached once the edge error stays within 50 ps and the lock flag is up. The flag
    rises 64 clean cycles after the last late flag, so detection is what it adds beyond the
    settling, if anything.
    """

    bias: float
    search: float
    release: float
    settling: float
    detection: float

    @property
    def total(self):
        return self.bias + self.search + self.release + self.settling + self.detection


def lock_time(loop, lock_offset_v):
    cycles = REFERENCE_PERIOD_S
    search = (FIRST_TRIAL_WAIT_CYCLES + (SEARCH_TRIALS - 1) * TRIAL_WAIT_CYCLES
              + SEARCH_TRIALS * COUNT_CYCLES)
    settling = settling_s(loop, lock_offset_v)
    flag = settling_s(loop, lock_offset_v, limit=LATE_S) + LOCK_DETECT_CYCLES * cycles
    return LockTime(
        bias=BIAS_WAIT_CYCLES * cycles,
        search=search * cycles,
        release=RELEASE_CYCLES * cycles,
        settling=settling,
        detection=max(0.0, flag - settling),
    )


# TRIM TABLE

def trim_cost(bandwidths):
    """Worst distance in log terms from the middle of the bandwidth window."""
    middle = math.sqrt(BANDWIDTH_WINDOW_HZ[0] * BANDWIDTH_WINDOW_HZ[1])
    return max(abs(math.log(bandwidth / middle)) for bandwidth in bandwidths)


def choose_trim(cases, current_of):
    """The trim that holds the unity-gain frequency of every case nearest the window's middle.

    cases are (K_VCO, filter, current scale) and current_of(trim) the nominal pump current;
    the lower trim wins a tie.
    """
    if not cases:
        raise ModelError("no case to choose a trim for")
    costs = []
    for trim in range(16):
        bandwidths = [Loop(current_of(trim) * scale, kvco, loop_filter).unity_gain_hz()
                      for kvco, loop_filter, scale in cases]
        costs.append(trim_cost(bandwidths))
    return int(np.argmin(costs))


def fill_from_neighbours(entries):
    """Entries left as None take the entry of the nearest code that has one, the lower on a tie."""
    known = [code for code, entry in enumerate(entries) if entry is not None]
    if not known:
        raise ModelError("no code holds the target at any corner")
    return [entries[min(known, key=lambda other: (abs(other - code), other))] for code in range(len(entries))]
