"""The phase-domain model against the loop_settle deck on the same phase step from lock."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import loop_settle, pfdcp
from nahvel import blocks, lock, measure, model, oscillator, spice, trim

SPAN_S = 1.0e-6              # the largest difference came at 0.83 us (tt), 0.66 us (slow) and 0.49 us (fast)
STEP_PS = 100                # edge errors only; the lock run's 50 ps serves its vtune drift
WIRE_F = loop_settle.WIRE_F


def trajectories(result, loop):
    """Edge errors of the transistor run and of the model over SPAN_S from the first edge."""
    times = result["times"] - result["times"][0]
    inside = times <= SPAN_S
    if times[inside][-1] < 0.9 * SPAN_S:
        raise measure.MeasureError(f"the run covers {times[-1] * 1e6:.2f} us of the step, not {SPAN_S * 1e6:.1f}")
    step = result["errors"][0]
    # the step response wants an even grid, so it runs at 1 ns and is read at the divided edges
    grid = np.arange(0.0, times[inside][-1] + 2e-9, 1e-9)
    predicted = np.interp(times[inside], grid, loop.phase_step_error(grid, step))
    return times[inside], result["errors"][inside], predicted, step


def step_error_pct(measured, predicted, step):
    """Largest difference of two edge-error trajectories, as a share of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.size == 0 or measured.size != predicted.size:
        raise measure.MeasureError("the two trajectories must have the same, non-zero length")
    if step == 0:
        raise measure.MeasureError("a step of zero has no share")
    return float(np.max(np.abs(measured - predicted)) / abs(step) * 100)


def main():
    corner = spice.Corner()
    vmid = corner.vdd / 2

    # BAND, CURVE AND LOCK VOLTAGE
    band, counted, frequencies = oscillator.search_at(corner)
    trim_code = trim.read()[band]
    curve = oscillator.band_curve(corner, band, vmid, frequencies[band])
    vlock = curve.voltage_for(oscillator.TARGET_HZ)
    varactor_f = oscillator.varactor_load(corner, band, vlock, name="load_lock")

    # The model's detector gain comes from its own run beside the transistor step
    background = ThreadPoolExecutor(max_workers=1)
    detector = background.submit(lambda: pfdcp.detector_gain(corner, trim_code, vlock, pfdcp.chain_skew(corner)))

    # TRANSISTOR STEP: in lock at vlock, the first divided edge 1 ns late
    run_us = (loop_settle.FIRST_EDGE_S + SPAN_S) * 1e6 + 0.05
    text = spice.run(corner, "agreement", loop_settle.deck(corner, curve, vlock, varactor_f, trim_code, run_us, STEP_PS))
    spice.figures(text, ["done"])
    result = lock.analyse(corner.folder / "settle.txt", corner.vdd, div="v(fdiv)",
                          start=loop_settle.FIRST_EDGE_S - 1e-9)

    # MODEL OF THE SAME LOOP
    up, down = blocks.pump_currents(corner, [("band", trim_code, vlock)])["band"]
    own_filter = blocks.loop_filter(corner).with_load(varactor_f + WIRE_F)
    reading = detector.result()
    background.shutdown()
    characteristic = model.Detector.from_run(reading["offsets"], reading["charges"], reading["balance"], (up + down) / 2)
    gain = characteristic.gain
    loop = model.Loop(gain, float(curve.gain(vlock)), own_filter, detector=characteristic)
    _, measured, predicted, step = trajectories(result, loop)

    print(f"step_error_pct = {step_error_pct(measured, predicted, step):.2f}")
    print(f"step_ps = {step * 1e12:.1f}")
    print(f"band = {band}")
    print(f"trim = {trim_code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {curve.gain(vlock) / 1e6:.1f}")
    print(f"icp_ua = {(up + down) / 2 * 1e6:.2f}")
    print(f"gain_ua = {gain * 1e6:.2f}")
    print(f"varactor_pf = {varactor_f * 1e12:.4f}")
    print(f"bandwidth_mhz = {loop.unity_gain_hz() / 1e6:.4f}")
    print(f"phase_margin_deg = {loop.phase_margin_deg():.2f}")
    print(f"time_points = {spice.time_points(text)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, trim.TableError, model.ModelError) as error:
        print(f"agreement failed: {error}", file=sys.stderr)
        sys.exit(1)
