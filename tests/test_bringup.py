# ------------------------------------------------------------------------------
# test_bringup.py : C bring-up code through the ctypes layer on the model
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from model import fpc as fpc_rule
from model.analog import Analog
from model.control import STATUS
from sw import cases, livqs
from tests import model_tables

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rows():
    return fpc_rule.load_table()


@pytest.fixture(scope="module")
def tt_outcomes(tt, library, rows):
    return {outcome.case.name: outcome for outcome in cases.run_cases(tt, library, "tt", rows=rows)}


# ------------------------------------------------------------------------------
# Library and names
# ------------------------------------------------------------------------------

def test_missing_library_fails_clearly(tmp_path):
    with pytest.raises(livqs.BringupError, match="no bring-up library .* make sw"):
        livqs.Library(tmp_path / "liblivqs_bringup.so")


def test_library_that_is_not_one_fails(tmp_path):
    path = tmp_path / "liblivqs_bringup.so"
    path.write_text("not a library\n")
    with pytest.raises(livqs.BringupError, match="does not load"):
        livqs.Library(path)


def test_status_names(library):
    names = ["OK", "OUT_OF_SPEC", "UNDERFLOW", "OVERFLOW", "NO_CLOCK", "LOCK_TIMEOUT",
             "NULL_ARGUMENT", "BAD_FREQUENCY", "BAD_FPC_TABLE", "CODE_RANGE"]
    assert [library.status_name(code) for code in range(10)] == names
    assert list(livqs.STATUS_NAMES) == names
    assert library.status_name(10) == "UNKNOWN" and library.status_name(-1) == "UNKNOWN"


def test_out_of_spec_edges(library):
    assert [library.out_of_spec(mhz) for mhz in (399, 400, 533, 534, 100)] == \
        [True, False, False, True, True]


def test_fpc_pair_follows_the_rule(library, rows):
    for code in range(10):
        for mhz in range(280, 781, 3):
            pair, _ = library.fpc_pair(rows, code, mhz)
            assert pair == fpc_rule.fpc(code, mhz * 1e6, rows), (code, mhz)


def test_fpc_pair_interpolates_and_defaults(library):
    rows = [(3, 400, 410, 10, 20), (3, 430, 440, 20, 10)]
    assert library.fpc_pair(rows, 3, 405) == ((10, 20), True)
    assert library.fpc_pair(rows, 3, 420) == ((15, 15), True)
    assert library.fpc_pair(rows, 3, 500) == ((20, 10), True)
    assert library.fpc_pair(rows, 4, 405) == ((22, 22), False)


# ------------------------------------------------------------------------------
# Register layer
# ------------------------------------------------------------------------------

def test_stopped_reference_counts_pclk(tt):
    platform = livqs.ModelPlatform(tt, 100, clock=False)
    platform.wait(15)
    assert platform.read(STATUS) & 0x10 == 0
    platform.wait(1)
    assert platform.read(STATUS) & 0x10
    slow = livqs.ModelPlatform(tt, 400, clock=False)
    for _ in range(3):
        slow.wait(2)
    assert slow.idle_pclk == 1 and not slow.loop.cycles


def test_transfers_count_pclk_only_when_stopped(tt):
    stopped = livqs.ModelPlatform(tt, 533, clock=False)
    running = livqs.ModelPlatform(tt, 533)
    # 18 rising pclk edges from reset set NO_CLOCK, and a read sees the edges before it
    for platform in (stopped, running):
        words = [platform.read(STATUS) for _ in range(8)]
        platform.write(0x08, 0x1616)
        words.append(platform.read(STATUS))
        assert [word >> 4 & 1 for word in words] == [0] * 8 + [platform is stopped]
    assert (stopped.idle_pclk, running.idle_pclk) == (20, 0)


def test_running_reference_steps_the_loop(tt):
    platform = livqs.ModelPlatform(tt, 533)
    platform.wait(24)
    assert len(platform.loop.cycles) == 24 and platform.idle_pclk == 0
    platform.retune(400)
    platform.wait(1)
    assert platform.loop.cycles[-1].period == pytest.approx(2.5e-9)


def test_hook_error_reaches_python(tt, library):
    platform = livqs.ModelPlatform(tt, 533)

    def broken(offset):
        raise RuntimeError("bus down")
    platform.read = broken
    platform.hooks.read = livqs.READ(platform._guard(broken))
    with pytest.raises(livqs.BringupError, match="bus down"):
        library.bringup(platform, 533)


def test_bus_error_is_recorded(tt):
    platform = livqs.ModelPlatform(tt, 533)
    platform.write(0x14, 1)
    platform.read(0x3C)
    assert platform.bus_errors == [("write", 0x14, 1), ("read", 0x3C)]


# ------------------------------------------------------------------------------
# Sequences on the tt model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mhz, code", [(400, 4), (533, 2)])
def test_lock_from_reset(tt, library, rows, mhz, code):
    platform = livqs.ModelPlatform(tt, mhz)
    result = library.bringup(platform, mhz, rows)
    assert result.name == "OK" and not result.out_of_spec
    assert result.tdc_code == code
    assert (result.fpc_even, result.fpc_odd) == fpc_rule.fpc(code, mhz * 1e6, rows)
    assert result.cycles <= 512 + 64
    assert cases.code_problems(tt, result.published.pair(), mhz) == []
    assert platform.control.lock and not platform.bus_errors


