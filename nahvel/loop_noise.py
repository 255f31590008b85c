"""The loop's own noise at the lock point and the shaping of every source to the output."""

import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from nahvel import blocks, measure, model, spice, testbed

NOISE_SWEEP = (1e3, 1e11, 10)          # .noise from, to, points a decade
SENSE_OHM = 1.0
OPEN_OHM = 1e12

# The reference crystal is an assumption of the input, not a figure of the IP. Its L(f) falls as
# 1/f^2 from -140 dBc/Hz at 10 kHz until it meets the floor of -155 dBc/Hz (near 56 kHz).
CRYSTAL_HZ = 10e3
CRYSTAL_DBC = -140.0
CRYSTAL_FLOOR_DBC = -155.0

EDGE_S = 2.2e-9                        # both inputs rise once, the detector out of reset
ENABLE_S = 0.3e-9
EDGE_RUN_S = 1.6e-9                    # for the detector's reset to finish
EDGE_STEP_PS = 5
TRIP_SWEEP = (0.3, 0.7, 0.01)          # share of vdd: from, to, step
SLEW_SPAN = 0.1                        # share of vdd either side of the trip

SOURCES = ("oscillator", "reference", "pump", "filter", "divider", "detector")
TAGS = {"oscillator": "osc", "reference": "ref", "pump": "pump", "filter": "filter",
        "divider": "div", "detector": "pfd"}
SPOT_HZ = (100e3, 1e6, 10e6)
DETECTOR_PINS = ("ref", "div")


# SPECTRA

def sweep_grid(sweep=NOISE_SWEEP):
    start, stop, per_decade = sweep
    steps = int(round(per_decade * math.log10(stop / start)))
    return start * 10.0 ** (np.arange(steps + 1) / per_decade)


def loglog(frequency, density, points):
    """density at points by straight lines in log-log; zero above the top of frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    points = np.asarray(points, dtype=float)
    if np.any(points < frequency[0] * (1 - 1e-9)):
        raise measure.MeasureError(f"a point lies below the spectrum's start at {frequency[0]:g} Hz")
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return np.where(points > frequency[-1] * (1 + 1e-9), 0.0, values)


def folded(frequency, density, offsets, rate, weights):
    """One-sided density at offsets of a stationary noise gated or sampled at rate.

    S(f) = w_0 S(f) + sum over k >= 1 of w_k [S(k rate - f) + S(k rate + f)], where w_k is the
    squared magnitude of the gate's k-th Fourier coefficient; weights(k) gives w_k for an array k.
    """
    offsets = np.asarray(offsets, dtype=float)
    harmonics = np.arange(1, int(np.asarray(frequency)[-1] // rate) + 2)
    lower = loglog(frequency, density, (harmonics[:, None] * rate - offsets[None, :]).ravel())
    upper = loglog(frequency, density, (harmonics[:, None] * rate + offsets[None, :]).ravel())
    aliased = weights(harmonics)[:, None] * (lower + upper).reshape(harmonics.size, offsets.size)
    return weights(np.zeros(1))[0] * loglog(frequency, density, offsets) + aliased.sum(axis=0)


def gated(frequency, density, offsets, duty, rate=model.REFERENCE_HZ):
    """A noise current that reaches vctrl only while steered there, duty of every reference period.

    A rectangular gate has w_k = d^2 sinc^2(k d): white noise comes out times d, noise far below
    the reference times d^2.
    """
    if not 0 < duty < 1:
        raise measure.MeasureError(f"the pump's duty {duty:.4g} is not between 0 and 1")
    return folded(frequency, density, offsets, rate, lambda k: duty ** 2 * np.sinc(k * duty) ** 2)


def crystal_ssb(offsets):
    """L(f) of the assumed reference crystal, linear (1/Hz)."""
    offsets = np.asarray(offsets, dtype=float)
    slope = 10 ** (CRYSTAL_DBC / 10) * (CRYSTAL_HZ / offsets) ** 2
    return np.maximum(slope, 10 ** (CRYSTAL_FLOOR_DBC / 10))


def dbc(ssb):
    return 10 * np.log10(ssb)


# NETLIST

def subckt(netlist_text, cell):
    """Ports and instance lines (split into words, continuations joined) of cell's .subckt."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, body = None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
        elif words[0].lower().startswith(".ends"):
            return ports, body
        elif not words[0].startswith("*"):
            body.append(words)
    raise measure.MeasureError(f"the netlist has no whole .subckt {cell}")


