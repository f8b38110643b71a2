# ------------------------------------------------------------------------------
# codereg.py : code register settling and capture bench
# ------------------------------------------------------------------------------

import numpy as np

try:
    from benches import cost, spice, waves
except ImportError:
    import cost
    import spice
    import waves

BITS = 40
FAST = 533e6
SLOW = 400e6

# Control cycles of two periods, not eight: a word is copied within the two
# periods after it changes, every later capture repeats the first, and the
# run stays within a few minutes.
CYCLE_PERIODS = 2
EDGE = 60e-12
SOURCE_EDGE = 50e-12
SEED = 20261220

# d and upd of each control cycle, and when they change after the CLK0 edge
RANDOM = np.random.default_rng(SEED)
WORD_A = RANDOM.integers(0, 2, BITS)
WORD_B = RANDOM.integers(0, 2, BITS)
SEQUENCE = [
    # (word,          upd, change after CLK0)
    (WORD_A,          1,   0.20e-9),
    (1 - WORD_A,      1,   0.10e-9),
    (WORD_A,          0,   0.70e-9),
    (WORD_A,          1,   1.10e-9),
    (WORD_B,          1,   1.50e-9),
    (1 - WORD_B,      0,   0.10e-9),
]

# The same words at the shortest and longest cell delay of each corner, from
# the cell bench on the extracted fine unit (every unit in place), rounded
# outwards to 5 ps, and at half a period and 60 ps either side of it where the
# corner's cells reach that far. There the sampling edge falls anywhere in the
# period, so the words change where the logic changes them, shortly after the
# CLK0 edge, and the lines are read just before the next change. The crossings
# take the cell bench's figures at the crossing (doc/crossings.rst).
SPACINGS = {
    # corner       shortest  longest
    "tt":         (240e-12,  1100e-12),
    "ss_hot":     (330e-12,  1465e-12),
    "ff_cold":    (190e-12,  850e-12),
    "ss_cold":    (320e-12,  1375e-12),
    "ff_hot_low": (230e-12,  1070e-12),
    "ss_rc_low":  (330e-12,  1465e-12),
    "ff_rc_high": (190e-12,  850e-12),
}
HALF_OFFSETS = {"below_half": -60e-12, "half": 0.0, "above_half": 60e-12}
SWEEP = [(word, upd, 0.30e-9) for word, upd, _ in SEQUENCE]
SWEEP_OFFSET = 0.25e-9

# The run ends this long after the last read.
TAIL = 0.1e-9

# Steps. The settle figure comes from the quarter-period run on the long
# step. The other runs print only counts, which hold at half the count step
# (doc/notes/codereg_design.rst, section 7).
QUARTER_STEP = spice.LONG_STEP
SWEEP_STEP = spice.COUNT_STEP


def line_names():
    return [f"q13_{k}" for k in range(BITS)] + [f"q24_{k}" for k in range(BITS)]


def pwl(name, node, levels, vdd):
    """A PWL source that steps to each (time, level) with a SOURCE_EDGE ramp."""
    points = [(0.0, levels[0][1] * vdd)]
    for when, level in levels[1:]:
        points.append((when, points[-1][1]))
        points.append((when + SOURCE_EDGE, level * vdd))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def clock(name, node, vdd, delay, period):
    """A 50-ohm clock rising `delay` after CLK0 (taken modulo the period)."""
    high = period / 2 - EDGE
    return [f"v{name} {name}s 0 pulse(0 {vdd} {delay % period:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{high:.6e} {period:.6e})",
            f"r{name} {name}s {node} 50"]


