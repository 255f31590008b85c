"""The free-running oscillator's phase noise from its impulse sensitivity function and .noise."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from nahvel import measure, oscillator, spice

CARRIER_HZ = oscillator.TARGET_HZ
STEP_S = 1.5625e-12                  # 200 steps a cycle
PERIOD_S = 1 / CARRIER_HZ
PREROLL_S = 6e-9                     # the tank's amplitude settles within 0.1% in about 4 ns
KICKS = 24                            # 8 harmonics need 18; the 7th and 8th are already under 0.5% of the first
SPACING_CYCLES = 8
READ_CYCLES = 3                      # crossings read just before the next kick
KICK_CHARGE_C = 16e-15               # about 1% of the tank node's peak charge
HARMONICS = 8
BIAS_POINTS = 32
HOLD_OHM = 1e-3
NOISE_START_HZ = CARRIER_HZ / 1e8    # the .noise grid, two points a decade, ends on the carrier
NOISE_PER_DECADE = 2
KVCO_STEP_V = 0.05
SPOT_HZ = (100e3, 1e6, 10e6)

# Each device by its instance path; the filter's noise reaches the phase through K_VCO and
# belongs to the loop's part, so it is left out here.
GROUPS = (
    ("nmos_pair", r"xvco\.xmn[12]"),
    ("pmos_pair", r"xvco\.xmp[12]"),
    ("tail", r"xvco\.(xmtail|xmdiode|xmpass|xmoff|xen)"),
    ("varactors", r"xvco\.(xmvar[pn]|xrg[pn]|xmpd|xmpr|xmrep|xmlev|xmrn)"),
    ("bank", r"xvco\.(xmsw\d+|xrb[pn]\d+|xbit\d+)"),
    ("coil", r"xcoil"),
    ("bias", r"xbias"),
    (None, r"xlpf"),
)
REST = "rest"
SOURCES = tuple(name for name, _ in GROUPS if name) + (REST,)
UPSTREAM = r"(xbias|xvco\.xmdiode)(\.|$)"     # reaches the core only through ib_vco


# IMPULSE SENSITIVITY FUNCTION

@dataclass(frozen=True)
class Isf:
    """h(x) of charge into tankp, in rad/C, against the phase x of the differential tank."""

    phases: np.ndarray               # kick phases, rad, 0 at the rising zero crossing
    h: np.ndarray                    # measured shift over charge at each kick
    coefficients: np.ndarray         # a0, a1, b1, a2, b2, ...
    q_max: float | None = None       # peak charge swing of one tank node, C

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.coefficients[0])
        for order in range(1, (self.coefficients.size - 1) // 2 + 1):
            value = value + self.coefficients[2 * order - 1] * np.cos(order * phase) \
                + self.coefficients[2 * order] * np.sin(order * phase)
        return value

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def gamma_rms(self):
        return None if self.q_max is None else self.rms * self.q_max

    @property
    def gamma_dc(self):
        return None if self.q_max is None else self.dc * self.q_max


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series through samples at any phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * harmonics + 2:
        raise measure.MeasureError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def kick_centres(kicks=KICKS, spacing=SPACING_CYCLES, start=PREROLL_S, period=PERIOD_S):
    """Kick times that step through the cycle by 1/kicks of a period each."""
    return start + np.arange(kicks) * (spacing + 1 / kicks) * period


def isf_deck(band, vtune, tank_cm, centres, charge, stop, name):
    """The fixture with a train of triangular charge kicks into tankp.

    The kick is a test stimulus, not part of the IP. The unkicked run uses the same source at
    zero amplitude, so both runs share every breakpoint and time step.
    """
    peak = charge / STEP_S
    points = ["0 0"]
    for centre in centres:
        points += [f"{centre - STEP_S:.9e} 0", f"{centre:.9e} {peak:.6e}", f"{centre + STEP_S:.9e} 0"]
    source = "ikick 0 tankp pwl(" + "\n+ ".join(points) + ")\n"
    return "".join([
        oscillator.fixture(band), f".param vt={vtune:.6f}\n", oscillator.tank_kick(tank_cm), source,
        ".options method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\n",
        "save v(tankp) v(tankn)\n",
        f"tran {STEP_S:.6e} {stop:.6e} 0 {STEP_S:.6e}\n",
        f"wrdata {name}.txt v(tankp) v(tankn)\n",
        "echo \"done = 1\"\n.endc\n",
    ])


def phase_shifts(unkicked, kicked):
    """Rising crossings of the unkicked run and the kicked run's phase lead at each, in rad."""
    if unkicked.size < 3 or kicked.size < 3:
        raise measure.MeasureError("the tank has too few zero crossings")
    count = min(unkicked.size, kicked.size)
    unkicked, kicked = unkicked[:count], kicked[:count]
    period = np.gradient(unkicked)
    lead = unkicked - kicked
    if np.any(np.abs(lead) > period / 4):
        raise measure.MeasureError("the kicked run slipped by a quarter cycle or more")
    return unkicked, 2 * np.pi * lead / period


