"""Settling from the band the search picks, its trim entry and a 1 ns phase error.

Detector, pump, filter and bias are transistors. The oscillator and the divide-by-32 are one
phase accumulator driven by vtune, fitted to the oscillator fixture at this corner, whose
100 MHz clock enters the detector through the same chain of kit inverters as the reference.
"""

import sys

from nahvel import blocks, lock, measure, model, oscillator, spice, testbed, trim

RATIO = 32
PHASE_ERROR_S = 1e-9         # divider late at the first edge
FIRST_EDGE_S = 20e-9
SHORTEST_US = 1.5
LONGEST_US = 4.5
TAIL_US = 0.35               # the 20 cycles lock is judged on, and some room
MARGIN = 1.0                 # on the model's settling, which the transistors beat (1.48 / 2.78 us against 1.71 / 2.83 at
                             # tt / slow), so the judged 20 cycles start 0.2 us or more after the transistors settle
STEP_PS = 50                 # at 100 ps the cycle-averaged vtune wandered by 2 mV in lock
WIRE_F = 10e-15              # wire estimate on vtune, which varactor_load leaves out
EDGE_GAIN = 37               # tanh gain: 60 ps from 20 to 80%, the reference source's edge


def accumulator(curve, vmid, varactor_f):
    """Phase error against an ideal 100 MHz clock, in cycles, on a 1 F integrator.

    The integrator starts at minus the phase that vtune at vmid gathers before the first edge,
    so the first divided edge is PHASE_ERROR_S late whatever the band's frequency at vmid.
    The divided clock rises when the accumulated phase passes a whole cycle, with the reference
    source's edge (60 ps from 20 to 80%), and reaches the detector through the reference's own
    chain of kit inverters: a slow edge from one inv_2 (190 ps against the reference's 25 ps)
    had moved the loop's balance by some 50 ps from the pump's (doc/failures.md).
    """
    frequency = curve.spice_expression("vtune")
    period = testbed.REF_PERIOD
    first = FIRST_EDGE_S + PHASE_ERROR_S
    head_start = -(curve(vmid) / RATIO - 1 / period) * first
    return (
        f"gphase 0 phase cur = '({frequency})/{RATIO} - {1 / period:.6g}'\n"
        "cphase phase 0 1\n"
        f".ic v(phase)={head_start:.6g}\n"
        f"bdiv div_src 0 v = '{{vdd}}/2*(1 + tanh({EDGE_GAIN}*sin(2*3.141592653589793*"
        f"((time - {first:.6g})/{period:.6g} + v(phase)))))'\n"
        + testbed.stimulus_chain("vddb", "fdiv", "div")
        + f"cvaractor vtune 0 {varactor_f:.4g}\n"
        f"cwvtune vtune 0 {WIRE_F:.4g}\n"
    )


def deck(corner, curve, vmid, varactor_f, trim_code, run_us, step_ps=STEP_PS):
    return "".join([
        testbed.supplies(),
        # the reference source crosses mid-supply at FIRST_EDGE_S, as the divided clock's does
        # at its planned time, and both run through equal chains
        testbed.reference(FIRST_EDGE_S - testbed.EDGE_S / 2),
        testbed.control_edge("en_pfd", [(0, 0), (FIRST_EDGE_S - 3e-9, 0), (FIRST_EDGE_S - 2.95e-9, 1)]),
        testbed.detector_and_pump(trim_code),      # the band is the accumulator's, not a tie
        "xlpf 0 vctrl vtune nahvel_lpf\n",
        accumulator(curve, vmid, varactor_f),
        f".ic v(vctrl)={vmid:.5f} v(vtune)={vmid:.5f} v(xlpf.zero)={vmid:.5f}\n",
        # No device bypass: on the redrawn pump its operating point failed dynamic gmin stepping
        # at tt and fast and true gmin stepping ended in a false state, after which the agreement
        # runs read 35 and 47% (doc/failures.md).
        # trtol 3 against the default 7: at the default the dynamic flops' delays jumped by up to
        # 17 ps from one cycle to the next, and the lock failed at tt (doc/failures.md).
        ".options method=trap klu trtol=3\n",
        ".control\n",
        "save v(ref) v(fdiv) v(vtune)\n",            # every node kept cost about a fifth more time
        f"tran 5p {run_us:.4g}u 0 {step_ps}p\n",
        "set wr_singlescale\nset wr_vecnames\n",
        "wrdata settle.txt v(ref) v(fdiv) v(vtune)\n",
        "rusage tranpoints\n",
        "echo \"done = 1\"\n",
        ".endc\n",
    ])


def fit(corner, band, vmid, f_vmid):
    """The band's tuning curve and the varactor load at vmid."""
    curve = oscillator.band_curve(corner, band, vmid, f_vmid)
    return curve, oscillator.varactor_load(corner, band, vmid)


def run_length_us(corner, curve, vmid, varactor_f, trim_code):
    """Long enough for the model's settling of this loop from vmid, and the cycles lock is read on.

    The model takes this corner's filter and pump current, measured here, so it only sizes the
    run; lock is read from the transistor run itself. At slow a run sized from the nominal
    filter ended 3 ps short of lock.
    """
    vlock = curve.voltage_for(oscillator.TARGET_HZ)
    up, down = blocks.pump_currents(corner, [("band", trim_code, vlock)])["band"]
    loop = model.Loop((up + down) / 2, float(curve.gain(vlock)),
                      blocks.loop_filter(corner).with_load(varactor_f + WIRE_F))
    settling_us = model.settling_s(loop, vlock - vmid) * 1e6
    return min(LONGEST_US, max(SHORTEST_US, MARGIN * settling_us + TAIL_US))


def main():
    corner = spice.Corner()
    vmid = corner.vdd / 2

    # BAND AND TRIM
    band, counted, frequencies = oscillator.search_at(corner)
    trim_code = trim.read()[band]
    curve, varactor_f = fit(corner, band, vmid, frequencies[band])
    if varactor_f <= 0:
        raise measure.MeasureError(f"the varactor load reads {varactor_f * 1e12:.3f} pF")

    # SETTLING RUN
    run_us = run_length_us(corner, curve, vmid, varactor_f, trim_code)
    text = spice.run(corner, "loop_settle", deck(corner, curve, vmid, varactor_f, trim_code, run_us))
    spice.figures(text, ["done"])
    steps = spice.time_points(text)
    result = lock.analyse(corner.folder / "settle.txt", corner.vdd, div="v(fdiv)", start=FIRST_EDGE_S - 1e-9)

    print(f"band = {band}")
    print(f"trim = {trim_code}")
    print(f"search_count = {counted[band]}")
    print(f"f_vmid_mhz = {curve(vmid) / 1e6:.1f}")
    print(f"kvco_vmid_mhz_per_v = {curve.gain(vmid) / 1e6:.1f}")
    print(f"varactor_pf = {varactor_f * 1e12:.4f}")
    print(f"locked = {result['locked']}")
    if result["settling_us"] == result["settling_us"]:          # no settling time when it never settled
        print(f"settling_us = {result['settling_us']:.3f}")
    print(f"final_error_ps = {result['final_error_ps']:.2f}")
    print(f"first_error_ps = {result['first_error_ps']:.1f}")
    print(f"vtune_final_v = {result['vtune_final_v']:.4f}")
    print(f"vtune_drift_mv = {result['vtune_drift_mv']:.3f}")
    print(f"run_us = {run_us:.3f}")
    print(f"time_points = {steps}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, trim.TableError, model.ModelError) as error:
        print(f"loop_settle failed: {error}", file=sys.stderr)
        sys.exit(1)
