# ------------------------------------------------------------------------------
# standby.py : Standby power, restart and held codes
# ------------------------------------------------------------------------------

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import codereg, loop  # noqa: E402
from sim import cost, logic_power, spice, waves  # noqa: E402

BEGAN = time.monotonic()

FREQUENCY = 533e6
BITS = 40
EDGE = 60e-12
QUIET = loop.CYCLE_QUIET
PARENTS = ["dll_cell", "dll_line", "dll_core"]
TAPS = ("clk0_line", "clk90", "clk180", "clk270", "clk360")

# The lower code of the loop bench's dither pair at 533 MHz on each corner.
# Standby holds whatever code the search left, so these need only be near lock.
CODES = {"tt": (2, 12), "ss_hot": (1, 6), "ff_cold": (4, 4)}

# Power at tt, where the specification sets the power row. The restart runs
# at both extremes, since line_en reaches the gate at different phases there,
# and the hold at ss_hot, where the 125 C leakage acts on the held codes.
POWER_CORNERS = ("tt",)
RESTART_CORNERS = ("ss_hot", "ff_cold")
HOLD_CORNERS = ("ss_hot",)

# ------------------------------------------------------------------------------
# Sequence, in reference periods from the first clock edge
# ------------------------------------------------------------------------------
# upd is low from the start, so the update latch holds 0 from the first
# master window, a control cycle and more before line_en falls. The retiming
# in dll_rx can let the last pulse into the line two and a half periods after
# line_en falls, and that pulse leaves CLK360 a period and a half later. The
# first pulse after line_en rises can take as long.
RUN_PERIODS = 4
STOP_PERIODS = 7
AFTER_PERIODS = 6
RESPONSE_PERIODS = 5

# The power run averages whole periods of the running line once it is full
# and of the stopped line once its last edge has passed.
AVERAGE_PERIODS = 4
POWER_RUN_PERIODS = 6
POWER_STOP_PERIODS = 11

# arrival of both line_en edges, as fractions of a period after a CLK0 edge
PHASES = tuple(index / 8 for index in range(8))

# A high pulse of a tap is whole within this fraction of a period of the
# tap's median pulse.
PULSE_TOLERANCE = 0.1

# a code line moves once it leaves its level by this fraction of the supply
MOVE_LIMIT = 0.1

# Every restart and power figure is a count or an average over whole
# periods, which hold at half this step (doc/notes/standby.rst).
STEP = spice.COUNT_STEP

# The registers' hold: the word is copied in the first control cycle, upd
# falls for the second, the line stops after it and holds for 10 us. Nothing
# in the hold switches but clk_ctrl, and every source corner is a breakpoint,
# so the step control shortens the step on every edge and the long maximum
# step only spans the quiet stretches. The figures are levels, which hold at
# half this step (doc/notes/standby.rst).
HOLD_PERIODS = 5336
HOLD_STEP = 1e-9
HOLD_WORD = [bit % 2 for bit in range(BITS)]
HOLD_RUN_PERIODS = 2 * codereg.CYCLE_PERIODS + 3
HOLD_SETTLE_PERIODS = 2

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


class StandbyError(ValueError):
    pass


def period():
    return 1.0 / FREQUENCY


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def whole_periods(rises, after, count):
    """Start and end of `count` whole periods from the first rising edge
    after `after`."""
    rises = np.asarray(rises, dtype=float)
    later = rises[rises > after]
    if later.size < count + 1:
        raise StandbyError(f"fewer than {count} whole periods after {after:.4e} s")
    return later[0], later[count]


def average_power_mw(time, current, vdd, start, stop):
    """Mean supply power in mW from a supply current (ngspice sign, negative
    for a load) over [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise StandbyError("time and current must be equal arrays of two or more points")
    if not (time[0] <= start < stop <= time[-1]):
        raise StandbyError(f"window {start:.4e} to {stop:.4e} s is outside the run")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    values = np.interp(grid, time, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    return -charge / (stop - start) * vdd * 1e3


def power_ratio(standby_mw, locked_mw, logic_mw):
    """Standby power over locked power, each with the logic's share."""
    for name, value in (("standby", standby_mw), ("locked", locked_mw), ("logic", logic_mw)):
        if not np.isfinite(value) or value < 0:
            raise StandbyError(f"{name} power {value} is not a power")
    if locked_mw + logic_mw <= 0:
        raise StandbyError("the locked power is zero")
    return (standby_mw + logic_mw) / (locked_mw + logic_mw)


