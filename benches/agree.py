# ------------------------------------------------------------------------------
# agree.py : model against transistors after a frequency step
# ------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# The model package goes in first, because benches/model.py shares its name.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fpc as fpc_rule  # noqa: E402
from model.control import (CODE, FPC, MODE_SEARCH, Control, boundary_fpc, fpc_word,  # noqa: E402
                           load_far_written)
from model.loop import RATIO, Loop  # noqa: E402

from benches import loop  # noqa: E402
from sim import cosim, cost, fit, spice, waves  # noqa: E402

START_MHZ = 533
STEP_MHZ = 493
EDGE = 60e-12

# Maximum step of the fit and of the core run (doc/notes/agree.rst): at 20 ps
# the trajectory figure moved by 20 points against 10 ps at tt, so 10 ps. The
# environment variable AGREE_MAX_STEP overrides it for the convergence runs.
STEP = 10e-12

# Deck start. The code registers start at the load code and hold it while
# the clock is stopped, so the preset code that the logic drives until the
# CODE write lands never reaches the cells. rst_n rises between reference
# edges RELEASE_EDGE - 1 and RELEASE_EDGE, and the divider gives its first
# control edge on edge RELEASE_EDGE.
PCLK_PERIOD = 2e-9
QUIET = 8e-9
RELEASE_EDGE = 2
RELEASE_LEAD = 0.4

# Every pclk edge is a breakpoint of the whole deck, so pclk stops once the
# link reset has released after rst_n and the FPC word has been sent: two
# cycles for the release, one to send, three spare.
PCLK_AFTER_RELEASE = 6

# Control edges counted from reset release: two release the synchroniser,
# two more end Preset, three the TDC pass that follows the code load, and
# the first decision in Search, where the model's own start in lock makes
# its first decision too, follows the step.
SEARCH_EDGE = 7
STEP_CONTROL = 1

# The step comes this many reference edges ahead of that decision. A control
# edge samples the detector's decision of the CLK0 edge before it, which
# compared the line with the period before that, so two edges make the first
# decision compare a period at the new frequency, and the third is to spare.
# With the step on the decision's own edge, the first decision compared the
# old period at the lock code, where a picosecond of model error flips it.
STEP_LEAD = 3

# The run stops once both sequences have settled and held SETTLED_CONTROL
# control cycles. Its .tran ends SETTLED_CONTROL + MARGIN_CONTROL cycles
# after the model's predicted settling, so a run that never settles ends
# there, by count.
SETTLED_CONTROL = 4
MARGIN_CONTROL = 3

# The first pause comes this many control cycles before the earliest stop
# that the model's prediction allows. Every pause of ngspice leaves memory
# behind, about 40 MB a pause 20 ns into the deck and 1.5 GB over nine pauses
# of a 276 ns run, so the run pauses only where it can stop.
EARLY_CONTROL = 2

# peak memory of the paused core run at the bench's step, GB: 3.80 at
# ff_cold over 292 ns before the code load ran a TDC pass, which adds 45 ns,
# and 3.57 at tt with it, far above the 1.63 of the same deck in batch mode;
# a smaller step holds more points
PAUSED_GB = 4.5

# model runs: lock from reset at the start frequency, then the start in lock
LOCK_RUN = 1024
HOLD = 64

# codes averaged over this many control cycles (R11)
AVERAGE = 2

# settled: within half a unit of the final mean, that mean taken over the
# last SETTLED_CONTROL control cycles
SETTLE_BAND = 0.5

# logic lines sampled this long after a control edge, once the bridges and
# the logic have passed it
SAMPLE_DELAY = 1e-9

LOGIC_BITS = {"coarse": 4, "fine": 5, "mode": 3}

PROBES = (["v(clk)", "v(pad)", "v(logic_lock)", "v(logic_upd)", "v(logic_tdc_en)", "v(early)",
           "v(xcore.clk0_pd)", "v(xcore.clk360)"]
          + [f"v(logic_{name}{k})" for name, bits in LOGIC_BITS.items() for k in range(bits)])


