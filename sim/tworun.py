# ------------------------------------------------------------------------------
# tworun.py : settling run and transistor cycles of the loop check
# ------------------------------------------------------------------------------
"""Figures of the two-run form of the loop check: the settling runs of
dll_logic around the analog model fitted at the corner, and ten reference
cycles on transistors at codes from their lock. Every function raises
MeasureError on missing or malformed input."""

import numpy as np

from benches import bbpd
from sim import loopmeasure, waves

MeasureError = loopmeasure.MeasureError

COARSE_TOP = 9
FINE_TOP = 31

# carry as dll_ctrl makes it from reset, FPC_RESET in both fields
FPC = (22, 22)

# a detector decision is judged where the phase error is at least this large,
# as in the bbpd_decisions row
SURE = 10e-12


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def fpc_fields(fpc):
    """(FPC_EVEN, FPC_ODD) from one value or a pair, as written to FPC."""
    if isinstance(fpc, (list, tuple)):
        if len(fpc) != 2:
            raise MeasureError(f"FPC {fpc} is not one value or a pair")
        return tuple(fpc)
    return fpc, fpc


def offset_code(coarse, fine, units, fpc=FPC):
    """The code `units` fine steps away, carried into coarse as dll_ctrl does,
    with the FPC field of the boundary crossed: FPC_EVEN above an even coarse
    code, FPC_ODD above an odd one. `fpc` is one value or the pair."""
    even, odd = fpc_fields(fpc)
    for value, top in ((coarse, COARSE_TOP), (fine, FINE_TOP), (even, FINE_TOP), (odd, FINE_TOP)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise MeasureError(f"code {coarse}/{fine} with FPC {fpc} is outside the line")
    moved = fine + units
    if moved > FINE_TOP and coarse < COARSE_TOP:
        return coarse + 1, max(0, min(FINE_TOP, moved - (odd if coarse % 2 else even)))
    if moved < 0 and coarse > 0:
        return coarse - 1, max(0, min(FINE_TOP, moved + (even if coarse % 2 else odd)))
    return coarse, max(0, min(FINE_TOP, moved))


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def settled(result):
    """1 when a settling run locked, held lock and raised no range flag."""
    try:
        lock_cycles = result["lock_cycles"]
        ok = (lock_cycles > 0 and result["drops"] == 0
              and not result["underflow"] and not result["overflow"])
    except KeyError as error:
        raise MeasureError(f"settling result lacks {error.args[0]}") from error
    return int(ok)


def dither_codes(result):
    """Shortest and longest code of the hold, as (coarse, fine) pairs."""
    try:
        low = (int(result["low_coarse"]), int(result["low_fine"]))
        high = (int(result["high_coarse"]), int(result["high_fine"]))
    except KeyError as error:
        raise MeasureError(f"settling result lacks {error.args[0]}") from error
    for coarse, fine in (low, high):
        if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP):
            raise MeasureError("the settling run held no code")
    return low, high


def tdc_miss(result):
    """Coarse steps between the code the TDC loaded and the published code in lock."""
    try:
        return abs(int(result["tdc_code"]) - int(result["coarse_pub"]))
    except KeyError as error:
        raise MeasureError(f"settling result lacks {error.args[0]}") from error


# ------------------------------------------------------------------------------
# Transistor cycles
# ------------------------------------------------------------------------------

def check_rest(clk0_rises, clk360_edges, clk360_high, rest_from, clock_from):
    """Fails unless the line output rests low from rest_from and nothing
    enters the line before clock_from, when the reference starts."""
    clk0 = np.asarray(clk0_rises, dtype=float)
    clk360 = np.asarray(clk360_edges, dtype=float)
    if not rest_from < clock_from:
        raise MeasureError("the rest window is empty")
    if clk360_high:
        raise MeasureError("the line output is high when the reference starts")
    if np.any(clk0 < clock_from):
        raise MeasureError("an edge entered the line before the reference started")
    moving = clk360[(clk360 >= rest_from) & (clk360 < clock_from)]
    if moving.size:
        raise MeasureError(f"the line output moved at {moving[0]:.4e} s, after it should rest")


