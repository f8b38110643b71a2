# ------------------------------------------------------------------------------
# livqs.py : ctypes register layer of the bring-up code on the model
# ------------------------------------------------------------------------------
import ctypes
import math
import numbers
from pathlib import Path

from model.control import Control
from model.loop import Loop

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "sw" / "liblivqs_bringup.so"

# the register block is specified for pclk at 100 MHz
PCLK_MHZ = 100.0

# rising pclk edges of one APB transfer (setup and access)
TRANSFER_PCLK = 2

STATUS_NAMES = ("OK", "OUT_OF_SPEC", "UNDERFLOW", "OVERFLOW", "NO_CLOCK", "LOCK_TIMEOUT",
                "NULL_ARGUMENT", "BAD_FREQUENCY", "BAD_FPC_TABLE", "CODE_RANGE")
ARGUMENT_ERRORS = ("NULL_ARGUMENT", "BAD_FREQUENCY", "BAD_FPC_TABLE")

# accepted requests and result message size, as in livqs.h
MIN_MHZ = 1
MAX_MHZ = 2000
MESSAGE_BYTES = 96
UINT_MAX = 2**32 - 1


class BringupError(RuntimeError):
    """A refused argument or a failed hook. `result` holds the C result of
    a call that the library refused, and is None otherwise."""

    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


# ------------------------------------------------------------------------------
# C types
# ------------------------------------------------------------------------------

READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)
RETUNE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint)


class PlatformHooks(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait", WAIT), ("context", ctypes.c_void_p)]


class FpcRow(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint) for name in
                ("tdc_code", "low_mhz", "high_mhz", "fpc_even", "fpc_odd")]


class Codes(ctypes.Structure):
    _fields_ = [("coarse", ctypes.c_uint), ("fine", ctypes.c_uint)]

    def pair(self):
        return self.coarse, self.fine


class Result(ctypes.Structure):
    _fields_ = [("status", ctypes.c_int), ("out_of_spec", ctypes.c_int),
                ("status_word", ctypes.c_uint32), ("mode", ctypes.c_uint),
                ("tdc_code", ctypes.c_uint), ("fpc_even", ctypes.c_uint),
                ("fpc_odd", ctypes.c_uint), ("live", Codes), ("published", Codes),
                ("cycles", ctypes.c_uint32), ("message", ctypes.c_char * MESSAGE_BYTES)]

    @property
    def name(self):
        return status_name(self.status)

    @property
    def text(self):
        return self.message.decode(errors="replace")


def status_name(status):
    return STATUS_NAMES[status] if 0 <= status < len(STATUS_NAMES) else "UNKNOWN"


# ------------------------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------------------------