def isf_samples(unkicked, kicked, centres, charge, read=READ_CYCLES):
    """Kick phases and h at each, from the rising crossings of both runs.

    Each kick's shift is the mean lead over the read crossings before the next kick, less the
    mean before its own kick. A kick's slow settling then carries into the next reading as well
    as its own, and cancels to first order while h changes little from kick to kick.
    """
    crossings, lead = phase_shifts(np.asarray(unkicked, float), np.asarray(kicked, float))
    centres = np.asarray(centres, dtype=float)
    cycles = np.searchsorted(crossings, centres) - 1
    if cycles[0] < read or np.any(np.diff(cycles) < read + 2):
        raise measure.MeasureError("the kicks are too close to the start or to each other")
    spacing = int(np.min(np.diff(cycles))) if cycles.size > 1 else SPACING_CYCLES
    ends = np.append(cycles[1:], cycles[-1] + spacing)
    if ends[-1] >= crossings.size:
        raise measure.MeasureError("the run ends before the last kick has settled")
    levels = [np.mean(lead[cycles[0] - read + 1:cycles[0] + 1])]
    levels += [np.mean(lead[end - read + 1:end + 1]) for end in ends]
    shifts = np.diff(levels)
    phases = 2 * np.pi * (centres - crossings[cycles]) / (crossings[cycles + 1] - crossings[cycles])
    return phases, shifts / charge


def read_isf(unkicked_path, kicked_path, centres, charge):
    """The ISF samples and the tank's waves from the two wrdata files."""
    waves = []
    for path in (unkicked_path, kicked_path):
        wave = measure.read_wrdata(path, ["v(tankp)", "v(tankn)"])
        differential = wave["v(tankp)"] - wave["v(tankn)"]
        waves.append((wave, measure.crossings(wave["time"], differential, 0.0, "rise")))
    phases, h = isf_samples(waves[0][1], waves[1][1], centres, charge)
    return phases, h, waves[0][0], waves[0][1]


def coil_inductance(netlist_text):
    """The series inductance of nahvel_coil, from the netlist the corner simulates."""
    match = re.search(r"^\.subckt\s+nahvel_coil\b(.*?)^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise measure.MeasureError("the netlist has no nahvel_coil")
    total = 0.0
    for line in match.group(1).splitlines():
        words = line.split()
        if words and words[0][0].lower() == "l":
            total += spice_number(words[3])
    if total <= 0:
        raise measure.MeasureError("nahvel_coil has no inductor")
    return total


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg]?)\w*", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"{text} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


def peak_charge(time, tankp, tankn, crossings, inductance):
    """Peak charge swing of one tank node: the differential amplitude over (omega^2 L)."""
    start, stop = crossings[-2], crossings[-1]
    inside = (time >= start) & (time <= stop)
    amplitude = np.ptp(tankp[inside] - tankn[inside]) / 2
    omega = 2 * np.pi / (stop - start)
    return amplitude / (omega ** 2 * inductance)


# DEVICE NOISE AT THE CYCLE'S BIAS POINTS

