"""Self-checking cases of nahvel_ctrl around the plant."""

import cocotb
from cocotb.triggers import Timer

from harness import (COUNT, CTRL, REF_PS, S_FAIL, S_HOLD, S_LOCKED, S_LOCKING, STATUS, TRIM, Loop,
                     figure, high, record, trim_entry, tuning)
from nahvel import model, plant

LOCK_LIMIT_US = 25.0
AGREEMENT = 0.10             # the bench's lock time against the model's
SETTLE_WATCH_US = 6.0        # the plant runs on after the flag until its error settles
SEARCH_LIMIT_US = 14.0
RAIL_MISS_MHZ = 20.0         # a railed band misses 3.2 GHz by this much even at the rail


def ref_period_ps(target_mhz):
    """Even reference period in ps that puts 32 x f_ref nearest target_mhz."""
    return 2 * round(plant.RATIO * 1e6 / target_mhz / 2)


# POWER-UP TO LOCK

async def power_up(dut, corner):
    loop = Loop(dut, corner)
    await loop.start()
    await loop.wait_lock(LOCK_LIMIT_US + 5)
    locked_us = (loop.lock_rises[0] - loop.release_ps) * 1e-6 if loop.lock_rises else None
    status = await loop.status()
    inside, target = loop.window(status["band"])
    passed = (locked_us is not None and locked_us <= LOCK_LIMIT_US and status["lock"] == 1
              and inside and status["state"] == S_LOCKED)
    record(f"power_up_{corner}", passed,
           f"lock {locked_us} us after release, band {status['band']}, target {target:.1f} MHz inside {inside}")
    # Lock: the edge error within 50 ps for good, and the flag up
    await Timer(round(SETTLE_WATCH_US * 1e6), "ps")
    settled = loop.plant.settled()
    if locked_us is not None and settled is not None:
        bench_us = max(locked_us, (settled * 1e12 - loop.release_ps) * 1e-6)
        phase_model, vtune = loop.plant.oscillator.loop(status["band"], status["trim"], plant.RATIO * 1e6 / loop.ref_ps * 1e6)
        model_us = model.lock_time(phase_model, vtune - loop.vdd / 2).total * 1e6
        figure(f"lock_time_{corner}_us", round(bench_us, 4))
        figure(f"model_lock_time_{corner}_us", round(model_us, 4))
        record(f"lock_time_agrees_{corner}", abs(bench_us - model_us) <= AGREEMENT * model_us,
               f"bench {bench_us:.3f} us, model {model_us:.3f} us, flag {locked_us:.3f} us")
    else:
        record(f"lock_time_agrees_{corner}", False, f"flag {locked_us} us, settled {settled}")

    entry = trim_entry(status["band"])
    record(f"trim_from_table_{corner}", status["trim"] == entry and int(dut.trim.value) == entry,
           f"trim {status['trim']}, table {entry}")

    # preset, div_rstn and en_pfd change on one reference edge
    closes = loop.closing.get("en_pfd", [])
    record(f"close_on_one_edge_{corner}", bool(closes) and all(
        time in loop.closing.get("preset", []) and time in loop.closing.get("div_rstn", [])
        for time in closes), f"{loop.closing}")
    return loop


@cocotb.test()
async def power_up_tt(dut):
    loop = await power_up(dut, "tt")

    # Reference lost for 2 us, then back
    await Timer(1, "us")
    was_locked = high(dut.lock)
    loop.stop_reference()
    await Timer(1, "us")
    status = await loop.status()
    record("ref_lost_drops_lock", was_locked and not high(dut.lock) and status["lock"] == 0,
           f"lock before {was_locked}, after {dut.lock.value}")
    record("ref_lost_flagged", status["ref_lost"] == 1 and status["lost"] == 1 and high(dut.irq),
           str(status))
    await Timer(1, "us")
    loop.start_reference()
    locked_us = await loop.wait_lock(LOCK_LIMIT_US + 5)
    status = await loop.status()
    inside, _ = loop.window(status["band"])
    record("relock_after_ref", locked_us is not None and locked_us <= LOCK_LIMIT_US and inside
           and status["ref_lost"] == 0, f"relock after {locked_us} us, band {status['band']}")

    await loop.write(STATUS, 0x2)
    await Timer(100, "ns")
    status = await loop.status()
    record("sticky_cleared", status["lost"] == 0 and not high(dut.irq) and status["lock"] == 1,
           str(status))