def pulse_faults(time, volts, vdd, t, start, stop):
    """Runts, and high pulses that are not whole, of one tap in (start, stop).

    A whole pulse lasts the tap's median high time within PULSE_TOLERANCE of
    a period, so a gate that cuts a pulse shows even when the cut pulse still
    reaches both rails."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    keep = (time > start) & (time < stop)
    faults = waves.runts(time[keep], volts[keep], vdd)
    rises = waves.crossings(time, volts, vdd / 2, "rise")
    falls = waves.crossings(time, volts, vdd / 2, "fall")
    widths = []
    for rise in rises[(rises > start) & (rises < stop)]:
        after = falls[falls > rise]
        if after.size and after[0] < stop:
            widths.append(after[0] - rise)
    if len(widths) < 2:
        raise StandbyError("fewer than two whole pulses on a tap")
    widths = np.array(widths)
    faults += int(np.count_nonzero(np.abs(widths - np.median(widths)) > PULSE_TOLERANCE * t))
    return faults


def stop_faults(time, volts, vdd, t, off, on, stop):
    """Faults of one tap around a Standby: still moving from RESPONSE_PERIODS
    after line_en falls to its rise, not low there, or not running again
    within RESPONSE_PERIODS of the rise."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    edges = np.concatenate([waves.crossings(time, volts, vdd / 2, "rise"),
                            waves.crossings(time, volts, vdd / 2, "fall")])
    quiet = off + RESPONSE_PERIODS * t
    if not off < quiet < on < stop <= time[-1] + t / 4:
        raise StandbyError("the Standby window does not fit the run")
    faults = int(np.count_nonzero((edges > quiet) & (edges < on)))
    held = volts[(time > quiet) & (time < on)]
    if held.size == 0:
        raise StandbyError("no samples in the stopped line")
    faults += int(np.max(held) > 0.2 * vdd)
    restart = waves.crossings(time, volts, vdd / 2, "rise")
    restart = restart[(restart > on) & (restart < min(stop, on + RESPONSE_PERIODS * t))]
    faults += int(restart.size == 0)
    return faults


