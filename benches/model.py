# ------------------------------------------------------------------------------
# model.py : loop model bench, fitted at the corner
# ------------------------------------------------------------------------------
import sys
import time
from pathlib import Path

import numpy as np

# The model package goes in first, because this script shares its name.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fpc as fpc_rule  # noqa: E402
from model.analog import COARSE_CODES, FINE_CODES, Analog, AnalogError, blend  # noqa: E402
from model.control import (COARSE_MAX, FINE_MAX, MODE_SEARCH, Control,  # noqa: E402
                           load_far_written)
from model.loop import ENABLE_DELAY, Loop, lock_falls  # noqa: E402

from sim import cost, fit, spice, waves  # noqa: E402
from sw import cases as bringup_cases  # noqa: E402
from sw import livqs  # noqa: E402

FREQUENCIES_MHZ = (400, 533)
STEP_MHZ = 493
PRESETS = (False, True)
RUN_CYCLES = 1024
HOLD_CYCLES = 64

# relock: standby after lock at 533 MHz, exit, and count to LOCK from the
# write, with line_en reaching the line gate at four points of one period
STANDBY_CYCLES = 64
RELOCK_LIMIT = 256
ARRIVALS = (0.0, 0.25, 0.5, 0.75)

# carries on stand-ins between the typical model and the corner's fit
REFERENCE = ROOT / "model" / "tt_table.json"
BLEND_WEIGHTS = (0.5, 0.6, 0.7, 0.8)

# carries in lock: settle two fine steps above the TDC code's fine 0, drift
# down across the carry below it, up across the carry above it, and back
RAMP_START = 640
RAMP_CYCLES = 64
RAMP_STEPS = ((0, 2), (4, -2), (40, 34), (72, 2))


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def software(loop, frequency, rows):
    """Bring-up step of the runs: once the mode reads search, both FPC
    fields from the rule for the coarse code that the TDC loaded."""
    if getattr(loop, "fpc", None) is not None or loop.read("mode") != MODE_SEARCH:
        return
    loop.fpc = fpc_rule.fpc(loop.read("coarse"), frequency, rows)
    loop.write("fpc", loop.fpc)


def lock_run(analog, frequency, preset_high, rows, cycles=RUN_CYCLES,
             enable_delay=ENABLE_DELAY):
    """Lock from reset: reference cycles to LOCK (None without lock) and
    the line delay in periods over the hold that follows, or over the last
    cycles of a run that never locked."""
    loop = Loop(analog, Control(preset_high=preset_high), 1.0 / frequency, enable_delay)
    locked, periods = held_run(loop, cycles, lambda run: software(run, frequency, rows))
    return locked, periods, loop


def held_run(loop, cycles=RUN_CYCLES, each=None):
    """Steps a loop to LOCK and HOLD_CYCLES beyond it, calling each(loop)
    after every step: reference cycles to LOCK (None without lock) and the
    mean line delay in periods over the last HOLD_CYCLES."""
    held = 0
    for _ in range(cycles):
        loop.step()
        if each is not None:
            each(loop)
        if loop.lock_time is not None:
            held += 1
            if held > HOLD_CYCLES:
                break
    window = loop.cycles[-HOLD_CYCLES:]
    return loop.lock_cycles(), sum(cycle.line_delay / cycle.period for cycle in window) / len(window)


def guard_window(tdc_code, fpc):
    """Software codes that the harmonic guard takes with the TDC at
    tdc_code and the FPC pair written before the load."""
    return [(coarse, fine) for coarse in range(max(0, tdc_code - 1), min(COARSE_MAX, tdc_code + 1) + 1)
            for fine in range(FINE_MAX + 1) if not load_far_written(coarse, fine, tdc_code, fpc)]


def code_load_runs(analog, frequency, rows):
    """Every code the guard takes at one frequency, loaded in reset with the
    rule's FPC: [(code, cycles to LOCK or None, line in periods)]. A run
    without LOCK counts as zero periods."""
    tdc_code = fpc_rule.tdc_code(analog, 1 / frequency)
    if tdc_code is None:
        raise ModelError(f"the TDC finds no code in range at {frequency / 1e6:g} MHz")
    fpc = fpc_rule.fpc(tdc_code, frequency, rows)
    results = []
    for code in guard_window(tdc_code, fpc):
        cycles, periods = held_run(Loop(analog, Control.loaded(*code, fpc=fpc), 1 / frequency))
        results.append((code, cycles, periods if cycles is not None else 0.0))
    return results


