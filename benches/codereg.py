# ------------------------------------------------------------------------------
# codereg.py : code register settling, latch timing and capture bench
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cell  # noqa: E402
from sim import cost, spice, waves  # noqa: E402

BITS = 40
FAST = 533e6
SLOW = 400e6
TAPS = ("clk90", "clk180", "clk270", "clk360")
EDGE = 60e-12
SOURCE_EDGE = 50e-12
SEED = 20261222

# Register clock nets and code lines, as dll_line and dll_core load them
CLOCK_ROUTE = 10e-15
LINE_GATE = 4e-15
LINE_ROUTE = 10e-15

# clk_ctrl after the CLK0 edge, rising and falling, at the divider's fastest
# (ff_cold) and slowest (ss_hot) corners
DIVIDER = {"ff_cold": (302.5e-12, 0.345e-9), "ss_hot": (501.7e-12, 0.5875e-9)}

# The logic changes d and upd this long after clk_ctrl rises at the divider:
# at the latest arrival of the ports' constraint, and at the hold side.
LATEST = 7.18e-9
EARLIEST = 0.5e-9

# The kit buffer that stands for the logic's output delays the pins by about
# this much, so the sources lead by it.
BUFFER_DELAY = 0.1e-9

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# Control cycles of eight periods, clk_ctrl high for the first four. The first
# cycle sets the lines, and the next carry a word at the latest arrival, a
# word at the earliest, and a word without upd.
CYCLE_PERIODS = 8
RANDOM = np.random.default_rng(SEED)
WORDS = RANDOM.integers(0, 2, (4, BITS))
SEQUENCE = [
    # (word,       upd, change after clk_ctrl rises)
    (WORDS[0],     1,   EARLIEST),
    (WORDS[1],     1,   LATEST),
    (WORDS[2],     1,   EARLIEST),
    (WORDS[3],     0,   LATEST),
]

# Shortest and longest cell delay of each corner, from the cell bench on the
# extracted fine unit, rounded outwards to 5 ps. The crossings take the cell
# bench's figures at the crossing (doc/crossings.rst).
SPACINGS = {
    # corner       shortest  longest
    "tt":         (240e-12,  1100e-12),
    "ss_hot":     (330e-12,  1465e-12),
    "ff_cold":    (190e-12,  850e-12),
    "ss_cold":    (320e-12,  1375e-12),
    "ff_hot_low": (230e-12,  1070e-12),
    "ss_rc_low":  (330e-12,  1465e-12),
    "ff_rc_high": (190e-12,  850e-12),
    "ss_cold_vcc_low": (270e-12, 1150e-12),
}

# Capture runs: frequency, cell delay (a name or a fraction of the period),
# divider corner and input duty. The list pairs every value of each with
# both values of the others somewhere, and puts the master's closing edge on
# the first window of each group (a third and a half of a period).
CAPTURES = [
    (FAST, 0.25,       "ss_hot",  0.6),
    (FAST, 0.25,       "ff_cold", 0.4),
    (FAST, "shortest", "ss_hot",  0.4),
    (FAST, "longest",  "ff_cold", 0.6),
    (FAST, 1 / 3,      "ss_hot",  0.6),
    (FAST, 0.5,        "ff_cold", 0.4),
    (SLOW, 0.25,       "ff_cold", 0.6),
    (SLOW, "shortest", "ss_hot",  0.6),
    (SLOW, "longest",  "ss_hot",  0.4),
    (SLOW, 1 / 3,      "ff_cold", 0.4),
]

# Settling runs at 533 MHz in lock, with clk_ctrl low and a new word every
# period, changed half a period after CLK0 while the master is shut.
SETTLE_DUTIES = (0.4, 0.5, 0.6)
SETTLE_PERIODS = 10

# Latch timing at 533 MHz in lock: a new word every period, changed at a
# sweep of offsets from the master's closing tap edge. The fine sweep takes
# FINE steps around each boundary of the coarse one.
COARSE = np.arange(-200e-12, 251e-12, 25e-12)
FINE = 2.5e-12
FINE_SPAN = 25e-12

