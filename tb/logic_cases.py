# ------------------------------------------------------------------------------
# logic_cases.py : cocotb cases of dll_logic around the loop model
# ------------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.task import bridge

# The model package and this folder go in front, because the caller's path
# may hold benches/, where model.py shares the package's name.
HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from logic_harness import RtlControl, apb  # noqa: E402
from model import fpc as fpc_rule  # noqa: E402
from model.analog import Analog  # noqa: E402
from model.control import (COARSE_MAX, FINE_MAX, FPC_RESET, LIVE, MODE_CALIBRATE,  # noqa: E402
                           MODE_FAULT, MODE_LOCKED, MODE_OFF, MODE_PRESET, MODE_RECALIBRATE,
                           MODE_SEARCH, MODE_STANDBY, NO_CLOCK_EDGES, PUB, STATUS, Control,
                           boundary_fpc, load_far)
from model.loop import Loop, lock_falls  # noqa: E402

LOCK_LIMIT = 512
RUN_LIMIT = 1024
HOLD_CONTROL = 64
QUIET_CONTROL = 200
RELOCK_LIMIT = 32

# started in lock, the TDC pass takes control edges 4 to 6, Search begins
# on the seventh, and LOCK rises at the first reversal: the first decision
# comes on the eighth control edge and a reversal by the tenth
SEARCH_EDGE = 7
START_LOCK_CONTROL = 11
POWER_CONTROL = 256
STANDBY_CYCLES = 64
STOP_PCLK = 40

RESET_FIELDS = (FPC_RESET, FPC_RESET)

# control cycles after a bus reset before FPC is read back, and in Off
# after an rst_n pulse
BUS_SETTLE_CONTROL = 8
OFF_CONTROL = 16

# drift: one fine step of the line in this many reference cycles, over this
# many fine steps, so the ramps cross a carry of the fine range
DRIFT_CYCLES = 128
DRIFT_STEPS = 40

# carries across both parities: from reset at fine steps above the TDC
# code's fine 0, as (steps of PARITY_CYCLES, fine steps) points from
# PARITY_START, down across the boundary below and up across the one above
PARITY_START = 640
PARITY_CYCLES = 64
PARITY_RAMP = ((0, 2), (4, -2), (40, 34), (72, 2))
CARRY_STEPS = 2

# line move of a carry against the analog model, in fine steps
CARRY_MATCH = 0.01

# A read returns the snapshot taken at a rising edge, of the code set at
# the edge before, and the next snapshot follows two edges later.
WORD_AGE = 5
RESET_WORD_EDGES = 6

# software acts one reference cycle after a falling clk_ctrl edge, where the
# next rising edge is furthest away
SLOT = 5


# ------------------------------------------------------------------------------
# Run set-up
# ------------------------------------------------------------------------------

def analog():
    path = os.environ.get("LOGIC_ANALOG")
    if not path:
        raise RuntimeError("LOGIC_ANALOG names no analog model")
    return Analog.from_json(path)


def record(name, failures, rtl, figures=None):
    """One line of the results file, which benches/logic.py counts."""
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise RuntimeError("LOGIC_RESULTS names no results file")
    entry = {"case": name, "failures": failures, **rtl.report(), "figures": figures or {}}
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


async def closed(dut, model, preset_high, period, longest=None, pclk_ps=None, code=None,
                 fpc=None):
    """dll_logic from reset, closed around the analog model; with `code`,
    started in lock there through the software code load."""
    first = period(0) if callable(period) else period
    rtl = RtlControl(dut, preset_high, longest or first, pclk_ps)
    await rtl.start(first, code, fpc)
    loop = Loop(model, rtl, period)
    rtl.loop = loop
    return rtl, loop


async def finish(name, rtl, failures, figures=None):
    if rtl.mismatches:
        failures.append(f"{rtl.mismatches} differences from the cycle model: "
                        + "; ".join(rtl.details[:3]))
    if rtl.bus_late:
        failures.append(f"{rtl.bus_late} bus accesses too close to a clk_ctrl edge")
    record(name, failures, rtl, figures)
    assert not failures, "; ".join(failures)


# ------------------------------------------------------------------------------
# Software and checks, run in the loop thread
# ------------------------------------------------------------------------------

def rule_fpc(model, frequency):
    """(FPC_EVEN, FPC_ODD) whose carries in lock stray least on the fitted
    model, or None where the TDC finds no code at that frequency."""
    return fpc_rule.rule_pair([model], 1 / frequency)


class Software:
    """Bring-up steps made in the bus slots, one access a slot: once the
    mode reads search, the coarse code that the TDC loaded is read, and
    both FPC fields from the table of model/fpc.py for that code and the
    frequency are written in the next slot."""

    def __init__(self, loop, frequency, rows=None):
        self.loop = loop
        self.frequency = frequency
        self.rows = fpc_rule.load_table() if rows is None else rows
        self.restart()

    def restart(self, frequency=None):
        self.frequency = frequency or self.frequency
        self.searching = False
        self.code = None
        self.fpc = None
        self.pending = None

    def slot(self):
        if self.fpc is not None:
            return
        if self.pending is not None:
            self.loop.write("fpc", self.pending)
            self.fpc, self.pending = self.pending, None
        elif self.searching:
            self.code = self.loop.read("coarse")
            self.pending = fpc_rule.fpc(self.code, self.frequency, self.rows)
        else:
            self.searching = self.loop.read("mode") == MODE_SEARCH


def run(loop, cycles, software=None, stop=None):
    """Steps the loop, with the software in its slots."""
    for _ in range(int(cycles)):
        loop.step()
        if loop.n % 8 == SLOT and software is not None:
            software.slot()
        if stop is not None and stop(loop):
            break