def output_stage(netlist_text, cell="nahvel_tspc16", pin="out"):
    """The kit cell that drives pin of cell, as an instance template with {input} and {output}."""
    ports, body = subckt(netlist_text, cell)
    supplies = {ports[0]: "vdd", ports[1]: "0"}
    drivers = [words for words in body
               if words[0][0] in "xX" and pin in words[1:-1] and "=" not in " ".join(words)]
    if len(drivers) != 1 or drivers[0][-1].startswith("sky130_fd_pr"):
        raise measure.MeasureError(f"{pin} of {cell} is not driven by exactly one kit cell")
    nodes = drivers[0][1:-1]
    inputs = {node for node in nodes if node not in supplies and node != pin}
    if len(inputs) != 1:
        raise measure.MeasureError(f"the cell that drives {pin} of {cell} has {len(inputs)} signal inputs")
    mapping = dict(supplies, **{pin: "{output}", inputs.pop(): "{input}"})
    return " ".join(mapping[node] for node in nodes) + f" {drivers[0][-1]}"


def driven_nodes(netlist_text, cell, pin):
    """Outputs of the static stages behind pin: nets that an NMOS and a PMOS with their gate on pin both drive.

    The flops behind each input are dynamic: their evaluating NMOS discharges a precharged node
    and has no DC trip, so those nets are left out, and the static gate on the same input (the
    late detector's delay chain) is the stage whose trip and noise are read.
    """
    ports, body = subckt(netlist_text, cell)
    supplies = set(ports[:2])
    kinds = {}
    for words in body:
        if len(words) < 6 or words[0][0] not in "xXmM" or "fet" not in words[5] or words[2] != pin:
            continue
        kind = "p" if "pfet" in words[5] else "n"
        for node in (words[1], words[3]):
            if node not in supplies and node != pin:
                kinds.setdefault(node, set()).add(kind)
    if not kinds:
        raise measure.MeasureError(f"no transistor of {cell} has its gate on {pin}; a flat netlist is needed")
    nodes = [node for node, seen in kinds.items() if seen == {"n", "p"}]
    if not nodes:
        raise measure.MeasureError(f"no static stage of {cell} has its input on {pin}")
    return nodes


def top_level_value(root, name):
    """The value of one element of the hand-written top level, as written there."""
    text = (root / "spice" / "nahvel_pll.spice").read_text()
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise measure.MeasureError(f"the top level has no {name}")
    return match.group(1)


# PUMP AND FILTER AT THE LOCK POINT

def lock_deck(trim, vlock):
    """Pump, its bias and the filter at the lock voltage, each with its own .noise.

    Both of the pump's currents are steered to vctrl, as during the detector's overlap in lock.
    vctrl is held through SENSE_OHM, a noiseless fixture, so the voltage across it reads the
    noise current into vctrl. The filter hangs from a DC source through OPEN_OHM, also noiseless,
    so vctrl sees the pump's high impedance and vtune carries the resistors' noise alone. The
    varactors' load on vtune is left out, which raises the noise above R3's pole only.
    """
    bits = " ".join(testbed.level((trim >> index) & 1) for index in range(4))
    start, stop, per_decade = NOISE_SWEEP
    sweep = f"dec {per_decade} {start:g} {stop:g}"
    return "".join([
        testbed.supplies(),
        "xbias vdd 0 hi ib_vco ib_div ib_c2c0 ib_c2c1 ib_cp icp_ref vmid nahvel_bias\n",
        testbed.diode_loads(("ib_vco", "ib_div", "ib_c2c0", "ib_c2c1")),
        f"xcp vdd 0 hi lo hi lo vctrl icp_ref ib_cp {bits} hi lo vmid nahvel_cp\n",
        f"rsense vctrl hold {SENSE_OHM:g} noisy=0\n",
        f"vhold hold 0 dc {vlock:.4f} ac 1\n",
        "xlpf 0 ctrl tune nahvel_lpf\n",
        f"ropen ctrl open {OPEN_OHM:g} noisy=0\n",
        f"vopen open 0 dc {vlock:.4f} ac 1\n",
        ".control\nset sqrnoise\nset width=400\nset nobreak\nset numdgt=12\n",
        f"noise v(vctrl,hold) vhold {sweep}\nsetplot noise1\nprint onoise_spectrum > pump_noise.txt\n",
        f"noise v(tune) vopen {sweep}\nsetplot noise3\nprint onoise_spectrum > lpf_noise.txt\n",
        "echo \"done = 1\"\n.endc\n",
    ])


