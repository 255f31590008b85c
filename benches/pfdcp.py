"""Static phase error, dead zone and reference spur of the detector and pump on transistors."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.loop_settle import WIRE_F
from nahvel import measure, oscillator, pex, plant, pump, spice, testbed, trim

PERIOD = testbed.REF_PERIOD
VTUNE_POINTS = (0.45, 0.85, 1.25)
OFFSETS_PS = (-200, -40, -20, 20, 40, 200)   # the static error reads between the two that bracket it
SAMPLE_OFFSETS_PS = (-40, 40)  # a mismatch sample reads the static error alone
NEAR_PS = 20
FAR_PS = 200
ENABLE_S = 2e-9
FIRST_EDGE_S = 5e-9
WINDOW_LEAD_S = PERIOD / 4   # a cycle is read from a quarter period before its edge, where nothing switches
# The inputs fall before the drawn detector's reset has ended at tt and slow, which the loop's
# 50% inputs never do. On the dynamic flops, 5 ns pulses read the nominal balance within 0.33 ps
# of these at tt, and the eight seeds' range within 0.2 ps at tt and slow (hand run).
HIGH_S = 1.4e-9              # pulse top in the charge run
LONG_S = 3.5e-9              # one source alone this long in each long cycle
LONG_GAP_S = 4e-9            # between the long cycles, so that the dn flop re-arms after its reset
SETTLE_READ_S = 1e-9         # the long cycle's last two windows: the reading and, before it, its drift
QUIET_MARGIN_S = 0.1e-9      # the idle branch's offset is read over the quiet lead of each read cycle
MAX_STEP_PS = 1000
SPUR_CYCLES = 4
SPUR_READ_CYCLES = 2


# DECK FRAGMENTS

def blocks_under_test(trim_code):
    """Bias, detector and pump as in the top level, with its wire estimates and en_pfd released."""
    return "".join([
        testbed.supplies(),
        testbed.control_edge("en_pfd", [(0, 0), (ENABLE_S, 0), (ENABLE_S + 50e-12, 1)]),
        testbed.detector_and_pump(trim_code),
    ])


def rises(time, value, vdd):
    return measure.crossings(time, value, vdd / 2, "rise")


# CHAIN SKEW

def skew_deck():
    """The two stimulus chains into the detector's inputs and wires, the detector held cleared."""
    rises = [FIRST_EDGE_S, FIRST_EDGE_S + PERIOD]
    return "".join([
        testbed.supplies(),
        "xpfd vdd 0 ref fdiv lo up upb dn dnb late nahvel_pfd\n",
        "cwref ref 0 20f\ncwfdiv fdiv 0 30f\n",
        "cwup up 0 5f\ncwupb upb 0 5f\ncwdn dn 0 5f\ncwdnb dnb 0 5f\n",
        testbed.reference_pulses(rises, high=HIGH_S),
        testbed.reference_pulses(rises, node="fdiv", name="div", high=HIGH_S),
        ".options method=trap\n",
        ".control\n",
        "set wr_singlescale\nset wr_vecnames\n",
        "save v(ref) v(fdiv)\n",
        f"tran 10p {FIRST_EDGE_S + 2 * PERIOD:.6g} 0 {MAX_STEP_PS}p\n",
        "wrdata skew.txt v(ref) v(fdiv)\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


def chain_skew(corner):
    """How much later the divider's edge reaches the detector than the reference's, sent together.

    The divider input carries 10 fF more wire, which makes 19 ps at tt and more at slow, so the
    planned offsets are corrected by it.
    """
    spice.figures(spice.run(corner, "skew", skew_deck()), ["done"])
    wave = measure.read_wrdata(corner.folder / "skew.txt", ["v(ref)", "v(fdiv)"])
    reference = rises(wave["time"], wave["v(ref)"], corner.vdd)
    divider = rises(wave["time"], wave["v(fdiv)"], corner.vdd)
    if reference.size != 2 or divider.size != 2:
        raise measure.MeasureError(f"the skew run shows {reference.size} reference and {divider.size} divider edges")
    return float(np.mean(divider - reference))


# STEERING GATES OF THE PUMP
# The gates of each source's switch to vctrl, each with the level that turns it on. A
# complementary switch lists both of its gates, and its edges are the means of theirs.
SWITCH_GATES = {
    "up": (("uo_n", "high"), ("uo_p", "low")),
    "dn": (("do_n", "high"), ("do_p", "low")),
}
COMMON_NODES = {"up": "up_common", "dn": "dn_common"}


# CHARGE AGAINST OFFSET

class Plan:
    """Edges and read windows of the charge run at one vtune."""

    def __init__(self, offsets, long_cycles=True):
        """One unread cycle at zero offset (it gives the detector's skew and overlap and the
        switches' pulses), one cycle an offset, then, with long cycles, one with the reference
        LONG_S ahead (the up source alone) and one with the divider LONG_S ahead (the dn source
        alone), which give the two currents and the common nodes' levels while steered to vctrl."""
        self.long_cycles = long_cycles
        self.references, self.dividers, self.windows, self.quiet = [], [], [], []
        edge = FIRST_EDGE_S
        self.zero = (edge - 1e-9, edge + 3e-9)
        self.references.append(edge)
        self.dividers.append(edge)
        edge += PERIOD
        for offset in offsets:
            self.references.append(edge)
            self.dividers.append(edge + offset)
            self.windows.append((edge - WINDOW_LEAD_S, edge - WINDOW_LEAD_S + PERIOD))
            self.quiet.append((edge - WINDOW_LEAD_S + QUIET_MARGIN_S, edge - QUIET_MARGIN_S))
            edge += PERIOD
        if not long_cycles:
            self.stop = edge - WINDOW_LEAD_S + 0.1e-9
            return

        # The common nodes' idle levels are read here, before the long cycles: one source alone
        # leaves the idle buffer its whole current, and 2.5 ns after the first long cycle
        # dn_common's idle level still read 15 mV off.
        self.idle_window = (edge - WINDOW_LEAD_S + QUIET_MARGIN_S, edge - QUIET_MARGIN_S)
        self.references.append(edge)
        self.dividers.append(edge + LONG_S)
        self.up_windows = self.settle_windows(edge)
        edge += LONG_S + LONG_GAP_S
        self.dividers.append(edge)
        self.references.append(edge + LONG_S)
        self.down_windows = self.settle_windows(edge)
        self.stop = edge + LONG_S + 0.1e-9

    @staticmethod
    def settle_windows(edge):
        """The two windows before a long cycle's closing edge: the earlier one, then the reading."""
        end = edge + LONG_S
        return (end - 2 * SETTLE_READ_S, end - SETTLE_READ_S), (end - SETTLE_READ_S, end)


COLUMNS = " ".join(["v(ref)", "v(fdiv)", "i(vhold)", "v(up)", "v(dn)", "v(xcp.idle)", "v(vctrl)"]
                   + [f"v(xcp.{net})" for net in COMMON_NODES.values()]
                   + [f"v(xcp.{net})" for gates in SWITCH_GATES.values() for net, _ in gates])


def charge_deck(trim_code, vtune, plan, name, options=""):
    """The charge run at one vtune, from its own operating point.

    A run through every vtune with steps of vctrl between them had read the balance at 1.25 V
    after 20 ns of settling: -6.6 ps at slow, where from its own operating point it reads -53.6
    ps after 1, 4 or 12 unread cycles alike (doc/failures.md). With the default chgtol (10 fC)
    the net charge of a cycle was off by up to 4 fC (30 ps of offset). At 0.1 fC it lies within
    0.2 fC of a run at 0.01 fC; at 1 fC, used here, the balance moved by 1 to 4 ps from the
    0.1 fC run at tt for a quarter less time.
    """
    return held_deck(trim_code, vtune, plan, name, COLUMNS, "1e-15", options)


def held_deck(trim_code, vctrl, plan, name, columns, chgtol, options):
    """The detector and pump on plan's edges with vctrl held, columns written to NAME.txt."""
    return "".join([
        blocks_under_test(trim_code),
        # Short pulses put the falling edges among the rising edges' own steps, which saves a
        # third of the run; the detector acts on rising edges only (with the kit flops, 50%
        # pulses read the same charge within 0.3 fC at tt, doc/failures.md; see HIGH_S).
        testbed.reference_pulses(plan.references, high=HIGH_S),
        testbed.reference_pulses(plan.dividers, node="fdiv", name="div", high=HIGH_S),
        # the instrument: vctrl held, its current the pump's
        f"vhold vctrl 0 {vctrl:.4f}\n",
        f".options method=trap chgtol={chgtol}{options}\n",
        ".control\n",
        "set wr_singlescale\nset wr_vecnames\n",
        f"save {columns}\n",
        f"tran 10p {plan.stop:.6g} 0 {MAX_STEP_PS}p\n",
        f"wrdata {name}.txt {columns}\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


# A run whose step collapsed runs again with each of these in turn.
RETRY_OPTIONS = (" reltol=5e-4", " reltol=5e-4 xmu=0.4")


def charge_run(corner, trim_code, vtune, plan, name):
    """One charge run; if ngspice's step collapses, again at a tighter reltol, then with the
    trapezoidal rule damped as well.

    A mismatch sample at fast stopped at 26.5 ns at 1.25 V with the step at 1e-21 s on a pump
    device's body, at the reference pulse's fall; at reltol 5e-4 the same run went through. On
    the redrawn pump one sample at tt and fast stopped near 14.95 ns at 0.45 V at both; xmu 0.4
    took it through.
    """
    return run_with_retries(corner, name, lambda extra: charge_deck(trim_code, vtune, plan, name, extra))


def run_with_retries(corner, name, deck_of):
    """A run of deck_of(extra options), run again with each of RETRY_OPTIONS while its step collapses."""
    options = ("",) + RETRY_OPTIONS
    for attempt, extra in enumerate(options):
        try:
            return spice.run(corner, name, deck_of(extra)), attempt > 0
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(options) - 1:
                raise


def long_cycle_points(corner, vlock):
    """The vtune points whose runs hold the long cycles: every one in a corner run, and in a
    sample only the one nearest its lock voltage, which its tuning case gives before its runs.

    In all three runs of a sample the long cycles added 30 to 45% to its CPU time at tt, in the
    nearest one 5 to 15% at every corner (hand runs), and CI already ran past its 30 minutes. A
    sample's long-cycle carriers therefore come from that run alone, and stand for the lock
    voltage as they are; the nearest run is the one at 0.85 V at every corner today.
    """
    if not corner.sample:
        return VTUNE_POINTS
    return (min(VTUNE_POINTS, key=lambda vtune: abs(vtune - vlock)),)


def start_charge_runs(corner, trim_code, offsets, long_points, pool):
    """One charge run a vtune point, in pool; collect_charges reads them."""
    runs = []
    for index, vtune in enumerate(VTUNE_POINTS):
        plan = Plan(offsets, long_cycles=vtune in long_points)
        runs.append((f"charge{index}", plan, pool.submit(charge_run, corner, trim_code, vtune, plan, f"charge{index}")))
    return runs


def collect_charges(corner, started):
    """For every vtune point: offsets and charges of the read cycles and the balance's carriers."""
    readings, points = [], 0
    for name, plan, job in started:
        text, retried = job.result()
        if retried:
            print(f"{name}_retried = 1")
        spice.figures(text, ["done"])
        points += spice.time_points(text)
        readings.append(read_run(corner.folder / f"{name}.txt", plan, corner.vdd))
    return readings, points


def read_run(path, plan, vdd):
    """Offsets, charges and carriers of one charge run."""
    wave = measure.read_wrdata(path, COLUMNS.split())
    time = wave["time"]
    offsets, charges = charges_against_offset(path, plan.windows, vdd, wave)
    offset = np.mean([measure.average(time, wave["v(xcp.idle)"] - wave["v(vctrl)"], start, stop)
                      for start, stop in plan.quiet])
    reading = {"offsets": offsets, "charges": charges}

    # the detector's own skew: up's delay from ref less dn's from fdiv, in the cycle at zero offset
    pulses_skew, overlap = pump.skew_and_overlap(time, wave["v(up)"], wave["v(dn)"], vdd / 2, *plan.zero)
    inputs_skew, _ = pump.skew_and_overlap(time, wave["v(ref)"], wave["v(fdiv)"], vdd / 2, *plan.zero)
    skew = pulses_skew - inputs_skew

    # pulse widths at the switches against the detector's, same cycle
    gates = {source: [(wave[f"v(xcp.{net})"], active) for net, active in SWITCH_GATES[source]]
             for source in SWITCH_GATES}
    width = pump.switch_width(time, gates["up"], wave["v(up)"], gates["dn"], wave["v(dn)"], vdd / 2, *plan.zero)

    reading.update(buffer_offset_mv=offset * 1e3, detector_skew_ps=skew * 1e12, overlap_ns=overlap * 1e9,
                   switch_width_ps=width * 1e12)
    if plan.long_cycles:
        reading.update(long_cycle_carriers(wave, plan, overlap))
    return reading


def long_cycle_carriers(wave, plan, overlap):
    """Each common node's step from idle to vctrl and each source's current, from the long cycles,
    each with its drift between the last two windows of its cycle."""
    time = wave["time"]
    reading = {}
    currents = {}
    # ngspice's source current flows from vctrl through the source: up pushes it positive
    for source, windows, sign in (("up", plan.up_windows, 1), ("dn", plan.down_windows, -1)):
        node = wave[f"v(xcp.{COMMON_NODES[source]})"]
        idle = measure.average(time, node, *plan.idle_window)
        steered, node_drift = pump.settled_mean(time, node, *windows)
        current, current_drift = pump.settled_mean(time, sign * wave["i(vhold)"], *windows)
        currents[source] = current
        reading[f"{source}_common_step_mv"] = (steered - idle) * 1e3
        reading[f"{source}_common_drift_mv"] = node_drift * 1e3
        reading[f"i_{source}_ua"] = current * 1e6
        reading[f"i_{source}_drift_ua"] = current_drift * 1e6
    reading["current_mismatch_pct"] = pump.mismatch_pct(currents["up"], currents["dn"])
    reading["current_term_ps"] = pump.current_term(currents["up"], currents["dn"], overlap) * 1e12
    return reading


def charges_against_offset(path, windows, vdd, wave=None):
    """Offset at the detector (divider rise less reference rise) and net pump charge in each window."""
    if wave is None:
        wave = measure.read_wrdata(path, ["v(ref)", "v(fdiv)", "i(vhold)"])
    time = wave["time"]
    reference = rises(time, wave["v(ref)"], vdd)
    divider = rises(time, wave["v(fdiv)"], vdd)
    offsets, charges = [], []
    for start, stop in windows:
        inside_ref = reference[(reference > start) & (reference < stop)]
        inside_div = divider[(divider > start) & (divider < stop)]
        if inside_ref.size != 1 or inside_div.size != 1:
            raise measure.MeasureError(f"{path}: {inside_ref.size} reference and {inside_div.size} divider "
                                       f"edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        offsets.append(inside_div[0] - inside_ref[0])
        # ngspice's source current flows from vctrl through the source, so it is the pump's own
        charges.append(pump.charge(time, wave["i(vhold)"], start, stop))
    return np.array(offsets), np.array(charges)


# GAIN AT THE BALANCE
# The loop's detector gain is the charge slope at the balance, read between two offsets 30 ps
# apart around it. After a step of offset the net charge rings for several cycles (0.1 to 0.3 fC
# at tt, up to a tenth of the step), so the offsets climb in equal steps from two lead cycles,
# which leaves the same ringing in every held offset, and each is held for GAIN_HOLD_CYCLES with
# the last GAIN_READ_CYCLES read. That read 134.3 and 129.6 uA at tt and slow where eight cycles
# held and four read gave 134.6 and 128.7, and three held with two read 134.4 and 129.0 for a
# quarter more time; at 1e-15 chgtol it read 3 to 5% low (hand runs at trim 4 and 0.9 V, and
# trim 5 and 1.19 V).
GAIN_STEP_S = 30e-12
GAIN_LEAD_CYCLES = 2
GAIN_HOLD_CYCLES = 2
GAIN_READ_CYCLES = 1
GAIN_COLUMNS = "v(ref) v(fdiv) i(vhold)"


class GainPlan:
    """Offsets centre -+ GAIN_STEP_S/2 at the detector's pins, each held GAIN_HOLD_CYCLES, after
    GAIN_LEAD_CYCLES that climb to them in the same steps; skew is chain_skew's."""

    def __init__(self, centre, skew):
        steps = np.arange(-GAIN_LEAD_CYCLES, 2) - 0.5
        offsets = centre + steps * GAIN_STEP_S - skew
        self.references, self.dividers, self.windows = [], [], []
        edge = FIRST_EDGE_S
        for index, offset in enumerate(offsets):
            lead = index < GAIN_LEAD_CYCLES
            held = []
            for cycle in range(1 if lead else GAIN_HOLD_CYCLES):
                self.references.append(edge)
                self.dividers.append(edge + offset)
                if not lead and cycle >= GAIN_HOLD_CYCLES - GAIN_READ_CYCLES:
                    held.append((edge - WINDOW_LEAD_S, edge - WINDOW_LEAD_S + PERIOD))
                edge += PERIOD
            if not lead:
                self.windows.append(held)
        self.stop = edge - WINDOW_LEAD_S + 0.1e-9


def gain_deck(trim_code, vctrl, plan, name, options=""):
    return held_deck(trim_code, vctrl, plan, name, GAIN_COLUMNS, "1e-16", options)


def held_charges(path, plan, vdd):
    """Mean offset and mean net charge of each held offset's read cycles."""
    wave = measure.read_wrdata(path, GAIN_COLUMNS.split())
    offsets, charges = [], []
    for windows in plan.windows:
        measured, charge = charges_against_offset(path, windows, vdd, wave)
        offsets.append(float(np.mean(measured)))
        charges.append(float(np.mean(charge)))
    return offsets, charges


def detector_gain(corner, trim_code, vctrl, skew, name="gain"):
    """The detector and pump's gain at the balance, in A (charge per cycle per second of offset),
    at one trim with vctrl held, and the balance itself.

    The pair is first centred on zero offset. A balance outside it, as at the top of the vtune
    window at the crossings, is extrapolated, and the run is made again centred there.
    """
    centre, points = 0.0, 0
    for attempt in range(2):
        plan = GainPlan(centre, skew)
        text, _ = run_with_retries(corner, name, lambda extra: gain_deck(trim_code, vctrl, plan, name, extra))
        spice.figures(text, ["done"])
        points += spice.time_points(text)
        offsets, charges = held_charges(corner.folder / f"{name}.txt", plan, corner.vdd)
        try:
            balance, gain = pump.balance_gain(offsets, charges)
        except measure.MeasureError:
            if attempt:
                raise
            centre = pump.extrapolated_zero(offsets, charges)
            continue
        return {"balance": balance, "gain": gain, "offsets": offsets, "charges": charges, "runs": attempt + 1,
                "time_points": points}


# SPUR IN LOCK

def spur_deck(trim_code, vlock, varactor_f, delay):
    stop = FIRST_EDGE_S - WINDOW_LEAD_S + SPUR_CYCLES * PERIOD
    deck = "".join([
        blocks_under_test(trim_code),
        testbed.reference(FIRST_EDGE_S),
        testbed.reference(FIRST_EDGE_S + delay, node="fdiv", name="div"),
        "xlpf 0 vctrl vtune nahvel_lpf\n",
        f"cvaractor vtune 0 {varactor_f:.4g}\n",
        f"cwvtune vtune 0 {WIRE_F:.4g}\n",
        f".ic v(vctrl)={vlock:.5f} v(vtune)={vlock:.5f} v(xlpf.zero)={vlock:.5f}\n",
        # the default chgtol read five times the ripple at tt
        ".options method=trap chgtol=1e-16\n",
        ".control\n",
        "set wr_singlescale\nset wr_vecnames\n",
        "save v(ref) v(fdiv) v(vtune)\n",
        f"tran 10p {stop + 0.1e-9:.6g} 0 {MAX_STEP_PS}p\n",
        "wrdata spur.txt v(ref) v(fdiv) v(vtune)\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])
    return deck, stop


CARRIERS = ("buffer_offset_mv", "detector_skew_ps", "overlap_ns", "switch_width_ps")
LONG_CARRIERS = ("up_common_step_mv", "dn_common_step_mv", "i_up_ua", "i_dn_ua", "current_mismatch_pct",
                 "current_term_ps")
DRIFTS = ("up_common_drift_mv", "dn_common_drift_mv", "i_up_drift_ua", "i_dn_drift_ua")


# COMMON-NODE CAPACITANCE

CAPACITANCE_VCTRL = 0.85
CAPACITANCE_SWEEP = (4, 3.16e9, 1e10)     # points a decade, first and last frequency
# Each node is read with both sources steered to vctrl, which the bench's source holds. Steered to
# idle, the lvt halves show the buffer's output, which turns inductive below about 2 GHz, and the
# reading moved by 64% over the sweep at tt. Through the switch the node still reads some of the
# far side at the sweep's low end, so the reading may move by up to this fraction.
CAPACITANCE_FLATNESS = 0.1
STEERING = {"vctrl": {"up": 1, "upb": 0, "dn": 1, "dnb": 0}}


def wire_capacitance(netlist):
    """Extracted capacitors on each common node of the pump in the netlist signoff gives the
    bench, in F; a node that the netlist's nahvel_cp does not name is left out and reported."""
    text = netlist.read_text()
    found, absent = {}, []
    for net in COMMON_NODES.values():
        try:
            found[net] = pex.net_capacitance(text, "nahvel_cp", net)
        except pex.NetlistError as error:
            absent.append(str(error))
    return found, absent


def capacitance_deck(trim_code, vdd):
    """The pump at vctrl CAPACITANCE_VCTRL with its inputs held by kit inverter chains, and a
    small-signal current into each common node in turn, both branches steered to vctrl and
    then to idle."""
    points, first, last = CAPACITANCE_SWEEP
    lines = [testbed.supplies(), testbed.bias_for_pump()]
    for line, level in STEERING["vctrl"].items():
        lines.append(testbed.reference_chain(f"dc {level * vdd:.4f}", "vddb", line, name=line))
    lines.append("cwup up 0 5f\ncwupb upb 0 5f\ncwdn dn 0 5f\ncwdnb dnb 0 5f\n")
    lines.append(testbed.pump(trim_code))
    lines.append(f"vhold vctrl 0 {CAPACITANCE_VCTRL:.4f}\n")
    for source, net in COMMON_NODES.items():
        lines.append(f"iinject_{source} 0 xcp.{net} dc 0 ac 0\n")
    lines.append(".control\n")
    for state, levels in STEERING.items():
        lines.extend(f"alter v{line}_src dc = {level * vdd:.4f}\n" for line, level in levels.items())
        for source, net in COMMON_NODES.items():
            lines.extend(f"alter @iinject_{other}[acmag] = {int(other == source)}\n" for other in COMMON_NODES)
            lines.append(f"ac dec {points} {first:.6g} {last:.6g}\n")
            lines.append(f"let farads = imag(1 / v(xcp.{net})) / (2 * pi * frequency)\n")
            lines.append(f"let count = length(frequency)\necho \"{net}_{state}_points = $&count\"\n")
            for index in range(frequency_count()):
                lines.append(f"let value = farads[{index}]\necho \"{net}_{state}_f_{index} = $&value\"\n")
    for index in range(frequency_count()):
        lines.append(f"let value = real(frequency[{index}])\necho \"hz_{index} = $&value\"\n")
    lines.append("echo \"done = 1\"\n.endc\n")
    return "".join(lines)


def frequency_count():
    points, first, last = CAPACITANCE_SWEEP
    return int(np.floor(points * np.log10(last / first) + 1e-6)) + 1


def node_capacitance(corner, trim_code):
    """Each common node's small-signal capacitance, devices included, the larger of its two
    steering states, in F."""
    text = spice.run(corner, "node_capacitance", capacitance_deck(trim_code, corner.vdd))
    count = frequency_count()
    runs = [f"{net}_{state}" for net in COMMON_NODES.values() for state in STEERING]
    names = ["done"] + [f"hz_{index}" for index in range(count)] + [f"{run}_points" for run in runs]
    names += [f"{run}_f_{index}" for run in runs for index in range(count)]
    found = spice.figures(text, names)
    for run in runs:
        if int(found[f"{run}_points"]) != count:
            raise measure.MeasureError(f"the capacitance sweep {run} ran {found[f'{run}_points']:.0f} "
                                       f"frequencies, not {count}")
    frequencies = [found[f"hz_{index}"] for index in range(count)]
    return {net: max(pump.flat_capacitance(frequencies, [found[f"{net}_{state}_f_{index}"] for index in range(count)],
                                    CAPACITANCE_FLATNESS)
                     for state in STEERING)
            for net in COMMON_NODES.values()}


def carrier_at(carrier, vlock, readings):
    """A carrier at the lock voltage, interpolated between the vtune points whose runs read it; a
    carrier read in one run alone (a sample's long cycles) is that run's."""
    points = [(vtune, reading[carrier]) for vtune, reading in zip(VTUNE_POINTS, readings) if carrier in reading]
    if not points:
        raise measure.MeasureError(f"no run read {carrier}")
    if len(points) == 1:
        return float(points[0][1])
    vtunes, values = zip(*points)
    return float(np.interp(vlock, vtunes, values))


def case_oscillator(corner):
    """The oscillator of this corner's tuning case (the vco bench's counts in tests/cases)."""
    _, table = plant.load_tuning(Path("tests") / "cases" / f"tuning_{corner.name}.json")
    return plant.Oscillator(table, corner.vdd)


def case_lock(case, band):
    """Lock voltage and tuning gain of band on a tuning case's oscillator."""
    try:
        return case.lock(band, oscillator.TARGET_HZ)
    except plant.PlantError as error:
        raise measure.MeasureError(f"the tuning case's band {band}: {error}") from error


def band_of_case(corner, case):
    """The band the search picks on this corner's tuning case."""
    vmid = corner.vdd / 2
    band, _ = oscillator.search(lambda code: oscillator.count(case.frequency(code, vmid)))
    return band


def transimpedance_at(corner, frequency):
    """|vtune / i_pump| of the filter at this corner at frequency, without the varactor load on
    vtune, which would only lower it: a 1 A AC current into vctrl, held at 0.85 V through 1 TOhm."""
    body = "".join([
        "xlpf 0 vctrl vtune nahvel_lpf\n",
        "iin 0 vctrl dc 0 ac 1\nrhold vctrl vhold 1e12\nvhold vhold 0 0.85\n",
        ".control\n",
        f"ac lin 1 {frequency:.6g} {frequency:.6g}\n",
        "let z = abs(v(vtune))\necho \"z_ohm = $&z\"\n",
        ".endc\n",
    ])
    return spice.figures(spice.run(corner, "filter_z", body), ["z_ohm"])["z_ohm"]


def main():
    corner = spice.Corner()
    vmid = corner.vdd / 2
    # A corner run takes its three charge runs side by side, beside its oscillator runs. A sample
    # takes them one after another: the 24 samples share the machine with the oscillator benches
    # while the rows' order holds back the settling runs, and three threads each slowed those
    # benches by a third in the CI run at 6c91d3d.
    pool = ThreadPoolExecutor(max_workers=1 if corner.sample else len(VTUNE_POINTS))

    # BAND, TRIM, GAIN AND LOCK VOLTAGE
    # signoff reads the spur and the dead zone on the corner runs only, so a mismatch sample skips
    # the oscillator and the spur run and reads the static error at +-40 ps alone. Its pump runs
    # at the trim entry of the band that the search picks on the corner's tuning case, which is
    # the band a corner run finds on its own oscillator, and its lock voltage is that case's.
    # The chain skew runs beside the search.
    skew_job = pool.submit(chain_skew, corner)
    if corner.sample:
        case = case_oscillator(corner)
        band = band_of_case(corner, case)
        offsets_ps = SAMPLE_OFFSETS_PS
    else:
        # One common mode serves every code, as in the model bench, which saves an operating
        # point a code.
        tank_cm = oscillator.common_mode(corner, 8)
        band, counted, frequencies = oscillator.search_at(corner, tank_cm)
        offsets_ps = OFFSETS_PS
    trim_code = trim.read()[band]            # the pump runs at the trim entry of the band the search picks

    # CHARGE AGAINST OFFSET: one run a vtune point, beside the band's curve and load
    skew = skew_job.result()
    offsets_s = [offset * 1e-12 for offset in offsets_ps]
    if corner.sample:
        vlock, gain = case_lock(case, band)
        long_points = long_cycle_points(corner, vlock)
    else:
        long_points = VTUNE_POINTS
    charge_runs = start_charge_runs(corner, trim_code, [offset - skew for offset in offsets_s], long_points, pool)
    if not corner.sample:
        curve = oscillator.band_curve(corner, band, vmid, frequencies[band], tank_cm)
        vlock = curve.voltage_for(oscillator.TARGET_HZ)
        gain = float(curve.gain(vlock))
        varactor_f = oscillator.varactor_load(corner, band, vlock, tank_cm)
        if varactor_f <= 0:
            raise measure.MeasureError(f"the varactor load reads {varactor_f * 1e12:.3f} pF")
    readings, charge_points = collect_charges(corner, charge_runs)
    pool.shutdown()
    print(f"band = {band}")
    print(f"trim = {trim_code}")
    print(f"chain_skew_ps = {skew * 1e12:.2f}")
    errors, ratios, failures = [], [], []
    for vtune, reading in zip(VTUNE_POINTS, readings):
        measured, charge = reading["offsets"], reading["charges"]
        tag = f"{vtune * 1000:.0f}mv"
        for planned, offset, value in zip(offsets_ps, measured, charge):
            name = f"{tag}_{'m' if planned < 0 else 'p'}{abs(planned)}ps"
            print(f"offset_ps_{name} = {offset * 1e12:.2f}")
            print(f"charge_fc_{name} = {value * 1e15:.4f}")
        for carrier in CARRIERS + LONG_CARRIERS + DRIFTS:
            if carrier in reading:
                print(f"{carrier}_{tag} = {reading[carrier]:.4f}")
        if not corner.sample:
            ratios.append(pump.slope_ratio(measured, charge, NEAR_PS * 1e-12, FAR_PS * 1e-12))
            slope = pump.slope(measured, charge, -FAR_PS * 1e-12, FAR_PS * 1e-12)
            print(f"slope_ratio_{tag} = {ratios[-1]:.4f}")
            print(f"charge_slope_fc_per_ps_{tag} = {slope * 1e3:.5f}")
        # A pump that never balances over the offsets balances beyond them, on the line through
        # the two offsets nearest its balance; one that pushes the wrong way fails the run.
        try:
            errors.append(pump.zero_offset(measured, charge))
        except measure.MeasureError:
            try:
                errors.append(pump.extrapolated_zero(measured, charge))
            except measure.MeasureError as error:
                failures.append(f"at {vtune:.2f} V: {error}")
                continue
            print(f"zero_offset_extrapolated_{tag} = 1")
        print(f"zero_offset_ps_{tag} = {errors[-1] * 1e12:.2f}")
    if failures:
        raise measure.MeasureError("; ".join(failures))
    print(f"static_phase_error_ps = {pump.worst_error(errors) * 1e12:.2f}")

    # THE BALANCE AND ITS CARRIERS AT THE LOCK VOLTAGE, interpolated between the vtune points
    lock_offset = float(np.interp(vlock, VTUNE_POINTS, errors))
    print(f"vlock_v = {vlock:.4f}")
    print(f"balance_lock_ps = {lock_offset * 1e12:.2f}")
    for carrier in CARRIERS + LONG_CARRIERS:
        print(f"{carrier}_lock = {carrier_at(carrier, vlock, readings):.4f}")
    # the pump's current for the spur that the balance leaves: the mean slope of charge against
    # offset between the read cycles, which a sample has too
    current = float(np.mean([pump.slope(r["offsets"], r["charges"], min(r["offsets"]), max(r["offsets"]))
                             for r in readings]))
    spur_estimate = pump.spur_of_balance(lock_offset, current, transimpedance_at(corner, 1 / PERIOD), gain, 1 / PERIOD)
    print(f"pump_current_ua = {current * 1e6:.2f}")
    print(f"spur_of_balance_dbc = {spur_estimate:.2f}")
    if corner.sample:
        print(f"time_points = {charge_points}")
        return 0
    print(f"dead_zone_slope_ratio = {pump.worst_ratio(ratios):.4f}")

    # COMMON-NODE CAPACITANCE: extracted wiring, then the whole node in a short AC run
    wires, absent = wire_capacitance(corner.netlist)
    for net, value in wires.items():
        print(f"{net}_wire_ff = {value * 1e15:.2f}")
    for note in absent:
        print(f"wire capacitance not read: {note} of {corner.netlist}")
    for net, value in node_capacitance(corner, trim_code).items():
        print(f"{net}_ff = {value * 1e15:.2f}")

    # SPUR IN LOCK
    deck, stop = spur_deck(trim_code, vlock, varactor_f, lock_offset - skew)
    text = spice.run(corner, "spur", deck)
    spice.figures(text, ["done"])
    spur_points = spice.time_points(text)
    wave = measure.read_wrdata(corner.folder / "spur.txt", ["v(ref)", "v(fdiv)", "v(vtune)"])
    start = stop - SPUR_READ_CYCLES * PERIOD
    ripple = pump.tone(wave["time"], wave["v(vtune)"], 1 / PERIOD, start, stop)
    spur = pump.spur_dbc(gain, ripple, 1 / PERIOD)
    applied = measure.edge_errors(rises(wave["time"], wave["v(ref)"], corner.vdd),
                                  rises(wave["time"], wave["v(fdiv)"], corner.vdd))

    print(f"search_count = {counted[band]}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"varactor_pf = {varactor_f * 1e12:.4f}")
    print(f"lock_offset_ps = {lock_offset * 1e12:.2f}")
    print(f"lock_offset_applied_ps = {np.mean(applied[-SPUR_READ_CYCLES:]) * 1e12:.2f}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"charge_time_points = {charge_points}")
    print(f"spur_time_points = {spur_points}")
    print(f"time_points = {charge_points + spur_points}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, trim.TableError, plant.PlantError) as error:
        print(f"pfdcp failed: {error}", file=sys.stderr)
        sys.exit(1)