def to_slot(loop):
    """Steps to the next bus slot, where one access fits."""
    run(loop, 1)
    while loop.n % 8 != SLOT:
        run(loop, 1)


def lock_from_reset(loop, software):
    """Runs until LOCK and then the hold; returns reference cycles to LOCK."""
    run(loop, RUN_LIMIT, software, stop=lambda item: item.lock_time is not None)
    if loop.lock_time is None:
        return None
    run(loop, 8 * HOLD_CONTROL, software)
    return loop.lock_cycles()




def line_periods(cycles):
    values = [cycle.line_delay / cycle.period for cycle in cycles if cycle.line_delay == cycle.line_delay]
    return sum(values) / len(values) if values else float("nan")


def held_codes(cycles):
    return sorted({(cycle.coarse, cycle.fine) for cycle in cycles})


def foreign_reads(reads, history, window_ps):
    """Reads of LIVE or PUB whose code the logic did not hold, as one word,
    at a rising edge up to window_ps before the read, and the count of
    distinct codes read while the codes moved.

    reads holds (time ps, address, coarse, fine) and history (time ps,
    coarse, fine, coarse_pub, fine_pub) after each rising edge."""
    bad = 0
    moving = set()
    for at, address, coarse, fine in reads:
        if address not in (LIVE, PUB):
            raise ValueError(f"read of 0x{address:02x} is not of a code register")
        column = 1 if address == LIVE else 3
        codes = {(entry[column], entry[column + 1]) for entry in history
                 if at - window_ps <= entry[0] <= at}

        # The shadow holds its reset word until the first snapshot, which
        # waits for the reset and request synchronisers (two edges each).
        if sum(1 for entry in history if entry[0] <= at) < RESET_WORD_EDGES:
            codes.add((0, 0))
        if (coarse, fine) not in codes:
            bad += 1
        if len(codes) > 1:
            moving.add((address, coarse, fine))
    return bad, len(moving)


def tdc_loaded(rtl):
    """Coarse code of the first edge that left Calibrate."""
    for (_, coarse, fine, _, _), mode in zip(rtl.history, rtl.modes):
        if mode not in (MODE_PRESET, MODE_CALIBRATE, MODE_RECALIBRATE):
            return coarse
    return None


def check_lock(loop, rtl, since, limit=LOCK_LIMIT, loss=False):
    """Failures of a lock from `since` (s) and its hold; `loss` when the
    sticky LOSS flag is expected from a lock lost before."""
    failures = []
    later = [rise for rise in loop.lock_rises if rise > since]
    if not later:
        return ["no LOCK"], None
    cycles = (later[0] - since) / loop._period(0)
    if cycles > limit:
        failures.append(f"LOCK after {cycles:.0f} reference cycles, over {limit}")
    after = [cycle for cycle in loop.cycles if cycle.time > later[0]]
    if lock_falls(after):
        failures.append(f"LOCK fell {lock_falls(after)} times in the hold")
    if rtl.underflow or rtl.overflow:
        failures.append("a range flag is set")
    if rtl.loss != int(loss):
        failures.append(f"LOSS reads {rtl.loss}")
    periods = line_periods(after[-8 * HOLD_CONTROL:])
    if not 0.95 <= periods <= 1.05:
        failures.append(f"line holds {periods:.3f} periods")
    return failures, cycles


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

async def lock_case(dut, name, frequency, preset_high):
    model = analog()
    rtl, loop = await closed(dut, model, preset_high, 1 / frequency)
    software = Software(loop, frequency)

    def body():
        lock_from_reset(loop, software)

    await bridge(body)()
    failures, cycles = check_lock(loop, rtl, loop.release)
    expected = fpc_rule.tdc_code(model, 1 / frequency)
    if rtl.coarse_pub is not None and expected is not None and abs(expected - rtl.coarse_pub) > 1:
        failures.append(f"TDC code {expected} is {abs(expected - rtl.coarse_pub)} steps from "
                        f"the published coarse code")
    await finish(name, rtl, failures, {
        "lock_cycles": cycles, "tdc_code": expected, "published": [rtl.coarse_pub, rtl.fine_pub],
        "hold": held_codes(loop.cycles[-8 * HOLD_CONTROL:]),
        "periods": line_periods(loop.cycles[-8 * HOLD_CONTROL:]), "fpc": list(rtl.fpc)})


@cocotb.test()
async def lock_533_low(dut):
    await lock_case(dut, "lock_533_low", 533e6, False)


@cocotb.test()
async def lock_533_high(dut):
    await lock_case(dut, "lock_533_high", 533e6, True)


@cocotb.test()
async def lock_400_low(dut):
    await lock_case(dut, "lock_400_low", 400e6, False)


@cocotb.test()
async def lock_400_high(dut):
    await lock_case(dut, "lock_400_high", 400e6, True)


@cocotb.test()
async def high_preset_476(dut):
    await lock_case(dut, "high_preset_476", 476e6, True)


