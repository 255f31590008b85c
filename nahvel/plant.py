"""Analog stand-in that the logic bench closes its loops around."""

import json
import re

import numpy as np

from nahvel import model

TUNING_VOLTAGES = (0.45, 0.85, 1.25)
CODES = 16
RATIO = 32
RAIL_MARGIN_V = 0.1
UNIT_CURRENT = 8e-6          # pump current is (8 + trim) units
LATE_S = 1e-9                # late flag threshold, below the detector's own
CLOSING_S = 1e-9             # the divider's first edge lands about 1 ns after its reference edge

# Filter, with the varactor load beside C3
R1 = 8e3
C1 = 90e-12
C2 = 3.3e-12
R3 = 4e3
C3 = 1e-12
C_VARACTOR = 0.55e-12
NOMINAL_FILTER = model.Filter(R1, C1, C2, R3, C3 + C_VARACTOR)
PRESET_TIME_CONSTANT_S = 20e-9   # the buffer brings the filter to vmid within about 100 ns


class PlantError(Exception):
    """A tuning table is missing, garbled or incomplete."""


# TUNING TABLES

def parse_tuning(text):
    """Frequencies in MHz at the three tuning voltages for every code, from the vco bench's print."""
    figures = {}
    for match in re.finditer(r"^[\s|]*(?:vco\.)?f_c(\d+)_(lo|mid|hi)_mhz[\s|:=]+([^\s|]+)", text, re.MULTILINE):
        code, point, value = int(match.group(1)), match.group(2), match.group(3)
        try:
            figures[code, point] = float(value)
        except ValueError as error:
            raise PlantError(f"f_c{code}_{point}_mhz is not a number: {value}") from error
    table = []
    for code in range(CODES):
        row = []
        for point in ("lo", "mid", "hi"):
            if (code, point) not in figures:
                raise PlantError(f"f_c{code}_{point}_mhz is missing")
            row.append(figures[code, point])
        if not all(1000 < value < 6000 for value in row):
            raise PlantError(f"code {code} has a frequency out of range: {row}")
        table.append(row)
    return table


def load_tuning(path):
    """The tuning case of one corner: its name and the frequency table in MHz."""
    try:
        with open(path) as handle:
            case = json.load(handle)
    except (OSError, ValueError) as error:
        raise PlantError(f"cannot read {path}: {error}") from error
    try:
        voltages = tuple(float(value) for value in case["vtune_v"])
        table = [[float(value) for value in row] for row in case["frequency_mhz"]]
        corner = str(case["corner"])
    except (KeyError, TypeError, ValueError) as error:
        raise PlantError(f"{path} is not a tuning case: {error}") from error
    if voltages != TUNING_VOLTAGES or len(table) != CODES or any(len(row) != 3 for row in table):
        raise PlantError(f"{path} must hold three points at {TUNING_VOLTAGES} V for {CODES} codes")
    return corner, table


# OSCILLATOR

class Oscillator:
    """Frequency against bank code and vtune: a quadratic through three points a code.

    Beyond the quadratic's vertex the frequency is held at the vertex, so a curve that bends over
    between the window and the rails never gives a tuning slope of the wrong sign.
    """

    def __init__(self, table, vdd):
        if len(table) != CODES:
            raise PlantError(f"a tuning table needs {CODES} codes")
        self.vdd = vdd
        self.coefficients = []
        self.spans = []
        middle = TUNING_VOLTAGES[1]
        for row in table:
            a, b, c = np.polyfit(TUNING_VOLTAGES, np.asarray(row, dtype=float) * 1e6, 2)
            low, high = RAIL_MARGIN_V, vdd - RAIL_MARGIN_V
            if a != 0:
                vertex = -b / (2 * a)
                if vertex > middle:
                    high = min(high, vertex)
                else:
                    low = max(low, vertex)
            self.coefficients.append((a, b, c))
            self.spans.append((low, high))

    def frequency(self, code, vtune):
        """Oscillator frequency in Hz, with vtune held inside the rails' margin."""
        low, high = self.spans[code]
        vtune = min(max(vtune, low), high)
        a, b, c = self.coefficients[code]
        return (a * vtune + b) * vtune + c

    def lock(self, code, target):
        """vtune at which a code runs at target, and the tuning gain there in Hz/V."""
        low, high = self.spans[code]
        grid = np.linspace(low, high, 2001)
        frequencies = np.array([self.frequency(code, vtune) for vtune in grid])
        if not frequencies[0] <= target <= frequencies[-1]:
            raise PlantError(f"code {code} does not reach {target / 1e9:.4f} GHz")
        vtune = float(np.interp(target, frequencies, grid))
        a, b, _ = self.coefficients[code]
        return vtune, 2 * a * vtune + b

    def loop(self, code, trim, target):
        """The phase-domain model of this plant locked at target, and its lock voltage."""
        vtune, gain = self.lock(code, target)
        return model.Loop((8 + trim) * UNIT_CURRENT, gain, NOMINAL_FILTER), vtune