def relock_run(analog, rows, frequency=533e6, enable_delay=ENABLE_DELAY):
    """Reference cycles from the standby exit write to LOCK, or None."""
    _, _, loop = lock_run(analog, frequency, False, rows, enable_delay=enable_delay)
    if loop.lock_time is None:
        return None, loop
    loop.write("standby", 1)
    loop.run(STANDBY_CYCLES)
    since = loop.time
    loop.write("standby", 0)
    loop.run(RELOCK_LIMIT)
    return loop.relock_cycles(since), loop


def carry_codes(analog, low=400e6, high=533e6):
    """Coarse codes that the TDC loads somewhere in the frequency range."""
    codes = [fpc_rule.tdc_code(analog, 1 / frequency) for frequency in (high, low)]
    if None in codes:
        raise ModelError("the TDC finds no code in range at 400 or 533 MHz")
    return list(range(max(codes[0], 1), codes[1] + 1))


def ramp(base, step, points=RAMP_STEPS, start=RAMP_START, cycles=RAMP_CYCLES):
    """Period against cycle: base plus a piecewise linear number of fine
    steps, from (steps in, fine steps) points that start at cycle `start`,
    and the cycle count of the whole ramp."""
    ends = [start + at * cycles for at, _ in points]
    levels = [base + step * level for _, level in points]

    def period(n):
        return float(np.interp(n, ends, levels))
    return period, ends[-1] + cycles


def carry_jumps(cycles, analog):
    """Line moves at carries made while LOCK was high, in fine steps of the
    lower coarse code: one entry per carry."""
    moves = []
    for before, after in zip(cycles[:-1], cycles[1:]):
        if not before.lock or before.coarse == after.coarse:
            continue
        lower = min(before.coarse, after.coarse)
        step = analog.fine_step(lower)
        moves.append((analog.line_delay(after.coarse, after.fine)
                      - analog.line_delay(before.coarse, before.fine)) / step)
    return moves


def lock_drops(cycles, start=RAMP_START):
    """Falls of LOCK from cycle `start` on."""
    return lock_falls(cycles[start:])


def carry_run(analog, coarse, rows):
    """Carries in lock across the boundaries below and above `coarse`."""
    step = analog.fine_step(coarse)
    base = analog.line_delay(coarse, 0)
    period, length = ramp(base, step)
    loop = Loop(analog, Control(), period)
    for _ in range(length):
        loop.step()
        software(loop, 1 / period(0), rows)
    locked = bool(loop.cycles[RAMP_START].lock)
    return (carry_jumps(loop.cycles, analog), locked, getattr(loop, "fpc", None),
            lock_drops(loop.cycles))


def blend_figures(analog, rows, reference):
    """Carries in lock on stand-ins that blend the reference model with
    this corner's fit, weight on the fit: the largest move, the falls of
    LOCK and one note a stand-in."""
    moves, drops, notes = [], 0, []
    for weight in BLEND_WEIGHTS:
        stand_in = blend(reference, analog, weight)
        runs = []
        for coarse in carry_codes(stand_in):
            carries, locked, fpc, fell = carry_run(stand_in, coarse, rows)
            runs.append(f"{coarse} FPC {fpc_text(fpc)} "
                        + ("locked" if locked else "not locked") + " moves "
                        + ", ".join(f"{move:+.2f}" for move in carries))
            if locked:
                moves += carries
                drops += fell
        notes.append(f"carries on {stand_in.corner}: " + "; ".join(runs))
    if not moves:
        raise ModelError("no carry in lock on the stand-ins")
    return {"carry_blend_steps": max(abs(move) for move in moves),
            "carry_blend_drops": drops}, notes