async def drift_case(dut, name, sign):
    """Lock at 533 MHz, 200 control cycles with no drift, then a slow ramp
    of the period by DRIFT_STEPS fine steps of the locked code."""
    model = analog()
    base = 1 / 533e6
    code = fpc_rule.tdc_code(model, base)
    step = model.fine_step(code if code is not None else 0)
    span = DRIFT_STEPS * step * sign
    state = {"start": None}

    def period(n):
        start = state["start"]
        if start is None or n < start:
            return base
        return base + span * min(1.0, (n - start) / (DRIFT_CYCLES * DRIFT_STEPS))

    longest = base + max(span, 0.0)
    rtl, loop = await closed(dut, model, False, period, longest)
    software = Software(loop, 533e6)
    figures = {}

    def body():
        run(loop, RUN_LIMIT, software, stop=lambda item: item.lock_time is not None)
        if loop.lock_time is None:
            return
        run(loop, 8 * QUIET_CONTROL, software)
        figures["quiet_drops"] = lock_falls([c for c in loop.cycles if c.time > loop.lock_time])
        state["start"] = loop.n
        run(loop, DRIFT_CYCLES * DRIFT_STEPS + 8 * HOLD_CONTROL, software)

    await bridge(body)()
    failures = []
    if loop.lock_time is None:
        failures.append("no LOCK before the drift")
    else:
        if figures["quiet_drops"]:
            failures.append(f"LOCK fell {figures['quiet_drops']} times with no drift")
        ramp = loop.cycles[state["start"]:]
        figures["ramp_drops"] = lock_falls(ramp)
        figures["carries"] = len({cycle.coarse for cycle in ramp}) - 1
        figures["periods_end"] = line_periods(loop.cycles[-8 * HOLD_CONTROL:])
        figures["codes"] = [held_codes(ramp[:8])[0], held_codes(loop.cycles[-16:])[0]]
        if figures["ramp_drops"] or not all(cycle.lock for cycle in ramp):
            failures.append(f"LOCK fell {figures['ramp_drops']} times in the drift")
        if rtl.loss:
            failures.append("LOSS set in the drift")
        if not 0.99 <= figures["periods_end"] <= 1.01:
            failures.append(f"line holds {figures['periods_end']:.4f} periods after the drift")
    await finish(name, rtl, failures, figures)


def model_lock_code(model, frequency):
    """Published code of the analog model alone in lock from reset, with FPC
    from the table for its TDC code."""
    code = fpc_rule.tdc_code(model, 1 / frequency)
    fpc = None if code is None else fpc_rule.fpc(code, frequency)
    control = Control()
    if fpc is not None:
        control.write("fpc", fpc)
    alone = Loop(model, control, 1 / frequency)
    alone.run(RUN_LIMIT, stop=lambda item: item.lock_time is not None)
    alone.run(8 * HOLD_CONTROL)
    if alone.lock_time is None:
        return None, fpc
    return (control.coarse_pub, control.fine_pub), fpc


@cocotb.test()
async def start_in_lock(dut):
    """CODE written in reset: no excursion from the load code through the
    TDC pass, CODE_RANGE clear, LOCK at the first reversal and held."""
    model = analog()
    code, fpc = model_lock_code(model, 533e6)
    assert code is not None, "the analog model alone does not lock at 533 MHz"
    rtl, loop = await closed(dut, model, False, 1 / 533e6, code=code, fpc=fpc)
    released = (rtl.coarse, rtl.fine, rtl.upd)

    status = {}

    def body():
        run(loop, 8 * START_LOCK_CONTROL, stop=lambda item: item.lock_time is not None)
        if loop.lock_time is not None:
            run(loop, 8 * HOLD_CONTROL)
        to_slot(loop)
        status.update(rtl.read_fields(STATUS))

    await bridge(body)()
    searching = [index for index, mode in enumerate(rtl.modes)
                 if mode in (MODE_SEARCH, MODE_LOCKED)]
    first = searching[0] if searching else len(rtl.modes)
    before = {(entry[1], entry[2]) for entry in rtl.history[:first + 1]}
    line = {(cycle.coarse, cycle.fine) for cycle in loop.cycles[:8 * (first + 1) + 1]}
    figures = {"code": list(code), "fpc": fpc, "search_edge": first + 1,
               "lock_cycles": loop.lock_cycles(), "modes": sorted(set(rtl.modes)),
               "code_range": status.get("code_range")}
    failures = []
    if released != (code[0], code[1], 1):
        failures.append(f"at release the logic drives {released[:2]} with upd {released[2]}")
    if before != {tuple(code)} or line != {tuple(code)}:
        failures.append(f"codes before the first decision: logic {sorted(before)}, "
                        f"line {sorted(line)}")
    if rtl.modes[:first].count(MODE_CALIBRATE) != 3 or MODE_FAULT in rtl.modes:
        failures.append("the logic did not run one TDC pass before Search, or entered Fault")
    if status.get("code_range") != 0:
        failures.append(f"CODE_RANGE reads {status.get('code_range')}")
    if first + 1 != SEARCH_EDGE:
        failures.append(f"Search began on control edge {first + 1}, not {SEARCH_EDGE}")
    if loop.lock_time is None:
        failures.append(f"no LOCK in {START_LOCK_CONTROL} control cycles")
    else:
        more, _ = check_lock(loop, rtl, loop.release, limit=8 * START_LOCK_CONTROL)
        failures += more
    await finish("start_in_lock", rtl, failures, figures)


