"""Ten reference cycles of the whole loop on transistors, started in lock with a phase error.

One pre-roll of the whole IP, the loop open, is saved as an ngspice snapshot. Two runs resume
from it: one with the pump acting on a 50 ps error and one with the detector held idle.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nahvel import lock, measure, oscillator, spice, testbed, trim

TARGET_HZ = 3.2e9
RATIO = 32
INJECTED_S = 50e-12          # divider late, so the pump must charge up
CYCLES = 10
STEP_PS = 6.25
RESET_RELEASE_S = 4e-9
CALIBRATION_S = 2e-9         # one reference pulse that times the reference chain
PREROLL_S = 30e-9
LEAD_S = 4e-9                # first measured divided edge after the snapshot, at least
PFD_LEAD_S = 3e-9            # en_pfd rises this long before the first measured edge
TAIL_S = 1.5e-9              # run on past the last divided edge for its pump pulse
WALK_LIMIT_PS = 25.0         # idle walk over the ten cycles that still counts as a start in lock
ATTEMPTS = 2
COLUMNS = ("v(ref) v(fdiv) v(conv_clk) v(xpll.up) v(xpll.dn) v(xpll.xlpf.zero) v(xpll.vctrl) v(vtune) i(vdd)"
           " v(xpll.tankp) v(xpll.tankn)")


# DECKS

def circuit(band, trim_code, vtune, tank_cm, rises, pfd_on_s):
    """The whole IP, its converter load and the stimulus; pfd_on_s None holds the detector idle."""
    enable = [(0, 0)] if pfd_on_s is None else [(0, 0), (pfd_on_s, 0), (pfd_on_s + 50e-12, 1)]
    return "".join([
        testbed.supplies(),
        testbed.pll(band, trim_code),
        testbed.reference_pulses(rises),
        testbed.control_edge("en_pfd", enable),
        testbed.control_edge("div_rstn", [(0, 0), (RESET_RELEASE_S, 0), (RESET_RELEASE_S + 50e-12, 1)]),
        f".ic v(vtune)={vtune:.6f} v(xpll.vctrl)={vtune:.6f} v(xpll.xlpf.zero)={vtune:.6f}\n",
        oscillator.tank_kick(tank_cm).replace("v(tank", "v(xpll.tank"),
        ".options method=trap klu\n",
    ])


def preroll_deck(band, trim_code, vtune, tank_cm, stop_s):
    return "".join([
        circuit(band, trim_code, vtune, tank_cm, [CALIBRATION_S], None),
        ".control\n",
        f"stop when time = {PREROLL_S:.6g}\n",
        f"tran 2p {stop_s:.6g} 0 {STEP_PS}p\n",
        "snsave preroll.snap\n",
        "set wr_singlescale\nset wr_vecnames\n",
        "wrdata preroll.txt v(ref) v(fdiv) v(xpll.tankp) v(xpll.tankn)\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


def resume_deck(name, stop_s):
    # The deck's own circuit only carries the includes; snload replaces it with NAME.cir.
    return "".join([
        ".control\n",
        "remcirc\n",
        f"snload {name}.cir preroll.snap\n",
        f"stop when time = {stop_s:.6g}\n",
        "resume\n",
        "set wr_singlescale\nset wr_vecnames\n",
        f"wrdata {name}.txt {COLUMNS}\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


PAUSE = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when time\s*=")
PAUSE_ECHOES = ("doanalyses: too many iterations without convergence", "tran simulation interrupted",
                "simulation interrupted", "")


def unexpected_errors(log):
    """Error lines of a log, less the echoes of a pause at a stop breakpoint.

    ngspice reports the pause as an interrupted simulation, and after gmin stepping at the
    operating point it also repeats that search's stale iteration-limit message. Those lines,
    right after the breakpoint, are the only ones let through.
    """
    lines = log.splitlines()
    echoes = set()
    for index, line in enumerate(lines):
        if PAUSE.match(line):
            for follow in range(index + 1, min(index + 5, len(lines))):
                text = lines[follow].strip().lower()
                if text not in PAUSE_ECHOES:
                    break
                echoes.add(follow)
                if "interrupted" in text:
                    break
    errors = []
    for index, line in enumerate(lines):
        lowered = line.lower().strip()
        if index not in echoes and (lowered.startswith("error") or lowered.startswith("doanalyses")
                                    or "simulation interrupted" in lowered or "timestep too small" in lowered):
            errors.append(line.strip())
    return errors


def run_to_stop(corner, name, body):
    """spice.run for a deck that pauses its transient at a stop breakpoint."""
    try:
        return spice.run(corner, name, body)
    except spice.SimulationError as error:
        if "exited" in str(error) or "ran past" in str(error):
            raise
        log = (corner.folder / f"{name}.log").read_text()
    errors = unexpected_errors(log)
    if errors:
        raise spice.SimulationError(f"{name}: {errors[0]}; see {corner.folder / name}.log")
    return log


# LOCK VOLTAGE

def floating_frequency(corner, band, vtune, tank_cm, start_s, stop_s):
    """Mean frequency over [start_s, stop_s] of the fixture with the filter left floating.

    The whole IP starts with vtune, vctrl and C1 at one voltage, and the varactors' charge at
    start-up then lifts vtune by some mV and leaks into C1 over about 50 ns. This run has the
    same filter, start and time step, so it sees the same creep at a quarter of the cost.
    """
    body = "".join([
        oscillator.fixture(band).replace("vctrl_src vctrl 0 {vt}\n", ""),
        f".ic v(vtune)={vtune:.6f} v(vctrl)={vtune:.6f} v(xlpf.zero)={vtune:.6f}\n",
        oscillator.tank_kick(tank_cm),
        ".options method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\n",
        f"tran 2p {stop_s:.6g} 0 {STEP_PS}p\n",
        "wrdata floating.txt v(tankp) v(tankn)\necho \"done = 1\"\n.endc\n",
    ])
    spice.figures(spice.run(corner, "floating", body), ["done"])
    return oscillator.frequency(corner.folder / "floating.txt", start_s, stop_s)


def lock_voltage(corner, band, vmid, f_vmid, tank_cm):
    """vtune for 3.2 GHz over the measured cycles: the band's curve, then the floating fixture."""
    nearest = min(oscillator.FIT_POINTS, key=lambda point: abs(point - vmid))
    points = [point for point in oscillator.FIT_POINTS if point != nearest]
    frequencies = list(oscillator.tuning(corner, band, points=tuple(points), tank_cm=tank_cm))
    ordered = sorted(zip(points + [vmid], frequencies + [f_vmid]))
    curve = oscillator.Curve([point for point, _ in ordered], [frequency for _, frequency in ordered])
    guess = curve.voltage_for(TARGET_HZ)
    start = PREROLL_S + LEAD_S + 0.5 * testbed.REF_PERIOD
    frequency = floating_frequency(corner, band, guess, tank_cm, start, start + CYCLES * testbed.REF_PERIOD)
    gain = curve.gain(guess)
    return guess + (TARGET_HZ - frequency) / gain, gain, guess, frequency