def moved_lines(time, table, names, levels, vdd, start, stop):
    """Code lines away from their held level by more than MOVE_LIMIT of the
    supply anywhere in [start, stop]."""
    time = np.asarray(time, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise StandbyError("no samples in the held window")
    moved = 0
    for name, level in zip(names, levels, strict=True):
        try:
            volts = np.asarray(table[f"v({name})"], dtype=float)[keep]
        except KeyError:
            raise StandbyError(f"no vector for {name}") from None
        moved += int(np.max(np.abs(volts - level * vdd)) > MOVE_LIMIT * vdd)
    return moved


def read_measures(log):
    """Measure results by name from an ngspice log; a name given twice fails."""
    found = {}
    for name, value in MEASURE.findall(log):
        name = name.lower()
        if name in found:
            raise StandbyError(f"measure {name} printed twice")
        found[name] = float(value)
    return found


def held_bits(measures, word, vdd):
    """Register outputs that hold the wrong level when the hold starts, or
    move by more than MOVE_LIMIT of the supply during it; and the worst move
    as a fraction of the supply."""
    faults = 0
    worst = 0.0
    for group in ("13", "24"):
        for bit, level in enumerate(word):
            tag = f"q{group}_{bit}"
            try:
                ref, high, low = (measures[f"{tag}_{kind}"] for kind in ("ref", "hi", "lo"))
            except KeyError as missing:
                raise StandbyError(f"no measure {missing.args[0]}") from None
            move = max(high - ref, ref - low) / vdd
            worst = max(worst, move)
            wrong = ref < 0.8 * vdd if level else ref > 0.2 * vdd
            faults += int(wrong or move > MOVE_LIMIT)
    return faults, worst


# ------------------------------------------------------------------------------
# Core decks
# ------------------------------------------------------------------------------

def first_edge():
    return QUIET + period() / 4


def enable_times(phase, run=RUN_PERIODS):
    """Source times at which line_en falls and rises."""
    t = period()
    off = first_edge() + (run + phase) * t
    return off, off + STOP_PERIODS * t


def core_deck(where, code, phase, title, restart=True, vectors=()):
    """dll_core at a held code with upd low, line_en falling and (with
    `restart`) rising again at `phase` of a period after a CLK0 edge.
    Without `restart` it is the power run."""
    t = period()
    vdd = where.vdd
    if restart:
        off, on = enable_times(phase)
        stop = on + AFTER_PERIODS * t
    else:
        off, on = enable_times(phase, POWER_RUN_PERIODS)
        stop = off + POWER_STOP_PERIODS * t
    release = QUIET + 2 * t
    enable = f"0 {vdd} {off:.6e} {vdd} {off + 100e-12:.6e} 0"
    if restart:
        enable += f" {on:.6e} 0 {on + 100e-12:.6e} {vdd}"
    d_ports = " ".join(f"d{k}" for k in range(BITS))
    q_ports = " ".join(f"q{k}" for k in range(11))
    body = [f"vdd vpwr 0 {vdd}",
            f"vline vdd_line 0 {vdd}",
            loop.clock_source(vdd, start=first_edge()),
            f"vreset reset_source 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {vdd})",
            "xbreset reset_source 0 0 vpwr vpwr rst_n sky130_fd_sc_hd__buf_1",
            "",
            "* logic outputs through the kit buffers it drives them with"]
    for index, bit in enumerate(loop.code_bits(*code)):
        body.append(f"vcode{index} code_source{index} 0 {vdd * bit}")
        body.append(f"xdrv{index} code_source{index} 0 0 vpwr vpwr d{index} sky130_fd_sc_hd__buf_1")
    body += ["vupd upd_source 0 0",
             "xdrv_upd upd_source 0 0 vpwr vpwr upd sky130_fd_sc_hd__buf_1",
             "vtdc tdc_source 0 0",
             "xdrv_tdc tdc_source 0 0 vpwr vpwr tdc_en sky130_fd_sc_hd__buf_1",
             f"ven enable_source 0 pwl({enable})",
             "xdrv_en enable_source 0 0 vpwr vpwr line_en sky130_fd_sc_hd__buf_1",
             "", "* code registers start at the held code"]
    body += loop.preset_state(loop.code_bits(*code), vdd)
    saved = " ".join(f"v(xcore.{tap})" for tap in TAPS) + " v(xcore.clk0_pd) v(line_en) " \
        + " ".join(f"v({name})" for name in vectors)
    body += ["",
             f"xcore pad {d_ports} upd tdc_en line_en rst_n early clk {q_ports} clk0_o clk90_o "
             "vpwr vdd_line 0 dll_core",
             "* capture flop input of the logic on early and its clock, estimate",
             "cearly early 0 5f",
             "cclk clk 0 5f",
             "",
             spice.OPTIONS,
             f".save {saved} i(vdd) i(vline)",
             spice.tran(stop, STEP, uic=True),
             ".control",
             "run",
             cost.RUSAGE,
             f"wrdata standby.txt {saved} i(vdd) i(vline)",
             "quit",
             ".endc"]
    return spice.deck(where, title, "\n".join(body), PARENTS)


def code_lines():
    return [f"xcore.{bank}{bit}" for bank in "ab" for bit in range(BITS)]


def power_figures(where, table):
    """Locked and Standby power of the analog part, mW, from the power run."""
    t = period()
    vdd = where.vdd
    time = table["time"]
    current = table["i(vdd)"] + table["i(vline)"]
    clock = waves.crossings(time, table["v(xcore.clk0_pd)"], vdd / 2, "rise")
    off, _ = enable_times(0.0, POWER_RUN_PERIODS)
    locked = whole_periods(clock, off - (AVERAGE_PERIODS + 1) * t, AVERAGE_PERIODS)
    if locked[0] < first_edge() + t or locked[1] > off:
        raise StandbyError("the locked window is not inside the full running line")
    last = max(np.max(np.concatenate([waves.crossings(time, table[f"v(xcore.{tap})"], vdd / 2, edge)
                                      for edge in ("rise", "fall")]))
               for tap in TAPS)
    standby = whole_periods(clock, last + t / 2, AVERAGE_PERIODS)
    return (average_power_mw(time, current, vdd, *locked),
            average_power_mw(time, current, vdd, *standby), last)


def restart_figures(where, table, code, phase):
    """Faults on the taps and moved code lines of one restart run."""
    t = period()
    vdd = where.vdd
    time = table["time"]
    off, on = enable_times(phase)
    stop = on + AFTER_PERIODS * t
    start = first_edge() + t
    faults = 0
    for tap in TAPS:
        volts = table[f"v(xcore.{tap})"]
        faults += pulse_faults(time, volts, vdd, t, start, stop)
        faults += stop_faults(time, volts, vdd, t, off, on, stop)
    moved = moved_lines(time, table, code_lines(), loop.code_bits(*code) * 2, vdd, start, stop)
    return faults, moved


# ------------------------------------------------------------------------------
# Register hold deck
# ------------------------------------------------------------------------------

def hold_times(t):
    """End of the last tap pulse, start of the hold and end of the run."""
    last = (HOLD_RUN_PERIODS - 1) * t + 4 * t / 4 + t / 2 + EDGE
    start = last + HOLD_SETTLE_PERIODS * t
    return last, start, start + HOLD_PERIODS * t


def stopping_tap(node, vdd, delay, t, count):
    """A 50-ohm tap that rises `delay` after each of `count` CLK0 edges and
    then rests low."""
    points = ["0 0"]
    for index in range(count):
        rise = index * t + delay
        fall = rise + t / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd:.4f}",
                   f"{fall:.6e} {vdd:.4f}", f"{fall + EDGE:.6e} 0"]
    return [f"v{node} {node}s 0 pwl({' '.join(points)})", f"r{node} {node}s {node}_tap 50"]