class AgreeError(waves.WaveError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def fpc_fields(fpc):
    """(FPC_EVEN, FPC_ODD) from one value or the pair, each 1 to 31."""
    try:
        fields = (int(fpc), int(fpc)) if np.ndim(fpc) == 0 else tuple(int(value) for value in fpc)
    except (TypeError, ValueError):
        raise AgreeError(f"garbled FPC {fpc!r}") from None
    if len(fields) != 2 or not all(1 <= value <= 31 for value in fields):
        raise AgreeError(f"FPC {fpc} is out of range")
    return fields


def unit_codes(codes, fpc):
    """Fine-plus-carry code of (coarse, fine) pairs, in fine units: the FPC
    field of every boundary below the coarse code, as the carries that
    reached it used them, plus the fine code."""
    codes = list(codes)
    if not codes:
        raise AgreeError("no codes")
    fields = fpc_fields(fpc)
    below = np.cumsum([0] + [boundary_fpc(boundary, fields) for boundary in range(9)])
    values = []
    for entry in codes:
        try:
            coarse, fine = (int(value) for value in entry)
        except (TypeError, ValueError):
            raise AgreeError(f"garbled code {entry!r}") from None
        if not (0 <= coarse <= 9 and 0 <= fine <= 31):
            raise AgreeError(f"code {coarse}/{fine} is out of range")
        values.append(below[coarse] + fine)
    return np.array(values, dtype=float)


def averaged(codes, width=AVERAGE):
    """Mean of each code with the width - 1 before it; entry k covers
    control cycles k - width + 1 to k, and the first width - 1 are nan."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < width:
        raise AgreeError(f"{codes.size} codes, fewer than the {width} averaged")
    if not np.all(np.isfinite(codes)):
        raise AgreeError("a code is not a number")
    means = np.full(codes.size, np.nan)
    kernel = np.ones(width) / width
    means[width - 1:] = np.convolve(codes, kernel, mode="valid")
    return means


def first_after(edges, at):
    """Index of the first control edge at or after a time."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise AgreeError("control edges are missing or out of order")
    index = int(np.searchsorted(edges, at, side="left"))
    if index >= edges.size:
        raise AgreeError(f"no control edge after the step at {at:.4e} s")
    return index


def aligned(codes, edges, step_time, before):
    """Codes from `before` control cycles ahead of the first control edge
    after the step: entry `before` is the code set by that edge."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) != len(edges):
        raise AgreeError(f"{len(codes)} codes for {len(edges)} control edges")
    index = first_after(edges, step_time)
    if index < before:
        raise AgreeError(f"the step comes {index} control edges into the run, "
                         f"fewer than the {before} compared before it")
    return codes[index - before:]


def settle_index(means, start, band=SETTLE_BAND, tail=SETTLED_CONTROL):
    """First entry at or after `start` from which every later mean lies
    within `band` of the final mean (the mean of the last `tail` entries),
    and that final mean."""
    means = np.asarray(means, dtype=float)
    if means.size < start + tail + 1:
        raise AgreeError(f"{means.size} control cycles, too few to settle after "
                         f"entry {start} and hold {tail}")
    final = float(np.mean(means[-tail:]))
    outside = np.nonzero(np.abs(means[start:] - final) > band)[0]
    index = start if outside.size == 0 else start + int(outside[-1]) + 1
    if index > means.size - tail:
        raise AgreeError(f"settled only at control cycle {index} of {means.size}, less than "
                         f"{tail} before the end")
    return index, final


def settled(model, transistors, before=AVERAGE):
    """Stopping rule of the core run: True once both aligned sequences,
    cut to their common length, have settled and held SETTLED_CONTROL
    control cycles, which is the least that agreement() needs."""
    length = min(len(model), len(transistors))
    if length < before + SETTLED_CONTROL + 1:
        return False
    for means in (averaged(model[:length]), averaged(transistors[:length])):
        try:
            settle_index(means, before)
        except AgreeError:
            return False
    return True


def agreement(model, transistors, before=AVERAGE):
    """Trajectory and settling errors in % of two aligned code sequences in
    fine units, entry `before` being the first control cycle after the step.

    Both are averaged over AVERAGE control cycles. The trajectory error is
    the largest difference over the settling window, from the step until
    the later of the two has settled, against the transistors' total change
    (their final mean less their mean before the step). The settling error
    compares the control cycles from the step until each settles."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    length = min(model.size, transistors.size)
    if before < AVERAGE - 1:
        raise AgreeError(f"{before} cycles before the step, the average needs {AVERAGE - 1}")
    ours, theirs = averaged(model[:length]), averaged(transistors[:length])
    settled_model, final_model = settle_index(ours, before)
    settled_transistors, final_transistors = settle_index(theirs, before)
    initial = theirs[before - 1]
    change = final_transistors - initial
    if abs(change) < 1.0:
        raise AgreeError(f"the transistors moved {change:+.2f} fine units, less than one")
    window = slice(before, max(settled_model, settled_transistors) + 1)
    difference = float(np.max(np.abs(ours[window] - theirs[window])))
    cycles_model = settled_model - before + 1
    cycles_transistors = settled_transistors - before + 1
    return {
        "trajectory_error_pct": 100.0 * difference / abs(change),
        "settling_error_pct": 100.0 * abs(cycles_model - cycles_transistors) / cycles_transistors,
        "change_units": float(change),
        "model_change_units": float(final_model - ours[before - 1]),
        "settling_cycles": float(cycles_transistors),
        "model_settling_cycles": float(cycles_model),
        "largest_difference_units": difference,
    }


# ------------------------------------------------------------------------------
# Reference clock with a step
# ------------------------------------------------------------------------------

def periods(count, step_edge, first=START_MHZ, second=STEP_MHZ):
    """Reference periods: cycle n (from edge n) at `second` MHz from step_edge on."""
    return [1e-6 / (second if n >= step_edge else first) for n in range(count)]


def edge_times(start, cycle_periods):
    """Mid-swing times of the rising edges, the first ramp starting at `start`."""
    return start + EDGE / 2 + np.concatenate([[0.0], np.cumsum(cycle_periods)[:-1]])


def source_corners(start, cycle_periods, edge=EDGE):
    """Corner times of each reference cycle as the source prints them:
    rise start, rise end, fall start, fall end."""
    corners = []
    at = start
    for period in cycle_periods:
        corners.append([f"{at:.6e}", f"{at + edge:.6e}", f"{at + period / 2:.6e}",
                        f"{at + period / 2 + edge:.6e}"])
        at += period
    return corners


def clock_source(vdd, start, cycle_periods, edge=EDGE):
    """Reference through 50 ohms; every edge keeps its ramp through the step."""
    points = ["0 0"]
    for rise, high, fall, low in source_corners(start, cycle_periods, edge):
        points += [f"{rise} 0", f"{high} {vdd}", f"{fall} {vdd}", f"{low} 0"]
    lines = ["vclk clk_source 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n" + ("rsource clk_source pad 50\n"
                                      "* pad and bond wire, estimate\n"
                                      "cpad pad 0 0.4p\n")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def lock_code(analog, rows, mhz=START_MHZ):
    """Published code of the model in lock from reset, the TDC code and the
    FPC pair."""
    period = 1e-6 / mhz
    tdc = fpc_rule.tdc_code(analog, period)
    if tdc is None:
        raise AgreeError(f"the fitted TDC finds no code in range at {mhz} MHz")
    fpc = fpc_rule.fpc(tdc, mhz * 1e6, rows)
    control = Control()
    run = Loop(analog, control, period)
    control.write("fpc", fpc)
    held = 0
    for _ in range(LOCK_RUN):
        run.step()
        held += run.lock_time is not None
        if held > HOLD:
            break
    if run.lock_time is None or not control.lock:
        raise AgreeError(f"the fitted model does not lock from reset at {mhz} MHz")
    return (control.coarse_pub, control.fine_pub), tdc, fpc


def model_from(analog, code, fpc, step_cycle, control_cycles):
    """The model started in lock at `code`, the step at reference cycle
    step_cycle (cycle 0 rises half a period after reset release); returns
    the codes after each control edge and their edge times."""
    control = Control.loaded(*code, fpc=fpc)
    run = Loop(analog, control, lambda n: 1e-6 / (STEP_MHZ if n >= step_cycle else START_MHZ))
    codes, edges = [], []
    for _ in range(control_cycles * RATIO):
        cycle = run.step()
        if cycle.n % RATIO == 0:
            codes.append((control.coarse, control.fine))
            edges.append(cycle.time)
    return codes, np.array(edges), run


def model_step_cycle(offset):
    """Model reference cycle of the step: the model's first decision comes
    on its control edge SEARCH_EDGE + 1, `offset` reference cycles after the
    step in the transistor run."""
    return SEARCH_EDGE * RATIO - offset


def predicted(analog, code, fpc, control_cycles=64):
    """Control cycles from the step until the model settles, started in
    lock at `code` with the step STEP_LEAD reference cycles ahead of its
    first decision."""
    step_cycle = model_step_cycle(STEP_LEAD)
    codes, edges, _ = model_from(analog, code, fpc, step_cycle, control_cycles)
    units = unit_codes(codes, fpc)
    start = first_after(edges, step_cycle * 1e-6 / START_MHZ - 1e-15)
    index, _ = settle_index(averaged(units), start)
    return index - start + 1


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def core_deck(where, code, fpc, cycle_periods, step_edge, max_step, taps):
    vdd = where.vdd
    first = QUIET
    edges = edge_times(first, cycle_periods)
    release = edges[RELEASE_EDGE] - RELEASE_LEAD * cycle_periods[0]
    stop = edges[-1] + cycle_periods[-1] / 2
    word = code[0] | code[1] << 8 | 1 << 15
    writes = [(CODE, word), (FPC, fpc_word(fpc))]
    d_ports = " ".join(f"d{k}" for k in range(40))
    body = [f".param vdd={vdd}",
            f"vdd vpwr 0 {vdd}",
            f"vline vdd_line 0 {vdd}",
            f"* reference, {START_MHZ} MHz to {STEP_MHZ} MHz at edge {step_edge}",
            clock_source(vdd, first, cycle_periods),
            "* reset through a kit buffer, after the code write",
            f"vreset reset_source 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {vdd})",
            "xbreset reset_source 0 0 vpwr vpwr rst_n sky130_fd_sc_hd__buf_1",
            ""]
    pclk_cycles = int(np.ceil(release / PCLK_PERIOD)) + PCLK_AFTER_RELEASE
    body += cosim.logic_block(vdd, False, writes, pclk_period=PCLK_PERIOD,
                              pclk_cycles=pclk_cycles)
    body += ["", f"* code registers start at the load code {code[0]}/{code[1]}"]
    body += loop.preset_state(loop.code_bits(*code), vdd)
    body += ["", "* the core without its TDC",
             fit.lean_core((spice.ROOT / "cells" / "dll_core.spice").read_text()), "",
             f"xcore pad {d_ports} upd tdc_en line_en rst_n early clk clk0_o clk90_o "
             "vpwr vdd_line 0 dll_core_lean",
             f"* taps of the left-out TDC as the fitted TDC reads them at {START_MHZ} MHz "
             f"({taps:011b}), for the pass after the code load"]
    body += [f"vq{k} q{k} 0 {vdd if taps >> k & 1 else 0}" for k in range(11)]
    body += ["",
             spice.OPTIONS,
             ".save " + " ".join(PROBES),
             spice.tran(stop, max_step, uic=True)]
    title = f"Livqs agree: dll_core from lock at {code[0]}/{code[1]}, {START_MHZ} to {STEP_MHZ} MHz"
    return spice.deck(where, title, "\n".join(body), ["dll_cell", "dll_line"]), edges, stop


def logic_value(table, name, at, vdd):
    """Binary value of logic monitor lines at each of the times `at`."""
    value = np.zeros(len(at), dtype=int)
    for bit in range(LOGIC_BITS[name]):
        column = table.get(f"v(logic_{name}{bit})")
        if column is None:
            raise AgreeError(f"no column logic_{name}{bit}")
        levels = np.interp(at, table["time"], column)
        value |= (levels > vdd / 2).astype(int) << bit
    return value


def transistor_codes(table, vdd):
    """Control edges of the run and the code and mode set by each."""
    time_axis = table["time"]
    edges = waves.crossings(time_axis, table["v(clk)"], vdd / 2, "rise")
    if edges.size < 2:
        raise AgreeError("fewer than two control edges in the core run")
    edges = edges[edges + SAMPLE_DELAY < time_axis[-1]]
    at = edges + SAMPLE_DELAY
    codes = list(zip(logic_value(table, "coarse", at, vdd), logic_value(table, "fine", at, vdd)))
    return edges, codes, logic_value(table, "mode", at, vdd)


def tdc_pass_first(time_axis, tdc_en, search_edge, vdd):
    """Fails unless tdc_en was high before the control edge that entered
    Search, for the pass after the code load, and low from SAMPLE_DELAY
    after it on."""
    time_axis = np.asarray(time_axis, dtype=float)
    tdc_en = np.asarray(tdc_en, dtype=float)
    if time_axis.size < 2 or time_axis.shape != tdc_en.shape or not np.all(np.isfinite(tdc_en)):
        raise AgreeError("tdc_en is missing or garbled")
    if not time_axis[0] < search_edge < time_axis[-1] - SAMPLE_DELAY:
        raise AgreeError(f"Search at {search_edge:.4e} s lies outside the run")
    enabled = tdc_en > vdd / 2
    before = time_axis < search_edge
    after = time_axis >= search_edge + SAMPLE_DELAY
    if not np.any(enabled & before):
        raise AgreeError("tdc_en never rose before Search: the code load ran no TDC pass")
    if np.any(enabled & after):
        raise AgreeError("tdc_en was high in Search")


def trigger_offset(control_edge, reference_edges, step_index):
    """Reference cycles from the step edge to the edge that clocked a control edge."""
    earlier = np.nonzero(reference_edges < control_edge)[0]
    if earlier.size == 0:
        raise AgreeError("a control edge comes before the first reference edge")
    return int(earlier[-1]) - step_index


def compare(table, where, analog, code, fpc, references, step_edge):
    """Aligned transistor and model sequences of a core run's table, which
    may end before the deck's stop, after the checks of the start in lock."""
    edges, codes, modes = transistor_codes(table, where.vdd)
    step_time = references[step_edge]

    # start in lock: the TDC pass, then Search from the load code, the step
    # ahead of its first decision
    first = first_after(edges, step_time)
    searching = np.nonzero(modes == MODE_SEARCH)[0]
    if searching.size == 0 or codes[searching[0]] != tuple(code):
        raise AgreeError("the logic never entered Search at the load code")
    tdc_pass_first(table["time"], table["v(logic_tdc_en)"], edges[searching[0]], where.vdd)
    if any(tuple(entry) != tuple(code) for entry in codes[:searching[0]]):
        raise AgreeError("the code moved from the load code before Search")
    if first - searching[0] != STEP_CONTROL:
        raise AgreeError(f"the step came {first - searching[0]} control cycles after Search, "
                         f"not {STEP_CONTROL}")
    offset = trigger_offset(edges[first], references, step_edge)

    # model from the transistors' code at the step, its first decision on
    # the same divider phase
    start_code = tuple(int(value) for value in codes[first - 1])
    control_cycles = len(edges) - first + AVERAGE
    model_codes, _, _ = model_from(analog, start_code, fpc, model_step_cycle(offset),
                                   SEARCH_EDGE + control_cycles)
    model_units = unit_codes(model_codes[SEARCH_EDGE - AVERAGE:], fpc)
    transistor_units = unit_codes(aligned(codes, edges, step_time, AVERAGE), fpc)
    return transistor_units, model_units, start_code, offset


def check_times(cycle_periods, decision_edge, first_control=SETTLED_CONTROL, start=QUIET):
    """Times at which the run pauses for the stopping rule: halfway through
    each control cycle after the first decision on reference edge
    decision_edge, from control cycle first_control on, so that the code of
    the cycle's edge has been set.

    Each falls on a corner of the reference source, which is a breakpoint of
    the solver already. A pause anywhere else adds a breakpoint and restarts
    the step there, so the run would leave the time points of a run without
    pauses."""
    corners = source_corners(start, cycle_periods)
    first_control = max(first_control, SETTLED_CONTROL)
    indices = range(decision_edge + first_control * RATIO + RATIO // 2, len(corners), RATIO)
    return [float(corners[index][2]) for index in indices]


# ------------------------------------------------------------------------------
# Core run, paused at each control cycle
# ------------------------------------------------------------------------------

class Paused:
    """ngspice in pipe mode on one deck, run on from pause to pause."""

    def __init__(self, where, name, text, gigabytes):
        self.name = name
        self.folder = where.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.SPICEINIT + "set noaskquit\n")
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.token = None
        self.process = None
        if gigabytes >= spice.memory.HEAVY_GB:
            self.token = spice.memory.Token(gigabytes).acquire()
        self.marks = 0
        self.started = False
        try:
            self.process = spice.memory.popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                              stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                              stderr=subprocess.STDOUT, text=True)
            self.failed(self.command("echo loaded"))
        except BaseException:
            self.__exit__()
            raise

    def command(self, text):
        """Sends one command and returns what ngspice printed for it."""
        self.marks += 1
        mark = f"@@ {self.name} {self.marks}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SimError(f"{self.name}: ngspice ended before {text!r}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                return lines
            lines.append(line)
        raise spice.SimError(f"{self.name}: ngspice ended during {text!r}, "
                             f"exit {self.process.wait()}")

    def advance(self, at=None):
        """Runs on to the first time point past `at`, or to the stop of the
        .tran without one. False once the run has reached that stop."""
        self.command("delete all")
        if at is not None:
            self.command(f"stop when time > {at:.6e}")
        lines = self.command("resume" if self.started else "run")
        self.started = True
        self.failed(lines)
        text = "".join(lines).lower()
        if "condition met" in text:
            return True
        if "interrupted" in text or "aborted" in text:
            raise spice.SimError(f"{self.name}: the run stopped short of its pause or stop")
        return False

    def failed(self, lines):
        errors = [line.strip() for line in lines if line.lower().startswith("error")
                  or "timestep too small" in line.lower() or "due to error" in line.lower()]
        if errors:
            raise spice.SimError(f"{self.name}: " + "; ".join(errors[:3]))

    def table(self, name, vectors=PROBES):
        self.command(f"wrdata {name} " + " ".join(vectors))
        return waves.read_table(self.folder / name)

    def close(self):
        """Prints the run's cost, ends ngspice and returns the whole log."""
        self.command(cost.RUSAGE)
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        for line in self.process.stdout:
            self.log.write(line)
        code = self.process.wait()
        self.log.close()
        log = (self.folder / f"{self.name}.log").read_text(errors="replace")
        if code != 0:
            raise spice.SimError(f"{self.name}: ngspice exit {code}")
        self.failed(log.splitlines())
        return log

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()
        if self.token is not None:
            self.token.release()


def follow(run, where, analog, code, fpc, cycle_periods, references, step_edge, settle):
    """Runs the core deck on until both sequences have settled and held, or
    to the stop of its .tran; returns the table and whether it stopped early."""
    # settled in control cycle settle - 1 and held through the three after it
    earliest = settle - 1 + SETTLED_CONTROL - 1
    first = earliest - EARLY_CONTROL
    for at in check_times(cycle_periods, step_edge + STEP_LEAD, first):
        if not run.advance(at):
            return run.table("agree.txt"), False
        table = run.table("agree.txt")
        transistors, model, _, _ = compare(table, where, analog, code, fpc, references, step_edge)
        if settled(model, transistors):
            return table, True
    run.advance()
    return run.table("agree.txt"), False


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def max_step():
    text = os.environ.get("AGREE_MAX_STEP")
    if text is None:
        return STEP
    try:
        value = float(text)
    except ValueError:
        raise AgreeError(f"AGREE_MAX_STEP {text!r} is not a time") from None
    if not 0.5e-12 <= value <= 50e-12:
        raise AgreeError(f"AGREE_MAX_STEP {value:.3e} s is outside 0.5 to 50 ps")
    return value


def write_trajectories(path, model, transistors, before):
    rows = ["cycle,transistor_units,model_units,transistor_mean,model_mean"]
    length = min(len(model), len(transistors))
    ours, theirs = averaged(model[:length]), averaged(transistors[:length])
    for index in range(length):
        rows.append(f"{index - before},{transistors[index]:.0f},{model[index]:.0f},"
                    f"{theirs[index]:.2f},{ours[index]:.2f}")
    path.write_text("\n".join(rows) + "\n")


def main():
    began = time.monotonic()
    where = spice.corner()
    step = max_step()

    # Benches run side by side by hand can hold the fit to one ngspice run
    # at a time, so that together they stay within their share of the cores.
    if os.environ.get("AGREE_FIT_PARALLEL"):
        fit.PARALLEL = int(os.environ["AGREE_FIT_PARALLEL"])
    analog = fit.fit(where, walk=(START_MHZ, STEP_MHZ), max_step=step)
    rows = fpc_rule.load_table()
    code, tdc, fpc = lock_code(analog, rows)
    if load_far_written(*code, tdc, fpc):
        raise AgreeError(f"the model's lock code {code[0]}/{code[1]} lies outside the harmonic "
                         f"guard's window around the TDC code {tdc}, so the code load cannot "
                         "start in lock")
    taps = analog.tdc_taps(1e-6 / START_MHZ)
    settle = predicted(analog, code, fpc)
    print(f"# fitted at {where.name}, maximum step {step * 1e12:g} ps: TDC code {tdc}, "
          f"FPC {fpc[0]}/{fpc[1]}, model lock code {code[0]}/{code[1]}, model settles {settle} "
          "control cycles after the step")

    # transistor run from lock, stopped once both sequences have settled
    step_edge = RELEASE_EDGE + (SEARCH_EDGE - 1 + STEP_CONTROL) * RATIO - STEP_LEAD
    count = step_edge + (settle + SETTLED_CONTROL + MARGIN_CONTROL) * RATIO + 1
    cycle_periods = periods(count, step_edge)
    deck, references, stop = core_deck(where, code, fpc, cycle_periods, step_edge, step, taps)
    meter = cost.Meter()
    with Paused(where, "agree_core", deck, PAUSED_GB * max(1.0, STEP / step)) as run:
        table, early = follow(run, where, analog, code, fpc, cycle_periods, references,
                              step_edge, settle)
        log = run.close()
    meter.add(loop.preset_missed(log))
    if not early and table["time"][-1] < stop - 2 * step:
        raise AgreeError(f"the core run ended at {table['time'][-1]:.4e} s, before {stop:.4e} s")
    transistor_units, model_units, start_code, offset = compare(
        table, where, analog, code, fpc, references, step_edge)
    figures = agreement(model_units, transistor_units, AVERAGE)
    write_trajectories(where.folder / "trajectories.csv", model_units, transistor_units, AVERAGE)
    simulated = table["time"][-1]

    summary = {"corner": where.name, "max_step_s": step, "lock_code": list(code),
               "start_code": list(start_code), "fpc": list(fpc), "tdc_code": tdc,
               "predicted_settling": settle, "offset": offset, "stopped_early": early,
               "simulated_s": simulated, "stop_s": stop,
               "transistor_units": transistor_units.tolist(), "model_units": model_units.tolist(),
               **figures}
    (where.folder / "agree.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"# transistors from {start_code[0]}/{start_code[1]} at the step: "
          + " ".join(f"{value:.0f}" for value in transistor_units))
    print("# model from the same code:            "
          + " ".join(f"{value:.0f}" for value in model_units))
    print(f"# the transistors settle after {figures['settling_cycles']:.0f} control cycles and "
          f"move {figures['change_units']:+.1f} fine units, the model after "
          f"{figures['model_settling_cycles']:.0f} and {figures['model_change_units']:+.1f}")
    print(meter.line())
    notes = analog.notes
    spice.report({
        "trajectory_error_pct": figures["trajectory_error_pct"],
        "settling_error_pct": figures["settling_error_pct"],
        "change_units": figures["change_units"],
        "settling_cycles": figures["settling_cycles"],
        "model_settling_cycles": figures["model_settling_cycles"],
        "max_step_ps": step * 1e12,
        "core_thread_s": meter.seconds,
        "core_simulated_ns": simulated * 1e9,
        "core_ns_per_thread_s": simulated * 1e9 / meter.seconds,
        "fit_thread_s": notes.get("thread_seconds", float("nan")),
        "bench_wall_s": time.monotonic() - began,
        "peak_memory_gb": cost.peak_memory_gb(),
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, waves.WaveError, cosim.CosimError, cost.CostError,
            fpc_rule.FpcError, loop.loopmeasure.MeasureError) as error:
        print(f"agree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