def blend_or_note(analog, rows, reference):
    """blend_figures, or no figure and a note where no stand-in can be made
    or none locks. The model rows of this corner still print, and signoff
    then finds the blend row unmeasured, which never passes."""
    try:
        return blend_figures(analog, rows, reference)
    except (AnalogError, ModelError) as error:
        return {}, [f"carry_blend_steps not measured: {error}"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def dither(loop):
    """Codes of the hold, shortest line first."""
    codes = {(cycle.coarse, cycle.fine) for cycle in loop.cycles[-HOLD_CYCLES:]}
    return sorted(codes, key=lambda code: loop.analog.line_delay(*code))


def landing(analog, coarse, period):
    """TDC code and its miss from the locked coarse code at a period, and the
    shift of every tap boundary that would make the miss two steps (s)."""
    code = fpc_rule.tdc_code(analog, period)
    if code is None:
        raise ModelError("the TDC finds no code in range")
    bounds = analog.tap_bounds
    shorter = bounds[coarse + 2] - period if coarse + 2 < len(bounds) else np.inf
    longer = period - bounds[coarse - 1] if coarse >= 1 else np.inf
    return code, abs(code - coarse), float(min(shorter, longer))


def code_flip(analog, period):
    """Distance of the period from the nearer tap boundary around the TDC code (s)."""
    code = fpc_rule.tdc_code(analog, period)
    return float(min(period - analog.tap_bounds[code], analog.tap_bounds[code + 1] - period))


def replica_offset(analog, tap):
    """Tap boundary less the line delay at that coarse code and fine 0 (s)."""
    return float(analog.tap_bounds[tap] - analog.line_delay(tap, 0))


def fpc_text(fpc):
    """FPC_EVEN/FPC_ODD as the notes print them."""
    return "not written" if fpc is None else "%d/%d" % tuple(fpc)


def worst_cycles(results):
    """Largest count to LOCK; a run without LOCK counts its whole length."""
    if not results:
        raise ModelError("no lock run")
    return max(RUN_CYCLES if cycles is None else cycles for cycles in results)


def furthest_from_one(values):
    if not values:
        raise ModelError("no line delay in periods")
    return max(values, key=lambda value: abs(value - 1.0))


def figures(analog, rows):
    values = {}
    notes = []
    periods = []
    for mhz in FREQUENCIES_MHZ:
        counts = []
        for preset in PRESETS:
            cycles, line, loop = lock_run(analog, mhz * 1e6, preset, rows)
            counts.append(cycles)
            periods.append(line)
            notes.append(f"{mhz} MHz from the {'high' if preset else 'low'} preset: "
                         + (f"LOCK after {cycles:.1f} reference cycles" if cycles is not None
                            else f"no LOCK in {RUN_CYCLES} reference cycles")
                         + f", line {line:.4f} periods, hold "
                         + " ".join(f"{c}/{f}" for c, f in dither(loop))
                         + f", FPC {fpc_text(getattr(loop, 'fpc', None))}")
        values[f"lock_cycles_{mhz}"] = worst_cycles(counts)
        if analog.detector_sign > 0:
            coarse = min(code[0] for code in dither(loop))
            code, miss, margin = landing(analog, coarse, 1e-6 / mhz)
            values[f"tdc_miss_{mhz}"] = miss
            values[f"tdc_margin_{mhz}_ps"] = margin * 1e12
            notes.append(f"{mhz} MHz: TDC code {code}, locked coarse {coarse}, replica offset "
                         + ", ".join(f"tap {tap} {replica_offset(analog, tap) * 1e12:+.1f} ps"
                                     for tap in (coarse, coarse + 1) if tap < COARSE_CODES)
                         + f"; the code flips {code_flip(analog, 1e-6 / mhz) * 1e12:.0f} ps away, "
                         f"and every tap boundary must move {margin * 1e12:.0f} ps to miss by two")
    values["lock_periods"] = furthest_from_one(periods)

    loaded = []
    for mhz in FREQUENCIES_MHZ:
        runs = code_load_runs(analog, mhz * 1e6, rows)
        worst = max(runs, key=lambda run: abs(run[2] - 1.0))
        slowest = max(RUN_CYCLES if run[1] is None else run[1] for run in runs)
        notes.append(f"{mhz} MHz code loads: {len(runs)} codes from {runs[0][0][0]}/{runs[0][0][1]} "
                     f"to {runs[-1][0][0]}/{runs[-1][0][1]} taken by the guard, line furthest from "
                     f"one period {worst[2]:.4f} at {worst[0][0]}/{worst[0][1]}, LOCK after at most "
                     f"{slowest:.1f} reference cycles")
        loaded += [run[2] for run in runs]
    values["code_load_periods"] = furthest_from_one(loaded)
    _, line, loop = lock_run(analog, STEP_MHZ * 1e6, False, rows)
    notes.append(f"{STEP_MHZ} MHz from the low preset: line {line:.4f} periods, hold "
                 + " ".join(f"{c}/{f}" for c, f in dither(loop)))

    relocks = [relock_run(analog, rows, enable_delay=ENABLE_DELAY + arrival / 533e6)[0]
               for arrival in ARRIVALS]
    values["relock_cycles"] = max(RELOCK_LIMIT if relock is None else relock
                                  for relock in relocks)
    notes.append("standby exit at 533 MHz, line_en at the gate "
                 + ", ".join(f"{arrival:g}" for arrival in ARRIVALS)
                 + f" of a period after {ENABLE_DELAY * 1e9:.2f} ns: "
                 + ", ".join(f"LOCK after {relock:.1f}" if relock is not None else "no LOCK"
                             for relock in relocks) + " reference cycles")

    jumps, drops = [], 0
    for coarse in carry_codes(analog):
        moves, locked, fpc, fell = carry_run(analog, coarse, rows)
        notes.append(f"carries around coarse {coarse}: FPC {fpc_text(fpc)}, "
                     + ("locked" if locked else "not locked") + " before the drift, moves "
                     + ", ".join(f"{move:+.2f}" for move in moves) + f" steps, LOCK fell {fell} times")
        if locked:
            jumps += moves
            drops += fell
    if jumps:
        values["carry_jump_steps"] = max(abs(move) for move in jumps)
        values["carry_lock_drops"] = drops
    else:
        notes.append("no carry in lock: carry_jump_steps not measured")
    return values, notes


def main():
    began = time.monotonic()
    where = spice.corner()
    # The model runs hold no walk in the core: they take the line from the
    # cells mapped onto the anchors.
    analog = fit.fit(where, walk=None)
    notes = analog.notes
    rows = fpc_rule.load_table()
    values, lines = figures(analog, rows)
    blended, more = blend_or_note(analog, rows, Analog.from_json(REFERENCE))
    values.update(blended)
    lines += more

    print(f"# model fitted at {where.name}: detector sign {analog.detector_sign:+d}, offset "
          f"{analog.detector_offset * 1e12:+.1f} ps; divider {analog.divider_delay * 1e12:.1f} ps; "
          f"TDC word {notes['tdc_word_533']:011b} at 533 MHz (code {notes['tdc_code_533']})")
    print(f"# cells measured at coarse codes {', '.join(str(row) for row in notes['cell_rows'])}, "
          "the other rows filled from them; fit runs "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in notes["run_seconds"].items()))
    for line in lines:
        print("# " + line)
    tdc_400 = fpc_rule.tdc_code(analog, 1 / 400e6)
    tdc_533 = fpc_rule.tdc_code(analog, 1 / 533e6)
    extra = {
        "tdc_code_533": -1 if tdc_533 is None else tdc_533,
        "tdc_code_400": -1 if tdc_400 is None else tdc_400,
        "detector_sign": analog.detector_sign,
        "detector_offset_ps": analog.detector_offset * 1e12,
        "divider_delay_ps": analog.divider_delay * 1e12,
        "fit_thread_s": notes["thread_seconds"],
        "thread_min": notes["thread_seconds"] / 60,
        "fit_cpu_s": notes["cpu_seconds"],
        "fit_wall_s": notes["wall_seconds"],
        "bench_wall_s": time.monotonic() - began,
        "peak_memory_gb": cost.peak_memory_gb(),
    }

    # bring-up code on the model just fitted
    outcomes = bringup_cases.run_cases(analog, livqs.Library(), where.name, rows=rows)
    for outcome in outcomes:
        print("# bring-up " + outcome.line())
    lowest = bringup_cases.lowest_in_range_mhz(analog)
    reached = notes.get("tdc_taps_reached", "?")
    print(f"# lowest frequency with a TDC code in range at {where.name}: "
          + ("none at 533 MHz" if lowest is None else f"{lowest} MHz")
          + f" (the fit's TDC pass reached {reached} of 11 taps"
          + (")" if reached == 11 else ", and the boundaries of the others stand at the end of its run)"))
    extra["bringup_failures"] = bringup_cases.failures(outcomes)
    spice.report({**values, **extra})


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, waves.WaveError, fpc_rule.FpcError, ModelError, AnalogError,
            livqs.BringupError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