def hold_deck(where):
    """dll_codereg with its clock buffers: a word copied in the first
    control cycle, upd low in the second, then the line stopped low and the
    inputs inverted, held for HOLD_PERIODS with clk_ctrl running."""
    t = period()
    vdd = where.vdd
    _, start, stop = hold_times(t)
    rise = codereg.DIVIDER["ss_hot"][0]
    cycle = codereg.CYCLE_PERIODS * t
    upd_low = cycle + rise + codereg.EARLIEST - codereg.BUFFER_DELAY
    flip = start - t
    lines = [f".temp {where.temp}",
             "* The register instance has over 100 nodes, and ngspice replaces a node",
             "* past the hundredth that matches a parameter name (vdd) by its value.",
             f"vpwr vpwr 0 {vdd}", f"vline vline 0 {vdd}", "",
             "* line taps, stopped low after the second control cycle"]
    for index, tap in enumerate(codereg.TAPS):
        lines += stopping_tap(tap, vdd, (index + 1) * t / 4, t, HOLD_RUN_PERIODS)
        lines.append(f"xbuf_{tap} {tap}_tap {tap} vpwr 0 dll_obuf")
        lines.append(f"cw_{tap} {tap} 0 {codereg.CLOCK_ROUTE:.3g} $ route, estimate")
    lines += ["", "* clk_ctrl keeps running in Standby"]
    lines += codereg.control_source(vdd, codereg.DIVIDER["ss_hot"], t)
    lines += ["xbuf_ctrl ctrl_div clk_ctrl vpwr 0 dll_obuf",
              f"cw_ctrl clk_ctrl 0 {codereg.CLOCK_ROUTE:.3g} $ route, estimate",
              "", "* d and upd through the kit buffers of the logic"]
    lines.append(codereg.pwl("vupd", "upd_src", [(0.0, 1), (upd_low, 0)], vdd))
    lines.append("xbupd upd_src 0 0 vpwr vpwr upd sky130_fd_sc_hd__buf_1")
    for bit, level in enumerate(HOLD_WORD):
        lines.append(codereg.pwl(f"vd{bit}", f"d{bit}_src", [(0.0, level), (flip, 1 - level)], vdd))
        lines.append(f"xbd{bit} d{bit}_src 0 0 vpwr vpwr d{bit} sky130_fd_sc_hd__buf_1")
    lines += ["", "* device under test", codereg.register_instance(), "",
              "* code inputs of two cells, gate, estimate, and route, wire, estimate"]
    for name in codereg.line_names():
        lines.append(f"cg_{name} {name} 0 {codereg.LINE_GATE:.3g}")
        lines.append(f"cw_{name} {name} 0 {codereg.LINE_ROUTE:.3g}")
    lines.append("")
    for name in codereg.line_names():
        lines += [f".meas tran {name}_ref find v({name}) at={start:.6e}",
                  f".meas tran {name}_hi max v({name}) from={start:.6e} to={stop:.6e}",
                  f".meas tran {name}_lo min v({name}) from={start:.6e} to={stop:.6e}"]
    saved = " ".join(f"v({name})" for name in codereg.line_names())
    lines += ["", spice.OPTIONS, f".save {saved}", spice.tran(stop, HOLD_STEP),
              ".control", "run", cost.RUSAGE, "quit", ".endc"]
    return spice.deck(where, "* standby bench: code registers held with the line stopped",
                      "\n".join(lines))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def logic_share(where):
    """The logic's power with the toggle rates of a gate-level lock around
    the model table at tt, an upper bound for Standby, where no code moves."""
    try:
        return logic_power.logic_power(where.folder / "power", spice.ROOT / "model" / "tt_table.json",
                                       FREQUENCY)
    except logic_power.PowerError as error:
        raise spice.SimError(f"logic power: {error}") from error


