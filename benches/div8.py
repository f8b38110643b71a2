# ------------------------------------------------------------------------------
# div8.py : divide-by-8 ratio, reset and stopped-clock bench
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import cost, spice, waves  # noqa: E402

RATIO = 8
EDGE = 80e-12
CLOCKS_MHZ = (533, 400)

# rst_n levels by clock period, released once with clk low and once with clk
# high, each release followed by five control periods
RESET_PLAN = ((0.0, 0.0), (3.25, 1.0), (44.0, 0.0), (54.75, 1.0))
STOP_PERIODS = 96
FIRST_EDGE_LIMIT = 9
SPAN_TOLERANCE = 0.02

# Stopped reference, held low in one deck and high in the other, at 125 C on
# the corner's process and supply. Eight dividers on one clock leave reset one
# period apart, so the stop catches each at a different count.
STOP_MHZ = 533
STOP_TEMP = 125.0
STOP_COUNTS = RATIO
STOP_RELEASE = 3.25
STOP_LAST_RISE = 20
SETTLE_PERIODS = 2
HOLD_PERIODS = 5336
LEVELS = ("low", "high")

# Nothing switches in the hold, and its figures are a count and a level, so
# the stopped decks take a far longer step than the counting decks. The
# clock's corners are breakpoints, and the step control shortens the step on
# every edge. The figures hold at half this step (doc/notes/div8_reset.rst).
STOP_STEP = 500e-12

# clk_ctrl route and the pins of the logic's clock root and the register gate
# buffer. The hold has no edge for the load to shape, so it is a capacitor.
STOP_LOAD = 25e-15
PARALLEL = 2


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def reset_windows(rst_time, rst_volts, vdd, stop):
    """Intervals where rst_n is high, from its mid-supply crossings."""
    rises = waves.crossings(rst_time, rst_volts, vdd / 2, "rise")
    falls = waves.crossings(rst_time, rst_volts, vdd / 2, "fall")
    if rises.size == 0:
        raise waves.WaveError("rst_n never rises")
    windows = []
    for start in rises:
        later = falls[falls > start]
        windows.append((start, later[0] if later.size else stop))
    return windows


def check_divider(clk_rises, ctrl_rises, windows, ratio=RATIO, first_limit=FIRST_EDGE_LIMIT):
    """Mean clock periods per output period and the count of errors.

    An error is an output period that does not hold exactly `ratio` clock
    rising edges or differs from `ratio` periods by more than SPAN_TOLERANCE,
    an output edge while reset is held, or a reset release with no output
    edge within `first_limit` clock periods."""
    clk_rises = np.asarray(clk_rises, dtype=float)
    ctrl_rises = np.asarray(ctrl_rises, dtype=float)
    if clk_rises.size < 2:
        raise waves.WaveError("fewer than two clock edges")
    period = float(np.median(np.diff(clk_rises)))
    errors = 0
    ratios = []

    inside = np.zeros(ctrl_rises.shape, dtype=bool)
    for start, end in windows:
        held = (ctrl_rises >= start) & (ctrl_rises < end)
        inside |= held
        edges = ctrl_rises[held]
        if edges.size == 0 or edges[0] - start > first_limit * period:
            errors += 1
            continue
        for left, right in zip(edges[:-1], edges[1:]):
            count = np.count_nonzero((clk_rises > left) & (clk_rises <= right))
            span = (right - left) / period
            ratios.append(span)
            if count != ratio or abs(span - ratio) > SPAN_TOLERANCE:
                errors += 1
    errors += int(np.count_nonzero(~inside & (ctrl_rises > clk_rises[0])))

    if not ratios:
        raise waves.WaveError("no complete output period")
    return float(np.mean(ratios)), errors


def latency(clk_rises, ctrl_edges):
    """Longest time from a clock rising edge to the next output edge (s)."""
    clk_rises = np.asarray(clk_rises, dtype=float)
    ctrl_edges = np.asarray(ctrl_edges, dtype=float)
    index = np.searchsorted(clk_rises, ctrl_edges) - 1
    if ctrl_edges.size == 0 or np.any(index < 0):
        raise waves.WaveError("no output edge after a clock edge")
    return float(np.max(ctrl_edges - clk_rises[index]))


# ------------------------------------------------------------------------------
# Stopped reference
# ------------------------------------------------------------------------------

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