def bias_points(time, tankp, tankn, crossings, cycle, count=BIAS_POINTS):
    """Phases and tank voltages at count points of the cycle that starts at crossings[cycle]."""
    if not 0 <= cycle < crossings.size - 1:
        raise measure.MeasureError("no whole cycle at the requested crossing")
    start, stop = crossings[cycle], crossings[cycle + 1]
    phases = 2 * np.pi * np.arange(count) / count
    times = start + phases / (2 * np.pi) * (stop - start)
    return phases, np.interp(times, time, tankp), np.interp(times, time, tankn)


def noise_grid():
    decades = int(round(np.log10(CARRIER_HZ / NOISE_START_HZ)))
    return NOISE_START_HZ * 10 ** (np.arange(decades * NOISE_PER_DECADE + 1) / NOISE_PER_DECADE)


OUTPUTS = {                                # held current into tankp, into tankn, and their difference
    "p": "v(tankp,holdp)",
    "n": "v(tankn,holdn)",
    "d": "v(tankp,tankn)",
}
GATE_OUTPUTS = {"p": "v(xvco.gp)", "n": "v(xvco.gn)", "d": "v(xvco.gp,xvco.gn)"}
PROBES = {
    "p": "v(tankp)-v(holdp)",
    "n": "v(tankn)-v(holdn)",
    "g": "(v(xvco.gp)+v(xvco.gn))/2",
}


def noise_deck(band, vtune, points, mean):
    """.noise with tankp and tankn held at each bias point through HOLD_OHM.

    The holds are noiseless fixtures, so each output is the current that the circuit's own
    devices inject into the held node. holdn hangs from holdp, which makes v(tankp,tankn) the
    difference of the two currents. The gate nodes' noise voltage is read once, with the tank
    held at its mean. iprobe is a fixture too: zero at DC, and in an AC run at each point it
    gives the signed transfer from ib_vco to the held currents and to the gates. Every plot is
    destroyed once written, since ngspice slows down with each one it keeps.
    """
    grid = noise_grid()
    sweep = f"dec {NOISE_PER_DECADE} {grid[0]:.6g} {grid[-1]:.6g}"
    lines = [oscillator.fixture(band), f".param vt={vtune:.6f} vp={mean:.6f} vn={mean:.6f}\n",
             "iprobe 0 ib_vco dc 0 ac 1\n",
             "vhold_p holdp 0 dc {vp}\n", f"rhold_p tankp holdp {HOLD_OHM:g} noisy=0\n",
             "vhold_n holdp holdn dc {vp-vn}\n", f"rhold_n tankn holdn {HOLD_OHM:g} noisy=0\n",
             ".control\nset sqrnoise\nset wr_singlescale\nset wr_vecnames\n"]
    analyses = 0

    def analyse(output, name):
        nonlocal analyses
        analyses += 1
        lines.append(f"noise {output} iprobe {sweep} 1\nsetplot noise1\nwrdata {name}.txt all\ndestroy all\n")

    def probe(keys, name):
        lines.append(f"ac {sweep}\n")
        for key in keys:
            lines.append(f"let {key}_re = real({PROBES[key]})\nlet {key}_im = imag({PROBES[key]})\n")
        columns = " ".join(f"{key}_re {key}_im" for key in keys)
        lines.append(f"wrdata {name}.txt {columns}\ndestroy all\n")

    for index, (vp, vn) in enumerate(points):
        lines.append(f"alterparam vp={vp:.6f}\nalterparam vn={vn:.6f}\nreset\n")
        for key, output in OUTPUTS.items():
            analyse(output, f"osc_noise{index}{key}")
        probe("pn", f"osc_probe{index}")
    lines.append(f"alterparam vp={mean:.6f}\nalterparam vn={mean:.6f}\nreset\n")
    for key, output in GATE_OUTPUTS.items():
        analyse(output, f"osc_gate{key}")
    probe("g", "osc_probe_gate")
    lines.append(f"echo \"analyses = {analyses}\"\n.endc\n")
    return "".join(lines)