def read_noise(path, names=("onoise_spectrum",)):
    """Frequency and each named density (sqrnoise, so V^2/Hz) of a .noise print on NOISE_SWEEP."""
    columns = blocks.read_print(path, list(names))
    grid = sweep_grid()
    if columns["scale"].size != grid.size or not np.allclose(columns["scale"], grid, rtol=1e-6):
        raise measure.MeasureError(f"{path} is not on the .noise grid of {grid.size} points")
    for name in names:
        if np.any(columns[name] < 0):
            raise measure.MeasureError(f"{path} holds a negative density")
    return columns["scale"], [columns[name] for name in names]


def lock_noise(corner, trim, vlock):
    """Frequency, the pump's noise current into vctrl (A^2/Hz) and the filter's at vtune (V^2/Hz)."""
    spice.figures(spice.run(corner, "lock_noise", lock_deck(trim, vlock)), ["done"])
    frequency, (pump,) = read_noise(corner.folder / "pump_noise.txt")
    _, (tune,) = read_noise(corner.folder / "lpf_noise.txt")
    return frequency, pump / SENSE_OHM ** 2, tune


# EDGES INTO THE DETECTOR

def chain(name, node, stage, start):
    """A 50 Ohm source into a kit inv_1 and the divider's own output cell, one rising edge at node."""
    step = testbed.EDGE_S
    return (
        f"v{name}_src {name}_src 0 pwl(0 {{vdd}} {start:.6g} {{vdd}} {start + step:.6g} 0)\n"
        f"r{name}_src {name}_src {name}_a 50\n"
        f"x{name}_i1 {name}_a 0 0 vddb vddb {name}_cell sky130_fd_sc_hd__inv_1\n"
        f"x{name}_out {stage.format(input=f'{name}_cell', output=node)}\n"
    )


def edge_deck(trim, vlock, stage):
    """Bias, detector and pump as in the top level, with vctrl held at the lock voltage.

    Alike chains drive ref and fdiv, so the edges reach the pins apart by the top level's heavier
    fdiv wire alone (37 ps at tt). The overlap runs from the later rise to the common reset and
    does not follow that offset. A kit inv_1 stands in for the divider's last TSPC stage ahead of
    its output cell.
    """
    enable = (f"ven_src ven_src 0 pwl(0 0 {ENABLE_S:.6g} 0 {ENABLE_S + 50e-12:.6g} {{vdd}})\n"
              "rven_src ven_src ven_a 50\n"
              "xven_i1 ven_a 0 0 vddb vddb ven_b sky130_fd_sc_hd__inv_1\n"
              "xven_i2 ven_b 0 0 vddb vddb en_pfd sky130_fd_sc_hd__inv_1\n")
    stop = EDGE_S + EDGE_RUN_S
    probes = "v(ref) v(fdiv) v(up) v(dn) v(ref_cell) v(div_cell)"
    return "".join([
        testbed.supplies(),
        testbed.detector_and_pump(trim),
        f"vhold vctrl 0 {vlock:.4f}\n",       # the instrument: vctrl held for one cycle
        enable,
        chain("ref", "ref", stage, EDGE_S),
        chain("div", "fdiv", stage, EDGE_S),
        ".options method=trap\n",
        ".control\nset wr_singlescale\nset wr_vecnames\n",
        f"save {probes}\n",
        f"tran 1p {stop:.6g} 0 {EDGE_STEP_PS}p\n",
        f"wrdata edges.txt {probes}\n",
        "echo \"done = 1\"\n.endc\n",
    ])


def overlap_s(time, up, dn, level):
    """Time that up and dn are both high in their first pulse: the later rise to the earlier fall."""
    starts, ends = [], []
    for wave in (up, dn):
        rises = measure.crossings(time, wave, level, "rise")
        if rises.size == 0:
            raise measure.MeasureError("a detector output never rises")
        falls = measure.crossings(time, wave, level, "fall")
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise measure.MeasureError("a detector output never falls after its rise")
        starts.append(rises[0])
        ends.append(falls[0])
    overlap = min(ends) - max(starts)
    if overlap <= 0:
        raise measure.MeasureError("up and dn never overlap")
    return float(overlap)


def slew_at(time, value, level, span):
    """Slope of the first rising edge between level - span and level + span, in V/s."""
    low = measure.crossings(time, value, level - span, "rise")
    high = measure.crossings(time, value, level + span, "rise")
    if low.size == 0 or high.size == 0:
        raise measure.MeasureError(f"no rising edge through {level:.3f} V")
    later = high[high > low[0]]
    if later.size == 0:
        raise measure.MeasureError(f"the edge through {level:.3f} V does not finish")
    return 2 * span / float(later[0] - low[0])


