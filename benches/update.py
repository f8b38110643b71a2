# ------------------------------------------------------------------------------
# update.py : code updates swept across the period of one cell
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cell  # noqa: E402
from sim import cost, spice, waves  # noqa: E402

PERIOD = 1 / 533e6
PHASES = 24
WARMUP_PERIODS = 3
TOLERANCE = 1e-12

# The new code must reach the cell pins this long before the next input edge,
# because the edge reaches the first turn gate about two gate delays after it
# enters and the turn gate follows its line through a local inverter.
CODE_SETUP = 150e-12

# Twice the long step. The figures are delays of one cell against its own
# steady delays in the same run, and halving this step moves them by less
# than the tolerance (doc/notes/cell_update.rst, section 5).
STEP = 2 * spice.LONG_STEP

# Codes near the 533 MHz lock point. Each change is applied at a phase and
# undone one period later at the same phase, so carries are swept both ways.
START = (1, 27)
CHANGES = {"fine": (1, 28), "carry": (2, 5)}

# Input duty of the reference. The register windows follow rising tap edges,
# so an update lands at the same phase whatever the duty, while the falling
# edges move through the cells.
DUTIES = (0.5, 0.4, 0.6)


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def schedule(chosen=tuple(CHANGES)):
    """Codes in force and the source time of each change, with its kind."""
    plan, times, kinds = [START], [0.0], [None]
    period = WARMUP_PERIODS
    for kind in chosen:
        target = CHANGES[kind]
        for index in range(PHASES):
            phase = (index + 0.37) / PHASES * PERIOD
            for code in (target, START):
                plan.append(code)
                times.append(period * PERIOD + phase)
                kinds.append(kind)
                period += 1
    return plan, np.array(times), kinds, (period + 1) * PERIOD


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def outside_distance(delay, old, new, tolerance=TOLERANCE):
    """How far a delay lies outside the span of the old and new delays."""
    if not all(np.isfinite([delay, old, new])):
        raise ValueError("delays must be finite")
    low, high = min(old, new) - tolerance, max(old, new) + tolerance
    return max(0.0, low - delay, delay - high)


def classify(time, t_in, t_out, setup=CODE_SETUP, end=None):
    """Whether a change that starts at `time` and ends at `end` finds the
    cell idle, and its lead on the next input edge from its end. Idle means
    the output of the last input edge has left before the change starts and
    the next input edge is at least `setup` after it ends."""
    end = time if end is None else end
    t_in = np.sort(np.asarray(t_in, dtype=float))
    before = np.nonzero(t_in <= time)[0]
    # An input edge inside the change gives a negative lead, so it is busy.
    after = t_in[t_in > time]
    lead = float(after[0] - end) if after.size else np.inf
    if before.size == 0:
        return False, lead
    arrival = waves.next_after(t_in[before[-1:]], t_out)[0]
    passed = bool(np.isfinite(arrival) and arrival <= time)
    return bool(passed and lead >= setup), lead


def edge_table(t_in, t_out, edge):
    """Rows of (input time, output time or nan, edge) for one direction."""
    t_in = np.sort(np.asarray(t_in, dtype=float))
    delay = cell.paired_delays(t_in, t_out)
    return [(start, start + step, edge) for start, step in zip(t_in, delay)]


def steady_delays(rows, changes, codes, settle=cell.SETTLE):
    """Median delay by (code, edge) over edges that no change came near."""
    found = {}
    for start, end, edge in rows:
        if not np.isfinite(end):
            continue
        index = np.searchsorted(changes, start, side="right") - 1
        if index < 0:
            continue
        near = (changes >= start - settle) & (changes <= end)
        if np.any(near) or start - changes[index] < settle:
            continue
        found.setdefault((codes[index], edge), []).append(end - start)
    return {key: float(np.median(value)) for key, value in found.items()}


def owner(time, changes):
    """Index of the last change at or before `time` (-1 before the first)."""
    return int(np.searchsorted(changes, time, side="right")) - 1