def first_edge_periods(clk0_rises, clk360_rises, period):
    """Delay from the first CLK0 edge into the line to the first edge out of
    it, in periods: a line that holds two periods reads 2."""
    clk0 = np.sort(np.asarray(clk0_rises, dtype=float))
    clk360 = np.asarray(clk360_rises, dtype=float)
    if clk0.size == 0 or clk360.size == 0:
        raise MeasureError("no edge into or out of the line")
    out = waves.next_after(clk0[:1], clk360)[0]
    if not np.isfinite(out):
        raise MeasureError("no edge left the line after the first one went in")
    return loopmeasure.lock_periods(out - clk0[0], period)


def decisions(time, ref, fb, early, vdd, period, after=0.0):
    """Phase error (fb minus ref, s) and detector bit for each reference edge
    from the first one that has a line edge near it, after time `after`."""
    time = np.asarray(time, dtype=float)
    fb_rises = waves.crossings(time, fb, vdd / 2, "rise")
    fb_rises = fb_rises[fb_rises > after]
    if fb_rises.size == 0:
        raise MeasureError("no edge out of the line")
    keep = time >= fb_rises[0] - period / 8
    if np.count_nonzero(keep) < 2:
        raise MeasureError("the run ends at the first edge out of the line")
    try:
        return bbpd.decisions(time[keep], np.asarray(ref)[keep], np.asarray(fb)[keep],
                              np.asarray(early)[keep], vdd)
    except bbpd.waves.WaveError as error:
        raise MeasureError(str(error)) from error


def judge_decisions(dts, bits, sure=SURE):
    """Wrong decisions, and the judged decisions of each sign (early, late)."""
    dts = np.asarray(dts, dtype=float)
    bits = np.asarray(bits)
    if dts.size == 0 or dts.shape != bits.shape:
        raise MeasureError("decisions and phase errors must be equal, non-empty lists")
    if not set(np.unique(bits)) <= {0, 1}:
        raise MeasureError("a decision is not 0 or 1")
    wrong = bbpd.wrong_decisions(dts, bits, sure)
    return wrong, int(np.count_nonzero(dts <= -sure)), int(np.count_nonzero(dts >= sure))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(settling, cycles):
    """Figures of the check, and the decision counts behind `locked`.

    settling maps each preset (low, high) to its settling result. cycles maps
    each transistor run to its result: dither_<preset>_low and _high at the
    shorter and longer code of a dither pair, outer_low and outer_high two
    units outside the pair of the low start."""
    if set(settling) != {"low", "high"}:
        raise MeasureError("settling runs from the low and the high preset are needed")
    dither = {name: result for name, result in cycles.items() if name.startswith("dither_")}
    if not dither or not {"outer_low", "outer_high"} <= set(cycles):
        raise MeasureError("cycle runs at a dither pair and outside it are needed")

    # The shorter code of a pair must never be judged late, nor the longer one
    # early, or the pair was not in lock on transistors.
    counts = {"wrong": 0, "early": 0, "late": 0, "unbracketed": 0}
    for name, result in cycles.items():
        try:
            wrong, early, late = judge_decisions(result["dts"], result["bits"])
        except KeyError as error:
            raise MeasureError(f"cycle run {name} lacks {error.args[0]}") from error
        counts["wrong"] += wrong
        counts["early"] += early
        counts["late"] += late
        if name in dither and name.endswith("_low") and late:
            counts["unbracketed"] += 1
        if name in dither and name.endswith("_high") and early:
            counts["unbracketed"] += 1

    try:
        counted = all(round(result["periods"]) == 1 for result in cycles.values())
        periods = max((result["periods"] for result in dither.values()), key=lambda p: abs(p - 1.0))
        error = max(result["clk90_error_ps"] for result in dither.values())
        power = max(result["power_mw"] for result in dither.values())
    except KeyError as error:
        raise MeasureError(f"a cycle run lacks {error.args[0]}") from error
    settled_both = min(settled(result) for result in settling.values())
    corrected = counts["wrong"] == 0 and counts["early"] > 0 and counts["late"] > 0
    locked = settled_both and counted and corrected and not counts["unbracketed"]
    return {
        "locked": int(locked),
        "tdc_miss_coarse": max(tdc_miss(result) for result in settling.values()),
        "lock_periods": periods,
        "clk90_error_ps": error,
        "power_analog_mw": power,
        "settle_cycles_low": 8 * settling["low"]["lock_cycles"],
        "settle_cycles_high": 8 * settling["high"]["lock_cycles"],
    }, {**counts, "settled": settled_both, "counted": int(counted)}
