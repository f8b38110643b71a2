# ------------------------------------------------------------------------------
# cell.py : delay cell bench over coarse and fine codes
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import cost, spice, waves  # noqa: E402

COARSE_CODES = 9
FINE_CODES = 31
EDGE = 60e-12
CODE_EDGE = 100e-12
SETTLE = 250e-12
LEAD = 100e-12
PULSE = 600e-12
GUARD = 150e-12

# Expected delay at tt is 210 ps + 87 ps a coarse code + 5.5 ps a fine code,
# scaled by corner. Each code window holds one clock pulse and lasts long
# enough for both edges to leave the cell under test with 15 % to spare.
# A corner run away from its own supply or temperature takes the slow scale.
# The cell runs at 0.70 to 0.72 of the model at ff_cold, and a scale of 0.8
# put the 533 MHz lock code at the top of a one-code search plan.
TYPICAL_DELAY = (210e-12, 87e-12, 5.5e-12)
CORNER_SCALE = {("tt", 1.8, 27): 1.0, ("ss_hot", 1.71, 125): 1.4, ("ff_cold", 1.89, -40): 0.72}
SLOW_SCALE = 1.4
SPARE = 1.15

# The cells, the fine units' wells and the code line drivers sit on vdd_line,
# the receiver and the register storage on vcc. A corner parameter vdd_line
# (SIGNOFF_VDD_LINE) sets the cells' supply apart from the corner's vdd,
# which then feeds vcc alone.
LINE_SUPPLY = "SIGNOFF_VDD_LINE"
LINE_LIMITS = (1.0, 2.0)

# The plan runs as two decks side by side, which halves the wall time and
# keeps a bench run at two ngspice processes.
PARTS = 2
CELL_GB = 1.0


# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

def line_volts(where, environment=None):
    """Supply of the cells: the corner's vdd_line parameter, else its vdd."""
    environment = os.environ if environment is None else environment
    text = environment.get(LINE_SUPPLY)
    if text is None:
        return where.vdd
    try:
        volts = float(text)
    except ValueError:
        raise ValueError(f"{LINE_SUPPLY} is {text!r}, not a voltage") from None
    if not LINE_LIMITS[0] <= volts <= LINE_LIMITS[1]:
        raise ValueError(f"{LINE_SUPPLY} of {volts} V lies outside {LINE_LIMITS[0]} to "
                         f"{LINE_LIMITS[1]} V")
    return volts


# ------------------------------------------------------------------------------
# Code plan
# ------------------------------------------------------------------------------

def code_plan():
    """Codes in run order: full fine sweeps at both coarse ends, fine ends between."""
    plan = [(0, fine) for fine in range(FINE_CODES + 1)]
    for coarse in range(1, COARSE_CODES):
        plan += [(coarse, 0), (coarse, FINE_CODES)]
    plan += [(COARSE_CODES, fine) for fine in range(FINE_CODES + 1)]
    return plan


def windows(plan, scale):
    """Start of each code window and the end of the last one."""
    base, coarse_step, fine_step = TYPICAL_DELAY
    starts, time = [], 2 * LEAD
    for coarse, fine in plan:
        expected = scale * (base + coarse * coarse_step + fine * fine_step)
        starts.append(time)
        time += LEAD + PULSE + 2 * SPARE * expected + GUARD
    return np.array(starts), time


def clock_source(starts, vdd):
    """One clock pulse a code window, rising LEAD after the window opens."""
    points = ["0 0"]
    for start in starts:
        rise = start + LEAD
        fall = rise + PULSE
        points += [f"{rise:.4e} 0", f"{rise + EDGE:.4e} {vdd}",
                   f"{fall:.4e} {vdd}", f"{fall + EDGE:.4e} 0"]
    return f"vclk clk 0 pwl({' '.join(points)})"


def code_levels(code, vdd):
    """Thermometer levels of c0..c8 and f0..f30 for one (coarse, fine) code."""
    coarse, fine = code
    return ([vdd if k < coarse else 0.0 for k in range(COARSE_CODES)],
            [vdd if k < fine else 0.0 for k in range(FINE_CODES)])