# Steps. The settling and latch timing runs, with the cells a quarter period
# apart, take the long step of sim/spice.py, and the capture runs, which
# print only counts, the count step (doc/notes/codereg_design.rst, section 7).
QUARTER_STEP = spice.LONG_STEP
SWEEP_STEP = spice.COUNT_STEP

# A gap this long between line crossings is a held state.
HELD_GAP = 150e-12

# Supplies of the register in the deck. The line drivers and the register
# clock buffers sit on vdd_line, as in dll_core, and the storage on vcc.
REGISTER_FILE = spice.ROOT / "cells" / "dll_codereg.spice"
SUPPLIES = {"vdd": "vpwr", "vdd_line": "vline", "vss": "0"}


def line_names():
    return [f"q13_{k}" for k in range(BITS)] + [f"q24_{k}" for k in range(BITS)]


def register_instance(path=REGISTER_FILE):
    """dll_codereg placed on nodes of its own port names, supplies mapped."""
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(r"(?im)^\.subckt\s+dll_codereg\s+(.*)$", text)
    if not found:
        raise spice.SimError(f"{path}: no .subckt dll_codereg")
    ports = found[1].split()
    expected = ([f"d{k}" for k in range(BITS)] + ["upd", "clk_ctrl", *TAPS] + line_names()
                + list(SUPPLIES))
    if sorted(ports) != sorted(expected):
        raise spice.SimError(f"dll_codereg ports {ports} are not the bench's {expected}")
    return "xreg " + " ".join(SUPPLIES.get(port, port) for port in ports) + " dll_codereg"