# LOOP FILTER

class Filter:
    """Third-order passive filter, integrated exactly for a constant pump current.

    The state is the voltage on C1 (behind R1), on C2 (vctrl) and on C3 (vtune).
    """

    def __init__(self, voltage):
        conductance = np.array([
            [-1 / R1, 1 / R1, 0.0],
            [1 / R1, -1 / R1 - 1 / R3, 1 / R3],
            [0.0, 1 / R3, -1 / R3],
        ])
        capacitance = np.array([C1, C2, C3 + C_VARACTOR])
        system = conductance / capacitance[:, None]
        self.rates, self.modes = np.linalg.eig(system)
        self.rates = self.rates.real
        self.modes = self.modes.real
        self.inverse = np.linalg.inv(self.modes)
        self.drive = self.inverse @ np.array([0.0, 1 / C2, 0.0])
        self.state = np.full(3, float(voltage))

    @property
    def vtune(self):
        return float(self.state[2])

    @property
    def vctrl(self):
        return float(self.state[1])

    def advance(self, duration, current):
        """Step the state over duration seconds with current amperes into vctrl."""
        if duration <= 0:
            return
        decay = np.exp(self.rates * duration)
        # The zero rate is the total charge: its integral of the decay is the duration itself.
        stiff = np.abs(self.rates) > 1e-3 / duration
        gain = np.where(stiff, (decay - 1) / np.where(stiff, self.rates, 1.0), duration)
        modal = self.inverse @ self.state
        self.state = self.modes @ (decay * modal + gain * self.drive * current)

    def relax(self, duration, target, time_constant):
        """Pull every node towards target, as the preset buffer does."""
        if duration <= 0:
            return
        self.state = target + (self.state - target) * np.exp(-duration / time_constant)

    def clamp(self, low, high):
        self.state = np.clip(self.state, low, high)


# DETECTOR, PUMP AND FILTER AROUND THE OSCILLATOR

class Plant:
    """The loop's analog part as seen by nahvel_ctrl.

    The caller sets band, trim, preset, en_cp and en_pfd from the logic before each event and
    passes event times in seconds, never decreasing.
    """

    def __init__(self, oscillator, vdd):
        self.oscillator = oscillator
        self.vdd = vdd
        self.vmid = vdd / 2
        self.filter = Filter(self.vmid)
        self.time = 0.0
        self.band = 8
        self.trim = 0
        self.preset = False
        self.en_cp = False
        self.en_pfd = False
        self.up = self.dn = False
        self.since = 0.0
        self.late_pending = False
        self.errors = []         # (time, edge error) of each detector cycle, positive: divider late

    def current(self):
        if not (self.en_cp and self.en_pfd) or self.preset:
            return 0.0
        return (8 + self.trim) * UNIT_CURRENT * (int(self.up) - int(self.dn))

    def settle(self, time):
        """Bring the filter forward to time with the pump as it stands."""
        duration = time - self.time
        if duration < 0:
            raise PlantError(f"time runs backwards: {time} after {self.time}")
        if self.preset and self.en_cp:
            self.filter.relax(duration, self.vmid, PRESET_TIME_CONSTANT_S)
        else:
            self.filter.advance(duration, self.current())
        self.filter.clamp(RAIL_MARGIN_V, self.vdd - RAIL_MARGIN_V)
        self.time = time
        if not self.en_pfd:
            self.up = self.dn = False

    def frequency(self):
        return self.oscillator.frequency(self.band, self.filter.vtune)

    def reference_edge(self, time):
        self.settle(time)
        if not self.en_pfd:
            return
        if self.dn:
            self.dn = False
            self.errors.append((time, self.since - time))
            if time - self.since > LATE_S:
                self.late_pending = True
        elif not self.up:
            self.up = True
            self.since = time

    def divider_edge(self, time):
        self.settle(time)
        if not self.en_pfd:
            return
        if self.up:
            self.up = False
            self.errors.append((time, time - self.since))
        elif not self.dn:
            self.dn = True
            self.since = time

    def settled(self, limit=50e-12):
        """Time of the edge after which every edge error stays within limit, or None."""
        outside = [index for index, (_, error) in enumerate(self.errors) if abs(error) > limit]
        if not self.errors or (outside and outside[-1] == len(self.errors) - 1):
            return None
        return self.errors[outside[-1] + 1][0] if outside else self.errors[0][0]

    def late(self, time):
        """The detector's late flag, sampled LATE_S after a reference edge."""
        self.settle(time)
        late = self.late_pending or (self.up and time - self.since > LATE_S)
        self.late_pending = False
        return late
