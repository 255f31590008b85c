"""Bring-up driver in C, through ctypes, around nahvel_ctrl and the plant."""

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import First, RisingEdge, Timer

from harness import S_FAIL, S_LOCKED, Loop, high, now_ps, record, trim_entry
from bringup.driver import Driver

LOCK_LIMIT_US = 25.0
OUTAGE_US = 2.0
POLL_LIMIT = 500             # a read takes 60 ns, so a wait ends after 30 us
HOLD_READS = 16


def attach(loop, **settings):
    """The driver on the simulated APB; each access blocks its thread until the bus is done."""
    access = resume(loop.access)

    def write(address, value):
        return access(address, value)[1]
    return Driver(access, write, **{"poll_limit": POLL_LIMIT, "hold_reads": HOLD_READS, **settings})


async def call(function, *arguments):
    """A driver call on its own thread, so that its register accesses can await the simulator."""
    return await bridge(function)(*arguments)


def pins(dut):
    return f"lock pin {dut.lock.value}, band pin {dut.band.value}, trim pin {dut.trim.value}"


# RECOVERY AND MANUAL BAND

async def recovery(loop, device):
    """Reference stopped for OUTAGE_US; the service routine starts on the interrupt."""
    dut = loop.dut
    loop.stop_reference()
    stopped_ps = now_ps()
    await First(RisingEdge(dut.irq), Timer(1, "us"))
    if not high(dut.irq):
        loop.start_reference()
        return record("bringup_recovery", False, f"no interrupt within 1 us of the loss, {pins(dut)}")
    service = cocotb.start_soon(call(device.service))
    await Timer(round(OUTAGE_US * 1e6) - (now_ps() - stopped_ps), "ps")
    loop.start_reference()
    restarted_ps = now_ps()
    result, cause = await service
    relocks = [time for time in loop.lock_rises if time > restarted_ps]
    relock_us = (relocks[0] - restarted_ps) * 1e-6 if relocks else None
    status = device.status
    inside, _ = loop.window(status["band"])
    return record("bringup_recovery", result == "ok" and cause == "ref_lost" and high(dut.lock)
                  and status["state"] == S_LOCKED and status["lost"] == 0 and inside
                  and relock_us is not None and relock_us <= LOCK_LIMIT_US,
                  f"{result}, cause {cause}, relock {relock_us} us after the reference, {status}")


async def manual(loop, device, band, trim):
    dut = loop.dut
    result = await call(device.manual, band, trim)
    checked, shown_band, shown_trim = await call(device.band_trim)
    return record("bringup_manual", result == "ok" and checked == "ok" and shown_band == band
                  and shown_trim == trim and int(dut.trim.value) == trim
                  and device.status["state"] == S_LOCKED and high(dut.lock),
                  f"{result}, check {checked}, band {shown_band} of {band}, trim {shown_trim} of {trim}, "
                  f"{pins(dut)}")


# POWER-UP, TRIM, RECOVERY, MANUAL AND TIMEOUT AT TT

@cocotb.test()
async def bringup_tt(dut):
    loop = Loop(dut, "tt")
    # A table unlike the reset one shows that the driver's entries are the ones driven.
    table = [(trim_entry(band) + 1) % 16 for band in range(16)]
    device = attach(loop, trim_table=table)
    await loop.start()

    result = await call(device.power_up)
    status = device.status
    locked_us = (loop.lock_rises[0] - loop.release_ps) * 1e-6 if loop.lock_rises else None
    inside, target = loop.window(status["band"])
    locked = record("bringup_power_up", result == "ok" and high(dut.lock) and status["state"] == S_LOCKED
                    and inside and locked_us is not None and locked_us <= LOCK_LIMIT_US,
                    f"{result}, lock {locked_us} us after release, {device.status_reads()} STATUS reads, "
                    f"{status}, target {target:.1f} MHz inside {inside}")

    result, band, trim = await call(device.band_trim)
    record("bringup_trim", result == "ok" and trim == table[band] and band == int(dut.band.value)
           and trim == int(dut.trim.value),
           f"{result}, band {band}, trim {trim}, written entry {table[band]}, {pins(dut)}")

    # Recovery and the manual band need a lock to start from
    if locked:
        await recovery(loop, device)
        await manual(loop, device, band, (table[band] + 2) % 16)
    else:
        for name in ("bringup_recovery", "bringup_manual"):
            record(name, False, "power-up did not lock")

    # A poll limit far short of a search
    short = attach(loop, poll_limit=4)
    result = await call(short.power_up)
    record("bringup_timeout", result == "timeout" and short.status["state"] != S_LOCKED
           and not high(dut.lock) and short.status_reads() <= 2 * 4,
           f"{result}, {short.status_reads()} STATUS reads, {short.status}")


# TARGET OUTSIDE THE BANK

@cocotb.test()
async def bringup_unreachable(dut):
    loop = Loop(dut, "tt", ref_ps=8000)
    device = attach(loop)
    await loop.start()
    result = await call(device.power_up)
    status = device.status
    record("bringup_unreachable", result == "cal_fail" and status["state"] == S_FAIL
           and status["cal_fail"] == 1 and not loop.lock_rises and not high(dut.lock),
           f"{result} at 125 MHz, {status}, lock rises {len(loop.lock_rises)}")
