# ------------------------------------------------------------------------------
# test_bringup_args.py : C bring-up API argument checks and failed results
# ------------------------------------------------------------------------------
import ctypes
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import fpc as fpc_rule
from model.control import CODE, CTRL, FPC, LIVE, PUB, STATUS
from sw import cases, livqs

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "sw" / "livqs.h"
SANITIZE = "-fsanitize=address,undefined -fno-sanitize-recover=all -fno-omit-frame-pointer"

# STATUS bits and the Locked mode
LOCKED = 3 << 8 | 1
OVERFLOW_BIT = 1 << 3
NO_CLOCK_BIT = 1 << 4
CODE_RANGE_BIT = 1 << 6

HOOKS = ("read", "write", "wait")
SEQUENCES = ("bringup", "change_frequency", "reset_enable", "coarse_load", "wait_lock",
             "standby_enter", "standby_exit")


@pytest.fixture(scope="module")
def sanitized(tmp_path_factory):
    """The library built by the Makefile's own rule with ASan and UBSan, and
    the environment that loads it into Python."""
    folder = tmp_path_factory.mktemp("sanitized")
    built = subprocess.run(["make", "-s", "sw", f"SW_DIR={folder}", f"SW_EXTRA={SANITIZE}"],
                           cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    runtime = subprocess.run(["gcc", "-print-file-name=libasan.so"], capture_output=True,
                             text=True).stdout.strip()
    assert os.path.isabs(runtime) and os.path.isfile(runtime), f"no ASan runtime: {runtime!r}"

    # Python itself leaks by ASan's count, so only the library's errors stop the run.
    environment = dict(os.environ, LD_PRELOAD=runtime, ASAN_OPTIONS="detect_leaks=0",
                       UBSAN_OPTIONS="print_stacktrace=1")
    return folder / "liblivqs_bringup.so", environment


@pytest.fixture(scope="module")
def rows():
    return fpc_rule.load_table()


def child(path, function, missing, kind="fake", environment=None):
    """One call in its own process, so a crash fails the case and not the run."""
    done = subprocess.run([sys.executable, "-m", "tests.capi_child", str(path), function, missing,
                           kind], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=environment)
    assert done.returncode == 0, \
        f"{function} without {missing}: exit {done.returncode}\n{done.stdout}{done.stderr[-3000:]}"
    return json.loads(done.stdout)


# ------------------------------------------------------------------------------
# NULL arguments, each in a subprocess
# ------------------------------------------------------------------------------

NULL_CASES = (
    [(function, "result", "") for function in SEQUENCES]
    + [(function, "platform", "platform is NULL") for function in SEQUENCES]
    + [(function, hook, f"platform {hook} hook is NULL") for function in SEQUENCES
       for hook in HOOKS]
    + [(function, "rows", "FPC rows are NULL with a count of 3")
       for function in ("bringup", "change_frequency")]
    + [("read_codes", missing, "") for missing in ("platform", "read", "write", "wait",
                                                    "outputs")]
    + [("fpc_pair", missing, "") for missing in ("rows", "fpc_even", "fpc_odd")]
)


@pytest.mark.parametrize("function, missing, message", NULL_CASES)
def test_null_argument_is_refused(library, function, missing, message):
    outcome = child(livqs.LIBRARY, function, missing)
    assert outcome["status"] == "NULL_ARGUMENT"
    assert outcome["accesses"] == 0
    if missing != "result" and function in SEQUENCES:
        assert outcome["result"] == "NULL_ARGUMENT" and outcome["message"] == message


@pytest.mark.parametrize("function, missing", [
    ("bringup", "result"), ("bringup", "wait"), ("change_frequency", "rows"),
    ("standby_exit", "platform"), ("read_codes", "outputs"), ("fpc_pair", "fpc_odd")])
def test_null_argument_under_sanitizers(sanitized, function, missing):
    path, environment = sanitized
    outcome = child(path, function, missing, environment=environment)
    assert outcome["status"] == "NULL_ARGUMENT" and outcome["accesses"] == 0


def test_sanitized_library_locks(sanitized):
    path, environment = sanitized
    outcome = child(path, "change_frequency", "nothing", "model", environment)
    assert outcome["status"] == "OK" and outcome["published"] == [2, 11]


def test_sanitizers_are_active(sanitized):
    # a NULL read in a child of the same environment must fail, and ASan must name it
    _, environment = sanitized
    done = subprocess.run([sys.executable, "-c", "import ctypes; ctypes.CDLL(None).strlen(None)"],
                          capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0 and "AddressSanitizer" in done.stderr


def test_child_refuses_an_unknown_argument(library):
    with pytest.raises(AssertionError, match="exit 2"):
        child(livqs.LIBRARY, "bringup", "no_such_argument")


# ------------------------------------------------------------------------------
# Optional pointers
# ------------------------------------------------------------------------------

def test_one_code_output_may_be_left_out(library):
    for missing in ("live", "published"):
        outcome = child(livqs.LIBRARY, "read_codes", missing, "model")
        assert outcome["status"] == "OK" and outcome[missing] == [0, 0]
        assert outcome["accesses"] == 1


def test_from_table_may_be_left_out(library):
    outcome = child(livqs.LIBRARY, "fpc_pair", "from_table")
    assert outcome["status"] == "OK" and outcome["fpc"] == [19, 21]


def test_retune_may_be_left_out(library):
    outcome = child(livqs.LIBRARY, "change_frequency", "retune", "model")
    assert outcome["status"] == "OK" and outcome["published"] == [2, 11]


def test_empty_table_may_be_null(library):
    even, odd, found = ctypes.c_uint(), ctypes.c_uint(), ctypes.c_int(-1)
    status = library.lib.livqs_fpc_pair(None, 0, 2, 533, ctypes.byref(even), ctypes.byref(odd),
                                        ctypes.byref(found))
    assert (status, even.value, odd.value, found.value) == (0, 22, 22, 0)


# ------------------------------------------------------------------------------
# Requested frequency in C
# ------------------------------------------------------------------------------

def raw_bringup(library, platform, mhz, rows=()):
    table, count = livqs._rows(rows)
    result = livqs.Result()
    status = library.lib.livqs_bringup(ctypes.byref(platform.hooks), mhz, table, count,
                                       ctypes.byref(result))
    platform.check()
    assert status == result.status
    return result


# 0xFFFFFFFF and 3567587328 are what ctypes made of -1 and 1e12
@pytest.mark.parametrize("mhz", [0, 2001, 0xFFFFFFFF, 3567587328])
def test_c_refuses_frequency(tt, library, mhz):
    platform = livqs.ModelPlatform(tt, 533)
    result = raw_bringup(library, platform, mhz)
    assert result.name == "BAD_FREQUENCY" and result.out_of_spec
    assert result.text == f"requested frequency {mhz} MHz is outside 1 to 2000 MHz"
    assert platform.accesses == 0 and result.cycles == 0

    result = livqs.Result()
    status = library.lib.livqs_change_frequency(ctypes.byref(platform.hooks), mhz,
                                                platform.retune_hook, None, 0,
                                                ctypes.byref(result))
    assert library.status_name(status) == "BAD_FREQUENCY" and platform.accesses == 0
    even, odd = ctypes.c_uint(), ctypes.c_uint()
    assert library.status_name(library.lib.livqs_fpc_pair(
        None, 0, 2, mhz, ctypes.byref(even), ctypes.byref(odd), None)) == "BAD_FREQUENCY"


@pytest.mark.parametrize("mhz, status", [(1, "OVERFLOW"), (2000, "UNDERFLOW")])
def test_c_accepts_frequency_edges(tt, library, mhz, status):
    result = raw_bringup(library, livqs.ModelPlatform(tt, mhz), mhz)
    assert result.name == status and result.out_of_spec


# ------------------------------------------------------------------------------
# Requested frequency in the ctypes layer
# ------------------------------------------------------------------------------

@pytest.fixture
def unreachable():
    """A library whose entry points fail the test if the layer calls them."""
    fresh = livqs.Library()

    def reached(*arguments):
        raise AssertionError("the value reached the C library")
    for name in ("livqs_bringup", "livqs_change_frequency", "livqs_fpc_pair",
                 "livqs_out_of_spec"):
        setattr(fresh.lib, name, reached)
    return fresh


@pytest.mark.parametrize("mhz, message", [
    (-1, "-1 MHz is outside 1 to 2000"), (0, "0 MHz is outside 1 to 2000"),
    (1e12, "1000000000000.0 MHz is outside 1 to 2000"), (2001, "2001 MHz is outside"),
    (400.5, "400.5 is not a whole number"), (float("nan"), "nan is not finite"),
    (float("inf"), "inf is not finite"), ("533", "'533' is not a number"),
    (None, "None is not a number"), (True, "True is not a number")])
def test_layer_refuses_frequency(tt, unreachable, mhz, message):
    platform = livqs.ModelPlatform(tt, 533)
    for call in (lambda: unreachable.bringup(platform, mhz),
                 lambda: unreachable.change_frequency(platform, mhz),
                 lambda: unreachable.fpc_pair([], 2, mhz),
                 lambda: unreachable.out_of_spec(mhz)):
        with pytest.raises(livqs.BringupError, match=re.escape(message)):
            call()
    assert platform.accesses == 0


def test_layer_takes_whole_numbers(tt, library, rows):
    assert [livqs.request_mhz(value) for value in (400, 400.0, np.int64(533), 1, 2000)] == \
        [400, 400, 533, 1, 2000]
    result = library.bringup(livqs.ModelPlatform(tt, 533), 533.0, rows)
    assert result.name == "OK"


@pytest.mark.parametrize("mhz", [0, -1, -0.0, float("nan"), float("inf"), "fast", None])
def test_platform_refuses_frequency(tt, mhz):
    with pytest.raises(livqs.BringupError, match=re.escape(f"platform frequency {mhz!r} MHz")):
        livqs.ModelPlatform(tt, mhz)
    platform = livqs.ModelPlatform(tt, 533)
    with pytest.raises(livqs.BringupError, match="not positive and finite"):
        platform.retune(mhz)
    assert platform.frequency_mhz == 533


# ------------------------------------------------------------------------------
# FPC table
# ------------------------------------------------------------------------------

def refused(library, tt, rows):
    platform = livqs.ModelPlatform(tt, 533)
    with pytest.raises(livqs.BringupError, match="BAD_FPC_TABLE") as caught:
        library.bringup(platform, 533, rows)
    assert platform.accesses == 0 and caught.value.result.out_of_spec == 0
    with pytest.raises(livqs.BringupError, match="BAD_FPC_TABLE"):
        library.fpc_pair(rows, 2, 533)
    return caught.value.result.text


@pytest.mark.parametrize("row, message", [
    ((2, 500, 540, 40, 21), "FPC row 0 has FPC_EVEN 40, outside 1 to 31"),
    ((2, 500, 540, 19, 32), "FPC row 0 has FPC_ODD 32, outside 1 to 31"),
    ((2, 500, 540, 0, 21), "FPC row 0 has FPC_EVEN 0, outside 1 to 31"),
    ((16, 500, 540, 19, 21), "FPC row 0 has TDC code 16, outside 0 to 15"),
    ((2, 540, 500, 19, 21), "FPC row 0 has a band of 540 to 500 MHz"),
    ((2, 0, 540, 19, 21), "FPC row 0 has a band of 0 to 540 MHz"),
    ((2, 500, 2001, 19, 21), "FPC row 0 has a band of 500 to 2001 MHz")])
def test_row_beyond_its_fields_is_refused(tt, library, row, message):
    assert refused(library, tt, [row]) == message


def test_first_bad_row_is_named_in_both_orders(tt, library):
    even = (2, 500, 540, 40, 21)
    odd = (3, 400, 420, 19, 33)
    assert refused(library, tt, [even, odd]) == "FPC row 0 has FPC_EVEN 40, outside 1 to 31"
    assert refused(library, tt, [odd, even]) == "FPC row 0 has FPC_ODD 33, outside 1 to 31"
    good = (1, 400, 420, 19, 21)
    assert refused(library, tt, [good, odd]) == "FPC row 1 has FPC_ODD 33, outside 1 to 31"


def test_field_edges_are_taken(tt, library):
    rows = [(15, 1, 2000, 1, 31), (2, 533, 533, 31, 1)]
    assert library.fpc_pair(rows, 2, 533) == ((31, 1), True)
    result = library.bringup(livqs.ModelPlatform(tt, 533), 533, rows)
    assert (result.fpc_even, result.fpc_odd) == (31, 1)


def test_table_longer_than_the_bound_is_refused(tt, library):
    platform = livqs.ModelPlatform(tt, 533)
    table = (livqs.FpcRow * 1025)(*[livqs.FpcRow(2, 500, 540, 19, 21)] * 1025)
    texts = {}
    for count in (1025, 1024):
        result = livqs.Result()
        library.lib.livqs_bringup(ctypes.byref(platform.hooks), 533, table, count,
                                  ctypes.byref(result))
        texts[result.name] = result.text
    assert texts == {"BAD_FPC_TABLE": "FPC table of 1025 rows is longer than 1024",
                     "OK": library.status_message(0)}


@pytest.mark.parametrize("row, message", [
    ((2, 500, 540, 2**32 + 40, 21), "does not fit an unsigned int"),
    ((2, 500, 540, -1, 21), "-1 does not fit an unsigned int"),
    ((2, 500, 540, 19.5, 21), "19.5 is not a whole number"),
    ((2, 500, 540, 19), "is not five counts"),
    ((2, 500, 540, 19, 21, 4), "is not five counts"),
    ((2, 500, 540, "19", 21), "'19' is not a number"),
    (None, "is not five counts")])
def test_garbled_row_is_refused_before_c(tt, unreachable, row, message):
    platform = livqs.ModelPlatform(tt, 533)
    with pytest.raises(livqs.BringupError, match=re.escape(message)):
        unreachable.bringup(platform, 533, [row])
    assert platform.accesses == 0


def test_pair_ignores_row_order(library, rows):
    # the nearest band below and above is picked whichever comes first
    table = [(3, 400, 410, 10, 20), (3, 430, 440, 20, 10), (3, 380, 390, 30, 30),
             (3, 460, 470, 2, 2)]
    for order in (table, table[::-1]):
        assert library.fpc_pair(order, 3, 420) == ((15, 15), True)
        assert library.fpc_pair(order, 3, 375) == ((30, 30), True)
    for mhz in (400, 466, 533):
        assert library.fpc_pair(rows[::-1], 2, mhz) == library.fpc_pair(rows, 2, mhz)


# ------------------------------------------------------------------------------
# Failed sequences fill their result
# ------------------------------------------------------------------------------

def registers(platform):
    """LIVE, PUB and the FPC pair as the bus reads them now."""
    live, published, fpc = (platform.read(address) for address in (LIVE, PUB, FPC))
    return ((live & 15, live >> 8 & 31), (published & 15, published >> 8 & 31),
            (fpc & 31, fpc >> 8 & 31))


def test_overflow_reports_the_codes_it_read(tt, library, rows):
    platform = livqs.ModelPlatform(tt, 100)
    result = library.bringup(platform, 100, rows)
    assert result.name == "OVERFLOW" and result.out_of_spec
    live, published, fpc = registers(platform)
    assert live == (9, 0) and result.live.pair() == live
    assert result.tdc_code == 9 and result.published.pair() == published
    assert (result.fpc_even, result.fpc_odd) == fpc == (22, 22)
    assert result.text == "the TDC pass found tap 10 set, so the reference is too slow for the line"


def test_underflow_reports_the_codes_it_read(tt, library, rows):
    platform = livqs.ModelPlatform(tt, 1500)
    result = library.bringup(platform, 1500, rows)
    assert result.name == "UNDERFLOW"
    live, published, _ = registers(platform)
    assert result.tdc_code == live[0] == 0
    assert result.live.pair() == live and result.published.pair() == published


def test_no_clock_reports_the_codes_it_read(tt, library, rows):
    platform = livqs.ModelPlatform(tt, 533)
    locked = library.bringup(platform, 533, rows)
    assert locked.name == "OK"
    platform.clock = False
    result = library.change_frequency(platform, 533, rows)
    assert result.name == "NO_CLOCK"
    assert result.published.pair() == locked.published.pair() == registers(platform)[1]
    assert (result.fpc_even, result.fpc_odd) == (locked.fpc_even, locked.fpc_odd)


def test_single_step_fills_its_result(tt, library):
    platform = livqs.ModelPlatform(tt, 100)
    result = livqs.Result()
    hooks = ctypes.byref(platform.hooks)
    assert library.status_name(library.lib.livqs_reset_enable(hooks, ctypes.byref(result))) == "OK"
    status = library.lib.livqs_coarse_load(hooks, ctypes.byref(result))
    assert library.status_name(status) == result.name == "OVERFLOW"
    assert result.tdc_code == 9 and result.live.pair() == (9, 0)
    assert result.text.startswith("the TDC pass found tap 10 set")


# ------------------------------------------------------------------------------
# Names, messages and the header
# ------------------------------------------------------------------------------

def defines(text):
    values = {}
    for name, value in re.findall(r"^#define\s+(LIVQS_\w+)\s+(\d+)u\s*$", text, re.M):
        values[name] = int(value)
    enum = re.search(r"enum livqs_status \{(.*?)\};", text, re.S)
    if not enum:
        raise ValueError("no enum livqs_status in the header")
    names = re.findall(r"LIVQS_(\w+)\s*=\s*(\d+)", enum.group(1))
    if not names:
        raise ValueError("enum livqs_status has no codes")
    return values, {int(code): name for name, code in names}


def test_layer_matches_the_header():
    values, codes = defines(HEADER.read_text())
    assert (values["LIVQS_MIN_MHZ"], values["LIVQS_MAX_MHZ"]) == (livqs.MIN_MHZ, livqs.MAX_MHZ)
    assert values["LIVQS_MESSAGE_BYTES"] == livqs.MESSAGE_BYTES
    assert [codes[code] for code in sorted(codes)] == list(livqs.STATUS_NAMES)
    assert sorted(codes) == list(range(len(codes)))
    assert ctypes.sizeof(livqs.Result) == 12 * 4 + livqs.MESSAGE_BYTES


def test_garbled_header_fails():
    with pytest.raises(ValueError, match="no enum"):
        defines("#define LIVQS_MIN_MHZ 1u\n")
    with pytest.raises(ValueError, match="no codes"):
        defines("enum livqs_status { };")


def test_every_status_has_its_own_message(library):
    messages = [library.status_message(code) for code in range(len(livqs.STATUS_NAMES))]
    assert all(messages) and len(set(messages)) == len(messages)
    assert max(len(message) for message in messages) < livqs.MESSAGE_BYTES
    assert library.status_message(len(messages)) == library.status_message(-1) \
        == "unknown status code"
    assert "1 to 2000 MHz" in library.status_message(7)
    assert library.status_name(7) == "BAD_FREQUENCY"


# ------------------------------------------------------------------------------
# Code load out of range
# ------------------------------------------------------------------------------

def fixed_status(word):
    """Hooks whose STATUS reads `word` and whose other registers read 0."""
    def read(context, offset):
        return word if offset == STATUS else 0
    hooks = livqs.PlatformHooks(livqs.READ(read), livqs.WRITE(lambda *arguments: None),
                                livqs.WAIT(lambda *arguments: None), None)
    return hooks


@pytest.mark.parametrize("word, name", [
    (LOCKED | CODE_RANGE_BIT, "CODE_RANGE"), (LOCKED, "OK"),
    (LOCKED | CODE_RANGE_BIT | OVERFLOW_BIT, "OVERFLOW"),
    (LOCKED | CODE_RANGE_BIT | NO_CLOCK_BIT, "NO_CLOCK")])
def test_code_range_known_answers(library, word, name):
    hooks = fixed_status(word)
    for call in (lambda result: library.lib.livqs_wait_lock(ctypes.byref(hooks), 64, result),
                 lambda result: library.lib.livqs_coarse_load(ctypes.byref(hooks), result)):
        result = livqs.Result()
        assert library.status_name(call(ctypes.byref(result))) == result.name == name
        assert result.text == library.status_message(livqs.STATUS_NAMES.index(name))


def load_code(platform, coarse, fine=0):
    """A software code load as a caller makes it: Off, CODE, then ENABLE."""
    platform.write(CTRL, 0)
    for _ in range(12):
        if platform.read(STATUS) >> 8 & 7 == 7:
            break
        platform.wait(8)
    else:
        raise AssertionError("the logic did not reach Off")
    platform.write(CODE, coarse | fine << 8 | 1 << 15)
    platform.write(CTRL, 1)


def load_and_lock(library, platform, coarse):
    load_code(platform, coarse)
    result = livqs.Result()
    hooks = ctypes.byref(platform.hooks)
    loaded = library.status_name(library.lib.livqs_coarse_load(hooks, ctypes.byref(result)))
    locked = library.status_name(library.lib.livqs_wait_lock(hooks, 576, ctypes.byref(result)))
    platform.check()
    return loaded, locked, result


def test_far_code_load_is_reported_in_both_orders(tt, library, rows):
    # the TDC code is 2 at 533 MHz at tt, so 3 is taken and 8 is not
    for order in ((3, 8), (8, 3)):
        platform = livqs.ModelPlatform(tt, 533)
        assert library.bringup(platform, 533, rows).tdc_code == 2
        for coarse in order:
            loaded, locked, result = load_and_lock(library, platform, coarse)
            expected = "CODE_RANGE" if coarse == 8 else "OK"
            assert (loaded, locked) == (expected, expected), (order, coarse)
            assert result.tdc_code == 2 and result.live.coarse in (2, 3)
            assert bool(result.status_word & CODE_RANGE_BIT) == (coarse == 8)


def test_change_after_a_far_load_reports_it(tt, library, rows):
    platform = livqs.ModelPlatform(tt, 533)
    library.bringup(platform, 533, rows)
    load_and_lock(library, platform, 8)
    result = library.change_frequency(platform, 400, rows)
    assert result.name == "CODE_RANGE" and not result.out_of_spec and result.tdc_code == 4
    assert cases.code_problems(tt, result.published.pair(), 400) == []

    # CODE_RANGE ranks above OUT_OF_SPEC, and the flag still tells the range
    result = library.change_frequency(platform, 560, rows)
    assert result.name == "CODE_RANGE" and result.out_of_spec

    # a start from reset clears CODE_LOAD, so it never meets the flag
    result = library.bringup(platform, 533, rows)
    assert result.name == "OK" and not result.status_word & CODE_RANGE_BIT


def test_change_after_a_near_load_is_ok(tt, library, rows):
    platform = livqs.ModelPlatform(tt, 533)
    library.bringup(platform, 533, rows)
    load_and_lock(library, platform, 4)
    result = library.change_frequency(platform, 400, rows)
    assert result.name == "OK" and result.tdc_code == 4
