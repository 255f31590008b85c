"""Static phase error, dead zone and reference spur of the detector and pump on transistors."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.loop_settle import WIRE_F
from nahvel import measure, oscillator, plant, pump, spice, testbed, trim

PERIOD = testbed.REF_PERIOD
VTUNE_POINTS = (0.45, 0.85, 1.25)
OFFSETS_PS = (-200, -40, -20, 20, 40, 200)   # the static error reads between the two that bracket it
SAMPLE_OFFSETS_PS = (-40, 40)  # a mismatch sample reads the static error alone
NEAR_PS = 20
FAR_PS = 200
ENABLE_S = 2e-9
FIRST_EDGE_S = 5e-9
WINDOW_LEAD_S = PERIOD / 4   # a cycle is read from a quarter period before its edge, where nothing switches
HIGH_S = 1.4e-9              # pulse top in the charge run
LONG_S = 5e-9                # one source alone this long in the two current cycles
CURRENT_READ_S = (1.5e-9, 4.5e-9)   # inside it, after the switching has settled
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


# CHARGE AGAINST OFFSET

class Plan:
    """Edges and read windows of the charge run at one vtune."""

    def __init__(self, offsets, currents=True):
        """One unread cycle at zero offset (it gives the detector's skew and overlap), one cycle an
        offset, then, with currents, a cycle with the reference LONG_S ahead (the up source alone)
        and one with the divider LONG_S ahead (the dn source alone), which give the two currents."""
        self.currents = currents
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
        if not currents:
            self.stop = edge - WINDOW_LEAD_S + 0.1e-9
            return
        self.references.append(edge)
        self.dividers.append(edge + LONG_S)
        self.up_window = (edge + CURRENT_READ_S[0], edge + CURRENT_READ_S[1])
        edge += PERIOD
        self.dividers.append(edge)
        self.references.append(edge + LONG_S)
        self.down_window = (edge + CURRENT_READ_S[0], edge + CURRENT_READ_S[1])
        self.stop = edge + LONG_S + 3e-9


COLUMNS = "v(ref) v(fdiv) i(vhold) v(up) v(dn) v(xcp.idle) v(vctrl)"


def charge_deck(trim_code, vtune, plan, name, options=""):
    """The charge run at one vtune, from its own operating point.

    A run through every vtune with steps of vctrl between them had read the balance at 1.25 V
    after 20 ns of settling: -6.6 ps at slow, where from its own operating point it reads -53.6
    ps after 1, 4 or 12 unread cycles alike (doc/failures.md).
    """
    return "".join([
        blocks_under_test(trim_code),
        # Short pulses put the falling edges among the rising edges' own steps, which saves a
        # third of the run; the detector acts on rising edges only (50% pulses read the same
        # charge within 0.3 fC at tt, doc/failures.md).
        testbed.reference_pulses(plan.references, high=HIGH_S),
        testbed.reference_pulses(plan.dividers, node="fdiv", name="div", high=HIGH_S),
        # the instrument: vctrl held, its current the pump's
        f"vhold vctrl 0 {vtune:.4f}\n",
        # With the default chgtol (10 fC) the net charge of a cycle was off by up to 4 fC (30 ps
        # of offset). At 0.1 fC it lies within 0.2 fC of a run at 0.01 fC; at 1 fC, used here,
        # the balance moved by 1 to 4 ps from the 0.1 fC run at tt for a quarter less time.
        f".options method=trap chgtol=1e-15{options}\n",
        ".control\n",
        "set wr_singlescale\nset wr_vecnames\n",
        f"save {COLUMNS}\n",
        f"tran 10p {plan.stop:.6g} 0 {MAX_STEP_PS}p\n",
        f"wrdata {name}.txt {COLUMNS}\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


RETRY_OPTIONS = " reltol=5e-4"    # a run whose step collapsed runs once more, tighter


def charge_run(corner, trim_code, vtune, plan, name):
    """One charge run; if ngspice's step collapses, once more at a tighter reltol.

    A mismatch sample at fast stopped at 26.5 ns at 1.25 V with the step at 1e-21 s on a pump
    device's body, at the reference pulse's fall; at reltol 5e-4 the same run went through.
    """
    try:
        return spice.run(corner, name, charge_deck(trim_code, vtune, plan, name)), False
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    return spice.run(corner, name, charge_deck(trim_code, vtune, plan, name, RETRY_OPTIONS)), True


CURRENTS_AT = 0.85     # the currents are read in this run alone: the two cycles nearly doubled a run


def start_charge_runs(corner, trim_code, offsets, pool):
    """One charge run a vtune point, in pool; collect_charges reads them.

    The currents are read at CURRENTS_AT on the corner runs alone: in a sample their two cycles
    made a quarter of its time, and with them CI took over 30 minutes (CI run at 6c91d3d).
    """
    runs = []
    for index, vtune in enumerate(VTUNE_POINTS):
        plan = Plan(offsets, currents=vtune == CURRENTS_AT and not corner.sample)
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
    reading.update(buffer_offset_mv=offset * 1e3, detector_skew_ps=skew * 1e12, overlap_ns=overlap * 1e9)
    if plan.currents:
        up = measure.average(time, wave["i(vhold)"], *plan.up_window)
        down = -measure.average(time, wave["i(vhold)"], *plan.down_window)
        reading.update(i_up_ua=up * 1e6, i_dn_ua=down * 1e6, current_mismatch_pct=pump.mismatch_pct(up, down))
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


CARRIERS = ("buffer_offset_mv", "detector_skew_ps", "overlap_ns")
CURRENTS = ("i_up_ua", "i_dn_ua", "current_mismatch_pct")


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
    charge_runs = start_charge_runs(corner, trim_code, [offset - skew for offset in offsets_s], pool)
    if corner.sample:
        vlock, gain = case_lock(case, band)
    else:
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
        for carrier in CARRIERS + CURRENTS:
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
    for carrier in CARRIERS:
        value = float(np.interp(vlock, VTUNE_POINTS, [reading[carrier] for reading in readings]))
        print(f"{carrier}_lock = {value:.4f}")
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