@cocotb.test()
async def power_up_slow(dut):
    await power_up(dut, "slow")


@cocotb.test()
async def power_up_fast(dut):
    loop = await power_up(dut, "fast")

    # A new trim entry for the chosen band takes effect at the next closing
    band = (await loop.status())["band"]
    entry = (trim_entry(band) + 5) % 16
    await loop.write(TRIM + 4 * band, entry)
    await loop.write(CTRL, 0x1 | 0x2 | 0x8)
    await Timer(1, "us")
    locked_us = await loop.wait_lock(LOCK_LIMIT_US)
    status = await loop.status()
    record("trim_entry_written", locked_us is not None and status["trim"] == entry
           and await loop.read(TRIM + 4 * band) == entry, f"{status}, entry {entry}")

    _, error = await loop.access(0x20)
    _, clean = await loop.access(COUNT)
    record("apb_unmapped_error", error == 1 and clean == 0, f"pslverr {error} at 0x20, {clean} at COUNT")

    # Manual band and trim written in the same word as the restart
    manual = next(code for code in (band + 1, band - 1) if 0 <= code < plant.CODES and loop.window(code)[0])
    manual_trim = (entry + 3) % 16
    await loop.write(CTRL, 0x1 | 0x2 | 0x4 | 0x8 | (manual << 4) | (manual_trim << 8))
    await Timer(1, "us")
    locked_us = await loop.wait_lock(LOCK_LIMIT_US)
    status = await loop.status()
    record("manual_with_restart", locked_us is not None and status["band"] == manual
           and status["trim"] == manual_trim and int(dut.band.value) == manual,
           f"asked band {manual} trim {manual_trim}, {status}")


# SEARCH AGAINST BAND BOUNDARIES (design review R2)

def at_vmid(code):
    """Frequency in MHz of a code at tt with vtune held at vmid, as the search counts it."""
    return plant.Oscillator(tuning("tt"), 1.8).frequency(code, 0.9) / 1e6


async def boundary(dut, name, lower, shift):
    table = tuning("tt")
    edge_mhz = (at_vmid(lower) + at_vmid(lower + 1)) / 2 * (1 + shift)
    loop = Loop(dut, "tt", ref_ps=ref_period_ps(edge_mhz))
    await loop.start()
    status = await loop.wait_state({S_HOLD, S_LOCKING, S_LOCKED, S_FAIL}, SEARCH_LIMIT_US)
    if status is None:
        record(name, False, "search did not end")
        return
    inside, target = loop.window(status["band"])
    record(name, inside and status["band"] in (lower, lower + 1) and status["cal_fail"] == 0,
           f"target {target:.1f} MHz, kept {status['band']}, window {table[status['band']]}")


def boundaries():
    """The boundary under the first trial's decision, and the one nearest 3.2 GHz."""
    centre = min(range(plant.CODES - 1), key=lambda code: abs((at_vmid(code) + at_vmid(code + 1)) / 2 - 3200))
    return [7, centre if centre != 7 else 4]


# Each side of a boundary by about one count (0.3% is 9.6 MHz at 3.2 GHz)
for _lower in boundaries():
    for _label, _shift in (("below", -0.003), ("on", 0.0), ("above", 0.003)):
        async def _case(dut, lower=_lower, label=_label, shift=_shift):
            await boundary(dut, f"boundary_{lower}_{lower + 1}_{label}", lower, shift)
        _case.__name__ = f"boundary_{_lower}_{_lower + 1}_{_label}"
        _case.__qualname__ = _case.__name__
        globals()[_case.__name__] = cocotb.test()(_case)


# COUNTS NEAR THE SAMPLING EDGE AND AT THE BANK ENDS (design review R1)

async def count_case(dut, name, frequency, offset):
    loop = Loop(dut, "tt", fixed=(frequency, offset))
    await loop.start()
    # First count: bias 64, oscillator 1, first wait 128, window 128 reference cycles
    await Timer(round((64 + 1 + 128 + 128 + 20) * REF_PS), "ps")
    value = await loop.read(COUNT)
    count, rising = value & 0x7FF, (value >> 16) & 0x3FF
    expected = 2 * 128 * frequency * REF_PS * 1e-12
    record(name, abs(count - expected) <= 1.5 and abs(rising - expected / 2) <= 1,
           f"count {count}, rising {rising}, expected {expected:.2f}")