async def code_load_case(dut, name, code, frequency):
    """A software code written in reset far from lock: the TDC pass must
    set CODE_RANGE and search from the TDC code, and LOCK must rise with
    the line on one period."""
    model = analog()
    rtl, loop = await closed(dut, model, False, 1 / frequency, code=code)
    software = Software(loop, frequency)
    status = {}

    def body():
        lock_from_reset(loop, software)
        to_slot(loop)
        status.update(rtl.read_fields(STATUS))

    await bridge(body)()
    failures, cycles = check_lock(loop, rtl, loop.release)
    expected = fpc_rule.tdc_code(model, 1 / frequency)
    loaded = tdc_loaded(rtl)
    entering = next((entry for entry in rtl.outputs if entry[1] == MODE_SEARCH), None)
    fpc_above = boundary_fpc(expected, entering[4]) if expected is not None and entering else 0
    far = expected is not None and load_far(min(code[0], COARSE_MAX), code[1], expected, fpc_above)
    start = (expected, 0) if far else (min(code[0], COARSE_MAX), code[1])
    searched = next(((entry[1], entry[2]) for entry, mode in zip(rtl.history, rtl.modes)
                     if mode == MODE_SEARCH), None)
    if status.get("code_range") != int(far):
        failures.append(f"CODE_RANGE reads {status.get('code_range')} with the TDC code "
                        f"{expected}")
    if searched != start:
        failures.append(f"Search began at {searched}, not {start}")
    await finish(name, rtl, failures, {
        "load": list(code), "tdc_code": expected, "loaded": loaded, "search_start": searched,
        "code_range": status.get("code_range"), "lock_cycles": cycles,
        "periods": line_periods(loop.cycles[-8 * HOLD_CONTROL:]),
        "published": [rtl.coarse_pub, rtl.fine_pub]})


@cocotb.test()
async def code_load_15_31_533(dut):
    await code_load_case(dut, "code_load_15_31_533", (15, 31), 533e6)


@cocotb.test()
async def code_load_15_31_400(dut):
    await code_load_case(dut, "code_load_15_31_400", (15, 31), 400e6)


@cocotb.test()
async def code_load_0_0_533(dut):
    await code_load_case(dut, "code_load_0_0_533", (0, 0), 533e6)


@cocotb.test()
async def code_load_0_0_400(dut):
    await code_load_case(dut, "code_load_0_0_400", (0, 0), 400e6)


@cocotb.test()
async def code_load_3_31_533(dut):
    await code_load_case(dut, "code_load_3_31_533", (3, 31), 533e6)


@cocotb.test()
async def code_load_3_8_533(dut):
    await code_load_case(dut, "code_load_3_8_533", (3, 8), 533e6)


@cocotb.test()
async def drift_longer(dut):
    await drift_case(dut, "drift_longer", +1)


@cocotb.test()
async def drift_shorter(dut):
    await drift_case(dut, "drift_shorter", -1)


def parity_ramp(model):
    """Coarse code, rule pair and period of the carry ramps: the pair has
    unequal fields, and the period settles two fine steps above the 533 MHz
    TDC code at fine 0, drifts down across the boundary below and up across
    the one above, and returns."""
    coarse = max(1, fpc_rule.tdc_code(model, 1 / 533e6) or 1)
    step = model.fine_step(coarse)
    base = model.line_delay(coarse, 0)
    even, odd = rule_fpc(model, 1 / base) or RESET_FIELDS
    if even == odd:
        odd += 1 if odd < FINE_MAX else -1
    ends = [PARITY_START + at * PARITY_CYCLES for at, _ in PARITY_RAMP]
    levels = [base + step * level for _, level in PARITY_RAMP]

    def period(n):
        return float(np.interp(n, ends, levels))

    return coarse, (even, odd), period, max(levels), ends[-1] + PARITY_CYCLES


def carries_in_lock(model, cycles):
    """[lower coarse code, direction, line move in fine steps of the lower
    code] of every carry made in lock."""
    carries = []
    for before, after in zip(cycles[:-1], cycles[1:]):
        if before.lock and before.coarse != after.coarse:
            lower = min(before.coarse, after.coarse)
            move = (model.line_delay(after.coarse, after.fine)
                    - model.line_delay(before.coarse, before.fine)) / model.fine_step(lower)
            carries.append([lower, after.coarse - before.coarse, round(move, 3)])
    return carries


def parity_failures(loop, carries):
    failures = []
    if not loop.cycles[PARITY_START].lock:
        failures.append("no LOCK before the drift")
    crossed = {lower % 2 for lower, _, _ in carries}
    if crossed != {0, 1}:
        failures.append("carries in lock crossed boundaries of parity "
                        f"{sorted(crossed)} alone, both expected")
    return failures


@cocotb.test()
async def carry_parity(dut):
    """Carries in lock across an even and an odd boundary with unequal FPC
    fields, both written in reset. Every edge is compared with the cycle
    model, and the line must move at most two fine steps at each carry, so
    a carry that took the other field fails twice over."""
    model = analog()
    coarse, (even, odd), period, longest, cycles = parity_ramp(model)
    rtl, loop = await closed(dut, model, False, period, longest, fpc=(even, odd))

    def body():
        run(loop, cycles)

    await bridge(body)()
    carries = carries_in_lock(model, loop.cycles)
    figures = {"coarse": coarse, "fpc": [even, odd], "carries": carries}
    failures = parity_failures(loop, carries)
    wide = [entry for entry in carries if abs(entry[2]) > CARRY_STEPS]
    if wide:
        failures.append(f"carries moved the line over {CARRY_STEPS} fine steps: {wide}")
    await finish("carry_parity", rtl, failures, figures)