def pwl_sources(plan, starts, vdd, supply="vdd"):
    """One PWL source a code line, stepping at each start time, through a
    kit buffer on `supply`. The sources swing to vdd, as the register
    storage on vcc does."""
    lines = []
    for name, index, count in (("c", 0, COARSE_CODES), ("f", 1, FINE_CODES)):
        for k in range(count):
            points = []
            level = None
            for code, start in zip(plan, starts):
                value = code_levels(code, vdd)[index][k]
                if level is None:
                    points.append(f"0 {value}")
                elif value != level:
                    points += [f"{start:.4e} {level}", f"{start + CODE_EDGE:.4e} {value}"]
                level = value
            lines.append(f"v{name}{k} s{name}{k} 0 pwl({' '.join(points)})")
            lines.append(f"xb{name}{k} s{name}{k} 0 0 {supply} {supply} {name}{k} "
                         "sky130_fd_sc_hd__buf_2")
    return lines


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def paired_delays(t_in, t_out):
    """Delay of each input edge to the next output edge, nan where the next
    input edge comes first (no output, or a delay over one period)."""
    t_in = np.sort(np.asarray(t_in, dtype=float))
    arrival = waves.next_after(t_in, t_out)
    following = np.append(t_in[1:], np.inf)
    arrival[~(arrival < following)] = np.nan
    return arrival - t_in


def window_delays(t_in, t_out, starts, stop, settle=SETTLE):
    """Delay of the last clean edge in each code window.

    A clean edge enters the cell at least `settle` after its window opens and
    leaves it before the window closes. A window without one is an error."""
    t_in = np.sort(np.asarray(t_in, dtype=float))
    delay = paired_delays(t_in, t_out)
    ends = list(starts[1:]) + [stop]
    found = []
    for number, (start, end) in enumerate(zip(starts, ends)):
        clean = (t_in >= start + settle) & np.isfinite(delay) & (t_in + delay <= end)
        if not np.any(clean):
            raise waves.WaveError(f"code window {number} has no clean edge")
        found.append(delay[np.nonzero(clean)[0][-1]])
    return np.array(found)