# STAGES AT THEIR SWITCHING POINT

def trip_deck(stage, nodes, vdd):
    """The output cell alone and the detector held cleared (en low), both inputs on one swept source."""
    start, stop, step = (share * vdd for share in TRIP_SWEEP)
    aliases = "".join(f"let n{index} = v(xpfd.{node})\n" for index, node in enumerate(nodes))
    names = " ".join(f"n{index}" for index in range(len(nodes)))
    return "".join([
        testbed.supplies(),
        "vpin pin 0 dc 0\n",
        f"xcell {stage.format(input='pin', output='cell')}\n",
        "xpfd vdd 0 pin pin lo up upb dn dnb late nahvel_pfd\n",
        ".control\nset width=400\nset nobreak\nset numdgt=12\n",
        f"dc vpin {start:.6g} {stop:.6g} {step:.6g}\n",
        "let stage = v(cell)\n", aliases,
        f"print stage {names} > trips.txt\n",
        "echo \"done = 1\"\n.endc\n",
    ])


def trip(sweep, output, level):
    """The input at which output crosses level, once in the sweep."""
    crossings = np.concatenate([measure.crossings(sweep, output, level, edge) for edge in ("rise", "fall")])
    if crossings.size != 1:
        raise measure.MeasureError(f"the output crosses {level:.3f} V {crossings.size} times in the sweep")
    return float(crossings[0])


def edge_noise_deck(stage, nodes, trips, cell_trip, wire):
    """.noise of the output cell at its trip, loaded as in the loop, and of each first detector stage.

    The held inputs are noiseless fixtures, so each run reads the stage's own noise, and the
    input-referred density is the output's over the stage's gain.
    """
    start, stop, per_decade = NOISE_SWEEP
    sweep = f"dec {per_decade} {start:g} {stop:g}"
    lines = [
        testbed.supplies(),
        f"vcell cell_in 0 dc {cell_trip:.6f} ac 1\n",
        f"xcell {stage.format(input='cell_in', output='load')}\n",
        f"cwload load 0 {wire}\n",
        "xload vdd 0 lo load lo load_up load_upb load_dn load_dnb load_late nahvel_pfd\n",
        "vpin pin 0 dc 0 ac 1\n",
        "xpfd vdd 0 pin pin lo up upb dn dnb late nahvel_pfd\n",
        ".control\nset sqrnoise\nset width=400\nset nobreak\nset numdgt=12\n",
        f"noise v(load) vcell {sweep}\nsetplot noise1\nprint onoise_spectrum inoise_spectrum > edge_cell.txt\n",
    ]
    for index, (node, level) in enumerate(zip(nodes, trips)):
        lines.append(f"alter vpin dc = {level:.6f}\n"
                     f"noise v(xpfd.{node}) vpin {sweep}\nsetplot noise{2 * index + 3}\n"
                     f"print onoise_spectrum inoise_spectrum > edge_node{index}.txt\n")
    lines.append("echo \"done = 1\"\n.endc\n")
    return "".join(lines)


@dataclass(frozen=True)
class Edge:
    """One edge-forming stage: its input-referred noise up to its unity gain, and its input's slew."""

    name: str
    trip: float                      # V
    slew: float                      # V/s at the trip
    frequency: np.ndarray
    input_psd: np.ndarray            # V^2/Hz

    @property
    def unity_hz(self):
        return float(self.frequency[-1])

    @property
    def jitter_s(self):
        return math.sqrt(np.trapezoid(self.input_psd, self.frequency)) / self.slew

    def phase_psd(self, offsets, rate=model.REFERENCE_HZ):
        """S_phi at the detector's input (rad^2/Hz): the noise sampled at each edge, over the slew."""
        sampled = folded(self.frequency, self.input_psd, offsets, rate, lambda k: np.ones(np.shape(k)))
        return (2 * np.pi * rate / self.slew) ** 2 * sampled