@cocotb.test()
async def carry_single(dut):
    """The carry ramp of carry_parity with FPC written in reset as one value
    (FPC_EVEN of the rule pair, FPC_ODD left 0), as software of the older
    format does. The first carry of each parity must move the line as the
    analog model does with that value, so both fields are in use with it.
    The value does not suit the odd boundaries, and the later carries,
    which take the learned fields, must move at most two steps."""
    model = analog()
    coarse, (value, _), period, longest, cycles = parity_ramp(model)
    rtl, loop = await closed(dut, model, False, period, longest, fpc=(value, 0))
    figures = {"coarse": coarse, "fpc": value}

    def body():
        run(loop, cycles)
        to_slot(loop)
        figures["register"] = loop.read("fpc")

    await bridge(body)()
    carries = carries_in_lock(model, loop.cycles)
    figures.update(in_use=rtl.fpc, carries=carries,
                   drops=lock_falls(loop.cycles[PARITY_START:]))
    failures = parity_failures(loop, carries)
    if figures["register"] != (value, 0):
        failures.append(f"FPC reads {figures['register']}, not ({value}, 0)")
    strayed, wide, seen = [], [], set()
    for lower, direction, move in carries:
        if lower % 2 in seen:
            if abs(move) > CARRY_STEPS:
                wide.append([lower, direction, move])
            continue
        seen.add(lower % 2)
        up, down = fpc_rule.jumps(model, lower, value)
        expected = up if direction > 0 else down
        if abs(move - expected) > CARRY_MATCH:
            strayed.append([lower, direction, move, round(expected, 3)])
    if strayed:
        failures.append(f"first carries away from the model's move with FPC {value}: {strayed}")
    if wide:
        failures.append(f"carries moved the line over {CARRY_STEPS} fine steps: {wide}")
    await finish("carry_single", rtl, failures, figures)


@cocotb.test()
async def step_533_493(dut):
    model = analog()
    state = {"at": None}

    def period(n):
        return 1 / 533e6 if state["at"] is None or n < state["at"] else 1 / 493e6

    rtl, loop = await closed(dut, model, False, period, 1 / 493e6)
    software = Software(loop, 533e6)

    def body():
        lock_from_reset(loop, software)
        state["at"] = loop.n
        state["time"] = loop.time
        run(loop, RUN_LIMIT, software)

    await bridge(body)()
    failures = ["no LOCK at 533 MHz"] if state.get("time") is None else []
    figures = {}
    if not failures:
        failures, cycles = check_lock(loop, rtl, state["time"], loss=True)
        figures = {"relock_cycles": cycles, "published": [rtl.coarse_pub, rtl.fine_pub],
                   "hold": held_codes(loop.cycles[-8 * HOLD_CONTROL:])}
    await finish("step_533_493", rtl, failures, figures)


def standby_sequence(loop, entry, exit, figures):
    """Failures of the Standby entry and exit: upd low for a whole control
    cycle with line_en high before line_en falls, the line stopped only
    after that, and running again within four CLK0 edges of the edge that
    raises line_en."""
    failures = []
    first = next((k for k, row in enumerate(entry) if row[1] == MODE_STANDBY), None)
    if first is None or first + 1 >= len(entry):
        return ["no edge entered Standby"]
    (edge, _, upd, line_en, _), (fall, _, upd_next, line_en_next, _) = entry[first:first + 2]
    figures["entry"] = [[upd, line_en], [upd_next, line_en_next]]
    if (upd, line_en, upd_next, line_en_next) != (0, 1, 0, 0):
        failures.append(f"Standby entry gave upd, line_en {upd}, {line_en} and then "
                        f"{upd_next}, {line_en_next}, not 0, 1 and then 0, 0")
    stopped = [cycle.n for cycle in loop.cycles if np.isnan(cycle.line_delay)]
    if not stopped or stopped[0] < fall or stopped[0] > fall + 4:
        failures.append(f"the line stopped at CLK0 edge {stopped[:1]}, line_en fell at {fall}")
    rise = next((row[0] for row in exit if row[3]), None)
    after = [cycle.n for cycle in loop.cycles[rise:] if not np.isnan(cycle.line_delay)] \
        if rise is not None else []
    figures["restart_edges"] = after[0] - rise if after else None
    if not after or after[0] > rise + 4:
        failures.append(f"the line restarted at CLK0 edge {after[:1]}, line_en rose at {rise}")
    return failures


@cocotb.test()
async def standby_relock(dut):
    model = analog()
    rtl, loop = await closed(dut, model, False, 1 / 533e6)
    software = Software(loop, 533e6)
    figures = {}

    def body():
        if lock_from_reset(loop, software) is None:
            return
        to_slot(loop)
        loop.write("standby", 1)
        entered = loop.n
        figures["entry_edge"] = len(rtl.outputs)
        run(loop, STANDBY_CYCLES)
        to_slot(loop)
        figures["mode"] = loop.read("mode")
        figures["line_en"] = rtl.line_en
        standby = [cycle for cycle in loop.cycles[entered:] if cycle.n >= entered + 24]
        figures["held"] = len({(cycle.logic_coarse, cycle.logic_fine) for cycle in standby}) == 1
        figures["published_held"] = rtl.history[-1][3:] == rtl.history[-6][3:]
        to_slot(loop)
        figures["exit"] = loop.time
        figures["exit_edge"] = len(rtl.outputs)
        loop.write("standby", 0)
        run(loop, 8 * HOLD_CONTROL)

    await bridge(body)()
    failures = []
    if "exit" not in figures:
        failures.append("no LOCK before standby")
    else:
        if figures["mode"] != MODE_STANDBY or figures["line_en"]:
            failures.append(f"standby reads mode {figures['mode']}, line_en {figures['line_en']}")
        if not (figures["held"] and figures["published_held"]):
            failures.append("a code moved in standby")
        failures += standby_sequence(loop, rtl.outputs[figures["entry_edge"]:],
                                     rtl.outputs[figures["exit_edge"]:], figures)
        relock = loop.relock_cycles(figures["exit"])
        figures["relock_cycles"] = relock
        if relock is None or relock > RELOCK_LIMIT:
            failures.append(f"LOCK {relock} reference cycles after the exit write, "
                            f"over {RELOCK_LIMIT}")
    await finish("standby_relock", rtl, failures, figures)