def judge_changes(rows, strays, runt_counts, changes, codes, steady):
    """Runts and worst outside distance of each change.

    An edge belongs to the last change before it leaves the cell. Runts are
    partial excursions after a change (runt_counts), input edges with no
    output edge, and output edges with no input edge (strays)."""
    changes = np.asarray(changes, dtype=float)
    runts = np.array(runt_counts, dtype=int)
    outside = np.zeros(len(changes))
    for time in strays:
        index = owner(time, changes)
        if index >= 1:
            runts[index] += 1
    for start, stop, edge in rows:
        index = owner(stop if np.isfinite(stop) else start, changes)
        if index < 1:
            continue
        if not np.isfinite(stop):
            runts[index] += 1
            continue
        distance = outside_distance(stop - start, steady[(codes[index - 1], edge)],
                                    steady[(codes[index], edge)])
        outside[index] = max(outside[index], distance)
    runts[0], outside[0] = 0, 0.0
    return runts, outside


def summary(runts, outside, idle):
    """Figures over idle and busy changes; the first entry is the start code."""
    idle = np.asarray(idle, dtype=bool)
    busy = ~idle
    idle[0] = busy[0] = False
    return {
        "runts_idle": int(np.sum(runts[idle])),
        "outside_idle_ps": float(np.max(outside[idle], initial=0.0)) * 1e12,
        "runts_busy": int(np.sum(runts[busy])),
        "outside_busy_ps": float(np.max(outside[busy], initial=0.0)) * 1e12,
        "changes_idle": int(np.sum(idle)),
        "changes_busy": int(np.sum(busy)),
    }


def setup_needed(runts, outside, passed, leads):
    """Largest lead on the next input edge of a change that came after the
    output edge and still disturbed the cell (0 when none did)."""
    bad = (np.asarray(runts) > 0) | (np.asarray(outside) > 0)
    leads = np.asarray(leads, dtype=float)
    chosen = bad & np.asarray(passed, dtype=bool) & np.isfinite(leads)
    return float(np.max(leads[chosen], initial=0.0))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def build(where, chosen=tuple(CHANGES), duty=0.5):
    plan, times, kinds, stop = schedule(chosen)
    half = PERIOD / 2
    high = duty * PERIOD
    vectors = "v(dut_in) v(dut_out) " + " ".join(f"v({line})" for line in moving_lines(chosen))
    # cells and code line drivers on vdd_line, clock and code sources on vdd
    body = [
        f"vdd vdd 0 {where.vdd}",
        f"vline vdd_line 0 {cell.line_volts(where)}",
        f"vclk clk 0 pulse(0 {where.vdd} {half:.4e} {cell.EDGE} {cell.EDGE} "
        f"{high - cell.EDGE:.4e} {PERIOD:.4e})",
        "rsource clk drive 50",
        "",
        cell.cell_line("xdrive", "drive", "dut_in", "vdd_line"),
        cell.cell_line("xdut", "dut_in", "dut_out", "vdd_line"),
        *cell.next_input("dut_out", "next", "vdd_line"),
        "xbuf dut_out buf_out vdd_line 0 dll_obuf",
        "xflop buf_out 0 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1",
        "croute buf_out 0 50f",
        "",
        *cell.pwl_sources(plan, times, where.vdd, "vdd_line"),
        "",
        spice.OPTIONS,
        f".save {vectors}",
        spice.tran(stop, STEP),
        ".control",
        "run",
        cost.RUSAGE,
        f"wrdata update.txt {vectors}",
        "quit",
        ".endc",
    ]
    return plan, times, kinds, "\n".join(body)


def changed_lines(old, new, vdd=1.0):
    """Code lines whose level differs between two codes."""
    lines = []
    for prefix, index in (("c", 0), ("f", 1)):
        before, after = cell.code_levels(old, vdd)[index], cell.code_levels(new, vdd)[index]
        lines += [f"{prefix}{k}" for k, (a, b) in enumerate(zip(before, after)) if a != b]
    return lines


def moving_lines(chosen=tuple(CHANGES)):
    plan, _, _, _ = schedule(chosen)
    found = set()
    for old, new in zip(plan, plan[1:]):
        found.update(changed_lines(old, new))
    return sorted(found)


def change_spans(table, plan, level):
    """First and last crossing of half the supply by the lines that each
    change moves, at the cell."""
    first, last = [0.0], [0.0]
    crossings = {}
    for old, new in zip(plan, plan[1:]):
        found = []
        for line in changed_lines(old, new):
            if line not in crossings:
                column = table[f"v({line})"]
                crossings[line] = list(np.sort(np.concatenate([
                    waves.crossings(table["time"], column, level, "rise"),
                    waves.crossings(table["time"], column, level, "fall")])))
            if not crossings[line]:
                raise waves.WaveError(f"{line} has fewer changes than scheduled")
            found.append(crossings[line].pop(0))
        first.append(min(found))
        last.append(max(found))
    if any(crossings.values()):
        raise waves.WaveError("a code line changed more often than scheduled")
    return np.array(first), np.array(last)