@cocotb.test()
async def count_rise_at_sampling_edge(dut):
    await count_case(dut, "count_rise_at_sampling_edge", 1e12 / REF_PS, REF_PS / 2 * 1e-12 + 20e-12)


@cocotb.test()
async def count_fall_at_sampling_edge(dut):
    await count_case(dut, "count_fall_at_sampling_edge", 1e12 / REF_PS, -20e-12)


@cocotb.test()
async def count_drifting_across_sampling_edge(dut):
    await count_case(dut, "count_drifting_across_sampling_edge", 1e12 / REF_PS * (1 + 0.4 / 128), 4.9e-9)


@cocotb.test()
async def count_bank_top(dut):
    top = tuning("fast")[0][2] * 1e6 / plant.RATIO
    await count_case(dut, "count_bank_top", top, 1.3e-9)


@cocotb.test()
async def count_bank_bottom(dut):
    bottom = tuning("slow")[15][0] * 1e6 / plant.RATIO
    await count_case(dut, "count_bank_bottom", bottom, 2.7e-9)


# RAILED LOOP AND A DIVIDER 3 NS OFF (design review R3)

def reach(corner="tt"):
    """Lowest and highest frequency in MHz of every code with vtune anywhere between the rails."""
    vdd = 1.8
    oscillator = plant.Oscillator(tuning(corner), vdd)
    span = [plant.RAIL_MARGIN_V + 0.01 * step for step in range(round((vdd - 0.2) / 0.01) + 1)]
    return [(min(curve), max(curve)) for curve in
            ([oscillator.frequency(code, vtune) / 1e6 for vtune in span] for code in range(plant.CODES))]


async def never_locks(dut, name, loop, manual_band, run_us):
    await loop.start()
    await loop.write(CTRL, 0x1 | 0x4 | 0x8 | (manual_band << 4) | (3 << 8))
    await Timer(run_us, "us")
    status = await loop.status()
    record(name, not loop.lock_rises and status["lock"] == 0 and status["state"] == S_LOCKING
           and loop.late_count > 0,
           f"lock rises {len(loop.lock_rises)}, state {status['state']}, late flags {loop.late_count}")


@cocotb.test()
async def railed_band_slow_side(dut):
    """A manual band whose highest frequency is short of 3.2 GHz: vtune rails high."""
    limits = reach()
    code = min(code for code in range(plant.CODES) if limits[code][1] < 3200 - RAIL_MISS_MHZ)
    await never_locks(dut, "railed_band_slow_side", Loop(dut, "tt"), code, 20)


@cocotb.test()
async def railed_band_fast_side(dut):
    """Band 0 with the reference moved below its lowest frequency: vtune rails low."""
    target = reach()[0][0] - RAIL_MISS_MHZ
    await never_locks(dut, "railed_band_fast_side", Loop(dut, "tt", ref_ps=ref_period_ps(target)), 0, 20)


@cocotb.test()
async def divider_leading_3ns(dut):
    loop = Loop(dut, "tt", fixed=(1e12 / REF_PS, -3e-9))
    await never_locks(dut, "divider_leading_3ns", loop, 8, 6)


@cocotb.test()
async def divider_lagging_3ns(dut):
    loop = Loop(dut, "tt", fixed=(1e12 / REF_PS, 3e-9))
    await never_locks(dut, "divider_lagging_3ns", loop, 8, 6)


# TARGET OUTSIDE THE BANK

async def unreachable(dut, name, ref_mhz):
    loop = Loop(dut, "tt", ref_ps=2 * round(1e6 / ref_mhz / 2))
    await loop.start()
    status = await loop.wait_state({S_FAIL, S_LOCKED}, SEARCH_LIMIT_US)
    await Timer(3, "us")
    later = await loop.status()
    record(name, status is not None and status["state"] == S_FAIL and later["cal_fail"] == 1
           and later["lock"] == 0 and not loop.lock_rises and not high(dut.en_pfd),
           f"status {later}")


@cocotb.test()
async def unreachable_80mhz(dut):
    await unreachable(dut, "unreachable_80mhz", 80)


@cocotb.test()
async def unreachable_125mhz(dut):
    await unreachable(dut, "unreachable_125mhz", 125)
