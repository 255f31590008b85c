"""The oscillator's figures at a corner, read the same way in every bench."""

import numpy as np

from nahvel import measure, spice

RUN_NS = 10.0
WINDOW_NS = 4.0
STEP_PS = 6.25
KICK_V = 0.01
TARGET_HZ = 3.2e9
WINDOW_V = (0.45, 1.25)
FIT_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)
COUNT_HZ = 12.5e6             # one count of the search: both fdiv edges over 128 reference cycles
LOAD_STEP_V = 0.05


# FIXTURE

def bits(band):
    return " ".join("hi" if (band >> index) & 1 else "lo" for index in range(4))


def fixture(band, drive="vctrl", divider_reset=None):
    """The oscillator with the loads and wires of the vco bench, the rest of the loop left out.

    vtune comes from a source on the filter's vctrl, so R3 and C3 set it as in the IP. With
    drive="vtune" the source sits on vtune itself, for the varactor load. With divider_reset
    naming a net, the divider's buffer and the divide-by-16 (reset by that net, out on fdiv)
    take the place of the capacitors that stand in for them.
    """
    filter_line = "xlpf 0 vctrl vtune nahvel_lpf\nvctrl_src vctrl 0 {vt}\n"
    if drive == "vtune":
        filter_line = "vtune_src vtune 0 {vt}\n"
    return (
        "vdd vdd 0 {vdd}\n"
        "vddb vddb 0 {vdd}\n"
        "xtie 0 0 vddb vddb hi lo sky130_fd_sc_hd__conb_1\n"
        "xbias vdd 0 hi ib_vco ib_div ib_c2c0 ib_c2c1 ib_cp icp_ref vmid nahvel_bias\n"
        + filter_line +
        f"xvco vdd 0 tankp tankn vtune {bits(band)} ib_vco hi lo nahvel_vco\n"
        "xcoil 0 tankp tankn nahvel_coil\n"
        "xdiv2 vdd 0 tankp tankn div2p div2n ib_div nahvel_div2\n"
        "xc2cout vdd 0 tankp tankn clk_out ib_c2c1 nahvel_c2c\n"
        # next stages as capacitors: the divider's buffer, the converter's clkinv_16 and its wire
        + (divider_chain(divider_reset) if divider_reset else "cdiv2p div2p 0 20f\ncdiv2n div2n 0 20f\n")
        + "cclk clk_out 0 130f\n"
        # wire estimates
        "cwib_vco ib_vco 0 20f\ncwvtune vtune 0 10f\ncwtankp tankp 0 15f\ncwtankn tankn 0 15f\n"
    )


def divider_chain(reset):
    """The divider's buffer and the divide-by-16 as in the top level, with its wires."""
    return (
        "xc2cdiv vdd 0 div2p div2n clk_div ib_c2c0 nahvel_c2c\n"
        f"xtspc vdd 0 clk_div {reset} fdiv nahvel_tspc16\n"
        "cwdiv2p div2p 0 10f\ncwdiv2n div2n 0 10f\ncwclk_div clk_div 0 10f\ncwib_c2c0 ib_c2c0 0 20f\n"
    )


def tank_kick(common_mode, prefix=""):
    """A 20 mV differential start around the tank's own common mode.

    A start away from the common mode drags the tail's bias node through the pair, and the
    frequency then creeps for about 100 ns while that node recovers.
    """
    return (f".ic v({prefix}tankp)={common_mode + KICK_V:.4f} "
            f"v({prefix}tankn)={common_mode - KICK_V:.4f}\n")


def common_mode(corner, band, vtune=0.85):
    """The tank's common mode at the operating point, before it oscillates."""
    body = fixture(band) + f".param vt={vtune}\n.control\nop\necho \"tank_cm = $&v(tankp)\"\n.endc\n"
    return spice.figures(spice.run(corner, "tank_cm", body), ["tank_cm"])["tank_cm"]


# FREQUENCY