def state_nodes(index):
    """State nodes of divider `index` by label: both nodes of each latch of
    every stage, the stage outputs and clk_ctrl."""
    nodes = {f"stage{stage}_{node}": f"xdiv{index}.x{stage}.{node}"
             for stage in (1, 2, 3) for node in ("sm", "m", "ss")}
    nodes.update({name: f"xdiv{index}.{name}" for name in ("div2", "div4", "q8")})
    nodes["ctrl"] = f"clk_ctrl{index}"
    return nodes


def stop_times(period, level):
    """Last clock edge, start of the hold and end of the run."""
    last = (STOP_LAST_RISE + 0.5) * period + EDGE
    if level == "low":
        last = (STOP_LAST_RISE + 1) * period + EDGE
    start = last + SETTLE_PERIODS * period
    return last, start, start + HOLD_PERIODS * period


def stop_clock(vdd, period, level):
    """PWL of the reference: the bench's clock up to its last rising edge,
    then held at `level`."""
    points = ["0 0"]
    for index in range(STOP_LAST_RISE + 1):
        rise = (index + 0.5) * period
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd:.4f}"]
        if index < STOP_LAST_RISE or level == "low":
            fall = (index + 1) * period
            points += [f"{fall:.6e} {vdd:.4f}", f"{fall + EDGE:.6e} 0"]
    return " ".join(points)


def stop_body(where, level):
    period = 1e-6 / STOP_MHZ
    _, start, stop = stop_times(period, level)
    # The deck has over a hundred nodes, and ngspice replaces a node past the
    # hundredth that matches a parameter name (vdd) by its value.
    lines = [f".temp {STOP_TEMP:g}",
             f"vsup   vpwr 0    {where.vdd}",
             f"vclk   src  0    pwl({stop_clock(where.vdd, period, level)})",
             "rsrc   src  clk  50"]
    for index in range(STOP_COUNTS):
        release = (STOP_RELEASE + index) * period
        lines += [f"vrst{index} rin{index} 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {where.vdd:.4f})",
                  f"xrst{index} rin{index} 0 0 vpwr vpwr rst_n{index} sky130_fd_sc_hd__buf_2",
                  f"xdiv{index} clk rst_n{index} clk_ctrl{index} vpwr 0 dll_div8",
                  f"cload{index} clk_ctrl{index} 0 {STOP_LOAD:.3g}"]

    lines.append("")
    saved = []
    for index in range(STOP_COUNTS):
        for label, node in state_nodes(index).items():
            tag = f"s{index}_{label}"
            saved.append(f"v({node})")
            lines += [f".meas tran {tag}_ref find v({node}) at={start:.6e}",
                      f".meas tran {tag}_hi max v({node}) from={start:.6e} to={stop:.6e}",
                      f".meas tran {tag}_lo min v({node}) from={start:.6e} to={stop:.6e}"]
    lines += ["", spice.OPTIONS, f".save {' '.join(saved)}", spice.tran(stop, STOP_STEP),
              ".control", "run", cost.RUSAGE, "quit", ".endc"]
    return "\n".join(lines)