def _whole(value, what):
    """An int from a whole, finite number that fits an unsigned int."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BringupError(f"{what} {value!r} is not a number")
    if not math.isfinite(value):
        raise BringupError(f"{what} {value!r} is not finite")
    if value != int(value):
        raise BringupError(f"{what} {value!r} is not a whole number")
    value = int(value)
    if not 0 <= value <= UINT_MAX:
        raise BringupError(f"{what} {value} does not fit an unsigned int")
    return value


def request_mhz(mhz):
    """A requested frequency as the C API takes it. Refused here, because
    ctypes would wrap a negative value and cut a large or fractional one."""
    if isinstance(mhz, numbers.Real) and not isinstance(mhz, bool) and math.isfinite(mhz) \
            and not MIN_MHZ <= mhz <= MAX_MHZ:
        raise BringupError(f"frequency {mhz!r} MHz is outside {MIN_MHZ} to {MAX_MHZ} MHz")
    return _whole(mhz, "frequency (MHz)")


def platform_mhz(mhz):
    if isinstance(mhz, bool) or not isinstance(mhz, numbers.Real) or not math.isfinite(mhz) \
            or not mhz > 0:
        raise BringupError(f"platform frequency {mhz!r} MHz is not positive and finite")
    return float(mhz)


# ------------------------------------------------------------------------------
# Platform on the model
# ------------------------------------------------------------------------------

class ModelPlatform:
    """Register hooks on the model of one corner. A register access is one
    bus cycle of the control model between two CLK0 edges, and a wait steps
    the loop by reference cycles. With the reference stopped a wait passes
    as pclk cycles at the programmed frequency, with no clk_ctrl edge, and
    every transfer adds its own pclk edges after it has been served."""

    def __init__(self, analog, mhz, clock=True, preset_high=False):
        self.analog = analog
        self.frequency_mhz = platform_mhz(mhz)
        self.clock = bool(clock)
        self.control = Control(preset_high=preset_high)
        self.loop = Loop(analog, self.control, lambda n: 1e-6 / self.frequency_mhz)
        self.bus_errors = []
        self.accesses = 0
        self.idle_pclk = 0
        self._pclk_owed = 0.0
        self._error = None

        self.hooks = PlatformHooks(READ(self._guard(self.read)), WRITE(self._guard(self.write)),
                                   WAIT(self._guard(self.wait)), None)
        self.retune_hook = RETUNE(self._guard(self.retune))

    def _guard(self, method):
        # ctypes drops an exception raised in a callback, so it is kept and
        # raised again once the C call returns
        def call(context, *arguments):
            if self._error is not None:
                return 0
            try:
                return method(*arguments)
            except BaseException as error:
                self._error = error
                return 0
        return call

    def check(self):
        if self._error is not None:
            error, self._error = self._error, None
            raise BringupError(f"platform hook failed: {error!r}") from error

    # hooks
    def read(self, offset):
        self.accesses += 1
        data, error = self.control.read_register(int(offset))
        if error:
            self.bus_errors.append(("read", int(offset)))
        self._transfer()
        return data

    def write(self, offset, value):
        self.accesses += 1
        if self.control.write_register(int(offset), int(value)):
            self.bus_errors.append(("write", int(offset), int(value)))
        self._transfer()

    def _transfer(self):
        # With the reference running the loop holds still during a transfer,
        # so its edges would only count towards a false NO_CLOCK.
        if not self.clock:
            self.idle_pclk += TRANSFER_PCLK
            self.control.idle(TRANSFER_PCLK)

    def wait(self, cycles):
        if self.clock:
            self.loop.run(int(cycles))
            return
        self._pclk_owed += int(cycles) * PCLK_MHZ / self.frequency_mhz
        whole = math.floor(self._pclk_owed)
        self._pclk_owed -= whole
        self.idle_pclk += whole
        self.control.idle(whole)

    def retune(self, mhz):
        self.frequency_mhz = platform_mhz(mhz)


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def _rows(rows):
    """The table for C. Each value must fit an unsigned int here, and the C
    code checks the fields."""
    rows = list(rows)
    table = (FpcRow * max(len(rows), 1))()
    for k, row in enumerate(rows):
        try:
            values = [_whole(value, f"FPC row {k} value") for value in row]
        except TypeError:
            raise BringupError(f"FPC row {k} {row!r} is not five counts") from None
        if len(values) != 5:
            raise BringupError(f"FPC row {k} {row!r} is not five counts")
        table[k] = FpcRow(*values)
    return table, len(rows)


class Library:
    """The bring-up code built by make sw."""

    def __init__(self, path=LIBRARY):
        path = Path(path)
        if not path.is_file():
            raise BringupError(f"no bring-up library {path}: build it with make sw")
        try:
            self.lib = ctypes.CDLL(str(path))
        except OSError as error:
            raise BringupError(f"bring-up library {path} does not load: {error}") from error
        lib = self.lib
        hooks = ctypes.POINTER(PlatformHooks)
        result = ctypes.POINTER(Result)
        rows = ctypes.POINTER(FpcRow)
        signatures = {
            "livqs_status_name": (ctypes.c_char_p, [ctypes.c_int]),
            "livqs_status_message": (ctypes.c_char_p, [ctypes.c_int]),
            "livqs_out_of_spec": (ctypes.c_int, [ctypes.c_uint]),
            "livqs_bringup": (ctypes.c_int, [hooks, ctypes.c_uint, rows, ctypes.c_size_t, result]),
            "livqs_change_frequency": (ctypes.c_int, [hooks, ctypes.c_uint, RETUNE, rows,
                                                      ctypes.c_size_t, result]),
            "livqs_reset_enable": (ctypes.c_int, [hooks, result]),
            "livqs_coarse_load": (ctypes.c_int, [hooks, result]),
            "livqs_wait_lock": (ctypes.c_int, [hooks, ctypes.c_uint32, result]),
            "livqs_standby_enter": (ctypes.c_int, [hooks, result]),
            "livqs_standby_exit": (ctypes.c_int, [hooks, result]),
            "livqs_read_codes": (ctypes.c_int, [hooks, ctypes.POINTER(Codes),
                                                ctypes.POINTER(Codes)]),
            "livqs_fpc_pair": (ctypes.c_int, [rows, ctypes.c_size_t, ctypes.c_uint, ctypes.c_uint,
                                              ctypes.POINTER(ctypes.c_uint),
                                              ctypes.POINTER(ctypes.c_uint),
                                              ctypes.POINTER(ctypes.c_int)]),
        }
        for name, (returns, arguments) in signatures.items():
            try:
                function = getattr(lib, name)
            except AttributeError:
                raise BringupError(f"bring-up library {path} lacks {name}") from None
            function.restype = returns
            function.argtypes = arguments

    def status_name(self, status):
        return self.lib.livqs_status_name(int(status)).decode()

    def status_message(self, status):
        return self.lib.livqs_status_message(int(status)).decode()

    def out_of_spec(self, mhz):
        return bool(self.lib.livqs_out_of_spec(request_mhz(mhz)))

    def fpc_pair(self, rows, tdc_code, mhz):
        table, count = _rows(rows)
        code, mhz = _whole(tdc_code, "TDC code"), request_mhz(mhz)
        even, odd, found = ctypes.c_uint(), ctypes.c_uint(), ctypes.c_int()
        status = self.lib.livqs_fpc_pair(table, count, code, mhz, ctypes.byref(even),
                                         ctypes.byref(odd), ctypes.byref(found))
        if status:
            raise BringupError(f"FPC pair refused: {self.status_name(status)}, "
                               f"{self.status_message(status)}")
        return (even.value, odd.value), bool(found)

    def _call(self, platform, function, *arguments):
        result = Result()
        function(ctypes.byref(platform.hooks), *arguments, ctypes.byref(result))
        platform.check()
        if result.name in ARGUMENT_ERRORS:
            raise BringupError(f"bring-up refused: {result.name}, {result.text}", result)
        return result

    def bringup(self, platform, mhz, rows=()):
        table, count = _rows(rows)
        return self._call(platform, self.lib.livqs_bringup, request_mhz(mhz), table, count)

    def change_frequency(self, platform, mhz, rows=()):
        table, count = _rows(rows)
        return self._call(platform, self.lib.livqs_change_frequency, request_mhz(mhz),
                          platform.retune_hook, table, count)

    def standby_enter(self, platform):
        return self._call(platform, self.lib.livqs_standby_enter)

    def standby_exit(self, platform):
        return self._call(platform, self.lib.livqs_standby_exit)

    def read_codes(self, platform):
        live, published = Codes(), Codes()
        self.lib.livqs_read_codes(ctypes.byref(platform.hooks), ctypes.byref(live),
                                  ctypes.byref(published))
        platform.check()
        return live.pair(), published.pair()