def test_no_clock_is_named(tt, library):
    platform = livqs.ModelPlatform(tt, 533, clock=False)
    result = library.bringup(platform, 533)
    assert result.name == "NO_CLOCK" and platform.idle_pclk >= 16
    assert not platform.loop.cycles


def test_failure_outranks_out_of_spec(tt, library):
    result = library.bringup(livqs.ModelPlatform(tt, 100), 100)
    assert result.name == "OVERFLOW" and result.out_of_spec
    assert result.status_word & 0x8 and (result.status_word >> 8) & 7 == 5


def test_locked_out_of_spec_is_named(tt, library, rows):
    result = library.bringup(livqs.ModelPlatform(tt, 560), 560, rows)
    assert result.name == "OUT_OF_SPEC" and result.out_of_spec


def test_lock_timeout_is_named(library):
    # A replica 300 ps faster than the line loads coarse 0 at 1250 MHz, where
    # the shortest line is still 240 ps longer than a period, so every
    # decision reads late and LOCK never rises.
    base = model_tables.analog()
    analog = Analog(corner="synthetic", rise=base.rise, fall=base.fall,
                    tap_bounds=base.tap_bounds - 300e-12, detector_offset=base.detector_offset,
                    detector_sign=1, divider_delay=base.divider_delay,
                    divider_fall_delay=base.divider_fall_delay, early_delay=base.early_delay)
    platform = livqs.ModelPlatform(analog, 1250)
    result = library.bringup(platform, 1250)
    assert result.name == "LOCK_TIMEOUT" and result.out_of_spec
    assert result.published.pair() == (0, 0)
    # the bound runs from the ENABLE write, after the wait for Off
    assert 512 + 64 < result.cycles <= 512 + 64 + 48


# ------------------------------------------------------------------------------
# Case table
# ------------------------------------------------------------------------------

PASSING_AT_TT = ["lock_400", "lock_533", "change_533_to_400", "standby_533",
                 "out_of_range_100", "no_clock_533"]


def test_tt_cases(tt_outcomes):
    assert set(tt_outcomes) == set(PASSING_AT_TT) | {"out_of_spec_300"}
    for name in PASSING_AT_TT:
        assert tt_outcomes[name].passed, tt_outcomes[name].line()
    # published code of the tt table at 533 MHz, the lower of its dither pair
    assert tt_outcomes["standby_533"].message.count("2/11") == 3


def test_tt_300_mhz_locks_out_of_spec(tt_outcomes):
    assert tt_outcomes["out_of_spec_300"].passed, tt_outcomes["out_of_spec_300"].line()


def test_wrong_expectation_counts(tt, library, rows):
    right = cases.Case("lock", "lock", 533, ("OK",), False, corners=("tt",))
    wrong = cases.Case("lock_wrong", "lock", 533, ("LOCK_TIMEOUT",), False, corners=("tt",))
    flag = cases.Case("flag_wrong", "lock", 533, ("OK",), True, corners=("tt",))
    for table in ((right, wrong), (wrong, right)):
        outcomes = cases.run_cases(tt, library, "tt", table=table, rows=rows)
        assert cases.failures(outcomes) == 1
        assert [outcome.passed for outcome in outcomes] == [case is right for case in table]
    outcomes = cases.run_cases(tt, library, "tt", table=(flag,), rows=rows)
    assert cases.failures(outcomes) == 1 and outcomes[0].got == "OK"


def test_no_case_fails():
    with pytest.raises(ValueError, match="no bring-up case was run"):
        cases.failures([])
    with pytest.raises(ValueError, match="no bring-up case runs"):
        cases.cases_at("nokit_corner")


def test_every_corner_has_the_fixed_cases():
    for corner in cases.CORNERS:
        names = {case.name for case in cases.cases_at(corner)}
        assert {"lock_400", "lock_533", "out_of_range_100", "no_clock_533"} <= names
    assert [case.corners for case in cases.CASES if case.mhz == 300] == \
        [("ff_cold",), ("tt", "ss_hot")]


def test_code_problems_known_answers():
    analog = model_tables.analog()
    # line at 1/16: 4 * (350 + 72) + 40 = 1728 ps, one period at 578.7 MHz
    assert cases.code_problems(analog, (1, 16), 578.7) == []
    assert cases.code_problems(analog, (1, 16), 578.7 / 2)
    assert cases.code_problems(analog, (1, 16), 578.7 * 2)
    assert cases.code_problems(analog, (10, 0), 400)


def test_lowest_frequency_in_range():
    analog = model_tables.analog()
    # tap 10 turns at 4 * 1250 + 50 = 5050 ps, so 198 MHz overflows and 199 does not
    assert cases.lowest_in_range_mhz(analog) == 199
    assert cases.lowest_in_range_mhz(analog, start=2000) is None