def group_names(group):
    return [f"q{group}_{k}" for k in range(BITS)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(name, node, levels, vdd):
    """A PWL source that steps to each (time, level) with a SOURCE_EDGE ramp."""
    points = [(0.0, levels[0][1] * vdd)]
    for when, level in levels[1:]:
        points.append((when, points[-1][1]))
        points.append((when + SOURCE_EDGE, level * vdd))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def tap_source(node, vdd, delay, period, duty):
    """A 50-ohm clock rising `delay` after CLK0 (taken modulo the period)."""
    high = duty * period - EDGE
    return [f"v{node} {node}s 0 pulse(0 {vdd} {delay % period:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{high:.6e} {period:.6e})",
            f"r{node} {node}s {node}_tap 50"]


def control_source(vdd, divider, period, low=False):
    """clk_ctrl at the divider output: high from `rise` after CLK0 edge 0 to
    `fall` after CLK0 edge 4, every eight periods; held low if `low`."""
    if low:
        return ["vctrl ctrl_div 0 0"]
    rise, fall = divider
    high = 4 * period + fall - rise - EDGE
    return [f"vctrl ctrl_div 0 pulse(0 {vdd} {rise:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{high:.6e} {CYCLE_PERIODS * period:.6e})"]


def netlist(where, spacing, period, duty, changes, control, stop, step):
    """Bench deck. `changes` lists (time, word, upd) at the sources."""
    vdd = where.vdd
    line = cell.line_volts(where)
    lines = [
        f".temp {where.temp}",
        "",
        "* supplies",
        "* The register instance has over 100 nodes, and ngspice replaces a node",
        "* past the hundredth that matches a parameter name (vdd) by its value.",
        f"vpwr vpwr 0 {vdd}",
        f"vline vline 0 {line}",
        "",
        "* line taps from 50-ohm sources, each through its register clock buffer",
    ]
    for index, tap in enumerate(TAPS):
        lines += tap_source(tap, line, (index + 1) * spacing, period, duty)
        lines.append(f"xbuf_{tap} {tap}_tap {tap} vline 0 dll_obuf")
        lines.append(f"cw_{tap} {tap} 0 {CLOCK_ROUTE:.3g} $ route, estimate")
    lines += ["", "* clk_ctrl from the divider through its register buffer"]
    lines += control
    lines += ["xbuf_ctrl ctrl_div clk_ctrl vpwr 0 dll_obuf",
              f"cw_ctrl clk_ctrl 0 {CLOCK_ROUTE:.3g} $ route, estimate"]
    lines += ["", "* d and upd through the kit buffers of the logic"]
    lines.append(pwl("vupd", "upd_src", [(when, upd) for when, _, upd in changes], vdd))
    lines.append("xbupd upd_src 0 0 vpwr vpwr upd sky130_fd_sc_hd__buf_1")
    for bit in range(BITS):
        levels = [(when, int(word[bit])) for when, word, _ in changes]
        lines.append(pwl(f"vd{bit}", f"d{bit}_src", levels, vdd))
        lines.append(f"xbd{bit} d{bit}_src 0 0 vpwr vpwr d{bit} sky130_fd_sc_hd__buf_1")
    lines += ["", "* device under test", register_instance(), "",
              "* code inputs of two cells, gate, estimate, and route, wire, estimate"]
    for name in line_names():
        lines.append(f"cg_{name} {name} 0 {LINE_GATE:.3g}")
        lines.append(f"cw_{name} {name} 0 {LINE_ROUTE:.3g}")
    vectors = " ".join(f"v({name})" for name in
                       [f"{tap}_tap" for tap in TAPS] + ["clk_ctrl", "d0"] + line_names())
    lines += ["", spice.OPTIONS, f".save {vectors}", spice.tran(stop, step), ".control", "run",
              cost.RUSAGE, f"wrdata codereg.txt {vectors}", "quit", ".endc"]
    return "\n".join(lines)


def cell_delays(corner):
    """Shortest and longest cell delay of a corner."""
    if corner not in SPACINGS:
        raise spice.SimError(f"no cell delays for corner {corner}")
    return SPACINGS[corner]


def spacing_of(corner, frequency, delay):
    """A cell delay by name or as a fraction of the period."""
    if isinstance(delay, str):
        return dict(zip(("shortest", "longest"), cell_delays(corner)))[delay]
    return delay / frequency


def capture_changes(sequence, period, rise):
    """Source times of the words of each control cycle, `after` the rising
    edge of clk_ctrl at the divider, `rise` after the cycle's CLK0 edge."""
    cycle = CYCLE_PERIODS * period
    return [(index * cycle + rise + after - BUFFER_DELAY, word, upd)
            for index, (word, upd, after) in enumerate(sequence)]


def settle_changes(period, count=SETTLE_PERIODS, seed=SEED):
    """A new word every period, half a period after CLK0."""
    words = np.random.default_rng(seed).integers(0, 2, (count, BITS))
    return [(index * period + period / 2 - BUFFER_DELAY, word, 1)
            for index, word in enumerate(words)]


def sweep_changes(offsets, spacing, period, seed=SEED):
    """A new word every period, `offset` from the master's closing tap edge
    (clk360 rising, four spacings after CLK0), from period 2 on. The first
    two periods set the lines."""
    words = np.random.default_rng(seed + 1).integers(0, 2, (len(offsets) + 2, BITS))
    close = (4 * spacing) % period + EDGE / 2
    changes = [(0.0, words[0], 1), (period / 2, words[1], 1)]
    for index, offset in enumerate(offsets):
        changes.append(((index + 2) * period + close + offset - BUFFER_DELAY, words[index + 2], 1))
    return changes


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def levels(table, names, when, vdd):
    """Line levels at `when`: 1, 0, or -1 where undecided."""
    values = np.array([np.interp(when, table["time"], table[f"v({name})"]) / vdd for name in names])
    return np.where(values >= 0.8, 1, np.where(values <= 0.2, 0, -1))


def held_times(time, crossings_found, start, stop, gap=HELD_GAP):
    """Middles of the gaps of at least `gap` between line crossings in
    (start, stop), and the end `stop` itself."""
    marks = np.sort(np.concatenate([[start], crossings_found[(crossings_found > start)
                                                            & (crossings_found < stop)], [stop]]))
    middles = [(a + b) / 2 for a, b in zip(marks[:-1], marks[1:]) if b - a >= gap]
    return np.array(middles + [stop])


def line_crossings(table, names, vdd):
    found = []
    for name in names:
        volts = table[f"v({name})"]
        for edge in ("rise", "fall"):
            found.append(waves.crossings(table["time"], volts, vdd / 2, edge))
    return np.sort(np.concatenate(found))


def capture_errors(table, vdd, sequence, line_vdd=None):
    """Errors of a capture run, counted per group and cycle from the second
    cycle on: a held state other than the old or the new word, a line edge
    while clk_ctrl is high, a missed copy, extra edges and runts. clk_ctrl
    swings to vdd and the code lines to line_vdd (vdd when not given)."""
    vdd_ctrl, vdd = vdd, (vdd if line_vdd is None else line_vdd)
    time = table["time"]
    control = table["v(clk_ctrl)"]
    rises = waves.crossings(time, control, vdd_ctrl / 2, "rise")
    falls = waves.crossings(time, control, vdd_ctrl / 2, "fall")
    if rises.size < len(sequence) + 1:
        raise waves.WaveError("the run ends before the last control cycle")
    expected = expected_words(sequence)
    errors = 0
    for group in ("13", "24"):
        names = group_names(group)
        moves = line_crossings(table, names, vdd)
        for index in range(1, len(sequence)):
            start, stop = rises[index], rises[index + 1]
            fall = falls[(falls > start) & (falls < stop)]
            if fall.size != 1:
                raise waves.WaveError(f"control cycle {index} has {fall.size} falling edges")
            old, new = expected[index - 1], expected[index]
            for when in held_times(time, moves, start, stop):
                state = levels(table, names, when, vdd)
                if not (np.array_equal(state, old) or np.array_equal(state, new)):
                    errors += 1
            errors += int(np.count_nonzero((moves > start) & (moves < fall[0])))
            final = levels(table, names, stop, vdd)
            errors += int(np.count_nonzero(final != new))
            for bit, name in enumerate(names):
                volts = table[f"v({name})"]
                keep = (time > start) & (time <= stop)
                count = sum(int(np.count_nonzero((edges > start) & (edges <= stop)))
                            for edges in (waves.crossings(time, volts, vdd / 2, "rise"),
                                          waves.crossings(time, volts, vdd / 2, "fall")))
                errors += abs(count - int(old[bit] != new[bit]))
                errors += waves.runts(time[keep], volts[keep], vdd)
    return errors


def expected_words(sequence):
    """Word on the lines at the end of each control cycle."""
    words = []
    held = None
    for word, upd, _ in sequence:
        if upd:
            held = np.array(word)
        if held is None:
            raise ValueError("the first control cycle must carry upd")
        words.append(held.copy())
    return words


def line_settle(time, volts, vdd, openings, after):
    """Worst time from the opening tap edge to 90 % (rising) or 10 % (falling)
    over the line's edges that start after `after`; 0 when the line never moves.
    The opening edge is the last one before the edge leaves 10 % (or 90 %)."""
    worst = 0.0
    for edge, first, last in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        ends = waves.crossings(time, volts, last * vdd, edge)
        for start in waves.crossings(time, volts, first * vdd, edge):
            if start <= after:
                continue
            opening = openings[openings <= start]
            end = ends[ends >= start]
            if opening.size == 0 or end.size == 0:
                raise waves.WaveError(f"edge at {start:.4g} s has no opening clock edge or end")
            worst = max(worst, end[0] - opening[-1])
    return worst


def settle_check(table, vdd, changes, period):
    """Errors and worst settling of each group in a settling run. Group 13
    opens on clk90 rising and group 24 on clk180 rising, at the taps. The
    lines are read just before the next CLK0 edge. Taps and lines both
    swing to vdd, the line supply."""
    time = table["time"]
    openings = {"13": waves.crossings(time, table["v(clk90_tap)"], vdd / 2, "rise"),
                "24": waves.crossings(time, table["v(clk180_tap)"], vdd / 2, "rise")}
    samples = np.array([(index + 2) * period - 20e-12 for index in range(1, len(changes))])
    if samples[-1] > time[-1]:
        raise waves.WaveError("the run ends before the last sample")
    errors = 0
    settle = {}
    for group in ("13", "24"):
        names = group_names(group)
        for sample, (_, word, _) in zip(samples, changes[1:]):
            errors += int(np.count_nonzero(levels(table, names, sample, vdd) != np.asarray(word)))
        settle[group] = max(line_settle(time, table[f"v({name})"], vdd, openings[group], period)
                            for name in names)
    if min(settle.values()) <= 0.0:
        raise waves.WaveError("no line of a group moved after the first period")
    return errors, settle


def sweep_outcomes(table, vdd, changes, period, line_vdd=None):
    """For each swept period: the offset of the d change at the pin from the
    closing tap edge, and whether both groups then held the new word whole
    (1), the old word whole (0) or anything else (-1). d swings to vdd, the
    taps and code lines to line_vdd (vdd when not given)."""
    line_vdd = vdd if line_vdd is None else line_vdd
    time = table["time"]
    closes = waves.crossings(time, table["v(clk360_tap)"], line_vdd / 2, "rise")
    pins = np.sort(np.concatenate([waves.crossings(time, table["v(d0)"], vdd / 2, edge)
                                   for edge in ("rise", "fall")]))
    found = []
    for index in range(2, len(changes)):
        source = changes[index][0]
        close = closes[np.argmin(np.abs(closes - (source + BUFFER_DELAY)))]
        old, new = np.asarray(changes[index - 1][1]), np.asarray(changes[index][1])
        if old[0] == new[0]:
            pin = source + BUFFER_DELAY
        else:
            near = pins[np.abs(pins - source) < period / 2]
            if near.size != 1:
                raise waves.WaveError(f"period {index}: {near.size} d0 edges near the change")
            pin = near[0]
        read = close + period - 40e-12
        if read > time[-1]:
            raise waves.WaveError("the run ends before the last read")
        state = np.concatenate([levels(table, group_names(group), read, line_vdd)
                                for group in ("13", "24")])
        if np.array_equal(state, np.tile(new, 2)):
            outcome = 1
        elif np.array_equal(state, np.tile(old, 2)):
            outcome = 0
        else:
            outcome = -1
        found.append((pin - close, outcome))
    return found


def latch_bounds(outcomes):
    """Setup and hold from (offset, outcome) pairs: setup is minus the latest
    offset up to which every change was taken whole, and hold the earliest
    offset from which every change was left whole. Each is bracketed by the
    next offset, which the returned span gives."""
    outcomes = sorted(outcomes)
    offsets = np.array([offset for offset, _ in outcomes])
    result = np.array([outcome for _, outcome in outcomes])
    if result.size == 0 or result[0] != 1 or result[-1] != 0:
        raise ValueError("the sweep must start with a taken word and end with a left one")
    taken = int(np.argmax(result != 1))
    left = int(len(result) - np.argmax(result[::-1] != 0))
    setup = -offsets[taken - 1]
    hold = offsets[left]
    return setup, hold, (offsets[taken] - offsets[taken - 1], offsets[left] - offsets[left - 1])


def fine_offsets(setup, hold, step=FINE, span=FINE_SPAN):
    """Offsets around the coarse bounds."""
    near = np.arange(-span, span + step / 2, step)
    return np.concatenate([-setup + near, hold + near])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def capture_plan(corner):
    """Capture runs by name: frequency, spacing, divider delays and duty."""
    runs = {}
    for frequency, delay, divider, duty in CAPTURES:
        spacing = spacing_of(corner, frequency, delay)
        label = delay if isinstance(delay, str) else {0.25: "quarter", 0.5: "half"}.get(delay, "third")
        name = f"{frequency / 1e6:.0f}_{label}_{divider}_{duty * 100:.0f}"
        runs[name] = (frequency, spacing, DIVIDER[divider], duty)
    return runs


def capture_deck(where, frequency, spacing, divider, duty, sequence=SEQUENCE, step=None):
    period = 1 / frequency
    stop = (len(sequence) * CYCLE_PERIODS + 1) * period
    control = control_source(where.vdd, divider, period)
    return netlist(where, spacing, period, duty, capture_changes(sequence, period, divider[0]), control,
                   stop, SWEEP_STEP if step is None else step)


def settle_deck(where, duty, step=None):
    period = 1 / FAST
    changes = settle_changes(period)
    stop = (len(changes) + 1) * period
    return netlist(where, period / 4, period, duty, changes,
                   control_source(where.vdd, None, period, low=True), stop,
                   QUARTER_STEP if step is None else step), changes


def sweep_deck(where, offsets, step=None):
    period = 1 / FAST
    changes = sweep_changes(offsets, period / 4, period)
    stop = (len(changes) + 1) * period
    return netlist(where, period / 4, period, 0.5, changes,
                   control_source(where.vdd, None, period, low=True), stop,
                   QUARTER_STEP if step is None else step), changes


def title(text):
    return f"* codereg bench: {text}"


def sweep_job(where, label, offsets):
    text, changes = sweep_deck(where, offsets)
    return f"codereg_sweep_{label}", spice.deck(where, title(f"{label} sweep"), text), changes


def sweep_bounds(done, where, changes_by_name):
    """Setup, hold and their brackets from the sweeps named."""
    found = []
    for name, changes in changes_by_name.items():
        table = waves.read_table(done[name][0] / "codereg.txt")
        found += sweep_outcomes(table, where.vdd, changes, 1 / FAST, cell.line_volts(where))
    return latch_bounds(found)


def main():
    where = spice.corner()
    meter = cost.Meter()

    # coarse sweep, settling and captures together
    jobs, settles, captures = {}, {}, capture_plan(where.name)
    name, text, coarse = sweep_job(where, "coarse", COARSE)
    jobs[name] = text
    for duty in SETTLE_DUTIES:
        text, changes = settle_deck(where, duty)
        settles[f"codereg_settle_{duty * 100:.0f}"] = changes
        jobs[f"codereg_settle_{duty * 100:.0f}"] = spice.deck(where, title(f"settling at {duty:.0%} duty"), text)
    for label, (frequency, spacing, divider, duty) in captures.items():
        jobs[f"codereg_{label}"] = spice.deck(
            where, title(f"{frequency / 1e6:.0f} MHz, cells {spacing * 1e12:.0f} ps, "
                         f"duty {duty:.0%}"), capture_deck(where, frequency, spacing, divider, duty))
    done = meter.add_runs(spice.run_jobs(where, jobs, limit=3))

    # fine sweeps around both coarse bounds
    setup, hold, _ = sweep_bounds(done, where, {name: coarse})
    fine, fine_jobs = {}, {}
    offsets = fine_offsets(setup, hold)
    half = len(offsets) // 2
    for label, part in (("setup", offsets[:half]), ("hold", offsets[half:])):
        job, text, changes = sweep_job(where, f"fine_{label}", part)
        fine_jobs[job] = text
        fine[job] = changes
    fine_done = meter.add_runs(spice.run_jobs(where, fine_jobs, limit=2))
    both = dict(fine, **{name: coarse})
    setup, hold, spans = sweep_bounds({**done, **fine_done}, where, both)
    print(f"# setup {setup * 1e12:.1f} ps, hold {hold * 1e12:.1f} ps, bracketed within "
          f"{spans[0] * 1e12:.1f} and {spans[1] * 1e12:.1f} ps", flush=True)
    signal = Path("/tmp/livqs_signals")
    if signal.is_dir() and where.name in ("ss_hot", "ff_cold"):
        with open(signal / "codereg_timing.txt", "a") as handle:
            handle.write(f"{where.name} setup_ps={setup * 1e12:.1f} hold_ps={hold * 1e12:.1f} "
                         f"step_ps={QUARTER_STEP * 1e12:g}\n")

    errors, settle = {}, {"13": 0.0, "24": 0.0}
    for label, changes in settles.items():
        table = waves.read_table(done[label][0] / "codereg.txt")
        errors[label], found = settle_check(table, cell.line_volts(where), changes, 1 / FAST)
        settle = {group: max(settle[group], found[group]) for group in settle}
    for label in captures:
        table = waves.read_table(done[f"codereg_{label}"][0] / "codereg.txt")
        errors[label] = capture_errors(table, where.vdd, SEQUENCE, cell.line_volts(where))
    figures = {
        "settle_ps": max(settle.values()) * 1e12,
        "settle_13_ps": settle["13"] * 1e12,
        "settle_24_ps": settle["24"] * 1e12,
        "setup_ps": setup * 1e12,
        "hold_ps": hold * 1e12,
        "errors": sum(errors.values()),
    }
    figures.update({f"errors_{label.removeprefix('codereg_')}": count for label, count in errors.items()})
    spice.report(figures)
    print(meter.line())
    print(f"# peak memory {cost.peak_memory_gb():.2f} GB")


if __name__ == "__main__":
    main()