def edge_stage(name, frequency, output_psd, input_psd, trip_v, slew):
    """The stage's input-referred noise, cut where its gain falls through one.

    A crossing moves by the input-referred noise over the input's slew for noise that the stage
    amplifies. Above its unity gain the stage passes less than it is fed, so that noise is left
    out. The output noise over the output's slew would count the stage's static gain at the trip
    (about 30 for the output cell) on the noise but not on the edge.
    """
    frequency = np.asarray(frequency, dtype=float)
    output_psd = np.asarray(output_psd, dtype=float)
    input_psd = np.asarray(input_psd, dtype=float)
    if not slew > 0:
        raise measure.MeasureError(f"{name}: the slew at the trip is {slew:.3g} V/s")
    if np.any(input_psd <= 0):
        raise measure.MeasureError(f"{name}: the input-referred noise is not positive")
    gain = output_psd / input_psd
    peak = int(np.argmax(gain))
    if gain[peak] <= 1:
        raise measure.MeasureError(f"{name}: the stage has no gain at its trip")
    below = np.nonzero(gain[peak:] < 1)[0]
    if below.size == 0:
        raise measure.MeasureError(f"{name}: the stage still has gain at {frequency[-1]:g} Hz")
    last = peak + int(below[0])
    share = np.log(gain[last - 1]) / (np.log(gain[last - 1]) - np.log(gain[last]))
    unity = math.exp(math.log(frequency[last - 1]) + share * math.log(frequency[last] / frequency[last - 1]))
    kept = np.append(frequency[:last], unity)
    return Edge(name, trip_v, slew, kept, loglog(frequency, input_psd, kept))


# THE RESULT

@dataclass(frozen=True)
class LoopNoise:
    """Every source's L(f) at the output (linear, 1/Hz), an estimate from .noise and the ISF."""

    offsets: np.ndarray
    ssb: dict
    overlap_s: float
    pump_psd: np.ndarray              # A^2/Hz into vctrl while steered there, at offsets
    vtune_psd: np.ndarray             # V^2/Hz
    edges: dict = field(default_factory=dict)

    @property
    def total(self):
        return np.sum([self.ssb[source] for source in SOURCES], axis=0)

    def jitter_s(self, source=None):
        return model.integrated_jitter_s(self.offsets, self.total if source is None else self.ssb[source])

    def spot(self, ssb, offset):
        return float(dbc(loglog(self.offsets, ssb, [offset])[0]))

    def figures(self):
        found = {"jitter_rms_ps": self.jitter_s() * 1e12}
        for source in SOURCES:
            found[f"jitter_{TAGS[source]}_ps"] = self.jitter_s(source) * 1e12
        for offset in SPOT_HZ:
            tag = f"{offset / 1e6:g}mhz" if offset >= 1e6 else f"{offset / 1e3:g}khz"
            found[f"pn_{tag}_dbc"] = self.spot(self.total, offset)
        found["lock_overlap_ns"] = self.overlap_s * 1e9
        found["pump_duty"] = self.overlap_s * model.REFERENCE_HZ
        found["pump_noise_1mhz_pa_per_rthz"] = math.sqrt(loglog(self.offsets, self.pump_psd, [1e6])[0]) * 1e12
        found["vtune_noise_1mhz_nv_per_rthz"] = math.sqrt(loglog(self.offsets, self.vtune_psd, [1e6])[0]) * 1e9
        for name, edge in self.edges.items():
            found[f"{name}_trip_v"] = edge.trip
            found[f"{name}_slew_v_per_ns"] = edge.slew * 1e-9
            found[f"{name}_unity_ghz"] = edge.unity_hz * 1e-9
            found[f"{name}_edge_jitter_fs"] = edge.jitter_s * 1e15
        return found

    def write_csv(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["offset_hz", *SOURCES, "total"])
            for index, offset in enumerate(self.offsets):
                values = [self.ssb[source][index] for source in SOURCES] + [self.total[index]]
                writer.writerow([f"{offset:.6g}"] + [f"{dbc(value):.3f}" for value in values])


