"""Ten reference cycles of the whole loop on transistors, started in lock with a phase error.

The same start runs twice as two ngspice processes: with the pump acting on a 50 ps error and
with the detector held idle. The correction is judged on the difference of the two.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nahvel import lock, measure, oscillator, spice, testbed, trim

TARGET_HZ = 3.2e9
RATIO = 32
INJECTED_S = 50e-12          # divider late, so the pump must charge up
CYCLES = 10
STEP_PS = 10                 # 31 steps a 3.2 GHz cycle; against 6.25 ps at tt the correction moved 0.23 ps for 30% fewer points
RESET_RELEASE_S = 4e-9
CALIBRATION_S = 2e-9         # one early reference pulse that times the reference chain
FIRST_EDGE_S = 20e-9         # the measured cycles start at the first divided edge after this
PFD_LEAD_S = 3e-9            # en_pfd rises this long before the first measured edge
TAIL_S = 1.5e-9              # run on past the last divided edge for its pump pulse
WALK_LIMIT_PS = 25.0         # idle walk over the ten cycles that still counts as a start in lock
ATTEMPTS = 2
SUPPLIES = " ".join(f"i(vdd_{domain})" for domain in testbed.DOMAINS)
COLUMNS = "v(ref) v(fdiv) v(conv_clk) v(xpll.up) v(xpll.dn) v(xpll.xlpf.zero) v(vtune) " + SUPPLIES


# DECKS

def reset_release():
    return testbed.control_edge("div_rstn", [(0, 0), (RESET_RELEASE_S, 0), (RESET_RELEASE_S + 50e-12, 1)])


def loop_deck(band, trim_code, vtune, tank_cm, rises, pfd_on_s, stop_s, name):
    """The whole IP and its converter load; pfd_on_s None holds the detector idle."""
    enable = [(0, 0)] if pfd_on_s is None else [(0, 0), (pfd_on_s, 0), (pfd_on_s + 50e-12, 1)]
    return "".join([
        testbed.supplies(),
        testbed.pll(band, trim_code),
        testbed.reference_pulses(rises),
        testbed.control_edge("en_pfd", enable),
        reset_release(),
        f".ic v(vtune)={vtune:.6f} v(xpll.vctrl)={vtune:.6f} v(xpll.xlpf.zero)={vtune:.6f}\n",
        oscillator.tank_kick(tank_cm, prefix="xpll."),
        ".options method=trap klu\n",
        ".control\n",
        f"save {COLUMNS}\n",
        f"tran 2p {stop_s:.6g} 0 {STEP_PS}p\n",
        "set wr_singlescale\nset wr_vecnames\n",
        f"wrdata {name}.txt {COLUMNS}\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


def input_deck():
    """The detector alone, enable low as in the floating run, each input driven by a 100 ps ramp."""
    return "".join([
        "vdd vdd 0 {vdd}\nvlo lo 0 0\n",
        "vref_in ref 0 pwl(0 0 1n 0 1.1n {vdd})\n",
        "vfdiv_in fdiv 0 pwl(0 0 3n 0 3.1n {vdd})\n",
        "xpfd vdd 0 ref fdiv lo up upb dn dnb late nahvel_pfd\n",
        ".options method=trap\n.control\n",
        "tran 1p 5n 0 5p\n",
        "meas tran q_ref integ i(vref_in) from=0.9n to=2.5n\n",
        "meas tran q_fdiv integ i(vfdiv_in) from=2.9n to=4.5n\n",
        "let c_ref = -q_ref / v(vdd)[0]\nlet c_fdiv = -q_fdiv / v(vdd)[0]\n",
        "echo \"c_ref = $&c_ref\"\necho \"c_fdiv = $&c_fdiv\"\n",
        ".endc\n",
    ])


def detector_inputs(corner):
    """Capacitance of the detector's ref and fdiv inputs at this corner, from the charge a ramp delivers."""
    found = spice.figures(spice.run(corner, "detector_inputs", input_deck()), ["c_ref", "c_fdiv"])
    for name in ("c_ref", "c_fdiv"):
        if not 0 < found[name] < 100e-15:
            raise measure.MeasureError(f"the detector's input {name} reads {found[name] * 1e15:.2f} fF")
    return found["c_ref"], found["c_fdiv"]