@cocotb.test()
async def recalibrate(dut):
    """Lock at 533 MHz, change to 400 MHz and recalibrate."""
    model = analog()
    state = {"at": None}

    def period(n):
        return 1 / 533e6 if state["at"] is None or n < state["at"] else 1 / 400e6

    rtl, loop = await closed(dut, model, False, period, 1 / 400e6)
    software = Software(loop, 533e6)
    figures = {}

    def body():
        if lock_from_reset(loop, software) is None:
            return
        state["at"] = loop.n
        run(loop, 8)
        to_slot(loop)
        figures["command"] = loop.time
        loop.write("recalibrate", 1)
        software.restart(400e6)
        start = len(rtl.history)
        run(loop, RUN_LIMIT, software,
            stop=lambda item: any(rise > figures["command"] for rise in item.lock_rises))
        figures["modes"] = sorted(set(rtl.modes[start:]))
        figures["loaded"] = next((entry[1] for entry, mode in zip(rtl.history[start:],
                                                                  rtl.modes[start:])
                                  if mode == MODE_SEARCH), None)
        run(loop, 8 * HOLD_CONTROL, software)

    await bridge(body)()
    failures = []
    if "command" not in figures:
        failures.append("no LOCK at 533 MHz")
    else:
        expected = fpc_rule.tdc_code(model, 1 / 400e6)
        figures["tdc_code_400"] = expected
        if MODE_RECALIBRATE not in figures["modes"]:
            failures.append("mode never read Recalibrate")
        if figures["loaded"] != expected:
            failures.append(f"loaded coarse {figures['loaded']}, TDC code at 400 MHz {expected}")
        more, cycles = check_lock(loop, rtl, figures["command"])
        failures += more
        figures["lock_cycles"] = cycles
    await finish("recalibrate", rtl, failures, figures)


@cocotb.test()
async def no_clock(dut):
    """The reference stops in lock for STOP_PCLK pclk cycles, then runs on.
    NO_CLOCK must rise on the rising pclk edge that the model gives,
    counted from the last rising clk_ctrl edge."""
    model = analog()
    rtl, loop = await closed(dut, model, False, 1 / 533e6)
    software = Software(loop, 533e6)
    figures = {}

    def body():
        if lock_from_reset(loop, software) is None:
            return
        to_slot(loop)
        rtl.stop(STOP_PCLK)
        figures["no_clock_edge"] = dict(zip(("rtl", "model"), rtl.no_clock_edges[-1]))
        status = rtl.read_fields(STATUS)
        figures["stopped"] = {name: status[name] for name in ("no_clock", "lock")}
        run(loop, 8 * 8)
        to_slot(loop)
        status = rtl.read_fields(STATUS)
        figures["running"] = {name: status[name] for name in ("no_clock", "lock")}

    await bridge(body)()
    failures = []
    if "stopped" not in figures:
        failures.append("no LOCK before the stop")
    else:
        if figures["stopped"] != {"no_clock": 1, "lock": 0}:
            failures.append(f"stopped clock reads {figures['stopped']}")
        if figures["running"] != {"no_clock": 0, "lock": 1}:
            failures.append(f"restarted clock reads {figures['running']}")
        edges = figures["no_clock_edge"]
        if edges != {"rtl": NO_CLOCK_EDGES, "model": NO_CLOCK_EDGES}:
            failures.append(f"NO_CLOCK rose at rising pclk edge {edges['rtl']} after the last "
                            f"clk_ctrl edge, model {edges['model']}, {NO_CLOCK_EDGES} expected")
    await finish("no_clock", rtl, failures, figures)


@cocotb.test()
async def reset_in_lock(dut):
    model = analog()
    rtl, loop = await closed(dut, model, False, 1 / 533e6)
    software = Software(loop, 533e6)
    figures = {}

    def body():
        if lock_from_reset(loop, software) is None:
            return
        to_slot(loop)
        rtl.reset()
        figures["after_reset"] = [rtl.lock, rtl.coarse, rtl.fine, rtl.mode, rtl.upd]
        figures["reset"] = loop.time - loop._period(0) / 2
        software.restart()
        run(loop, RUN_LIMIT, software,
            stop=lambda item: any(rise > figures["reset"] for rise in item.lock_rises))
        run(loop, 8 * HOLD_CONTROL, software)

    await bridge(body)()
    failures = []
    if "reset" not in figures:
        failures.append("no LOCK before the reset")
    else:
        if figures["after_reset"] != [0, 0, 0, MODE_PRESET, 1]:
            failures.append(f"after reset LOCK, coarse, fine, mode, upd read "
                            f"{figures['after_reset']}")
        more, cycles = check_lock(loop, rtl, figures["reset"])
        failures += more
        figures["lock_cycles"] = cycles
    await finish("reset_in_lock", rtl, failures, figures)