def read_csv(path):
    """Offsets and each column's L(f) in dBc/Hz from a written phase_noise.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if len(rows) < 3 or rows[0][:1] != ["offset_hz"] or "total" not in rows[0]:
        raise measure.MeasureError(f"{path} is not a phase noise table")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise measure.MeasureError(f"{path} has a value that is not a number") from error
    if data.shape[1] != len(rows[0]) or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} has rows of the wrong length or values that are not finite")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(rows[0]) if index}


def shaped(loop, offsets, oscillator_psd, pump_psd, vtune_psd, edge_psd):
    """L(f) at the output of each source from its free-running or detector-input S_phi."""
    reference_psd = 2 * crystal_ssb(offsets)
    filter_psd = (loop.kvco ** 2) * vtune_psd / offsets ** 2
    at_output = {
        "oscillator": loop.oscillator_noise_gain(offsets) * oscillator_psd,
        "reference": loop.reference_noise_gain(offsets) * reference_psd,
        "pump": loop.pump_noise_gain(offsets) * pump_psd,
        "filter": loop.oscillator_noise_gain(offsets) * filter_psd,
        "divider": loop.reference_noise_gain(offsets) * edge_psd["divider"],
        "detector": loop.reference_noise_gain(offsets) * edge_psd["detector"],
    }
    return {source: psd / 2 for source, psd in at_output.items()}


# THE MEASUREMENT

def edge_runs(corner, trim, vlock, stage):
    spice.figures(spice.run(corner, "edges", edge_deck(trim, vlock, stage)), ["done"])
    return measure.read_wrdata(corner.folder / "edges.txt",
                               ["v(ref)", "v(fdiv)", "v(up)", "v(dn)", "v(ref_cell)", "v(div_cell)"])


def stage_runs(corner, trim, vlock, stage, nodes):
    """The pump and filter noise, then the trips and each stage's noise at its trip."""
    lock = lock_noise(corner, trim, vlock)
    names = ["stage"] + [f"n{index}" for index in range(len(nodes))]
    spice.figures(spice.run(corner, "edge_trips", trip_deck(stage, nodes, corner.vdd)), ["done"])
    columns = blocks.read_print(corner.folder / "trips.txt", names)
    level = corner.vdd / 2
    trips = [trip(columns["scale"], columns[name], level) for name in names]
    wire = top_level_value(corner.root, "cwfdiv")
    deck = edge_noise_deck(stage, nodes, trips[1:], trips[0], wire)
    spice.figures(spice.run(corner, "edge_noise", deck), ["done"])
    spectra = [read_noise(corner.folder / file, ("onoise_spectrum", "inoise_spectrum"))[1]
               for file in ["edge_cell.txt"] + [f"edge_node{index}.txt" for index in range(len(nodes))]]
    return lock, trips, spectra


def estimate(corner, loop, trim, vlock, oscillator_psd, offsets):
    """Every source at the output, at the lock point (trim entry, lock voltage) of loop's band."""
    offsets = np.asarray(offsets, dtype=float)
    oscillator_psd = np.asarray(oscillator_psd, dtype=float)
    if oscillator_psd.shape != offsets.shape or np.any(oscillator_psd < 0):
        raise measure.MeasureError("the oscillator's phase noise does not match the offsets")
    netlist = corner.netlist.read_text()
    stage = output_stage(netlist)
    pins = {pin: driven_nodes(netlist, "nahvel_pfd", pin) for pin in DETECTOR_PINS}
    nodes = [node for pin in DETECTOR_PINS for node in pins[pin]]

    # The transient runs beside the .noise decks, two ngspice processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        edge_job = pool.submit(edge_runs, corner, trim, vlock, stage)
        stage_job = pool.submit(stage_runs, corner, trim, vlock, stage, nodes)
        wave = edge_job.result()
        (frequency, pump, tune), trips, spectra = stage_job.result()

    # DUTY AND SLEWS
    level = corner.vdd / 2
    span = SLEW_SPAN * corner.vdd
    time = wave["time"]
    overlap = overlap_s(time, wave["v(up)"], wave["v(dn)"], level)
    edges = {"div": edge_stage("div", frequency, *spectra[0], trips[0],
                               slew_at(time, wave["v(div_cell)"], trips[0], span))}
    index = 1
    for pin in DETECTOR_PINS:
        wire = wave["v(fdiv)"] if pin == "div" else wave["v(ref)"]
        candidates = []
        for node in pins[pin]:
            candidates.append(edge_stage(f"pfd_{pin}", frequency, *spectra[index], trips[index],
                                         slew_at(time, wire, trips[index], span)))
            index += 1
        edges[f"pfd_{pin}"] = measure.worst(candidates, key=lambda edge: edge.jitter_s)

    # SOURCES
    pump_psd = gated(frequency, pump, offsets, overlap * model.REFERENCE_HZ)
    vtune_psd = loglog(frequency, tune, offsets)
    edge_psd = {"divider": edges["div"].phase_psd(offsets),
                "detector": edges["pfd_ref"].phase_psd(offsets) + edges["pfd_div"].phase_psd(offsets)}
    ssb = shaped(loop, offsets, oscillator_psd, pump_psd, vtune_psd, edge_psd)
    return LoopNoise(offsets, ssb, overlap, loglog(frequency, pump, offsets), vtune_psd, edges)