def read_table(path, grid):
    """Columns of a wrdata file over frequency, checked against the sweep's grid."""
    columns = measure.read_wrdata(path)
    frequency = columns.pop("time")
    if frequency.size != len(grid) or not np.allclose(frequency, grid, rtol=1e-6):
        raise measure.MeasureError(f"{path} is not on the expected frequency grid")
    return columns


def read_noise(path, grid):
    """Output noise of every generator, V^2/Hz, as {generator: array over grid}.

    A generator is a column that extends a device's total by its own suffix (".id", ".1overf",
    "_thermal"); the generators must add up to the analysis' total.
    """
    columns = read_table(path, grid)
    if "onoise_spectrum" not in columns:
        raise measure.MeasureError(f"{path} has no onoise_spectrum")
    names = set(columns)
    generators = {}
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        for separator in (".", "_"):
            stem = name.rsplit(separator, 1)[0]
            if stem != name and stem in names and stem != "onoise":
                generators[name] = columns[name]
                break
    total = columns["onoise_spectrum"]
    summed = np.sum(list(generators.values()), axis=0) if generators else np.zeros_like(total)
    if any(np.any(values < 0) for values in generators.values()) \
            or np.any(np.abs(summed - total) > 1e-3 * total + 1e-40):
        raise measure.MeasureError(f"{path}: the generators do not add up to the total")
    return generators


def read_probe(path, grid, keys):
    """The complex transfers of an AC probe file, {key: array over grid}."""
    columns = read_table(path, grid)
    try:
        return {key: columns[f"{key}_re"] + 1j * columns[f"{key}_im"] for key in keys}
    except KeyError as error:
        raise measure.MeasureError(f"{path} has no column {error.args[0]}") from error


def instance(generator):
    """The instance path of a generator column, e.g. xvco.xmn1 or xcoil.r1."""
    body = re.sub(r"^onoise[._]", "", generator)
    parts = body.split(".")
    if parts[0] == "m":
        return ".".join(parts[1:-2])
    return re.sub(r"_(1overf|thermal)$", "", ".".join(parts[1:]))


def group_of(generator):
    path = instance(generator)
    for name, pattern in GROUPS:
        if re.match(pattern + r"(\.|$)", path):
            return name or None
    return REST


# THE CYCLOSTATIONARY SUM

@dataclass(frozen=True)
class Held:
    """One generator's noise currents into the held tank nodes, A^2/Hz one-sided.

    p and n are the PSDs into tankp and tankn, d that of their difference, each over the bias
    points (first axis) and, where given, over frequency.
    """

    p: np.ndarray
    n: np.ndarray
    d: np.ndarray

    @property
    def cross(self):
        return (self.p + self.n - self.d) / 2

    def roots(self):
        """Signed amplitudes into each node, (a_p, a_n) at each bias point.

        .noise gives magnitudes and the relative sign of the two nodes only. The sign at each
        point is chosen so that the pair turns least from the last point that carries noise,
        starting from the strongest point. Fixing a_p >= 0 instead flips a tail-like source
        between the halves of the cycle, since its small current into the off side has the
        opposite sign, and cancels most of it.
        """
        root_p = np.sqrt(self.p)
        root_n = np.sign(self.cross) * np.sqrt(self.n)
        shape = root_p.shape
        flat_p = root_p.reshape(shape[0], -1)
        flat_n = root_n.reshape(flat_p.shape)
        count, columns = flat_p.shape
        norm = np.hypot(flat_p, flat_n)
        order = (np.argmax(norm, axis=0) + np.arange(count)[:, None]) % count
        across = np.arange(columns)
        walk_p, walk_n, walk_norm = flat_p[order, across], flat_n[order, across], norm[order, across]
        floor = 1e-3 * walk_norm[0]
        last_p, last_n = walk_p[0], walk_n[0]
        walk_signs = np.ones((count, columns))
        for step in range(1, count):
            live = walk_norm[step] > floor
            turn = np.where(walk_p[step] * last_p + walk_n[step] * last_n < 0, -1.0, 1.0)
            walk_signs[step] = np.where(live, turn, 1.0)
            last_p = np.where(live, turn * walk_p[step], last_p)
            last_n = np.where(live, turn * walk_n[step], last_n)
        signs = np.ones((count, columns))
        signs[order, across] = walk_signs
        signs = signs.reshape(shape)
        return signs * root_p, signs * root_n

    def at(self, index):
        return Held(self.p[:, index], self.n[:, index], self.d[:, index])