def main():
    where = spice.corner()
    meter = cost.Meter()
    code = CODES.get(where.name)
    if code is None:
        raise spice.SimError(f"no held code for corner {where.name}")
    jobs, sizes = {}, {}
    if where.name in HOLD_CORNERS:
        jobs["standby_hold"] = hold_deck(where)
    if where.name in POWER_CORNERS:
        jobs["standby_power"] = core_deck(where, code, 0.0, "Livqs core entering Standby, power",
                                          restart=False)
        sizes["standby_power"] = spice.CORE_GB
    if where.name in RESTART_CORNERS:
        for phase in PHASES:
            name = f"standby_restart_{phase * 1000:.0f}"
            jobs[name] = core_deck(where, code, phase,
                                   f"Livqs core through Standby, line_en at {phase:.2f} of a period",
                                   vectors=code_lines())
            sizes[name] = spice.CORE_GB
    if not jobs:
        raise spice.SimError(f"no standby case runs at {where.name}")
    done = meter.add_runs(spice.run_jobs(where, jobs, sizes, limit=2))

    figures = {}
    if "standby_power" in done:
        table = waves.read_table(done["standby_power"][0] / "standby.txt")
        locked, standby, last = power_figures(where, table)
        logic = logic_share(where)
        figures.update(power_locked_mw=locked + logic["total_mw"],
                       power_standby_mw=standby + logic["total_mw"],
                       power_locked_analog_mw=locked, power_standby_analog_mw=standby,
                       power_logic_mw=logic["total_mw"],
                       power_ratio=power_ratio(standby, locked, logic["total_mw"]))
        print(f"# power at {code[0]}/{code[1]}, upd low: line running {locked:.4f} mW, stopped "
              f"{standby:.4f} mW (analog, over {AVERAGE_PERIODS} whole periods each, the line's "
              f"last edge at {last * 1e9:.3f} ns), logic {logic['total_mw']:.4f} mW at the toggle "
              "rates of a gate-level lock, taken for both")
    if where.name in RESTART_CORNERS:
        faults = moved = 0
        for phase in PHASES:
            name = f"standby_restart_{phase * 1000:.0f}"
            table = waves.read_table(done[name][0] / "standby.txt")
            found = restart_figures(where, table, code, phase)
            print(f"# restart with line_en at {phase:.2f} of a period: {found[0]} tap faults, "
                  f"{found[1]} moved code lines")
            faults += found[0]
            moved += found[1]
        figures.update(restart_faults=faults, restart_moved_bits=moved)
    if "standby_hold" in done:
        faults, worst = held_bits(read_measures(done["standby_hold"][1]), HOLD_WORD, where.vdd)
        print(f"# registers held {HOLD_PERIODS} periods with the line stopped: {faults} bits wrong "
              f"or moved, worst move {worst:.4f} of the supply")
        figures.update(hold_faults=faults, hold_move=worst)
    print(meter.line())
    print(f"# peak memory {cost.peak_memory_gb():.2f} GB, wall {time.monotonic() - BEGAN:.0f} s")
    spice.report(figures)


if __name__ == "__main__":
    main()
