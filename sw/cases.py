# ------------------------------------------------------------------------------
# cases.py : bring-up cases on the model and their failure count
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from model.analog import COARSE_CODES, FINE_CODES
from model import fpc as fpc_rule
from sw.livqs import ModelPlatform

CORNERS = ("tt", "ss_hot", "ff_cold")
FAILED_TDC = ("UNDERFLOW", "OVERFLOW")

# a locked line within the specification's one-period row
ONE_PERIOD = (0.95, 1.05)

# reference cycles spent in standby before the exit
STANDBY_CYCLES = 64


@dataclass(frozen=True)
class Case:
    """One bring-up run. `statuses` are the status names accepted and
    `out_of_spec` the flag expected with them."""
    name: str
    kind: str
    mhz: int
    statuses: tuple
    out_of_spec: bool
    corners: tuple = CORNERS
    to_mhz: int = 0

    @property
    def accepted(self):
        return [status_text(status, self.out_of_spec) for status in self.statuses]

    @property
    def expected(self):
        return " or ".join(self.accepted)


@dataclass(frozen=True)
class Outcome:
    case: Case
    got: str
    message: str
    passed: bool

    def line(self):
        return (f"{self.case.name}: expected {self.case.expected}, got {self.got}, "
                f"{'pass' if self.passed else 'FAIL'}: {self.message}")


# ------------------------------------------------------------------------------
# Case table
# ------------------------------------------------------------------------------

CASES = (
    Case("lock_400", "lock", 400, ("OK",), False),
    Case("lock_533", "lock", 533, ("OK",), False),
    Case("change_533_to_400", "change", 533, ("OK",), False, to_mhz=400),
    Case("standby_533", "standby", 533, ("OK",), False),
    Case("out_of_range_300_ff_cold", "lock", 300, FAILED_TDC, True, corners=("ff_cold",)),
    Case("out_of_spec_300", "lock", 300, ("OUT_OF_SPEC",), True, corners=("tt", "ss_hot")),
    Case("out_of_range_100", "lock", 100, FAILED_TDC, True),
    Case("no_clock_533", "no_clock", 533, ("NO_CLOCK",), False),
)


def cases_at(corner, table=CASES):
    chosen = [case for case in table if corner in case.corners]
    if not chosen:
        raise ValueError(f"no bring-up case runs at corner {corner!r}")
    return chosen


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def status_text(name, out_of_spec):
    """A status name, with the out-of-spec flag where the name lacks it."""
    return name + (" +OUT_OF_SPEC" if out_of_spec and name != "OUT_OF_SPEC" else "")


def got_text(result):
    return status_text(result.name, result.out_of_spec)


def describe(result):
    """The codes a sequence read, which it fills whatever its status."""
    text = f"STATUS 0x{result.status_word:03X} after {result.cycles} reference cycles"
    return (f"TDC code {result.tdc_code}, FPC {result.fpc_even}/{result.fpc_odd}, "
            f"live {result.live.coarse}/{result.live.fine}, "
            f"published {result.published.coarse}/{result.published.fine}, " + text)


def code_problems(analog, code, mhz):
    """Why a published code read after lock is not a lock at `mhz` (empty
    when it is)."""
    coarse, fine = code
    if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
        return [f"code {coarse}/{fine} outside the line"]
    periods = analog.line_delay(coarse, fine) * mhz * 1e6
    if not ONE_PERIOD[0] <= periods <= ONE_PERIOD[1]:
        return [f"code {coarse}/{fine} gives a line of {periods:.3f} periods"]
    return []


def run(case, analog, library, rows):
    """Status text, message and the problems that fail the case beyond its status."""
    clock = case.kind != "no_clock"
    platform = ModelPlatform(analog, case.mhz, clock=clock)
    result = library.bringup(platform, case.mhz, rows)
    problems = []
    message = describe(result)

    if case.kind == "lock" and result.name == "OK":
        problems += code_problems(analog, result.published.pair(), case.mhz)

    elif case.kind == "change":
        if result.name != "OK":
            problems.append(f"first lock {result.name}")
        result = library.change_frequency(platform, case.to_mhz, rows)
        message = f"at {case.to_mhz} MHz " + describe(result)
        if result.name == "OK":
            problems += code_problems(analog, result.published.pair(), case.to_mhz)

    elif case.kind == "standby":
        if result.name != "OK":
            return got_text(result), message, [f"first lock {result.name}"]
        before = result.published.pair()
        entered = library.standby_enter(platform)
        platform.loop.run(STANDBY_CYCLES)
        _, held = library.read_codes(platform)
        result = library.standby_exit(platform)
        after = result.published.pair()
        message = (f"published {before[0]}/{before[1]} before, {held[0]}/{held[1]} held, "
                   f"{after[0]}/{after[1]} after, relock in {result.cycles} reference cycles")
        if entered.name != "OK":
            problems.append(f"standby entry {entered.name}")
        if not before == held == after:
            problems.append("published code moved")

    if platform.bus_errors:
        problems.append(f"bus errors {platform.bus_errors}")
    return got_text(result), message, problems


def judge(case, analog, library, rows):
    got, message, problems = run(case, analog, library, rows)
    passed = got in case.accepted
    passed = passed and not problems
    if problems:
        message += "; " + ", ".join(problems)
    return Outcome(case, got, message, passed)


def run_cases(analog, library, corner, table=CASES, rows=None):
    rows = fpc_rule.load_table() if rows is None else rows
    return [judge(case, analog, library, rows) for case in cases_at(corner, table)]


def failures(outcomes):
    """Cases whose result differs from the one expected."""
    if not outcomes:
        raise ValueError("no bring-up case was run")
    return sum(1 for outcome in outcomes if not outcome.passed)


# ------------------------------------------------------------------------------
# TDC reach
# ------------------------------------------------------------------------------

def lowest_in_range_mhz(analog, start=533, floor=1):
    """Lowest whole MHz at or below `start` down to which the TDC of the
    model finds a code in range at every whole MHz, or None when it finds
    none at `start`."""
    if fpc_rule.tdc_code(analog, 1e-6 / start) is None:
        return None
    mhz = start
    while mhz - 1 >= floor and fpc_rule.tdc_code(analog, 1e-6 / (mhz - 1)) is not None:
        mhz -= 1
    return mhz