@cocotb.test()
async def reads_while_moving(dut):
    """LIVE and PUB read back to back while the codes move: the search
    from the high preset and a step from 533 to 493 MHz in lock."""
    model = analog()
    state = {"at": None, "reading": True}

    def period(n):
        return 1 / 533e6 if state["at"] is None or n < state["at"] else 1 / 493e6

    rtl, loop = await closed(dut, model, True, period, 1 / 493e6)
    reads = []

    async def reader():
        address = LIVE
        while state["reading"]:
            data, _ = await apb(dut, address)
            reads.append((get_sim_time("ps"), address, data & 0xF, (data >> 8) & 0x1F))
            address = PUB if address == LIVE else LIVE

    task = cocotb.start_soon(reader())

    def body():
        run(loop, RUN_LIMIT, stop=lambda item: item.lock_time is not None)
        run(loop, 8 * 8)
        state["at"] = loop.n
        run(loop, 8 * 64)

    await bridge(body)()
    state["reading"] = False
    await task

    bad, moving = foreign_reads(reads, rtl.history, WORD_AGE * 8 * loop._period(0) * 1e12)
    failures = []
    figures = {"reads": len(reads), "bad_reads": bad, "codes_read_while_moving": moving}
    if bad:
        failures.append(f"{bad} reads gave a code the logic never held")
    if moving < 10:
        failures.append(f"only {moving} codes were read while the codes moved")
    await finish("reads_while_moving", rtl, failures, figures)


async def bus_reset_case(dut, name, recalibrate_first):
    """Lock at 533 MHz, then a RECALIBRATE and a new lock, or a second FPC
    write, then presetn alone low for three pclk cycles. Both fields of the
    register and of the FPC in use must read the reset value, and the table
    pair that software then writes again must reach the logic with no
    command behind it."""
    model = analog()
    rtl, loop = await closed(dut, model, False, 1 / 533e6)
    software = Software(loop, 533e6)
    figures = {}

    def body():
        if lock_from_reset(loop, software) is None:
            return
        to_slot(loop)
        if recalibrate_first:
            command = loop.time
            loop.write("recalibrate", 1)
            software.restart()
            run(loop, RUN_LIMIT, software,
                stop=lambda item: any(rise > command for rise in item.lock_rises))
            run(loop, 8 * 8, software)
        else:
            current = software.fpc if isinstance(software.fpc, tuple) else RESET_FIELDS
            figures["written"] = tuple(value - 1 if value - 1 != FPC_RESET else value - 2
                                       for value in current)
            loop.write("fpc", figures["written"])
            run(loop, 8 * 8)
        figures["locked"] = rtl.lock
        to_slot(loop)
        figures["reset"] = loop.time
        start = len(rtl.modes)
        rtl.bus_reset()
        run(loop, 8 * BUS_SETTLE_CONTROL)
        to_slot(loop)
        figures["after_reset"] = {"register": loop.read("fpc"), "in_use": rtl.fpc}
        figures["table"] = software.fpc if isinstance(software.fpc, tuple) else RESET_FIELDS
        loop.write("fpc", figures["table"])
        run(loop, 8 * HOLD_CONTROL)
        to_slot(loop)
        figures["end"] = {"register": loop.read("fpc"), "in_use": rtl.fpc,
                          "busy": loop.read("busy")}
        figures["modes"] = sorted(set(rtl.modes[start:]))
        figures["drops"] = lock_falls([cycle for cycle in loop.cycles
                                       if cycle.time > figures["reset"]])

    await bridge(body)()
    failures = []
    if "reset" not in figures:
        failures.append("no LOCK before the bus reset")
    elif not figures["locked"]:
        failures.append("no LOCK at the bus reset")
    else:
        if figures["after_reset"] != {"register": RESET_FIELDS, "in_use": RESET_FIELDS}:
            failures.append(f"after the bus reset FPC reads {figures['after_reset']}, "
                            f"not {FPC_RESET} in every field")
        if figures["end"] != {"register": figures["table"], "in_use": figures["table"], "busy": 0}:
            failures.append(f"after the FPC write {figures['table']} the logic reads "
                            f"{figures['end']}")
        if set(figures["modes"]) - {MODE_LOCKED}:
            failures.append(f"modes {figures['modes']} after the bus reset, Locked alone expected")
        if figures["drops"]:
            failures.append(f"LOCK fell {figures['drops']} times after the bus reset")
    await finish(name, rtl, failures, figures)


@cocotb.test()
async def bus_reset_recalibrate(dut):
    await bus_reset_case(dut, "bus_reset_recalibrate", True)


@cocotb.test()
async def bus_reset_fpc(dut):
    await bus_reset_case(dut, "bus_reset_fpc", False)


@cocotb.test()
async def enable_off_reset(dut):
    """Lock, ENABLE written 0, rst_n alone pulsed in Off: the logic stays
    Off with the TDC off and line_en high, then ENABLE 1 starts a new lock."""
    model = analog()
    rtl, loop = await closed(dut, model, False, 1 / 533e6)
    software = Software(loop, 533e6)
    figures = {}

    def body():
        if lock_from_reset(loop, software) is None:
            return
        to_slot(loop)
        loop.write("enable", 0)
        run(loop, 8 * 8)
        to_slot(loop)
        figures["before_reset"] = loop.read("mode")
        start = len(rtl.modes)
        rtl.reset()
        seen = {"tdc_en": rtl.tdc_en, "line_en": rtl.line_en}
        for _ in range(8 * OFF_CONTROL):
            run(loop, 1)
            seen = {"tdc_en": max(seen["tdc_en"], rtl.tdc_en),
                    "line_en": min(seen["line_en"], rtl.line_en)}
        to_slot(loop)
        figures["after_reset"] = {**seen, "mode": loop.read("mode"),
                                  "modes": sorted(set(rtl.modes[start:]))}
        figures["enable"] = loop.time
        loop.write("enable", 1)
        software.restart()
        run(loop, RUN_LIMIT, software,
            stop=lambda item: any(rise > figures["enable"] for rise in item.lock_rises))
        run(loop, 8 * HOLD_CONTROL, software)

    await bridge(body)()
    failures = []
    if "enable" not in figures:
        failures.append("no LOCK before ENABLE was written 0")
    else:
        after = figures["after_reset"]
        if figures["before_reset"] != MODE_OFF:
            failures.append(f"ENABLE 0 reads mode {figures['before_reset']}, not Off")
        if after["tdc_en"] or not after["line_en"]:
            failures.append(f"after the reset in Off tdc_en reached {after['tdc_en']} and "
                            f"line_en fell to {after['line_en']}")
        if after["mode"] != MODE_OFF or set(after["modes"]) - {MODE_PRESET, MODE_OFF}:
            failures.append(f"after the reset in Off the modes were {after['modes']}, "
                            f"ending in {after['mode']}")
        more, cycles = check_lock(loop, rtl, figures["enable"])
        failures += more
        figures["lock_cycles"] = cycles
    await finish("enable_off_reset", rtl, failures, figures)