def netlist(where, spacing, sequence=SEQUENCE, period=1 / FAST, offset=None, step=None):
    """Bench deck with clk90, clk180 and clk270 one `spacing` apart, the
    first one `spacing` after CLK0, ending just after the last read."""
    vdd = where.vdd
    cycle = CYCLE_PERIODS * period
    offset = period / 2 if offset is None else offset
    stop = len(sequence) * cycle + offset + TAIL
    lines = [
        f".temp {where.temp}",
        "",
        "* supply",
        "* The register instance has over 100 nodes, and ngspice replaces a node",
        "* past the hundredth that matches a parameter name (vdd) by its value.",
        f"vpwr vpwr 0 {vdd}",
        "",
        "* clocks from 50-ohm sources",
    ]
    for index, name in enumerate(("clk90", "clk180", "clk270")):
        lines += clock(name, name, vdd, (index + 1) * spacing, period)
    lines += ["", "* d and upd through the kit buffers of the logic"]
    changes = [index * cycle + after for index, (_, _, after) in enumerate(sequence)]
    upd_levels = [(when, upd) for when, (_, upd, _) in zip(changes, sequence)]
    lines.append(pwl("vupd", "upd_src", upd_levels, vdd))
    lines.append("xbupd upd_src 0 0 vpwr vpwr upd sky130_fd_sc_hd__buf_1")
    for bit in range(BITS):
        levels = [(when, int(word[bit])) for when, (word, _, _) in zip(changes, sequence)]
        lines.append(pwl(f"vd{bit}", f"d{bit}_src", levels, vdd))
        lines.append(f"xbd{bit} d{bit}_src 0 0 vpwr vpwr d{bit} sky130_fd_sc_hd__buf_1")
    ports = (" ".join(f"d{k}" for k in range(BITS)) + " upd clk90 clk180 clk270 "
             + " ".join(line_names()))
    lines += ["", "* device under test", f"xreg {ports} vpwr 0 dll_codereg", "",
              "* code inputs of two cells, gate, estimate, and route, wire, estimate"]
    for name in line_names():
        lines.append(f"cg_{name} {name} 0 4f")
        lines.append(f"cw_{name} {name} 0 10f")
    vectors = " ".join(f"v({name})" for name in ["clk90", "clk180"] + line_names())
    lines += ["", spice.OPTIONS, f".save {vectors}", spice.tran(stop, step), ".control", "run",
              cost.RUSAGE, f"wrdata codereg.txt {vectors}", "quit", ".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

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


def sample_times(count, cycle, offset):
    """`offset` into each following cycle: one period, after the last q24 copy
    of a word and before the first q13 copy of the next, or just before the
    next change."""
    return np.array([(index + 1) * cycle + offset for index in range(count)])


def line_errors(time, volts, vdd, samples, wanted):
    """Wrong or undecided values at the samples, edges beyond the changes the
    samples call for, and runts, all after the first sample."""
    values = np.interp(samples, time, volts) / vdd
    wanted = np.asarray(wanted)
    wrong = ((values > 0.2) & (values < 0.8)) | ((values >= 0.8) != (wanted == 1))
    moves = np.concatenate([waves.crossings(time, volts, vdd / 2, "rise"),
                            waves.crossings(time, volts, vdd / 2, "fall")])
    counted = int(np.count_nonzero((moves > samples[0]) & (moves <= samples[-1])))
    changed = int(np.count_nonzero(np.diff(wanted) != 0))
    keep = (time > samples[0]) & (time <= samples[-1])
    return int(np.count_nonzero(wrong)) + abs(counted - changed) + waves.runts(time[keep], volts[keep], vdd)


def line_settle(time, volts, vdd, openings, after):
    """Worst time from the opening clock edge to 90 % (rising) or 10 % (falling)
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


def check(table, vdd, sequence, offset, cycle):
    """Error count and worst settling of each group, reading the lines `offset`
    into each following control cycle. Group 13 opens on clk90 rising and
    group 24 on clk180 falling."""
    time = table["time"]
    openings = {"13": waves.crossings(time, table["v(clk90)"], vdd / 2, "rise"),
                "24": waves.crossings(time, table["v(clk180)"], vdd / 2, "fall")}
    samples = sample_times(len(sequence), cycle, offset)
    if samples[-1] > time[-1]:
        raise waves.WaveError("the run ends before the last sample")
    words = expected_words(sequence)
    errors = 0
    settle = {"13": 0.0, "24": 0.0}
    for group in settle:
        for bit in range(len(words[0])):
            volts = table[f"v(q{group}_{bit})"]
            errors += line_errors(time, volts, vdd, samples, [word[bit] for word in words])
            settle[group] = max(settle[group], line_settle(time, volts, vdd, openings[group], samples[0]))
    if min(settle.values()) <= 0.0:
        raise waves.WaveError("no line of a group moved after the first control cycle")
    return errors, settle


def cell_delays(corner):
    """Shortest and longest cell delay of a corner."""
    if corner not in SPACINGS:
        raise spice.SimError(f"no cell delays for corner {corner}")
    return SPACINGS[corner]


def plan(corner):
    """Runs by name: frequency, spacing of the clocks, sequence, read offset
    and maximum step.

    In the quarter-period run a word is copied in the first period after it
    is sampled, half a period after CLK0 at the latest, and the next word is
    sampled one period after CLK0, so the lines are read in between."""
    shortest, longest = cell_delays(corner)
    runs = {"quarter": (FAST, 1 / FAST / 4, SEQUENCE, 0.5 / FAST, QUARTER_STEP)}
    for label, frequency in (("533", FAST), ("400", SLOW)):
        spacings = {"shortest": shortest, "longest": longest}
        spacings.update({name: 0.5 / frequency + offset
                         for name, offset in HALF_OFFSETS.items()
                         if 0.5 / frequency + offset <= longest})
        for name, spacing in spacings.items():
            runs[f"{name}_{label}"] = (frequency, spacing, SWEEP, SWEEP_OFFSET, SWEEP_STEP)
    return runs


def main():
    where = spice.corner()
    meter = cost.Meter()
    runs = plan(where.name)
    jobs = {}
    for name, (frequency, spacing, sequence, offset, step) in runs.items():
        title = (f"* codereg bench: gated code registers at {frequency / 1e6:.0f} MHz, "
                 f"cells {spacing * 1e12:.0f} ps")
        jobs[f"codereg_{name}"] = spice.deck(where, title, netlist(where, spacing, sequence,
                                                                   1 / frequency, offset, step))
    done = meter.add_runs(spice.run_jobs(where, jobs, limit=2))
    errors, settle = {}, None
    for name, (frequency, _, sequence, offset, _) in runs.items():
        table = waves.read_table(done[f"codereg_{name}"][0] / "codereg.txt")
        errors[name], found = check(table, where.vdd, sequence, offset,
                                    CYCLE_PERIODS / frequency)
        if name == "quarter":
            settle = found
    figures = {
        "settle_ps": max(settle.values()) * 1e12,
        "settle_13_ps": settle["13"] * 1e12,
        "settle_24_ps": settle["24"] * 1e12,
        "errors": sum(errors.values()),
    }
    figures.update({f"errors_{name}": count for name, count in errors.items()})
    spice.report(figures)
    print(meter.line())
    print(f"# peak memory {cost.peak_memory_gb():.2f} GB")


if __name__ == "__main__":
    main()