def change_times(table, plan, level):
    """Time at which each change reaches the cell, the first crossing of half
    the supply by any line that it moves."""
    return change_spans(table, plan, level)[0]


def analyse(path, vdd, chosen=tuple(CHANGES)):
    """Figures from the table of one run."""
    plan, _, _, _ = schedule(chosen)
    table = waves.read_table(path)
    time, volts = table["time"], table["v(dut_out)"]
    level = vdd / 2
    changes, ends = change_spans(table, plan, level)
    last = time[-1] - PERIOD / 2

    # edges of both directions, paired input to output
    rows, strays, every_in, every_out = [], [], [], []
    for edge in ("rise", "fall"):
        t_in = waves.crossings(time, table["v(dut_in)"], level, edge)
        t_out = waves.crossings(time, volts, level, edge)
        found = [row for row in edge_table(t_in, t_out, edge) if row[0] < last]
        rows += found
        matched = {stop for _, stop, _ in found if np.isfinite(stop)}
        strays += [moment for moment in t_out
                   if moment not in matched and t_in[0] < moment < last]
        every_in.append(t_in)
        every_out.append(t_out)
    t_in = np.sort(np.concatenate(every_in))
    t_out = np.sort(np.concatenate(every_out))

    # partial excursions between one change and the next
    bounds = list(changes) + [time[-1]]
    runt_counts = [0]
    for begin, end in zip(bounds[1:-1], bounds[2:]):
        keep = (time >= begin) & (time < end)
        runt_counts.append(waves.runts(time[keep], volts[keep], vdd))

    found = [classify(moment, t_in, t_out, end=end) for moment, end in zip(changes, ends)]
    idle = [state for state, _ in found]
    leads = [lead for _, lead in found]
    passed = [classify(moment, t_in, t_out, setup=0.0, end=end)[0]
              for moment, end in zip(changes, ends)]
    steady = steady_delays(rows, changes, plan)
    for code in set(plan):
        for edge in ("rise", "fall"):
            if (code, edge) not in steady:
                raise waves.WaveError(f"no steady {edge} edge at code {code}")

    runts, outside = judge_changes(rows, strays, runt_counts, changes, plan, steady)
    figures = summary(runts, outside, idle)
    figures["setup_needed_ps"] = setup_needed(runts, outside, passed, leads) * 1e12
    return figures


def combine(parts):
    """Figures of the whole bench from the figures of its decks."""
    figures = {}
    for name in ("runts_idle", "runts_busy", "changes_idle", "changes_busy"):
        figures[name] = sum(part[name] for part in parts)
    for name in ("outside_idle_ps", "outside_busy_ps", "setup_needed_ps"):
        figures[name] = max(part[name] for part in parts)
    return {name: figures[name] for name in parts[0]}


def job_name(kind, duty):
    """Run name; the 50 % runs keep their earlier names."""
    return f"update_{kind}" if duty == 0.5 else f"update_{kind}_{duty * 100:.0f}"


def main():
    where = spice.corner()
    meter = cost.Meter()
    jobs = {}
    for duty in DUTIES:
        for kind in CHANGES:
            _, _, _, body = build(where, (kind,), duty)
            jobs[job_name(kind, duty)] = spice.deck(
                where, f"* delay cell under code updates, {kind}, duty {duty:.0%}", body,
                parents=["dll_cell"])
    done = meter.add_runs(spice.run_jobs(where, jobs, limit=2))
    line = cell.line_volts(where)
    parts = {duty: [analyse(done[job_name(kind, duty)][0] / "update.txt", line, (kind,))
                    for kind in CHANGES] for duty in DUTIES}
    figures = combine([part for duty in DUTIES for part in parts[duty]])
    for duty in DUTIES:
        found = combine(parts[duty])
        for name in ("runts_idle", "outside_idle_ps"):
            figures[f"{name}_{duty * 100:.0f}"] = found[name]
    spice.report(figures)
    print(meter.line())
    print(f"# peak memory {cost.peak_memory_gb():.2f} GB")


if __name__ == "__main__":
    main()
