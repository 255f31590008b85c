import subprocess

import pytest

from bringup import driver

CTRL, STATUS, WINDOW, TRIM = 0x00, 0x04, 0x0C, 0x40
TABLE = [(3 * band + 1) % 16 for band in range(16)]


@pytest.fixture(scope="module", autouse=True)
def library():
    subprocess.run(["make", "-s", "bringup"], cwd=driver.ROOT, check=True)


class Block:
    """Register block whose sequencer moves one state a STATUS read; ending is locked, failed or stuck."""

    def __init__(self, ending="locked", band=8, trim=None):
        self.ending, self.band, self.trim = ending, band, trim
        self.registers = {CTRL: 0x9, WINDOW: 0x04408020, **{TRIM + 4 * i: 0 for i in range(16)}}
        self.state, self.lost, self.ref_lost_reads = 1, 0, 0
        self.writes = []

    def status(self):
        control = self.registers[CTRL]
        if not control & 1:
            self.state = 0
        elif self.ending == "stuck":
            self.state = 4
        elif self.state < 8:
            self.state += 1
            if self.state == 8 and self.ending == "failed":
                self.state = 9
        lock = self.state == 8 and not self.ref_lost_reads
        manual = control & 4
        band = (control >> 4) & 15 if manual else self.band
        trim = (control >> 8) & 15 if manual else self.registers[TRIM + 4 * band]
        if self.trim is not None:
            trim = self.trim
        ref_lost = int(self.ref_lost_reads > 0)
        self.ref_lost_reads = max(0, self.ref_lost_reads - 1)
        return (lock | self.lost << 1 | ref_lost << 2 | (self.state == 9) << 3 | band << 4 | trim << 8
                | self.state << 12)

    def read(self, address):
        if address == STATUS:
            return self.status(), 0
        if address not in self.registers:
            return 0, 1
        return self.registers[address], 0

    def write(self, address, value):
        self.writes.append((address, value))
        if address == STATUS:
            self.lost &= ~(value >> 1) & 1
        elif address == CTRL:
            self.registers[CTRL] = value & ~2
            if value & 2:
                self.state = 3
        elif address in self.registers:
            self.registers[address] = value & (0xF if address >= TRIM else 0x1FFFFFFF)
        else:
            return 1
        return 0


def make(block, **settings):
    return driver.Driver(block.read, block.write, **{"poll_limit": 50, "hold_reads": 4, **settings})


def test_power_up_programs_and_locks():
    block = Block()
    device = make(block, settle=1, first=2, lock_cycles=3, tolerance=4, trim_table=TABLE)
    assert device.power_up() == "ok"
    assert block.registers[WINDOW] == 0x04030201
    assert [block.registers[TRIM + 4 * band] for band in range(16)] == TABLE
    assert block.writes[0] == (CTRL, 0) and block.writes[-1] == (CTRL, 0x9)
    assert (STATUS, 2) in block.writes
    assert device.band_trim() == ("ok", 8, TABLE[8])


def test_unreachable_is_cal_fail_and_stuck_is_timeout_after_the_limit():
    assert make(Block("failed")).power_up() == "cal_fail"
    device = make(Block("stuck"), poll_limit=7)
    assert device.power_up() == "timeout"
    assert device.status_reads() == 1 + 7


def test_band_trim_mismatch_and_manual():
    block = Block(trim=TABLE[8])
    device = make(block, trim_table=TABLE[::-1])
    assert device.power_up() == "ok"
    assert device.band_trim() == ("mismatch", 8, TABLE[8])

    block = Block(band=5)
    device = make(block)
    assert device.manual(11, 2) == "ok"
    assert block.writes[0] == (CTRL, 0x2BD) and block.writes[1] == (CTRL, 0x2BF)
    assert device.band_trim() == ("ok", 11, 2)
    block.trim = 3
    assert device.band_trim() == ("mismatch", 11, 3)


def test_service_recovers_after_the_reference():
    block = Block()
    device = make(block)
    assert device.power_up() == "ok"
    assert device.service() == ("ok", "ok")
    block.writes.clear()
    block.lost, block.ref_lost_reads = 1, 5
    assert device.service() == ("ok", "ref_lost")
    assert block.writes == [(STATUS, 2), (CTRL, 0xB)]
    assert block.ref_lost_reads == 0 and block.lost == 0

    block.lost, block.ref_lost_reads = 1, 100
    assert device.service() == ("ref_lost", "ref_lost")
    block.lost, block.ref_lost_reads = 1, 0
    assert device.service() == ("ok", "lost")


def test_loss_during_hold_is_lost():
    block = Block()
    device = make(block)
    assert device.power_up() == "ok"
    block.lost = 1
    assert device.wait_lock() == "lost"


def test_bus_faults_and_bad_settings():
    block = Block()
    device = driver.Driver(lambda address: (0, 1), block.write, poll_limit=5)
    assert device.power_up() == "bus_error"

    def broken(address):
        raise RuntimeError("bus model crashed")
    with pytest.raises(RuntimeError):
        driver.Driver(broken, block.write, poll_limit=5).power_up()

    block = Block()
    assert make(block, tolerance=32).power_up() == "bad_argument"
    assert make(block, trim_table=[16] + TABLE[1:]).power_up() == "bad_argument"
    assert make(block, poll_limit=0).power_up() == "bad_argument"
    assert make(block).manual(16, 0) == "bad_argument"
    assert block.writes == []


def test_missing_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        driver.load(tmp_path / "libnahvel_bringup.so")