# RUNS

def next_edge(preroll, vdd):
    """The first divided edge at least LEAD_S after the snapshot, from the pre-roll's last two."""
    edges = measure.crossings(preroll["time"], preroll["v(fdiv)"], vdd / 2, "rise")
    if edges.size < 2:
        raise measure.MeasureError(f"the pre-roll shows {edges.size} divided edges, two needed")
    period = edges[-1] - edges[-2]
    if not 0.9 * testbed.REF_PERIOD < period < 1.1 * testbed.REF_PERIOD:
        raise measure.MeasureError(f"the pre-roll's divided period is {period * 1e9:.3f} ns")
    count = np.ceil((PREROLL_S + LEAD_S - edges[-1]) / period)
    return edges[-1] + count * period, period


def chain_delay(preroll, vdd):
    edges = measure.crossings(preroll["time"], preroll["v(ref)"], vdd / 2, "rise")
    if edges.size != 1:
        raise measure.MeasureError(f"the pre-roll shows {edges.size} reference edges, one expected")
    return edges[0] - CALIBRATION_S


def attempt(corner, band, trim_code, vtune, tank_cm):
    """One pre-roll and its two resumed runs; returns the runs, the time points and the first edge."""
    folder = corner.folder
    stop_s = PREROLL_S + LEAD_S + (CYCLES + 1.2) * testbed.REF_PERIOD + TAIL_S
    text = run_to_stop(corner, "preroll", preroll_deck(band, trim_code, vtune, tank_cm, stop_s))
    spice.figures(text, ["done"])
    preroll_points = spice.time_points(text)
    preroll = measure.read_wrdata(folder / "preroll.txt", ["v(ref)", "v(fdiv)"])

    first, period = next_edge(preroll, corner.vdd)
    delay = chain_delay(preroll, corner.vdd)
    rises = [CALIBRATION_S] + [first - INJECTED_S - delay + cycle * testbed.REF_PERIOD
                               for cycle in range(CYCLES + 2)]
    end = first + CYCLES * period + TAIL_S
    for name, pfd_on_s in (("acting", first - PFD_LEAD_S), ("idle", None)):
        (folder / f"{name}.cir").write_text(
            f"* {name} branch at {corner.name}\n{corner.includes()}"
            + circuit(band, trim_code, vtune, tank_cm, rises, pfd_on_s) + ".end\n")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_to_stop, corner, name, resume_deck(name, end)) for name in ("acting", "idle")}
        texts = {name: run.result() for name, run in runs.items()}
    for text in texts.values():
        spice.figures(text, ["done"])
    waves = {name: measure.read_wrdata(folder / f"{name}.txt") for name in texts}
    points = preroll_points + spice.time_points(texts["acting"])
    return waves, points, first


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    vmid = vdd / 2

    # BAND, TRIM AND LOCK VOLTAGE
    band, counted, frequencies = oscillator.search_at(corner)
    trim_code = trim.read()[band]
    tank_cm = oscillator.common_mode(corner, band)
    vtune, gain, guess, f_floating = lock_voltage(corner, band, vmid, frequencies[band], tank_cm)
    print(f"band {band}, trim {trim_code}: curve {guess:.5f} V, floating fixture {f_floating / 1e6:.3f} MHz",
          file=sys.stderr)

    # PRE-ROLL AND THE TWO RUNS
    # An idle walk over the limit means the oscillator sits off 3.2 GHz, and vtune is moved by
    # the walk's frequency before one more try.
    for tries in range(1, ATTEMPTS + 1):
        waves, points, first = attempt(corner, band, trim_code, vtune, tank_cm)
        result = lock.held_lock(waves["acting"], waves["idle"], vdd, first - 1e-9, INJECTED_S, CYCLES, RATIO)
        print(f"attempt {tries}: vtune {vtune:.5f} V, idle walk {result['error_walk_idle_ps']:.2f} ps",
              file=sys.stderr)
        if abs(result["error_walk_idle_ps"]) <= WALK_LIMIT_PS or tries == ATTEMPTS:
            break
        offset_hz = -result["error_walk_idle_ps"] * 1e-12 / (CYCLES * testbed.REF_PERIOD) * TARGET_HZ
        vtune -= offset_hz / gain

    acting = waves["acting"]
    power_mw = -measure.average(acting["time"], acting["i(vdd)"], result["ref_edges"][0],
                                result["ref_edges"][-1]) * vdd * 1e3

    print(f"band = {band}")
    print(f"trim = {trim_code}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"vtune_curve_v = {guess:.4f}")
    print(f"f_floating_mhz = {f_floating / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"attempts = {tries}")
    for name in ("holds_lock", "count_min", "count_max"):
        print(f"{name} = {result[name]}")
    for name in ("correction_ps", "error_walk_idle_ps", "error_first_ps", "error_last_ps", "net_up_ps"):
        print(f"{name} = {result[name]:.2f}")
    print(f"c1_step_mv = {result['c1_step_mv']:.4f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"time_points = {points}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, trim.TableError) as error:
        print(f"loop_tran failed: {error}", file=sys.stderr)
        sys.exit(1)
