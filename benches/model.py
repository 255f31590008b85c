"""The loop's phase-domain model, with every block measured at this corner."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import pfdcp
from nahvel import blocks, loop_noise, measure, model, oscillator, oscillator_noise, spice, trim


def main():
    corner = spice.Corner()
    vmid = corner.vdd / 2

    # The detector's chain skew runs beside the search, since the gain runs need it
    background = ThreadPoolExecutor(max_workers=1)
    skew_job = background.submit(pfdcp.chain_skew, corner)

    # OSCILLATOR
    band, counted, at_vmid = oscillator.search_at(corner)
    tank_cm = oscillator.common_mode(corner, band)
    bank = blocks.Bank(band, oscillator.band_curve(corner, band, vmid, at_vmid[band], tank_cm, name="band"))

    # The rows hold the jitter at tt alone. Its oscillator runs go beside the rest of the bench,
    # since they need only the band and its lock voltage.
    offsets = model.offset_grid()
    free_running = None
    if corner.name == "tt" and bank.lock_voltage(band) is not None:
        free_running = background.submit(oscillator_noise.phase_noise, corner, band, bank.lock_voltage(band),
                                         tank_cm, offsets)

    def measure_point(code, vtune):
        return oscillator.tuning(corner, code, points=(vtune,), tank_cm=tank_cm, name=f"probe{code}")[0]

    codes = blocks.walk(bank, measure_point, vmid, {code: at_vmid[code] for code in counted})
    locks = {code: bank.lock_voltage(code) for code in codes}
    gains = {code: bank.gain(code) for code in codes}

    def measure_load(code, vtune):
        return oscillator.varactor_load(corner, code, vtune, tank_cm, name=f"load{code}")

    # DETECTOR AND PUMP GAIN: one run a code at its trim and lock voltage, beside the oscillator runs
    entries = trim.read()
    skew = skew_job.result()
    pool = ThreadPoolExecutor(max_workers=len(codes))
    detector = {code: pool.submit(pfdcp.detector_gain, corner, entries[code], locks[code], skew, f"gain{code}")
                for code in codes}

    varactors, measured_loads = blocks.varactor_loads(measure_load, locks)
    push = blocks.pushing(corner, band, locks[band], tank_cm)

    # PUMP AND FILTER
    currents = blocks.pump_currents(corner, [(f"c{code}", entries[code], locks[code]) for code in codes])
    own_filter = blocks.loop_filter(corner)
    detector = {code: job.result() for code, job in detector.items()}
    pool.shutdown()

    # MODEL: the detector's gain is the pump's charge slope at the balance, and its DC current
    # carries the charge far from the balance
    characteristics = {code: model.Detector.from_run(detector[code]["offsets"], detector[code]["charges"],
                                                     detector[code]["balance"], float(np.mean(currents[f"c{code}"])))
                       for code in codes}
    loops = {code: model.Loop(characteristics[code].gain, gains[code], own_filter.with_load(varactors[code]),
                              detector=characteristics[code])
             for code in codes}
    bandwidths = {code: loop.unity_gain_hz() for code, loop in loops.items()}
    margins = {code: loop.phase_margin_deg() for code, loop in loops.items()}
    closed = {code: loop.closed_loop_3db_hz() for code, loop in loops.items()}
    pieces = model.lock_time(loops[band], locks[band] - vmid)
    supply = loops[band].supply_jitter_pp_s(push)

    print(f"bandwidth_min_mhz = {min(bandwidths.values()) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(bandwidths.values()) / 1e6:.4f}")
    print(f"phase_margin_min_deg = {min(margins.values()):.2f}")
    print(f"closed_loop_3db_min_mhz = {min(closed.values()) / 1e6:.4f}")
    print(f"closed_loop_3db_max_mhz = {max(closed.values()) / 1e6:.4f}")
    print(f"lock_time_us = {pieces.total * 1e6:.3f}")
    print(f"lock_bias_us = {pieces.bias * 1e6:.3f}")
    print(f"lock_search_us = {pieces.search * 1e6:.3f}")
    print(f"lock_release_us = {pieces.release * 1e6:.3f}")
    print(f"lock_settling_us = {pieces.settling * 1e6:.3f}")
    print(f"lock_detection_us = {pieces.detection * 1e6:.3f}")
    print(f"supply_jitter_pp_ps = {supply * 1e12:.3f}")
    print(f"supply_jitter_open_loop_pp_ps = {model.free_running_jitter_pp_s(push) * 1e12:.3f}")

    # MEASURED BLOCKS
    print(f"band = {band}")
    print(f"codes_held = {len(codes)}")
    print(f"code_lowest = {min(codes)}")
    print(f"code_highest = {max(codes)}")
    for code in codes:
        up, down = currents[f"c{code}"]
        print(f"c{code}_trim = {entries[code]}")
        print(f"c{code}_vlock_v = {locks[code]:.4f}")
        print(f"c{code}_kvco_mhz_per_v = {gains[code] / 1e6:.2f}")
        print(f"c{code}_up_ua = {up * 1e6:.3f}")
        print(f"c{code}_dn_ua = {down * 1e6:.3f}")
        print(f"c{code}_gain_ua = {detector[code]['gain'] * 1e6:.3f}")
        print(f"c{code}_gain_over_dc = {detector[code]['gain'] / np.mean((up, down)):.4f}")
        print(f"c{code}_balance_ps = {detector[code]['balance'] * 1e12:.2f}")
        print(f"c{code}_gain_runs = {detector[code]['runs']}")
        print(f"c{code}_varactor_pf = {varactors[code] * 1e12:.4f}")
        print(f"c{code}_bandwidth_mhz = {bandwidths[code] / 1e6:.4f}")
        dc_loop = model.Loop(float(np.mean((up, down))), gains[code], own_filter.with_load(varactors[code]))
        print(f"c{code}_bandwidth_at_dc_current_mhz = {dc_loop.unity_gain_hz() / 1e6:.4f}")
        print(f"c{code}_phase_margin_deg = {margins[code]:.2f}")
    for code, frequency in sorted(at_vmid.items()):
        print(f"search_c{code}_mhz = {frequency / 1e6:.2f}")
    print(f"r1_kohm = {own_filter.r1 / 1e3:.4f}")
    print(f"c1_pf = {own_filter.c1 * 1e12:.4f}")
    print(f"c2_pf = {own_filter.c2 * 1e12:.4f}")
    print(f"r3_kohm = {own_filter.r3 / 1e3:.4f}")
    print(f"c3_mim_pf = {own_filter.c3 * 1e12:.4f}")
    print(f"varactor_runs = {len(measured_loads)}")
    print(f"pushing_mhz_per_v = {push / 1e6:.3f}")
    print(f"chain_skew_ps = {skew * 1e12:.2f}")
    print(f"gain_time_points = {sum(reading['time_points'] for reading in detector.values())}")

    # PHASE NOISE AND JITTER AT TT
    if free_running is not None:
        free = free_running.result()
        noise = loop_noise.estimate(corner, loops[band], entries[band], locks[band], free.total, offsets)
        for name, value in noise.figures().items():
            print(f"{name} = {value:.4f}")
        for name, value in free.figures().items():
            print(f"{name} = {value:.4f}")
        noise.write_csv(corner.folder / "phase_noise.csv")
        print("jitter_rms_ps is an estimate from .noise and the oscillator's impulse sensitivity function, "
              "not the jitter of a noiseless run")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, model.ModelError, trim.TableError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
