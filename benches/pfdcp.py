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
RAMP_S = 1e-9
SETTLE_S = 20e-9             # after each step of vctrl, for the idle branch to follow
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

def edge_plan(vtunes, offsets):
    """Edges, read windows and vctrl steps of one run through every vtune and offset.

    Each offset gets one cycle. After each step of vctrl one cycle at zero offset is left unread:
    the first cycle after a step read up to 4.7 fC away from the second at the same offset (tt,
    1.25 V), while a second and a third agree within 0.15 fC.
    """
    references, dividers, windows, steps = [], [], [], []
    edge = FIRST_EDGE_S
    for index, vtune in enumerate(vtunes):
        if index:
            step = windows[-1][1]
            steps.append((step, vtunes[index - 1], vtune))
            edge = step + RAMP_S + SETTLE_S + WINDOW_LEAD_S
        references.append(edge)
        dividers.append(edge)
        edge += PERIOD
        for offset in offsets:
            references.append(edge)
            dividers.append(edge + offset)
            windows.append((edge - WINDOW_LEAD_S, edge - WINDOW_LEAD_S + PERIOD))
            edge += PERIOD
    return references, dividers, windows, steps


def charge_deck(trim_code, vtunes, offsets):
    references, dividers, windows, steps = edge_plan(vtunes, offsets)
    hold = ["0", f"{vtunes[0]:.4f}"]
    for time, before, after in steps:
        hold += [f"{time:.6g}", f"{before:.4f}", f"{time + RAMP_S:.6g}", f"{after:.4f}"]
    stop = windows[-1][1] + 0.1e-9
    deck = "".join([
        blocks_under_test(trim_code),
        # Short pulses put the falling edges among the rising edges' own steps, which saves a
        # third of the run; the detector acts on rising edges only (50% pulses read the same
        # charge within 0.3 fC at tt, doc/failures.md).
        testbed.reference_pulses(references, high=HIGH_S),
        testbed.reference_pulses(dividers, node="fdiv", name="div", high=HIGH_S),
        # the instrument: vctrl held, its current the pump's
        f"vhold vctrl 0 pwl({' '.join(hold)})\n",
        # With the default chgtol (10 fC) the net charge of a cycle was off by up to 4 fC (30 ps
        # of offset). At 0.1 fC it lies within 0.2 fC of a run at 0.01 fC; at 1 fC, used here,
        # the balance moved by 1 to 4 ps from the 0.1 fC run at tt for a quarter less time.
        ".options method=trap chgtol=1e-15\n",
        ".control\n",
        "set wr_singlescale\nset wr_vecnames\n",
        "save v(ref) v(fdiv) i(vhold)\n",
        f"tran 10p {stop:.6g} 0 {MAX_STEP_PS}p\n",
        "wrdata charge.txt v(ref) v(fdiv) i(vhold)\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])
    return deck, windows


def start_charge_run(corner, trim_code, offsets, pool):
    """The charge run through every vtune point and offset, started in pool; collect_charge reads it."""
    deck, windows = charge_deck(trim_code, VTUNE_POINTS, offsets)
    return windows, pool.submit(spice.run, corner, "charge", deck)


def collect_charge(corner, run):
    """Offsets and charges of every window of the charge run, and its time points."""
    windows, job = run
    text = job.result()
    spice.figures(text, ["done"])
    offsets, charges = charges_against_offset(corner.folder / "charge.txt", windows, corner.vdd)
    return offsets, charges, spice.time_points(text)


def charges_against_offset(path, windows, vdd):
    """Offset at the detector (divider rise less reference rise) and net pump charge in each window."""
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


def band_of_case(corner):
    """The band the search picks on this corner's tuning case (the vco bench's counts in tests/cases)."""
    _, table = plant.load_tuning(Path("tests") / "cases" / f"tuning_{corner.name}.json")
    oscillator_model = plant.Oscillator(table, corner.vdd)
    vmid = corner.vdd / 2
    band, _ = oscillator.search(lambda code: oscillator.count(oscillator_model.frequency(code, vmid)))
    return band


def main():
    corner = spice.Corner()
    vmid = corner.vdd / 2
    pool = ThreadPoolExecutor(max_workers=2)

    # BAND, TRIM, GAIN AND LOCK VOLTAGE
    # signoff reads the spur and the dead zone on the corner runs only, so a mismatch sample skips
    # the oscillator and the spur run and reads the static error at +-20 ps alone. Its pump runs
    # at the trim entry of the band that the search picks on the corner's tuning case, which is
    # the band a corner run finds on its own oscillator. The chain skew runs beside the search.
    skew_job = pool.submit(chain_skew, corner)
    if corner.sample:
        band = band_of_case(corner)
        offsets_ps = SAMPLE_OFFSETS_PS
    else:
        # One common mode serves every code, as in the model bench, which saves an operating
        # point a code.
        tank_cm = oscillator.common_mode(corner, 8)
        band, counted, frequencies = oscillator.search_at(corner, tank_cm)
        offsets_ps = OFFSETS_PS
    trim_code = trim.read()[band]            # the pump runs at the trim entry of the band the search picks

    # CHARGE AGAINST OFFSET, beside the band's curve and load
    skew = skew_job.result()
    offsets_s = [offset * 1e-12 for offset in offsets_ps]
    charge_run = start_charge_run(corner, trim_code, [offset - skew for offset in offsets_s], pool)
    if not corner.sample:
        curve = oscillator.band_curve(corner, band, vmid, frequencies[band], tank_cm)
        vlock = curve.voltage_for(oscillator.TARGET_HZ)
        gain = float(curve.gain(vlock))
        varactor_f = oscillator.varactor_load(corner, band, vlock, tank_cm)
        if varactor_f <= 0:
            raise measure.MeasureError(f"the varactor load reads {varactor_f * 1e12:.3f} pF")
    offsets, charges, charge_points = collect_charge(corner, charge_run)
    pool.shutdown()
    count = len(offsets_s)
    print(f"band = {band}")
    print(f"trim = {trim_code}")
    print(f"chain_skew_ps = {skew * 1e12:.2f}")
    errors, ratios, failures = [], [], []
    for index, vtune in enumerate(VTUNE_POINTS):
        measured = offsets[index * count:(index + 1) * count]
        charge = charges[index * count:(index + 1) * count]
        tag = f"{vtune * 1000:.0f}mv"
        for planned, offset, value in zip(offsets_ps, measured, charge):
            name = f"{tag}_{'m' if planned < 0 else 'p'}{abs(planned)}ps"
            print(f"offset_ps_{name} = {offset * 1e12:.2f}")
            print(f"charge_fc_{name} = {value * 1e15:.4f}")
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
    if corner.sample:
        print(f"time_points = {charge_points}")
        return 0
    print(f"dead_zone_slope_ratio = {pump.worst_ratio(ratios):.4f}")

    # SPUR IN LOCK
    # The zero-charge offset at the lock voltage is interpolated between the vtune points, which
    # saves a fourth pass through the offsets.
    lock_offset = float(np.interp(vlock, VTUNE_POINTS, errors))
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
    print(f"vlock_v = {vlock:.4f}")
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