def frequency(path, start, stop):
    """Mean frequency of the differential tank voltage between start and stop."""
    wave = measure.read_wrdata(path, ["v(tankp)", "v(tankn)"])
    time = wave["time"]
    rises = measure.crossings(time, wave["v(tankp)"] - wave["v(tankn)"], 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 5:
        raise measure.MeasureError(f"{path}: the oscillator did not run ({rises.size} edges)")
    return (rises.size - 1) / (rises[-1] - rises[0])


def tuning_deck(points, band, tank_cm, name):
    lines = [fixture(band), f".param vt={points[0]}\n", tank_kick(tank_cm), ".options method=trap klu\n",
             ".control\n", "set wr_singlescale\nset wr_vecnames\n", "save v(tankp) v(tankn)\n"]
    for index, point in enumerate(points):
        lines.append(f"alterparam vt={point}\nreset\n")
        lines.append(f"tran {STEP_PS}p {RUN_NS}n 0 {STEP_PS}p\n")
        lines.append(f"wrdata {name}{index}.txt v(tankp) v(tankn)\n")
        lines.append(f"echo \"vt{index} = {point}\"\n")
    lines.append(".endc\n")
    return "".join(lines)


def tuning(corner, band, points=FIT_POINTS, tank_cm=None, name="tune"):
    """Frequency at each vtune point, in Hz, from one ngspice run named after name."""
    if tank_cm is None:
        tank_cm = common_mode(corner, band)
    text = spice.run(corner, name, tuning_deck(points, band, tank_cm, name))
    spice.figures(text, [f"vt{index}" for index in range(len(points))])
    stop = RUN_NS * 1e-9
    start = stop - WINDOW_NS * 1e-9
    return np.array([
        frequency(corner.folder / f"{name}{index}.txt", start, stop) for index in range(len(points))
    ])


def band_curve(corner, band, vmid, frequency_vmid, tank_cm=None, name="tune"):
    """The band's curve through FIT_POINTS, with the search's own reading at vmid in place of
    the fit point nearest it."""
    nearest = min(FIT_POINTS, key=lambda point: abs(point - vmid))
    points = [point for point in FIT_POINTS if point != nearest]
    frequencies = list(tuning(corner, band, points=tuple(points), tank_cm=tank_cm, name=name))
    ordered = sorted(zip(points + [vmid], frequencies + [frequency_vmid]))
    return Curve([point for point, _ in ordered], [frequency for _, frequency in ordered])


# VARACTOR LOAD ON VTUNE

def load_deck(band, vtune, tank_cm, name):
    low, high = vtune - LOAD_STEP_V / 2, vtune + LOAD_STEP_V / 2
    ramp = RUN_NS * 1e-9
    return "".join([
        fixture(band, drive="vtune").replace("vtune_src vtune 0 {vt}",
                                             f"vtune_src vtune 0 pwl(0 {low} {ramp:.4g} {low} {ramp + 1e-9:.4g} {high})"),
        f".param vt={vtune}\n",
        tank_kick(tank_cm),
        ".options method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\n",
        f"tran {STEP_PS}p {2 * RUN_NS}n 0 {STEP_PS}p\n",
        f"wrdata {name}.txt v(tankp) v(tankn) i(vtune_src)\n",
        "echo \"done = 1\"\n.endc\n",
    ])


def charge_step(time, differential, current, step_time):
    """Charge that a source delivers across a step, over whole tank periods on both sides.

    The varactors draw a ripple at twice the tank frequency, so the integral starts and ends on
    rising zero crossings of the tank, one period-window before the step and at the run's end.
    """
    rises = measure.crossings(time, differential, 0.0, "rise")
    before = rises[rises < step_time - 2e-9]
    if before.size < 2 or rises.size < 2 or rises[-1] <= step_time + 5e-9:
        raise measure.MeasureError("the tank has too few edges around the step")
    start, stop = before[-1], rises[-1]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, current), grid)


def varactor_load(corner, band, vtune, tank_cm=None, name="load"):
    """Capacitance that the running oscillator puts on vtune at vtune, in F.

    A source on vtune steps by LOAD_STEP_V after the oscillator settles; the charge it delivers
    over whole tank periods, less the wire estimate on vtune, is the varactors' share.
    """
    if tank_cm is None:
        tank_cm = common_mode(corner, band, vtune)
    text = spice.run(corner, name, load_deck(band, vtune, tank_cm, name))
    spice.figures(text, ["done"])
    wave = measure.read_wrdata(corner.folder / f"{name}.txt", ["v(tankp)", "v(tankn)", "i(vtune_src)"])
    # ngspice's source current flows from + through the source, so charge into vtune is its negative
    charge = -charge_step(wave["time"], wave["v(tankp)"] - wave["v(tankn)"], wave["i(vtune_src)"],
                          RUN_NS * 1e-9)
    return charge / LOAD_STEP_V - 10e-15


# BAND SEARCH

def count(frequency_hz):
    """What the control logic counts for an oscillator at frequency_hz: both fdiv edges, 128 cycles."""
    return int(np.floor(frequency_hz / COUNT_HZ))


def search(counts_of, target=int(TARGET_HZ / COUNT_HZ)):
    """The band the control logic's search keeps, from the count of each code it tries.

    Binary from the MSB: a count above target keeps the trial bit (more capacitance). A fifth
    trial counts the neighbour of the fourth trial's code across the target, and the nearer of
    the two is kept, the fourth on a tie, as nahvel_ctrl does.
    """
    counted = {}

    def counted_code(code):
        if code not in counted:
            counted[code] = counts_of(code)
        return counted[code]

    result = 0
    for bit in (8, 4, 2, 1):
        fourth = result | bit
        fast = counted_code(fourth) > target
        if fast:
            result = fourth
    if fast and fourth == 15:
        return fourth, counted
    fifth = fourth + 1 if fast else fourth - 1
    if abs(counted_code(fourth) - target) <= abs(counted_code(fifth) - target):
        return fourth, counted
    return fifth, counted


def search_at(corner, tank_cm=None):
    """The search run at this corner on the oscillator, vtune at vmid for every trial."""
    vmid = corner.vdd / 2
    frequencies = {}

    def counts_of(code):
        frequencies[code] = tuning(corner, code, points=(vmid,), tank_cm=tank_cm, name=f"search{code}")[0]
        return count(frequencies[code])

    band, counted = search(counts_of)
    return band, counted, frequencies


# TUNING CURVE

class Curve:
    """A polynomial through the measured points, with its gain and its inverse."""

    def __init__(self, points, frequencies):
        self.points = np.asarray(points, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        if self.points.size < 2 or self.points.size != self.frequencies.size:
            raise measure.MeasureError("a tuning curve needs two or more points, one frequency each")
        if np.any(np.diff(self.frequencies) <= 0):
            raise measure.MeasureError("the tuning curve is not monotonic")
        self.coefficients = np.polyfit(self.points, self.frequencies, min(3, self.points.size - 1))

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
