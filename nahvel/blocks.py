"""Pump, filter and oscillator figures at a corner, measured for the phase-domain model."""

import re

import numpy as np
from scipy import optimize

from nahvel import measure, model, oscillator, spice

PUSH_STEP_V = 0.05
FILTER_BIAS_V = 0.9
FILTER_SWEEP = (1e3, 100e6, 10)       # from, to, points a decade
FIT_TOLERANCE = 1e-3


# FILTER

def filter_deck():
    """Two copies of the filter, one driven at vctrl with vtune held, one driven at vtune with vctrl held.

    Held ends are AC grounds, so the vtune copy reads 1/R3 + sC3 and the vctrl copy
    1/R3 + sC2 + sC1/(1 + sR1C1), each with the resistors' own parasitics where they sit.
    """
    start, stop, points = FILTER_SWEEP
    return "".join([
        "xctrl 0 ctrl_a tune_a nahvel_lpf\n",
        f"vctrl_a ctrl_a 0 dc {FILTER_BIAS_V} ac 1\n",
        f"vtune_a tune_a 0 dc {FILTER_BIAS_V}\n",
        "xtune 0 ctrl_b tune_b nahvel_lpf\n",
        f"vctrl_b ctrl_b 0 dc {FILTER_BIAS_V}\n",
        f"vtune_b tune_b 0 dc {FILTER_BIAS_V} ac 1\n",
        ".control\n",
        f"ac dec {points} {start:g} {stop:g}\n",
        # source currents flow into the + node, so the admittance is their negative
        "let ctrl_re = -real(i(vctrl_a))\nlet ctrl_im = -imag(i(vctrl_a))\n",
        "let tune_re = -real(i(vtune_b))\nlet tune_im = -imag(i(vtune_b))\n",
        "set width=400\nset nobreak\nset numdgt=12\n",
        "print ctrl_re ctrl_im tune_re tune_im > lpf.txt\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


def read_print(path, names):
    """Columns of an ngspice print table keyed by name, and its sweep as 'scale'."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    header = next((line.split() for line in lines if line.startswith("Index")), None)
    if header is None or header[2:] != list(names):
        raise measure.MeasureError(f"{path} does not hold the columns {', '.join(names)}")
    rows = [line.split() for line in lines if re.match(r"^\d+\s", line)]
    if not rows or any(len(row) != len(header) for row in rows):
        raise measure.MeasureError(f"{path} has no rows or rows of the wrong length")
    try:
        data = np.array([[float(value) for value in row[1:]] for row in rows])
    except ValueError as error:
        raise measure.MeasureError(f"{path} has a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    columns = {name: data[:, index + 1] for index, name in enumerate(names)}
    columns["scale"] = data[:, 0]
    return columns


def fit_filter(frequency, ctrl, tune):
    """R1, C1, C2, R3 and C3 from the two admittances (complex, in S) at each frequency."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    ctrl = np.asarray(ctrl, dtype=complex)
    tune = np.asarray(tune, dtype=complex)
    if frequency.size < 5 or ctrl.size != frequency.size or tune.size != frequency.size:
        raise measure.MeasureError("the filter needs five or more frequencies of both admittances")

    r3 = 1 / np.median(tune.real)
    c3 = np.median(tune.imag / omega)
    if not (r3 > 0 and c3 > 0) or np.ptp(tune.real) * r3 > FIT_TOLERANCE \
            or np.ptp(tune.imag / omega) / c3 > FIT_TOLERANCE:
        raise measure.MeasureError("the vtune admittance is not R3 beside C3")

    zero_branch = ctrl - 1 / r3

    def admittance(values):
        r1, c1, c2 = np.exp(values)
        s = 1j * omega
        return s * c1 / (1 + s * r1 * c1) + s * c2

    def residuals(values):
        error = (admittance(values) - zero_branch) / np.abs(zero_branch)
        return np.concatenate([error.real, error.imag])

    total = zero_branch.imag[0] / omega[0]
    c2_guess = zero_branch.imag[-1] / omega[-1]
    r1_guess = 1 / zero_branch.real[-1]
    if not (total > c2_guess > 0 and r1_guess > 0):
        raise measure.MeasureError("the vctrl admittance does not look like R1-C1 beside C2")
    start = np.log([r1_guess, total - c2_guess, c2_guess])
    result = optimize.least_squares(residuals, start, xtol=1e-14, ftol=1e-14)
    if np.max(np.abs(result.fun)) > FIT_TOLERANCE:
        raise measure.MeasureError(
            f"the filter does not fit R1, C1 and C2 (worst error {np.max(np.abs(result.fun)):.2%})")
    r1, c1, c2 = np.exp(result.x)
    return model.Filter(float(r1), float(c1), float(c2), float(r3), float(c3))


def loop_filter(corner):
    """The filter at this corner, C3 without the varactor load."""
    text = spice.run(corner, "lpf_ac", filter_deck())
    spice.figures(text, ["done"])
    names = ["ctrl_re", "ctrl_im", "tune_re", "tune_im"]
    columns = read_print(corner.folder / "lpf.txt", names)
    return fit_filter(columns["scale"], columns["ctrl_re"] + 1j * columns["ctrl_im"],
                      columns["tune_re"] + 1j * columns["tune_im"])


# PUMP

STEER = {"up": "hi lo lo hi", "dn": "lo hi hi lo"}      # up upb dn dnb


def pump_deck(cases):
    """One bias and pump for each (name, trim, vctrl) and each direction, all in one operating point.

    Every pump has its own bias, as in the IP, since two pumps on one icp_ref would share it.
    """
    lines = ["vdd vdd 0 {vdd}\nvddb vddb 0 {vdd}\n",
             "xtie 0 0 vddb vddb hi lo sky130_fd_sc_hd__conb_1\n"]
    names = []
    for name, trim, vctrl in cases:
        bits = " ".join("hi" if (trim >> index) & 1 else "lo" for index in range(4))
        for direction, steering in STEER.items():
            tag = f"{name}_{direction}"
            names.append(tag)
            lines.append(
                f"xbias_{tag} vdd 0 hi ibvco_{tag} ibdiv_{tag} ibc0_{tag} ibc1_{tag} ibcp_{tag} "
                f"icpref_{tag} vmid_{tag} nahvel_bias\n"
                f"xcp_{tag} vdd 0 {steering} vctrl_{tag} icpref_{tag} ibcp_{tag} {bits} hi lo vmid_{tag} nahvel_cp\n"
                f"vhold_{tag} vctrl_{tag} 0 {vctrl:.4f}\n"
            )
            # the oscillator's and dividers' bias diodes, which this deck leaves out
            for net in ("ibvco", "ibdiv", "ibc0", "ibc1"):
                lines.append(f"xload_{net}_{tag} {net}_{tag} {net}_{tag} 0 0 sky130_fd_pr__nfet_01v8 "
                             "w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n")
    lines.append(".control\nop\n")
    for tag in names:
        lines.append(f"let i_{tag} = i(vhold_{tag})\necho \"{tag} = $&i_{tag}\"\n")
    lines.append(".endc\n")
    return "".join(lines), names


def pump_currents(corner, cases):
    """Up and down current in A for each (name, trim, vctrl), as {name: (up, down)}.

    Each trim runs at the lowest and the highest vctrl of its cases, and the cases between take
    the current interpolated in vctrl, since the buffered pump moves by well under 1% over the
    window. The held source takes the pump's current, so the up current is the source's own
    current and the down current its negative.
    """
    if not cases:
        raise measure.MeasureError("no pump case to run")
    ends = {}
    for _, trim, vctrl in cases:
        low, high = ends.get(trim, (vctrl, vctrl))
        ends[trim] = (min(low, vctrl), max(high, vctrl))
    runs = sorted({(trim, vctrl) for trim, pair in ends.items() for vctrl in pair})
    tags = {run: f"t{run[0]}_{index}" for index, run in enumerate(runs)}
    deck, names = pump_deck([(tags[run], run[0], run[1]) for run in runs])
    found = spice.figures(spice.run(corner, "pump_op", deck), names)
    measured = {}
    for run, tag in tags.items():
        up, down = found[f"{tag}_up"], -found[f"{tag}_dn"]
        if up <= 0 or down <= 0:
            raise measure.MeasureError(f"pump at trim {run[0]} and {run[1]:.3f} V: up {up:.3g} A, "
                                       f"down {down:.3g} A, not both sourcing and sinking")
        measured[run] = (up, down)
    currents = {}
    for name, trim, vctrl in cases:
        voltages = sorted(set(ends[trim]))
        ups = [measured[trim, vtune][0] for vtune in voltages]
        downs = [measured[trim, vtune][1] for vtune in voltages]
        currents[name] = (float(np.interp(vctrl, voltages, ups)), float(np.interp(vctrl, voltages, downs)))
    return currents


# OSCILLATOR

class Bank:
    """The search's band measured over the window, and every other code as a shift of its curve.

    At a fixed frequency the tank's capacitance is the same in every band, so another code adds
    a constant to 1/f^2 of the measured band. Each other code's shift comes from one point of
    its own, and its lock voltage and gain follow from the measured curve.
    """

    def __init__(self, band, curve, target=oscillator.TARGET_HZ):
        self.band = band
        self.curve = curve
        self.target = target
        self.shifts = {band: 0.0}

    def inverse_square(self, vtune):
        return 1 / self.curve(vtune) ** 2

    def add(self, code, vtune, frequency):
        """One measured point of another code."""
        if not frequency > 0:
            raise measure.MeasureError(f"code {code}: no frequency at {vtune} V")
        self.shifts[code] = 1 / frequency ** 2 - self.inverse_square(vtune)

    def lock_voltage(self, code):
        """vtune at which code runs at the target, or None where its window does not hold it."""
        equivalent = (1 / self.target ** 2 - self.shifts[code]) ** -0.5
        try:
            return self.curve.voltage_for(equivalent)
        except measure.MeasureError:
            return None

    def gain(self, code):
        """K_VCO of code at its lock voltage, in Hz/V."""
        vtune = self.lock_voltage(code)
        if vtune is None:
            raise measure.MeasureError(f"code {code} does not hold {self.target / 1e9:.2f} GHz")
        return float(self.curve.gain(vtune) * (self.target / self.curve(vtune)) ** 3)

    def predicted_shift(self, code):
        """Shift of an unmeasured code, from the measured shifts' step a code."""
        known = sorted(self.shifts)
        if len(known) < 2:
            raise measure.MeasureError("two measured codes are needed to predict a third")
        step = np.polyfit(known, [self.shifts[other] for other in known], 1)[0]
        nearest = min(known, key=lambda other: abs(other - code))
        return self.shifts[nearest] + step * (code - nearest)

    def probe_voltage(self, code):
        """Where to measure an unmeasured code: its predicted lock voltage, kept inside the window."""
        low, high = oscillator.WINDOW_V
        equivalent_square = 1 / self.target ** 2 - self.predicted_shift(code)
        grid = np.linspace(low, high, 801)
        distance = np.abs(self.inverse_square(grid) - equivalent_square)
        return float(grid[np.argmin(distance)])


def walk(bank, measure_point, vmid, counted):
    """Every code that holds the target, walking out from the search's band.

    counted maps the codes the search ran to their frequency at vmid; other codes get one run
    each from measure_point(code, vtune). The walk in each direction stops at the first code
    that does not hold the target.
    """
    if bank.lock_voltage(bank.band) is None:
        raise measure.MeasureError(f"the search's band {bank.band} does not hold the target")
    for code, frequency in counted.items():
        if code != bank.band:
            bank.add(code, vmid, frequency)
    held = [bank.band]
    for direction in (-1, 1):
        code = bank.band + direction
        while 0 <= code <= 15:
            if code not in bank.shifts:
                vtune = bank.probe_voltage(code)
                bank.add(code, vtune, measure_point(code, vtune))
            if bank.lock_voltage(code) is None:
                break
            held.append(code)
            code += direction
    return sorted(held)


def pushing(corner, band, vtune, tank_cm, name="push"):
    """Frequency change over vdd + and - PUSH_STEP_V at vtune, in Hz/V.

    Each supply starts the tank around its own common mode, found by an operating point at that
    supply, as the vco bench does: a start 50 mV off it drags the tail's bias node and the 10 ns
    run then reads a creeping frequency. tank_cm is kept for the call's form and not used.
    """
    fixture = oscillator.fixture(band)
    supplies = "vdd vdd 0 {vdd}\nvddb vddb 0 {vdd}\n"
    if fixture.count(supplies) != 1:
        raise measure.MeasureError("the oscillator fixture no longer feeds vdd and vddb as expected")
    fixture = fixture.replace(supplies, "vdd vdd 0 {vdd+dvdd}\nvddb vddb 0 {vdd+dvdd}\n")
    steps = (PUSH_STEP_V, -PUSH_STEP_V)
    kick = oscillator.KICK_V
    lines = [fixture, f".param vt={vtune:.4f} dvdd=0 cm=1\n",
             f".ic v(tankp)={{cm+{kick}}} v(tankn)={{cm-{kick}}}\n",
             ".options method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\n"]
    for index, step in enumerate(steps):
        lines.append(f"alterparam dvdd={step}\nreset\nop\nlet common = v(tankp)\n")
        lines.append("alterparam cm = $&common\nreset\n")
        lines.append(f"tran {oscillator.STEP_PS}p {oscillator.RUN_NS}n 0 {oscillator.STEP_PS}p\n")
        lines.append(f"wrdata {name}{index}.txt v(tankp) v(tankn)\n")
        lines.append(f"echo \"dvdd{index} = {step}\"\n")
    lines.append(".endc\n")
    text = spice.run(corner, name, "".join(lines))
    spice.figures(text, [f"dvdd{index}" for index in range(len(steps))])
    stop = oscillator.RUN_NS * 1e-9
    start = stop - oscillator.WINDOW_NS * 1e-9
    high, low = (oscillator.frequency(corner.folder / f"{name}{index}.txt", start, stop) for index in range(2))
    return (high - low) / (2 * PUSH_STEP_V)


def varactor_loads(measure_load, locks):
    """Varactor load on vtune at every code's lock voltage, as {code: F}, and the runs behind it.

    measure_load(code, vtune) runs one code at its lock voltage. Only the codes at the lowest and
    the highest lock voltage are run, and the codes between take the load interpolated linearly in
    vtune. Where the load falls steeply with vtune, as on the first oscillator (1.9 pF at 0.56 V,
    0.66 pF at 0.93 V and 0.55 pF at 1.07 V at tt), a middle code reads somewhat high, which
    lowers its phase margin rather than raising it.
    """
    low = min(locks, key=locks.get)
    high = max(locks, key=locks.get)
    measured = {locks[code]: measure_load(code, locks[code]) for code in {low, high}}
    voltages = sorted(measured)
    for vtune in voltages:
        if not measured[vtune] > 0:
            raise measure.MeasureError(f"the varactor load at {vtune:.3f} V is {measured[vtune]:.3g} F")
    loads = [measured[vtune] for vtune in voltages]
    return {code: float(np.interp(vtune, voltages, loads)) for code, vtune in locks.items()}, measured
