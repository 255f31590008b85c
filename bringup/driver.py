"""ctypes binding of the bring-up driver, for the tests that run it against a register block."""

import ctypes
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "bringup" / "libnahvel_bringup.so"
BANDS = 16

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)


class Device(ctypes.Structure):
    _fields_ = [
        ("read", READ),
        ("write", WRITE),
        ("context", ctypes.c_void_p),
        ("settle", ctypes.c_uint8),
        ("first", ctypes.c_uint8),
        ("lock_cycles", ctypes.c_uint8),
        ("tolerance", ctypes.c_uint8),
        ("trim_table", ctypes.POINTER(ctypes.c_uint8)),
        ("poll_limit", ctypes.c_uint32),
        ("hold_reads", ctypes.c_uint32),
        ("status", ctypes.c_uint32),
    ]


def load(path=LIBRARY):
    """The compiled driver; a missing library raises FileNotFoundError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no bring-up library at {path} (make bringup)")
    library = ctypes.CDLL(str(path))
    device = ctypes.POINTER(Device)
    number = ctypes.POINTER(ctypes.c_uint)
    for name, arguments in (("nahvel_power_up", [device]), ("nahvel_wait_lock", [device]),
                            ("nahvel_band_trim", [device, number, number]),
                            ("nahvel_manual", [device, ctypes.c_uint, ctypes.c_uint]),
                            ("nahvel_service", [device, ctypes.POINTER(ctypes.c_int)])):
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = ctypes.c_int
    library.nahvel_result_name.argtypes = [ctypes.c_int]
    library.nahvel_result_name.restype = ctypes.c_char_p
    return library


def decode(status):
    return {
        "lock": status & 1,
        "lost": (status >> 1) & 1,
        "ref_lost": (status >> 2) & 1,
        "cal_fail": (status >> 3) & 1,
        "band": (status >> 4) & 15,
        "trim": (status >> 8) & 15,
        "state": (status >> 12) & 15,
    }


class Driver:
    """The C driver on a register block reached through read(address) -> (value, error) and
    write(address, value) -> error, where error is nonzero for a slave error."""

    def __init__(self, read, write, settle=32, first=128, lock_cycles=64, tolerance=4,
                 trim_table=None, poll_limit=1000, hold_reads=16, library=LIBRARY):
        self.library = load(library)
        self.bus_read, self.bus_write = read, write
        self.failure = None
        self.accesses = []

        # The callbacks and the table must outlive every call, so they are kept here.
        self.read_callback = READ(self.on_read)
        self.write_callback = WRITE(self.on_write)
        self.table = None
        if trim_table is not None:
            if len(trim_table) != BANDS:
                raise ValueError(f"a trim table holds {BANDS} entries, not {len(trim_table)}")
            self.table = (ctypes.c_uint8 * BANDS)(*trim_table)
        self.device = Device(self.read_callback, self.write_callback, None, settle, first,
                             lock_cycles, tolerance, self.table, poll_limit, hold_reads, 0)

    # Callbacks: an exception cannot cross the C frames, so it is kept and raised on return
    def on_read(self, context, address, value):
        try:
            data, error = self.bus_read(address)
            self.accesses.append(("read", address, data))
            value[0] = data & 0xFFFFFFFF
            return int(bool(error))
        except BaseException as failure:
            self.failure = self.failure or failure
            return 1

    def on_write(self, context, address, data):
        try:
            error = self.bus_write(address, data)
            self.accesses.append(("write", address, data))
            return int(bool(error))
        except BaseException as failure:
            self.failure = self.failure or failure
            return 1

    def finish(self, result):
        if self.failure is not None:
            failure, self.failure = self.failure, None
            raise failure
        return self.library.nahvel_result_name(result).decode()

    @property
    def status(self):
        return decode(self.device.status)

    def status_reads(self):
        return sum(kind == "read" and address == 0x04 for kind, address, _ in self.accesses)

    # Driver calls, each returning the result's name
    def power_up(self):
        return self.finish(self.library.nahvel_power_up(ctypes.byref(self.device)))

    def wait_lock(self):
        return self.finish(self.library.nahvel_wait_lock(ctypes.byref(self.device)))

    def band_trim(self):
        band, trim = ctypes.c_uint(99), ctypes.c_uint(99)
        result = self.library.nahvel_band_trim(ctypes.byref(self.device), ctypes.byref(band), ctypes.byref(trim))
        return self.finish(result), band.value, trim.value

    def manual(self, band, trim):
        return self.finish(self.library.nahvel_manual(ctypes.byref(self.device), band, trim))

    def service(self):
        cause = ctypes.c_int(-1)
        result = self.library.nahvel_service(ctypes.byref(self.device), ctypes.byref(cause))
        return self.finish(result), self.library.nahvel_result_name(cause.value).decode()
