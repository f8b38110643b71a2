# ------------------------------------------------------------------------------
# div8.py : divide-by-8 ratio and reset recovery bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cost  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

RATIO = 8
EDGE = 80e-12
CLOCKS_MHZ = (533, 400)

# rst_n levels by clock period, released once with clk low and once with clk
# high, each release followed by five control periods
RESET_PLAN = ((0.0, 0.0), (3.25, 1.0), (44.0, 0.0), (54.75, 1.0))
STOP_PERIODS = 96
FIRST_EDGE_LIMIT = 9
SPAN_TOLERANCE = 0.02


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
    runs = []
    for mhz in CLOCKS_MHZ:
        name = f"div8_{mhz}"
        text = spice.deck(where, f"* div8 bench, {mhz} MHz", body(where, mhz, name))
        runs.append((mhz, name) + spice.start(where, name, text))

    figures = {}
    ratios = []
    errors = 0
    for mhz, name, process, folder in runs:
        meter.add(spice.finish(process, folder, name))
        ratio, count, rise_delay, fall_delay = measure(where, folder, name)
        figures[f"ratio_{mhz}"] = ratio
        figures[f"errors_{mhz}"] = count
        figures[f"rise_delay_{mhz}_ps"] = rise_delay * 1e12
        figures[f"fall_delay_{mhz}_ps"] = fall_delay * 1e12
        ratios.append(ratio)
        errors += count

    worst = max(ratios, key=lambda value: abs(value - RATIO))
    print(meter.line())
    spice.report({"ratio": worst, "errors": errors, **figures})


if __name__ == "__main__":
    main()
