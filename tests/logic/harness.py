"""Plant, clocks, APB and result records around nahvel_ctrl in cocotb."""

import json
import os
import pathlib
import re

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from bringup import driver
from nahvel import plant

ROOT = pathlib.Path(__file__).resolve().parents[2]
VDD = {"tt": 1.8, "slow": 1.71, "fast": 1.89}
PCLK_PS = 20000
REF_PS = 10000

# Register map
CTRL = 0x00
STATUS = 0x04
COUNT = 0x08
WINDOW = 0x0C
TRIM = 0x40

# Sequencer states as read in STATUS
S_HOLD = 6
S_LOCKING = 7
S_LOCKED = 8
S_FAIL = 9


def high(signal):
    """A signal at logic 1; X, Z and 0 read as low."""
    return str(signal.value) == "1"


def now_ps():
    return get_sim_time("step")


def trim_entry(band):
    """Reset trim entry of a band, from the table that the RTL includes."""
    text = (ROOT / "rtl" / "nahvel_trim_table.svh").read_text()
    match = re.search(r"TRIM_RESET\s*=\s*64'h([0-9a-fA-F_]+)", text)
    if not match:
        raise plant.PlantError("rtl/nahvel_trim_table.svh holds no TRIM_RESET")
    return (int(match.group(1).replace("_", ""), 16) >> (4 * band)) & 15


def tuning(corner):
    return plant.load_tuning(ROOT / "tests" / "cases" / f"tuning_{corner}.json")[1]


# RESULTS

def record(name, passed, detail=""):
    """One check of the bench, appended to the file that benches/logic.py reads."""
    path = os.environ.get("NAHVEL_LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"check": name, "passed": bool(passed), "detail": str(detail)}) + "\n")
    return passed


def figure(name, value):
    path = os.environ.get("NAHVEL_LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"figure": name, "value": value}) + "\n")


# LOOP AROUND THE LOGIC

class Loop:
    """The logic, its clocks and the plant; fixed gives an open-loop divider (Hz, offset in s)."""

    def __init__(self, dut, corner="tt", ref_ps=REF_PS, fixed=None):
        self.dut = dut
        self.corner = corner
        self.table = tuning(corner)
        self.vdd = VDD[corner]
        self.plant = plant.Plant(plant.Oscillator(self.table, self.vdd), self.vdd)
        self.ref_ps = ref_ps
        self.fixed = fixed
        self.ref_clock = None
        self.ref_start_ps = 0
        self.release_ps = None
        self.late_count = 0
        self.lock_rises = []
        self.closing = {}

    # Clocks and reset
    async def start(self):
        dut = self.dut
        dut.presetn.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.late.value = 0
        dut.fdiv.value = 0
        dut.ref_clk.value = 0
        Clock(dut.pclk, PCLK_PS, unit="ps").start(start_high=False)
        self.start_reference()
        cocotb.start_soon(self.reference_side())
        cocotb.start_soon(self.divider())
        cocotb.start_soon(self.watch_lock())
        cocotb.start_soon(self.watch_closing())
        await Timer(100, "ns")
        dut.presetn.value = 1
        self.release_ps = now_ps()
        # The APB domain leaves reset on its second clock edge
        await Timer(4 * PCLK_PS, "ps")

    def start_reference(self):
        self.ref_clock = Clock(self.dut.ref_clk, self.ref_ps, unit="ps")
        self.ref_start_ps = now_ps()
        self.ref_clock.start(start_high=True)

    def stop_reference(self):
        self.ref_clock.stop()

    def read_outputs(self):
        dut, loop = self.dut, self.plant
        if dut.band.value.is_resolvable and dut.trim.value.is_resolvable:
            loop.band = int(dut.band.value)
            loop.trim = int(dut.trim.value)
        loop.preset = high(dut.preset)
        loop.en_cp = high(dut.en_cp)
        loop.en_pfd = high(dut.en_pfd)

    # Detector and filter: the late flag is sampled 1 ns after each reference edge
    async def reference_side(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            time = now_ps()
            self.plant.reference_edge(time * 1e-12)
            await Timer(round(plant.LATE_S * 1e12), "ps")
            self.plant.settle(now_ps() * 1e-12)
            self.read_outputs()
            late = self.plant.late(now_ps() * 1e-12)
            self.late_count += late
            dut.late.value = int(late)

    # Divider: both edges, none while en_vco or div_rstn is low
    async def divider(self):
        dut = self.dut
        while True:
            dut.fdiv.value = 0
            while not (high(dut.en_vco) and high(dut.div_rstn)):
                await First(RisingEdge(dut.en_vco), RisingEdge(dut.div_rstn))
            start = now_ps() * 1e-12
            self.read_outputs()
            self.plant.settle(start)
            if self.fixed:
                frequency, offset = self.fixed
                anchor = self.ref_start_ps * 1e-12 + offset
                cycles = int((start - anchor) * frequency) + 1
                edge = anchor + cycles / frequency
            else:
                edge = start + plant.CLOSING_S + plant.RATIO / self.plant.frequency()
            level = 0
            while True:
                wait = max(1, round(edge * 1e12) - now_ps())
                timer = Timer(wait, "ps")
                fired = await First(timer, FallingEdge(dut.div_rstn), FallingEdge(dut.en_vco))
                if fired is not timer:
                    break
                level ^= 1
                dut.fdiv.value = level
                self.read_outputs()
                if level:
                    self.plant.divider_edge(now_ps() * 1e-12)
                else:
                    self.plant.settle(now_ps() * 1e-12)
                if self.fixed:
                    edge += 0.5 / self.fixed[0]
                else:
                    edge += plant.RATIO / 2 / self.plant.frequency()

    async def watch_lock(self):
        while True:
            await RisingEdge(self.dut.lock)
            self.lock_rises.append(now_ps())

    async def watch_closing(self):
        """Times of each fall of preset and each rise of div_rstn and en_pfd."""
        dut = self.dut
        edges = {"preset": FallingEdge(dut.preset), "div_rstn": RisingEdge(dut.div_rstn),
                 "en_pfd": RisingEdge(dut.en_pfd)}
        while True:
            fired = await First(*edges.values())
            for name, edge in edges.items():
                if fired is edge:
                    self.closing.setdefault(name, []).append(now_ps())

    # APB
    async def access(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        value = dut.prdata.value
        error = int(dut.pslverr.value)
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        if data is None:
            return int(value), error
        return None, error

    async def read(self, address):
        return (await self.access(address))[0]

    async def write(self, address, data):
        await self.access(address, data)

    async def status(self):
        return driver.decode(await self.read(STATUS))

    async def wait_state(self, states, limit_us, step_us=0.25):
        """Poll STATUS until its state is one of states; None after limit_us."""
        for _ in range(int(limit_us / step_us)):
            await Timer(round(step_us * 1e6), "ps")
            status = await self.status()
            if status["state"] in states:
                return status
        return None

    async def wait_lock(self, limit_us):
        """Time in us from now until lock rises, or None."""
        begin = now_ps()
        timer = Timer(round(limit_us * 1e6), "ps")
        if high(self.dut.lock):
            return 0.0
        fired = await First(RisingEdge(self.dut.lock), timer)
        if fired is timer:
            return None
        return (now_ps() - begin) * 1e-6

    def window(self, code, ref_ps=None):
        """Whether 32 times the reference lies inside a code's tuning window."""
        target = plant.RATIO * 1e6 / (ref_ps or self.ref_ps)
        low, _, high = self.table[code]
        return low <= target <= high, target