def read_measures(log):
    """Measure results by name from an ngspice log; a name given twice fails."""
    found = {}
    for name, value in MEASURE.findall(log):
        name = name.lower()
        if name in found:
            raise waves.WaveError(f"measure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise waves.WaveError(f"unparsed measure {name} = {value!r}") from None
    return found


def stopped_figures(measures, vdd, count=STOP_COUNTS):
    """Stray clk_ctrl edges, worst drift as a fraction of the supply and the
    node that drifted most, over the dividers of one stopped deck.

    A stray edge is a clk_ctrl that crosses mid-supply in the hold or starts
    it between 20 and 80 % of the supply. The dividers must hold `count`
    different counts, or the deck has not tested them all."""
    edges = 0
    worst = (0.0, None)
    counts = set()
    for index in range(count):
        values = {}
        for label in state_nodes(index):
            tag = f"s{index}_{label}"
            try:
                values[label] = tuple(measures[f"{tag}_{kind}"] for kind in ("ref", "hi", "lo"))
            except KeyError as missing:
                raise waves.WaveError(f"no measure {missing.args[0]}") from None
        for label, (ref, high, low) in values.items():
            drift = max(high - ref, ref - low) / vdd
            if drift > worst[0] or worst[1] is None:
                worst = (drift, f"s{index}_{label}")
        ref, high, low = values["ctrl"]
        if 0.2 * vdd < ref < 0.8 * vdd:
            edges += 1
        elif (ref >= 0.8 * vdd and low < vdd / 2) or (ref <= 0.2 * vdd and high > vdd / 2):
            edges += 1
        counts.add(tuple(values[name][0] > vdd / 2 for name in ("div2", "div4", "q8")))
    if len(counts) != count:
        raise waves.WaveError(f"the stopped dividers hold {len(counts)} counts, not {count}")
    return edges, worst[0], worst[1]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def body(where, mhz, name):
    period = 1e-6 / mhz
    points = []
    for at, level in RESET_PLAN:
        time = at * period
        if points:
            points.append(f"{time - EDGE:.6e} {points[-1].split()[1]}")
        points.append(f"{time:.6e} {level * where.vdd:.4f}")
    stop = STOP_PERIODS * period
    return f"""
vsup   vdd  0    {where.vdd}
vclk   src  0    pulse(0 {where.vdd} {period / 2:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
rsrc   src  clk  50
vrst   rin  0    pwl({' '.join(points)})
xrst   rin  0 0 vdd vdd rst_n  sky130_fd_sc_hd__buf_2

xdut   clk  rst_n clk_ctrl vdd 0 dll_div8

* control logic clock root and wire
xload  clk_ctrl dload 0 0 vdd vdd qload sky130_fd_sc_hd__dfxtp_1
cdload dload 0 1f
cwire  clk_ctrl 0 20f

* register gate buffer of dll_core, its route and the register's gate input
xgbuf  clk_ctrl gate_clk vdd 0 dll_obuf
cgate  gate_clk 0 12f

{spice.OPTIONS}
{spice.tran(stop)}
.control
run
{cost.RUSAGE}
wrdata {name}.txt v(clk) v(rst_n) v(clk_ctrl)
.endc
"""


def measure(where, folder, name):
    table = waves.read_table(folder / f"{name}.txt")
    time = table["time"]
    half = where.vdd / 2
    clk_rises = waves.crossings(time, table["v(clk)"], half, "rise")
    ctrl_rises = waves.crossings(time, table["v(clk_ctrl)"], half, "rise")
    windows = reset_windows(time, table["v(rst_n)"], where.vdd, time[-1])
    ratio, errors = check_divider(clk_rises, ctrl_rises, windows)
    errors += waves.runts(time, table["v(clk_ctrl)"], where.vdd)

    # latency after the first release, while clk_ctrl runs freely
    start, end = windows[0]
    falls = waves.crossings(time, table["v(clk_ctrl)"], half, "fall")
    rise_delay = latency(clk_rises, ctrl_rises[(ctrl_rises > start) & (ctrl_rises < end)])
    fall_delay = latency(clk_rises, falls[(falls > start) & (falls < end)])
    return ratio, errors, rise_delay, fall_delay


def main():
    where = spice.corner()
    meter = cost.Meter()
    jobs = {}
    for mhz in CLOCKS_MHZ:
        name = f"div8_{mhz}"
        jobs[name] = spice.deck(where, f"* div8 bench, {mhz} MHz", body(where, mhz, name))
    for level in LEVELS:
        name = f"div8_stopped_{level}"
        jobs[name] = spice.deck(where, f"* div8 bench, reference stopped {level} at {STOP_TEMP:g} C",
                                stop_body(where, level))
    done = meter.add_runs(spice.run_jobs(where, jobs, limit=PARALLEL))

    figures = {}
    ratios = []
    errors = 0
    for mhz in CLOCKS_MHZ:
        name = f"div8_{mhz}"
        ratio, count, rise_delay, fall_delay = measure(where, done[name][0], name)
        figures[f"ratio_{mhz}"] = ratio
        figures[f"errors_{mhz}"] = count
        figures[f"rise_delay_{mhz}_ps"] = rise_delay * 1e12
        figures[f"fall_delay_{mhz}_ps"] = fall_delay * 1e12
        ratios.append(ratio)
        errors += count

    stray = 0
    drift = 0.0
    for level in LEVELS:
        edges, worst, node = stopped_figures(read_measures(done[f"div8_stopped_{level}"][1]), where.vdd)
        print(f"# reference stopped {level}, {HOLD_PERIODS} periods at {STOP_MHZ} MHz and "
              f"{STOP_TEMP:g} C: {edges} stray clk_ctrl edges, worst drift {worst:.4f} of the "
              f"supply on {node}")
        figures[f"stopped_{level}_edges"] = edges
        figures[f"stopped_{level}_drift"] = worst
        stray += edges
        drift = max(drift, worst)

    worst = max(ratios, key=lambda value: abs(value - RATIO))
    print(meter.line())
    print(f"# peak memory {cost.peak_memory_gb():.2f} GB")
    spice.report({"ratio": worst, "errors": errors, "stopped_edges": stray, "stopped_drift": drift,
                  **figures})


if __name__ == "__main__":
    main()