def broadcast(h, values):
    return np.reshape(h, np.shape(h) + (1,) * (np.ndim(values) - np.ndim(h)))


def mean_square(h_p, h_n, held):
    """<|h_p i_p + h_n i_n|^2> over the cycle, (rad/s)^2/Hz."""
    h_p, h_n = broadcast(h_p, held.p), broadcast(h_n, held.p)
    return np.mean(h_p ** 2 * held.p + h_n ** 2 * held.n + 2 * h_p * h_n * held.cross, axis=0)


def mean_root(h_p, h_n, held):
    """<h_p a_p + h_n a_n> over the cycle, rad/s/sqrt(Hz)."""
    root_p, root_n = held.roots()
    return np.mean(broadcast(h_p, root_p) * root_p + broadcast(h_n, root_n) * root_n, axis=0)


def harmonic_rate(h_p, h_n, carrier):
    """Noise near the harmonics, read at the carrier: <h^2 S> - <h sqrt S>^2."""
    return mean_square(h_p, h_n, carrier) - mean_root(h_p, h_n, carrier) ** 2


def baseband_rate(h_p, h_n, baseband):
    """Noise at the offset itself, through the ISF's mean: <h sqrt S(f)>^2."""
    return mean_root(h_p, h_n, baseband) ** 2


def phase_psd(h_p, h_n, carrier, baseband, offsets):
    """S_phi(f) = [<h^2 S(f0)> - <h sqrt S(f0)>^2 + <h sqrt S(f)>^2] / (2 pi f)^2, rad^2/Hz.

    For a source that is white at every frequency the terms come to <h^2 S_white>, and for
    flicker, which has nothing at the carrier, to |<h sqrt(S_flicker)>|^2. The white part is
    read at the carrier because a source behind the coil or a coupling capacitor reaches the
    tank there with another weight than at the offset: the coil's series resistors inject Q^2
    times less at the carrier than at low frequency.
    """
    rate = harmonic_rate(h_p, h_n, carrier) + baseband_rate(h_p, h_n, baseband)
    return rate / (2 * np.pi * np.asarray(offsets, dtype=float)) ** 2


def frequency_psd(sensitivity, voltage_psd, offsets):
    """S_phi(f) = (K v_n)^2 / f^2 for a node that moves the frequency by K Hz/V."""
    return sensitivity ** 2 * np.asarray(voltage_psd) / np.asarray(offsets, dtype=float) ** 2


def probed_rate(h_p, h_n, probe_p, probe_n, probe_gate, sensitivity):
    """R(f) = <h_p T_p + h_n T_n> + 2 pi K T_g, rad/s per ampere into ib_vco (complex).

    T are the probe's transfers to the held currents (points by frequency) and to the gates.
    """
    current = np.mean(broadcast(h_p, probe_p) * probe_p + broadcast(h_n, probe_n) * probe_n, axis=0)
    return current + 2 * np.pi * sensitivity * probe_gate


def referred(held, probe_p, probe_n):
    """A generator's PSD as a current into ib_vco, from its held noise and the probe's transfers."""
    gain = np.sum(np.abs(probe_p) ** 2 + np.abs(probe_n) ** 2, axis=0)
    if np.any(gain <= 0):
        raise measure.MeasureError("the probe at ib_vco reaches neither tank node")
    return np.sum(held.p + held.n, axis=0) / gain


def gate_voltage(gate, name):
    """PSD of the mean of the two gate nodes, from gp, gn and their difference."""
    return (2 * gate["p"][name] + 2 * gate["n"][name] - gate["d"][name]) / 4


def loglog(x, xp, fp):
    fp = np.asarray(fp, dtype=float)
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, 1e-300))))