async def fault_case(dut, name, frequency, flag):
    model = analog()
    rtl, loop = await closed(dut, model, False, 1 / frequency)
    figures = {}

    def body():
        run(loop, 8 * 8)
        to_slot(loop)
        status = rtl.read_fields(STATUS)
        figures["status"] = {field: status[field]
                             for field in ("underflow", "overflow", "mode", "lock")}
        run(loop, RUN_LIMIT)
        figures["code"] = [rtl.coarse, rtl.fine]

    await bridge(body)()
    failures = []
    status = figures["status"]
    if not status[flag] or status["mode"] != MODE_FAULT:
        failures.append(f"{frequency / 1e6:.0f} MHz reads {status}")
    if loop.lock_time is not None:
        failures.append("LOCK rose with the TDC out of range")
    bound = [COARSE_MAX, FINE_MAX] if flag == "overflow" else [0, 0]
    if figures["code"][0] != bound[0]:
        failures.append(f"code {figures['code']} is not held at the bound")
    figures["tdc_taps"] = f"{model.tdc_taps(1 / frequency):011b}"
    await finish(name, rtl, failures, figures)


@cocotb.test()
async def tdc_overflow_100(dut):
    await fault_case(dut, "tdc_overflow_100", 100e6, "overflow")


@cocotb.test()
async def tdc_underflow_1600(dut):
    await fault_case(dut, "tdc_underflow_1600", 1600e6, "underflow")


# ------------------------------------------------------------------------------
# Runs for other benches
# ------------------------------------------------------------------------------

def settle_frequency():
    """Frequency of the settling run, which the loop bench gives."""
    text = os.environ.get("LOGIC_SETTLE_FREQUENCY")
    if text is None:
        raise RuntimeError("LOGIC_SETTLE_FREQUENCY gives no frequency for the settling run")
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"LOGIC_SETTLE_FREQUENCY {text!r} is not a frequency") from None
    if not 1e6 <= value <= 5e9:
        raise RuntimeError(f"LOGIC_SETTLE_FREQUENCY {value:.4g} Hz is out of range")
    return value


@cocotb.test(skip=os.environ.get("LOGIC_SETTLE") is None)
async def settle(dut):
    """The loop bench's settling run: its frequency (LOGIC_SETTLE_FREQUENCY,
    Hz) from one preset until LOCK and HOLD_CONTROL control cycles more,
    around the fitted model, with both FPC fields written by the bring-up
    software."""
    model = analog()
    preset_high = os.environ["LOGIC_SETTLE"] == "high"
    frequency = settle_frequency()
    rtl, loop = await closed(dut, model, preset_high, 1 / frequency)
    software = Software(loop, frequency)

    def body():
        lock_from_reset(loop, software)

    await bridge(body)()
    hold = loop.cycles[-8 * HOLD_CONTROL:] if loop.lock_time is not None else []
    after = [cycle for cycle in loop.cycles if loop.lock_time and cycle.time > loop.lock_time]
    codes = sorted({(cycle.coarse, cycle.fine) for cycle in hold},
                   key=lambda code: model.line_delay(*code))
    low, high = (codes[0], codes[-1]) if codes else ((-1, -1), (-1, -1))
    loaded = tdc_loaded(rtl)
    figures = {
        "tdc_code": -1 if loaded is None else loaded,
        "lock_cycles": (loop.lock_cycles() or 0) / 8,
        "drops": lock_falls(after),
        "low_coarse": low[0], "low_fine": low[1], "high_coarse": high[0], "high_fine": high[1],
        "coarse_pub": rtl.coarse_pub, "fine_pub": rtl.fine_pub, "fpc": list(rtl.fpc),
        "underflow": rtl.underflow, "overflow": rtl.overflow,
    }
    failures = [] if loop.lock_time is not None else ["no LOCK"]
    await finish(f"settle_{os.environ['LOGIC_SETTLE']}", rtl, failures, figures)


@cocotb.test(skip=os.environ.get("LOGIC_FREQUENCY") is None)
async def power_lock(dut):
    """Lock from the low preset with the bus idle, held POWER_CONTROL
    control cycles, for the activity of the power figure."""
    model = analog()
    period = 1 / float(os.environ["LOGIC_FREQUENCY"])
    rtl, loop = await closed(dut, model, False, period, pclk_ps=int(os.environ["LOGIC_PCLK_PS"]))

    def body():
        run(loop, RUN_LIMIT, stop=lambda item: item.lock_time is not None)
        if loop.lock_time is not None:
            run(loop, 8 * POWER_CONTROL)

    await bridge(body)()
    failures, _ = check_lock(loop, rtl, loop.release)
    await finish("power_lock", rtl, failures, {"lock_cycles": loop.lock_cycles()})