def floating_deck(band, vtune, tank_cm, stop_s, inputs):
    """The fixture with the filter floating, the divider released and the detector's inputs as its load.

    The whole IP starts with vtune, vctrl and C1 at one voltage, and the varactors' charge at
    start-up then lifts vtune by some mV and leaks into C1 over about 50 ns. This run has the
    same filter, start, divider release and time step, so it sees the same creep and the same
    divided edges at a small part of the cost. The detector itself had taken two thirds of this
    run's time; its input capacitance in its place moved the first divided edge by 0.8 ps, the
    reference chain's delay by 0.5 ps and the frequency by 0.3 ppm (tt, doc/failures.md).
    """
    c_ref, c_fdiv = inputs
    body = oscillator.fixture(band, divider_reset="div_rstn").replace("vctrl_src vctrl 0 {vt}\n", "")
    return "".join([
        body,
        f"cpfd_ref ref 0 {c_ref:.4g}\ncpfd_fdiv fdiv 0 {c_fdiv:.4g}\ncwfdiv fdiv 0 30f\ncwref ref 0 20f\n",
        testbed.reference_pulses([CALIBRATION_S]),
        reset_release(),
        f".ic v(vtune)={vtune:.6f} v(vctrl)={vtune:.6f} v(xlpf.zero)={vtune:.6f}\n",
        oscillator.tank_kick(tank_cm),
        ".options method=trap klu\n.control\nset wr_singlescale\nset wr_vecnames\n",
        "save v(tankp) v(tankn) v(fdiv) v(ref)\n",
        f"tran 2p {stop_s:.6g} 0 {STEP_PS}p\n",
        "wrdata floating.txt v(tankp) v(tankn) v(fdiv) v(ref)\necho \"done = 1\"\n.endc\n",
    ])


# START

def curve_guess(corner, band, vmid, f_vmid, tank_cm):
    """vtune for 3.2 GHz on the band's curve, and the gain there."""
    curve = oscillator.band_curve(corner, band, vmid, f_vmid, tank_cm)
    guess = curve.voltage_for(TARGET_HZ)
    return guess, curve.gain(guess)


def first_edge(wave, vdd):
    """The first divided edge after FIRST_EDGE_S and the reference chain's delay."""
    divided = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2, "rise")
    divided = divided[divided > FIRST_EDGE_S]
    references = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    if divided.size < 1 or references.size != 1:
        raise measure.MeasureError(f"the floating run shows {divided.size} divided edges after "
                                   f"{FIRST_EDGE_S * 1e9:g} ns and {references.size} reference edges")
    return divided[0], references[0] - CALIBRATION_S


def start(corner, band, vtune, tank_cm):
    """Mean frequency over the measured cycles, the first measured edge and the chain delay."""
    stop_s = FIRST_EDGE_S + (CYCLES + 1) * testbed.REF_PERIOD + TAIL_S
    text = spice.run(corner, "floating", floating_deck(band, vtune, tank_cm, stop_s, detector_inputs(corner)))
    spice.figures(text, ["done"])
    wave = measure.read_wrdata(corner.folder / "floating.txt", ["v(tankp)", "v(tankn)", "v(fdiv)", "v(ref)"])
    edge, delay = first_edge(wave, corner.vdd)
    frequency = oscillator.frequency(corner.folder / "floating.txt", edge, edge + CYCLES * testbed.REF_PERIOD)
    return frequency, edge, delay