def fine_steps(sweep):
    """Steps between neighbouring fine codes of one sweep (fine 0 upward)."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.size != FINE_CODES + 1 or not np.all(np.isfinite(sweep)):
        raise ValueError(f"a fine sweep needs {FINE_CODES + 1} finite delays")
    return np.diff(sweep)


def cell_figures(table):
    """Cell figures from delays by edge and code: table[edge][(coarse, fine)].

    Minimum delay is the slower edge at (0, 0), maximum the faster edge at
    (9, 31). The fine range at coarse c is taken against the step from c to
    c + 1, and at the last code against the step below it."""
    if set(table) != {"rise", "fall"}:
        raise ValueError("delays of both edges are needed")
    top = COARSE_CODES
    steps, ranges, ratios, fine_max, fine_min = [], [], [], [], []
    for delay in table.values():
        for coarse in (0, top):
            sweep = fine_steps([delay[(coarse, fine)] for fine in range(FINE_CODES + 1)])
            fine_max.append(np.max(np.abs(sweep)))
            fine_min.append(np.min(sweep))
        for coarse in range(top + 1):
            span = delay[(coarse, FINE_CODES)] - delay[(coarse, 0)]
            lower = min(coarse, top - 1)
            step = delay[(lower + 1, 0)] - delay[(lower, 0)]
            if step <= 0:
                raise ValueError(f"coarse step {lower} is not positive")
            ranges.append(span)
            ratios.append(span / step)
            if coarse < top:
                steps.append(step)
    units = np.mean(steps) / (np.mean(ranges) / FINE_CODES)
    return {
        "delay_min_ps": max(d[(0, 0)] for d in table.values()) * 1e12,
        "delay_max_ps": min(d[(top, FINE_CODES)] for d in table.values()) * 1e12,
        "fine_step_max_ps": max(fine_max) * 1e12,
        "fine_range_coarse": min(ratios),
        "fine_step_min_ps": min(fine_min) * 1e12,
        "fine_range_min_ps": min(ranges) * 1e12,
        "coarse_step_min_ps": min(steps) * 1e12,
        "coarse_step_max_ps": max(steps) * 1e12,
        "fine_units_per_coarse": units,
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cell_line(name, a, b, supply="vdd"):
    codes = " ".join(f"c{k}" for k in range(COARSE_CODES))
    fines = " ".join(f"f{k}" for k in range(FINE_CODES))
    return f"{name} {a} {b} {codes} {fines} {supply} 0 dll_cell"


def next_input(node, prefix, supply="vdd"):
    """The input stage of the next cell on `node`: its first forward and turn
    gates and the c0 inverter, outputs open. The rest of that cell is not
    seen from `node` and would double the cost of the deck."""
    return [f"x{prefix}_fwd {node} c0 {prefix}_x1 {supply} 0 dll_nand2",
            f"x{prefix}_turn {node} {prefix}_cb0 {prefix}_t0 {supply} 0 dll_nand2",
            f"x{prefix}_cp {prefix}_cb0 c0 {supply} {supply} sky130_fd_pr__pfet_01v8 "
            "w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38",
            f"x{prefix}_cn {prefix}_cb0 c0 0 0 sky130_fd_pr__nfet_01v8_lvt "
            "w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38"]


def tap_loads(node, prefix, supply="vdd"):
    """The two buffer inputs that a line tap drives (an output or register
    clock buffer and its dummy), each loaded as the CLK90 buffer is."""
    rows = []
    for number in (1, 2):
        name = f"{prefix}_buf{number}"
        rows += [f"x{name} {node} {name} {supply} 0 dll_obuf",
                 f"x{name}_flop {name} 0 0 0 vdd vdd {name}_q sky130_fd_sc_hd__dfxtp_1",
                 f"c{name} {name} 0 50f $ route, estimate"]
    return rows


def build(where, plan=None):
    plan = code_plan() if plan is None else plan
    scale = CORNER_SCALE.get((where.name, where.vdd, where.temp), SLOW_SCALE)
    starts, stop = windows(plan, scale)
    body = [
        f"vdd vdd 0 {where.vdd}",
        f"vline vdd_line 0 {line_volts(where)}",
        clock_source(starts, where.vdd),
        "rsource clk drive 50",
        "",
        cell_line("xdrive", "drive", "dut_in", "vdd_line"),
        *tap_loads("dut_in", "in", "vdd_line"),
        cell_line("xdut", "dut_in", "dut_out", "vdd_line"),
        *next_input("dut_out", "next", "vdd_line"),
        *tap_loads("dut_out", "out", "vdd_line"),
        "",
        *pwl_sources(plan, starts, where.vdd, "vdd_line"),
        "",
        spice.OPTIONS,
        ".save v(dut_in) v(dut_out)",
        spice.tran(stop, spice.LONG_STEP),
        ".control",
        "run",
        cost.RUSAGE,
        "wrdata cell.txt v(dut_in) v(dut_out)",
        ".endc",
    ]
    return plan, starts, stop, "\n".join(body)


def write_table(path, plan, delays):
    rows = ["coarse,fine,rise_ps,fall_ps"]
    for code in plan:
        rows.append(f"{code[0]},{code[1]},{delays['rise'][code] * 1e12:.2f},"
                    f"{delays['fall'][code] * 1e12:.2f}")
    path.write_text("\n".join(rows) + "\n")


def measure(where, folder, plan, starts, stop):
    """Delays by edge and code from a run of the cell deck in `folder`."""
    table = waves.read_table(folder / "cell.txt")
    level = line_volts(where) / 2
    delays = {}
    for edge in ("rise", "fall"):
        t_in = waves.crossings(table["time"], table["v(dut_in)"], level, edge)
        t_out = waves.crossings(table["time"], table["v(dut_out)"], level, edge)
        found = window_delays(t_in, t_out, starts, stop)
        delays[edge] = dict(zip(plan, found))
    return delays


def split(plan, parts=PARTS):
    """The code plan dealt into `parts` decks of about equal length; every
    code window starts from its own settle time, so order does not matter."""
    if parts < 1 or not plan:
        raise ValueError("a plan of codes and one part or more are needed")
    return [plan[k::parts] for k in range(min(parts, len(plan)))]


def main():
    where = spice.corner()
    meter = cost.Meter()
    plan = code_plan()

    # one deck a part, run side by side
    jobs, timing = {}, {}
    for number, part in enumerate(split(plan)):
        name = f"cell_{number}"
        _, starts, stop, body = build(where, part)
        jobs[name] = spice.deck(where, "* delay cell over coarse and fine codes", body,
                                parents=["dll_cell"])
        timing[name] = (part, starts, stop)
    # Without its .save list one deck held 1.4 GB at 5 ps, so each part
    # still takes a token of the memory pool.
    runs = meter.add_runs(spice.run_jobs(where, jobs, {name: CELL_GB for name in jobs},
                                         limit=PARTS))

    delays = {"rise": {}, "fall": {}}
    for name, (folder, _) in runs.items():
        found = measure(where, folder, *timing[name])
        for edge in delays:
            delays[edge].update(found[edge])
    write_table(where.folder / "cell_delays.csv", plan, delays)
    figures = cell_figures(delays)
    print(meter.line())
    spice.report(figures)


if __name__ == "__main__":
    main()