# THE RESULT

@dataclass(frozen=True)
class PhaseNoise:
    """The free-running oscillator's phase noise, an estimate from .noise and the ISF."""

    offsets: np.ndarray
    by_source: dict
    total: np.ndarray
    isf: Isf
    kicks: int
    charge: float
    kvco: float
    spot: dict                       # name -> S_phi at SPOT_HZ, with the total and the gate path

    def figures(self):
        found = {
            "isf_kicks": float(self.kicks),
            "isf_charge_fc": self.charge * 1e15,
            "isf_h_rms_rad_per_pc": self.isf.rms * 1e-12,
            "isf_h_dc_rad_per_pc": self.isf.dc * 1e-12,
            "osc_kvco_mhz_per_v": self.kvco / 1e6,
        }
        if self.isf.q_max is not None:
            found["isf_qmax_pc"] = self.isf.q_max * 1e12
            found["isf_gamma_rms"] = self.isf.gamma_rms
            found["isf_gamma_dc"] = self.isf.gamma_dc
        for index, offset in enumerate(SPOT_HZ):
            found[f"osc_pn_{spot_tag(offset)}_dbc"] = dbc(self.spot["total"][index])
        middle = SPOT_HZ.index(1e6)
        for source in SOURCES + ("gate_path",):
            found[f"osc_pn_1mhz_{source}_dbc"] = dbc(self.spot[source][middle])
        return found


def spot_tag(offset):
    return f"{offset / 1e6:g}mhz" if offset >= 1e6 else f"{offset / 1e3:g}khz"


def dbc(s_phi):
    """Single-sideband L = S_phi / 2, in dBc/Hz."""
    return float(10 * np.log10(s_phi / 2))


# THE MEASUREMENT

def isf_runs(corner, band, vtune, tank_cm):
    centres = kick_centres()
    stop = centres[-1] + (SPACING_CYCLES + 2) * PERIOD_S
    decks = {name: isf_deck(band, vtune, tank_cm, centres, charge, stop, name)
             for name, charge in (("osc_isf_free", 0.0), ("osc_isf_kick", KICK_CHARGE_C))}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(spice.run, corner, name, deck) for name, deck in decks.items()}
        for job in jobs.values():
            spice.figures(job.result(), ["done"])
    return centres, read_isf(corner.folder / "osc_isf_free.txt", corner.folder / "osc_isf_kick.txt",
                             centres, KICK_CHARGE_C)


def kvco(corner, band, vtune, tank_cm):
    low, high = oscillator.tuning(corner, band, points=(vtune - KVCO_STEP_V / 2, vtune + KVCO_STEP_V / 2),
                                  tank_cm=tank_cm, name="osc_kvco")
    return (high - low) / KVCO_STEP_V


def held_noise(corner, band, vtune, points, mean):
    """Every generator's held noise, the gate nodes' noise and the probe's transfers."""
    text = spice.run(corner, "osc_noise", noise_deck(band, vtune, points, mean))
    spice.figures(text, ["analyses"])
    return read_held(corner.folder, len(points))


def read_held(folder, count):
    grid = noise_grid()
    reads = {(index, key): read_noise(folder / f"osc_noise{index}{key}.txt", grid)
             for index in range(count) for key in OUTPUTS}
    gate = {key: read_noise(folder / f"osc_gate{key}.txt", grid) for key in GATE_OUTPUTS}
    names = set(reads[0, "p"])
    if any(set(columns) != names for columns in list(reads.values()) + list(gate.values())):
        raise measure.MeasureError("the noise outputs do not list the same generators")
    scale = HOLD_OHM ** -2
    held = {}
    for name in names:
        stacked = {key: np.array([reads[index, key][name] for index in range(count)]) * scale
                   for key in OUTPUTS}
        held[name] = Held(stacked["p"], stacked["n"], stacked["d"])
    probes = [read_probe(folder / f"osc_probe{index}.txt", grid, "pn") for index in range(count)]
    probe_p = np.array([probe["p"] for probe in probes]) / HOLD_OHM
    probe_n = np.array([probe["n"] for probe in probes]) / HOLD_OHM
    probe_gate = read_probe(folder / "osc_probe_gate.txt", grid, "g")["g"]
    return grid, held, gate, (probe_p, probe_n, probe_gate)