def runs(corner, band, trim_code, vtune, tank_cm, edge, delay):
    """The acting and the idle run, side by side; returns their waves and the time points."""
    rises = [CALIBRATION_S] + [edge - INJECTED_S - delay + cycle * testbed.REF_PERIOD
                               for cycle in range(CYCLES + 2)]
    stop_s = edge + CYCLES * testbed.REF_PERIOD + TAIL_S
    decks = {
        "acting": loop_deck(band, trim_code, vtune, tank_cm, rises, edge - PFD_LEAD_S, stop_s, "acting"),
        "idle": loop_deck(band, trim_code, vtune, tank_cm, rises, None, stop_s, "idle"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(spice.run, corner, name, deck) for name, deck in decks.items()}
        texts = {name: job.result() for name, job in jobs.items()}
    for text in texts.values():
        spice.figures(text, ["done"])
    waves = {name: measure.read_wrdata(corner.folder / f"{name}.txt") for name in texts}
    return waves, spice.time_points(texts["acting"])


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    vmid = vdd / 2

    # BAND, TRIM AND LOCK VOLTAGE
    band, counted, frequencies = oscillator.search_at(corner)
    trim_code = trim.read()[band]
    tank_cm = oscillator.common_mode(corner, band)
    guess, gain = curve_guess(corner, band, vmid, frequencies[band], tank_cm)
    floating_hz, edge, delay = start(corner, band, guess, tank_cm)
    vtune = guess + (TARGET_HZ - floating_hz) / gain
    # The divider's edges move with the frequency from its release on.
    edge -= (TARGET_HZ - floating_hz) / TARGET_HZ * (edge - RESET_RELEASE_S)
    print(f"band {band}, trim {trim_code}: curve {guess:.5f} V, floating fixture {floating_hz / 1e6:.3f} MHz, "
          f"first edge {edge * 1e9:.4f} ns", file=sys.stderr)

    # THE TWO RUNS
    # An idle walk over the limit means the oscillator sits off 3.2 GHz, and vtune is moved by
    # the walk's frequency before one more try.
    for tries in range(1, ATTEMPTS + 1):
        waves, points = runs(corner, band, trim_code, vtune, tank_cm, edge, delay)
        result = lock.held_lock(waves["acting"], waves["idle"], vdd, edge - 1e-9, INJECTED_S, CYCLES, RATIO)
        print(f"attempt {tries}: vtune {vtune:.5f} V, idle walk {result['error_walk_idle_ps']:.2f} ps",
              file=sys.stderr)
        if abs(result["error_walk_idle_ps"]) <= WALK_LIMIT_PS or tries == ATTEMPTS:
            break
        offset_hz = -result["error_walk_idle_ps"] * 1e-12 / (CYCLES * testbed.REF_PERIOD) * TARGET_HZ
        vtune -= offset_hz / gain
        edge += offset_hz / TARGET_HZ * (edge - RESET_RELEASE_S)

    acting = waves["acting"]
    powers = {domain: -measure.average(acting["time"], acting[f"i(vdd_{domain})"], result["ref_edges"][0],
                                       result["ref_edges"][-1]) * vdd * 1e3
              for domain in testbed.DOMAINS}
    power_mw = sum(powers.values())

    print(f"band = {band}")
    print(f"trim = {trim_code}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"vtune_curve_v = {guess:.4f}")
    print(f"f_floating_mhz = {floating_hz / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"attempts = {tries}")
    for name in ("holds_lock", "count_min", "count_max"):
        print(f"{name} = {result[name]}")
    for name in ("correction_ps", "error_walk_idle_ps", "error_first_ps", "error_last_ps", "net_up_ps"):
        print(f"{name} = {result[name]:.2f}")
    print(f"c1_step_mv = {result['c1_step_mv']:.4f}")
    print(f"power_mw = {power_mw:.3f}")
    for domain, power in powers.items():
        print(f"power_{domain}_mw = {power:.3f}")
    print(f"time_points = {points}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, trim.TableError) as error:
        print(f"loop_tran failed: {error}", file=sys.stderr)
        sys.exit(1)