def combine(isf, point_phases, grid, held, gate, probes, gain, offsets):
    """Every generator's S_phi, summed by source and taken to the offsets."""
    probe_p, probe_n, probe_gate = probes
    # The core is symmetric, so charge into tankn at phase x acts as charge into tankp half a
    # cycle later. Raising both gates acts as lowering vtune, so K_VCO with its sign turned
    # bounds the gates' sensitivity (vtune also moves the varactors' body bias).
    h_p, h_n = isf(point_phases), isf(point_phases + np.pi)
    sensitivity = -gain
    baseband = grid[:-1]
    rate = probed_rate(h_p, h_n, probe_p[:, :-1], probe_n[:, :-1], probe_gate[:-1], sensitivity)
    sums = {source: np.zeros(baseband.size) for source in SOURCES + ("gate_path",)}
    for name, noise in held.items():
        source = group_of(name)
        if source is None:
            continue
        carrier, low = noise.at(-1), noise.at(slice(None, -1))
        gate_psd = gate_voltage(gate, name)[:-1]
        sums["gate_path"] += frequency_psd(sensitivity, gate_psd, baseband)
        # Upstream of ib_vco a generator reaches the tank and the gates by one path, so its
        # two effects add with the probe's signs; elsewhere one of them is negligible.
        if re.match(UPSTREAM, instance(name)):
            low_rate = referred(low, probe_p[:, :-1], probe_n[:, :-1]) * np.abs(rate) ** 2
            sums[source] += (harmonic_rate(h_p, h_n, carrier) + low_rate) / (2 * np.pi * baseband) ** 2
        else:
            sums[source] += phase_psd(h_p, h_n, carrier, low, baseband) \
                + frequency_psd(sensitivity, gate_psd, baseband)

    by_source = {source: loglog(offsets, baseband, sums[source]) for source in SOURCES}
    spot = {source: loglog(np.array(SPOT_HZ), baseband, values) for source, values in sums.items()}
    spot["total"] = np.sum([spot[source] for source in SOURCES], axis=0)
    total = np.sum([by_source[source] for source in SOURCES], axis=0)
    return PhaseNoise(offsets, by_source, total, isf, KICKS, KICK_CHARGE_C, gain, spot)


def phase_noise(corner, band, vtune, tank_cm, offsets):
    """The free-running oscillator's S_phi by source at offsets (Hz), band at vtune."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(offsets <= 0):
        raise measure.MeasureError("offsets must be a list of positive frequencies")
    grid = noise_grid()
    if offsets.min() < grid[0] or offsets.max() > grid[-2]:
        raise measure.MeasureError(f"offsets must lie within {grid[0]:g} to {grid[-2]:g} Hz")

    # ISF
    centres, (phases, h, wave, crossings) = isf_runs(corner, band, vtune, tank_cm)
    inductance = coil_inductance(corner.netlist.read_text())
    q_max = peak_charge(wave["time"], wave["v(tankp)"], wave["v(tankn)"], crossings, inductance)
    isf = Isf(phases, h, fourier_fit(phases, h), q_max)

    # BIAS POINTS AND DEVICE NOISE
    middle = int(np.searchsorted(crossings, centres[KICKS // 2]))
    point_phases, tankp, tankn = bias_points(wave["time"], wave["v(tankp)"], wave["v(tankn)"], crossings, middle)
    mean = float(np.mean((tankp + tankn) / 2))
    with ThreadPoolExecutor(max_workers=2) as pool:
        noise_job = pool.submit(held_noise, corner, band, vtune, list(zip(tankp, tankn)), mean)
        gain_job = pool.submit(kvco, corner, band, vtune, tank_cm)
        grid, held, gate, probes = noise_job.result()
        gain = gain_job.result()

    return combine(isf, point_phases, grid, held, gate, probes, gain, offsets)
