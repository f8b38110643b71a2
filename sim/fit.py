# ------------------------------------------------------------------------------
# fit.py : analog model of the loop fitted at one corner
# ------------------------------------------------------------------------------
import contextlib
import csv
import dataclasses
import re
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

# The model package goes in first, because benches/model.py shares its name.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fpc as fpc_rule  # noqa: E402
from model.analog import COARSE_CODES, FINE_CODES, TAPS, Analog  # noqa: E402
from model.control import FPC_RESET, Control  # noqa: E402
from model.loop import Loop  # noqa: E402

from benches import bbpd, cell, div8, loop, tdc  # noqa: E402
from sim import cost, spice, tworun, waves  # noqa: E402

MHZ = 533
STEP_MHZ = 493
PERIOD = 1e-6 / MHZ

# cell deck: the coarse codes of the anchors and of the loop's range at these
# fine codes (cell_rows)
CELL_FINE = (0, 16, 31)

# first core run: the TDC pass and the two anchor codes of the line, each
# held for two cycles. The run ends once the replica edge has passed every
# tap up to TDC_SPAN.
ANCHORS = ((1, 16), (4, 16))
ANCHOR_CYCLES = 2
ANCHOR_QUIET = 6e-9

# The short anchor goes first. At ss_hot the long one holds the line near 1.8
# periods, so every cell carries a falling edge through most of the window in
# which its group copies, and a change from the long code to the short one
# cut the falling edge of the last long edge in cell 2 (group 24 copies until
# CLK270 rises). A change to the longer code only delays such an edge. The
# long code goes onto the d lines 0.3 of a period after the edge before it,
# after the master's closing for that edge (0.11 periods after it at ss_hot)
# and before its closing for the next (0.7 periods or more at every corner).
ANCHOR_CHANGE = 0.3

# The kit flops of the one-shot come out of the quiet start set and send a
# high level into the replica until the first CLK0 edge clears them. At
# ss_hot that level left tap 10 5.9 ns after that edge, later than the
# capture of a pass launched on the third edge (a bubble), so the pass
# launches on the fourth edge and captures on the fifth, 7.5 ns after it.
# The run goes on until the replica edge has passed tap 10, whose boundary
# lies near 5.7 ns at ss_hot, so that the model knows the TDC code down to
# the lowest frequency that the bring-up code reports on.
TDC_CLEAR = 3
TDC_SPAN = 6.4e-9

# second core run: one code a reference cycle over the walk from the 533 MHz
# lock to the 493 MHz lock
WALK_QUIET = 4.5e-9
WALK_MARGIN = 1
REST = 1.5e-9

# Setup probes of the tap boundaries: the tdc bench sweeps the D edge from
# -300 to +200 ps against the sample source, and its latches turn near
# +50 ps at tt, so the fit sweeps a window 100 ps either side of that.
SETUP_OFFSETS = (-50e-12, 150e-12)

# divider deck: the release at 3.25 periods and four whole control periods
DIVIDER_PERIODS = 40

# frequencies of the model bench, which runs without a walk
MODEL_MHZ = (400, 533)

# Cells that take a new code on the edge for which the registers copy it,
# for a fit without a walk and for planning the walk. The master shuts at
# CLK360 rising near that CLK0 edge, group 13 copies from CLK90 rising to
# CLK180 rising and group 24 from CLK180 rising to CLK270 rising of the edge,
# so cells 1 and 2 take the code behind it. The walk measures them with the
# line near one period; the anchor run cannot, because its long code holds
# the line near two periods at ss_hot.
NEW_CELLS = (3, 4)

# a code measured held and from its first edges must agree this well: a
# quarter of the line's fine step at the walked codes, so the first-edge
# delays that fill the table cannot move the model's crossing by more than
# a quarter of a code (2 ps alone was stricter than the model needs, and the
# extracted fine unit reads 2.8 ps at ss_hot, where a step is 20.8 ps)
AGREE = 2e-12
WALK_TOLERANCE = 0.25
TAPS_LINE = ("clk0_line", "clk90", "clk180", "clk270", "clk360")

# ngspice runs at once
PARALLEL = 2

PARENTS = ["dll_cell", "dll_line", "dll_core"]


class FitError(waves.WaveError):
    pass


# ------------------------------------------------------------------------------
# Solver settings of the block decks
# ------------------------------------------------------------------------------

def retime(text, max_step=None, stop=None):
    """A block deck moved onto the project's solver settings: its one .tran
    line and any .options line that sets the method are replaced, the run
    ends at `stop` when given, and ngspice reports its analysis time."""
    lines = text.splitlines()
    trans = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".tran")]
    if len(trans) != 1:
        raise FitError(f"a block deck holds {len(trans)} .tran lines, not one")
    words = lines[trans[0]].split()
    try:
        length = float(words[2])
    except (IndexError, ValueError):
        raise FitError(f"unparsed .tran line {lines[trans[0]]!r}") from None
    lines[trans[0]] = spice.tran(length if stop is None else stop, max_step)
    kept = [line for line in lines if not re.match(r"\s*\.options?\s.*\bmethod\s*=", line, re.I)]
    kept.insert(kept.index(lines[trans[0]]), spice.OPTIONS)
    if not any(line.strip().lower().startswith("rusage") for line in kept):
        runs = [k for k, line in enumerate(kept) if line.strip().lower() == "run"]
        if len(runs) != 1:
            raise FitError(f"a block deck holds {len(runs)} run lines, not one")
        kept.insert(runs[0] + 1, cost.RUSAGE)
    return "\n".join(kept)


# ------------------------------------------------------------------------------
# Core decks
# ------------------------------------------------------------------------------

# TDC clock pins on clk0_aux, which stay when the idle TDC leaves a deck
TDC_CLOCK_LOAD = (
    "* clock pins of the TDC one-shot, the only load of the idle TDC on clk0_aux\n"
    "xtdc_launch clk0_aux vss vss vss vcc vcc tdc_launch sky130_fd_sc_hd__dfxtp_1\n"
    "xtdc_strobe clk0_aux vss vss vss vcc vcc tdc_strobe sky130_fd_sc_hd__dfxtp_1")


def preset_missed(log):
    """Fails a core run whose log shows an initial condition that found no node."""
    try:
        return loop.preset_missed(log)
    except loop.loopmeasure.MeasureError as error:
        raise FitError(str(error)) from error


def lean_core(text):
    """dll_core as dll_core_lean, with the TDC left out but its clock pins
    kept, for decks that hold tdc_en low and read no TDC output.

    The TDC is a third of the core's devices and, with tdc_en low, only its
    two one-shot flops see a clock. The q ports go with it."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    tdc = [k for k, line in enumerate(lines) if re.match(r"\s*xtdc\s+clk0_aux\s", line)]
    heads = [k for k, line in enumerate(lines) if re.match(r"\s*\.subckt\s+dll_core\s", line, re.I)]
    if len(tdc) != 1 or len(heads) != 1 or not lines[tdc[0]].split()[-1] == "dll_tdc":
        raise FitError("dll_core does not hold one dll_tdc instance on clk0_aux")
    words = lines[heads[0]].split()
    words[1] = "dll_core_lean"
    lines[heads[0]] = " ".join(word for word in words if not re.fullmatch(r"q\d+", word))
    lines[tdc[0]] = TDC_CLOCK_LOAD
    lines = [line.replace(".ends dll_core", ".ends dll_core_lean") for line in lines]
    return "\n".join(lines)

def code_source(index, points, vdd):
    """PWL of code line d<index> from (time, code) steps."""
    levels = []
    for at, (coarse, fine) in points:
        bits = loop.code_bits(coarse, fine)
        levels.append((at, vdd * bits[index]))
    text = [f"0 {levels[0][1]:.4g}"]
    for (at, level), (_, before) in zip(levels[1:], levels[:-1]):
        if level != before:
            text += [f"{at:.6e} {before:.4g}", f"{at + 100e-12:.6e} {level:.4g}"]
    return f"pwl({' '.join(text)})"


def core_deck(where, name, codes, quiet, stop_after, tdc_pass, change=0.5, max_step=None):
    """dll_core at 533 MHz, one code a reference cycle through the code
    registers, codes[0] held from the start.

    Code k goes onto the d lines `change` of a period after CLK0 edge k - 1,
    so the code registers take it at CLK0 edge k. stop_after is the time
    after the first reference edge at which the run ends. Without the TDC
    pass the deck holds the core without its TDC (lean_core)."""
    t = PERIOD
    vdd = where.vdd
    first = quiet + t / 4
    steps = [(0.0, codes[0])] + [(first + (k - 1 + change) * t, code)
                                 for k, code in enumerate(codes) if k > 0]
    d_ports = " ".join(f"d{k}" for k in range(40))
    q_ports = " ".join(f"q{k}" for k in range(TAPS))
    body = [f"vdd vpwr 0 {vdd}",
            f"vline vdd_line 0 {vdd}",
            loop.clock_source(vdd, start=first),
            "* divider held in reset, so clk_ctrl rests",
            "vreset rst_n 0 0",
            "",
            "* code lines through the buffers that the logic drives them with"]
    for index in range(40):
        body.append(f"vcode{index} code_source{index} 0 {code_source(index, steps, vdd)}")
        body.append(f"xdrv{index} code_source{index} 0 0 vpwr vpwr d{index} "
                    "sky130_fd_sc_hd__buf_1")
    if tdc_pass:
        rise = first + (TDC_CLEAR - 0.5) * t
        tdc_source = f"pwl(0 0 {rise:.6e} 0 {rise + 60e-12:.6e} {vdd})"
    else:
        tdc_source = "0"
    body += [f"vupd upd_source 0 {vdd}",
             "xdrv_upd upd_source 0 0 vpwr vpwr upd sky130_fd_sc_hd__buf_1",
             f"vtdc tdc_source 0 {tdc_source}",
             "xdrv_tdc tdc_source 0 0 vpwr vpwr tdc_en sky130_fd_sc_hd__buf_1",
             "", "* code registers start at the first code, every other node at 0 V"]
    body += loop.preset_state(loop.code_bits(*codes[0]), vdd)
    probes = ([f"v(xcore.{node})" for node in TAPS_LINE]
              + ["v(xcore.clk0_pd)", "v(early)", "v(clk)"])
    if tdc_pass:
        probes += ["v(xcore.clk0_aux)", "v(tdc_en)", "v(xcore.xtdc.start)",
                   "v(xcore.xtdc.sample)"]
        probes += [f"v(xcore.xtdc.tap{j})" for j in range(TAPS)] + [f"v(q{j})" for j in range(TAPS)]
    if tdc_pass:
        core = [f"xcore pad {d_ports} upd tdc_en vpwr rst_n early clk {q_ports} clk0_o clk90_o "
                "vpwr vdd_line 0 dll_core"]
    else:
        core = [lean_core((spice.ROOT / "cells" / "dll_core.spice").read_text()), "",
                f"xcore pad {d_ports} upd tdc_en vpwr rst_n early clk clk0_o clk90_o "
                "vpwr vdd_line 0 dll_core_lean"]
    body += [""] + core + [
             "* capture flop input of the logic on early and its clock, estimate",
             "cearly early 0 5f",
             "cclk clk 0 5f",
             "",
             spice.OPTIONS,
             ".save " + " ".join(probes),
             spice.tran(first + stop_after, max_step, uic=True),
             ".control",
             "run",
             cost.RUSAGE,
             f"wrdata {name}.txt " + " ".join(probes),
             "quit",
             ".endc"]
    title = f"Livqs core at 533 MHz, codes " + " ".join(f"{c}/{f}" for c, f in codes)
    return spice.deck(where, title, "\n".join(body), PARENTS)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def control_at_rest(table, vdd):
    """Fails a core run in which clk_ctrl left its low rest.

    The code registers copy a word only while clk_ctrl is low, and the core
    decks set a new code every reference cycle, so they hold the divider in
    reset, where clk_ctrl rests low."""
    column = table.get("v(clk)")
    if column is None:
        raise FitError("the core run saved no clk_ctrl")
    if np.max(column) > vdd / 2:
        raise FitError("clk_ctrl rose in a core run whose code registers must copy every cycle")


def ordered_edges(inputs, outputs, count):
    """Output edge k for input edge k, for the first `count` input edges, when
    the output carried no edge before the first input edge."""
    inputs = np.sort(np.asarray(inputs, dtype=float))
    outputs = np.sort(np.asarray(outputs, dtype=float))
    if inputs.size < count or outputs.size < count:
        raise FitError(f"{count} edges needed, {inputs.size} in and {outputs.size} out")
    if outputs.size and inputs.size and outputs[0] <= inputs[0]:
        raise FitError("an output edge came before the first input edge")
    delays = outputs[:count] - inputs[:count]
    if np.any(delays <= 0):
        raise FitError("an output edge came before its input edge")
    return outputs[:count]


def cell_edges(table, vdd, count, first):
    """Rising times of the line input and the four cell outputs, edge by
    edge, with every cell output at rest from REST before the first edge."""
    time = table["time"]
    half = vdd / 2
    rises = {}
    for node in TAPS_LINE:
        volts = table[f"v(xcore.{node})"]
        rises[node] = waves.crossings(time, volts, half, "rise")
        if node == "clk0_line":
            continue
        falls = waves.crossings(time, volts, half, "fall")
        moved = np.concatenate([rises[node], falls])
        moved = moved[(moved >= first - REST) & (moved < first)]
        if moved.size or np.interp(first, time, volts) > half:
            raise FitError(f"{node} was not at rest before the reference started")
        rises[node] = rises[node][rises[node] >= first]
    rises["clk0_line"] = rises["clk0_line"][rises["clk0_line"] >= first - PERIOD / 4]
    edges = {"clk0_line": np.sort(rises["clk0_line"])[:count]}
    before = "clk0_line"
    for node in TAPS_LINE[1:]:
        edges[node] = ordered_edges(edges[before], rises[node], count)
        if np.any(edges[node] - edges[before] >= PERIOD):
            raise FitError(f"a cell delay up to {node} reached a period: an edge was lost")
        before = node
    return edges


def walk_delays(edges, codes, new=None, agree=AGREE):
    """Line delay at each code of a run that sets codes[k] for edge k.

    A new code reaches the cells at times that the code registers set
    within the period of its first edge, so that edge crosses the cells in
    `new` at the new code and the others at the old one. A held code is
    measured on the first edge that follows one of the same code, because
    where the line is much longer than a period the next code can reach the
    cells an edge early. Without `new`
    every code must be held; with it, a code set for one edge takes the
    cells in `new` from its own edge and the others from the next, and a
    held code measured both ways must agree within `agree`."""
    count = len(codes)
    for node in TAPS_LINE:
        if len(edges[node]) < count:
            raise FitError(f"{len(edges[node])} edges at {node}, {count} needed")
    delays = {}
    for k, code in enumerate(codes):
        if (k == 0 or codes[k - 1] == code) and code not in delays:
            delays[code] = edges["clk360"][k] - edges["clk0_line"][k]
    if new is not None:
        for k in range(1, count - 1):
            code = codes[k]
            if codes[k - 1] == code:
                continue
            first, second = cell_delays(edges, k), cell_delays(edges, k + 1)
            split = sum(first[j - 1] if j in new else second[j - 1] for j in range(1, 5))
            if code in delays and abs(split - delays[code]) > agree:
                raise FitError(f"code {code[0]}/{code[1]}: {split * 1e12:.1f} ps from its first "
                               f"edges, {delays[code] * 1e12:.1f} ps held")
            delays.setdefault(code, split)
    missing = set(codes) - set(delays)
    if missing:
        raise FitError("no edge crossed the line at one code for " + ", ".join(
            f"{coarse}/{fine}" for coarse, fine in sorted(missing)))
    return delays


def walk_tolerance(analog, codes, share=WALK_TOLERANCE):
    """Largest disagreement allowed between a code held and from its first
    edges: `share` of the smallest fine step of the line at the coarse codes
    walked."""
    coarses = sorted({coarse for coarse, _ in codes})
    if not coarses:
        raise FitError("no code to walk")
    step = min(analog.fine_step(coarse) for coarse in coarses)
    if not np.isfinite(step) or step <= 0:
        raise FitError(f"fine step {step} of the line is not a step")
    return share * step


def walk_plan(codes):
    """One code a cycle, the first two and the last held for two cycles, so
    that one change shows which cells take a new code first and the last
    code is measured both ways."""
    if len(codes) < 3:
        return held(codes)
    return held(codes[:2]) + list(codes[2:]) + [codes[-1]]


def cell_delays(edges, k):
    """Delays of the four cells on edge k."""
    return [edges[after][k] - edges[before][k]
            for before, after in zip(TAPS_LINE[:-1], TAPS_LINE[1:])]


def new_cells(edges, codes, least=1e-12):
    """Cells that carried the new code on the first edge after a change.

    Each cell's delay on that edge is set against its delays on the held
    edges of the old and the new code; changes that move a cell by less
    than `least` are not counted. A cell joins when most changes put it
    nearer the new code."""
    held_edges = {}
    for k, code in enumerate(codes):
        if k > 0 and codes[k - 1] == code:
            held_edges[code] = k
    votes = {number: [] for number in range(1, 5)}
    for k in range(1, len(codes)):
        old, new = codes[k - 1], codes[k]
        if old == new or old not in held_edges or new not in held_edges:
            continue
        mixed = cell_delays(edges, k)
        before = cell_delays(edges, held_edges[old])
        after = cell_delays(edges, held_edges[new])
        for number in range(1, 5):
            j = number - 1
            if abs(after[j] - before[j]) >= least:
                votes[number].append(abs(mixed[j] - after[j]) < abs(mixed[j] - before[j]))
    if not any(votes.values()):
        raise FitError("no code change moved a cell enough to tell when it took the code")
    return tuple(number for number, vote in votes.items() if vote and sum(vote) * 2 > len(vote))


def held(codes, cycles=2):
    """One code a cycle, each code held for `cycles` cycles."""
    return [code for code in codes for _ in range(cycles)]


def cell_table(table, vdd, plan, starts, stop):
    """Cell delays for both edges by code, s."""
    delays = {}
    for edge in ("rise", "fall"):
        t_in = waves.crossings(table["time"], table["v(dut_in)"], vdd / 2, edge)
        t_out = waves.crossings(table["time"], table["v(dut_out)"], vdd / 2, edge)
        delays[edge] = dict(zip(plan, cell.window_delays(t_in, t_out, starts, stop)))
    return delays


def interpolate_fine(points):
    """Delays at every fine code from delays at some, by fine code (s)."""
    fines = sorted(points)
    if fines[0] != 0 or fines[-1] != FINE_CODES - 1:
        raise FitError("the cell table needs both fine ends")
    values = [points[fine] for fine in fines]
    if np.any(np.diff(values) <= 0):
        raise FitError("cell delay does not grow with the fine code")
    return np.interp(np.arange(FINE_CODES), fines, values)


def line_map(cell_rows, line_points):
    """Offset and slope that take four cell delays onto the line (s)."""
    cells = np.array([4 * cell_rows[code] for code in line_points])
    lines = np.array([line_points[code] for code in line_points])
    if cells.size < 2 or np.ptp(cells) < 1e-12:
        raise FitError("the line is measured at two codes of different delay or more")
    slope, offset = np.polyfit(cells, lines, 1)
    if not 0.5 < slope < 2.0:
        raise FitError(f"the line grows {slope:.2f} times as fast as four cells")
    return offset, slope


def detector(table, vdd):
    """Offset (s), sign and slowest early delay of the detector deck."""
    dts, bits = bbpd.decisions(table["time"], table["v(ref)"], table["v(fb)"],
                               table["v(early)"], vdd)
    return detector_from(dts, bits) + (bbpd.early_delay(table["time"], table["v(ref)"],
                                                        table["v(early)"], vdd)[1],)


def detector_from(dts, bits):
    """Offset and sign from decisions against the phase error fb - ref.

    A detector of sign +1 reads early (1) where fb leads; one of sign -1,
    with its inputs crossed, reads the other way. The offset is where the
    decision flips, and every decision on the wrong side of it counts."""
    dts = np.asarray(dts, dtype=float)
    bits = np.asarray(bits)
    if dts.size < 4 or dts.shape != bits.shape or not np.all(np.isin(bits, (0, 1))):
        raise FitError("decisions and phase errors must be equal lists of 0 and 1")
    if np.all(bits == bits[0]):
        raise FitError("the detector never changed its decision")
    sign = 1 if np.mean(dts[bits == 1]) < np.mean(dts[bits == 0]) else -1
    ahead = bits if sign > 0 else 1 - bits
    return bbpd.offset(dts, ahead), sign


# ------------------------------------------------------------------------------
# Setup time of the sampling latch
# ------------------------------------------------------------------------------

@contextlib.contextmanager
def setup_window(window=SETUP_OFFSETS):
    """The tdc bench's setup probes over a narrower sweep. Both its deck and
    its reading take the sweep from tdc.PROBE_OFFSETS."""
    kept = tdc.PROBE_OFFSETS
    tdc.PROBE_OFFSETS = window
    try:
        yield
    finally:
        tdc.PROBE_OFFSETS = kept


def setup_deck(where, max_step=None):
    with setup_window():
        return tdc.setup_deck(where, max_step)


def read_setup(table, vdd):
    with setup_window():
        return tdc.read_setup(table, vdd)


# ------------------------------------------------------------------------------
# TDC pass inside the core
# ------------------------------------------------------------------------------

def tdc_pass(table, vdd, setup, after=0.0):
    """Taps, code and tap boundary periods of the pass in the anchor run.

    A tap that the replica edge has not reached by the end of the run reads
    clear at every period up to the run's length, and gets that bound. Edges
    of tdc_en before `after` belong to the quiet start and are left out."""
    time = table["time"]
    half = vdd / 2
    clock_rises = waves.crossings(time, table["v(xcore.clk0_aux)"], half, "rise")
    en_rises = waves.crossings(time, table["v(tdc_en)"], half, "rise")
    en_falls = waves.crossings(time, table["v(tdc_en)"], half, "fall")
    en_rises, en_falls = en_rises[en_rises > after], en_falls[en_falls > after]
    if en_rises.size != 1:
        raise FitError(f"tdc_en rose {en_rises.size} times, not once")
    en_fall = en_falls[0] if en_falls.size else time[-1]
    launch, capture = tdc.pass_edges(clock_rises, en_rises[0], en_fall)
    sample = waves.next_after([capture], waves.crossings(time, table["v(xcore.xtdc.sample)"],
                                                        half, "rise"))[0]
    if not capture < sample < capture + PERIOD / 2:
        raise FitError("the TDC strobe is not in the period after the capture edge")
    index = int(np.searchsorted(time, capture + 0.9 * PERIOD))
    if index >= time.size:
        raise FitError("the run ends before the TDC outputs settle")
    bits = [tdc.logic_level(table[f"v(q{j})"][index], vdd) for j in range(TAPS)]
    code, bubbles = tdc.thermometer(bits)
    bounds = []
    for j in range(TAPS):
        arrival = waves.next_after([launch], waves.crossings(time, table[f"v(xcore.xtdc.tap{j})"],
                                                             half, "rise"))[0]
        bounds.append(tdc.boundary_period(arrival, launch, sample, capture, setup)
                      if np.isfinite(arrival) else np.inf)
    bounds = np.array(bounds)
    reached = np.isfinite(bounds)
    if not reached[0] or np.any(reached[1:] & ~reached[:-1]):
        raise FitError("a tap of the TDC never rose while a later one did")
    if np.any(np.diff(bounds[reached]) <= 0):
        raise FitError("the TDC taps are not reached in order")
    if not reached[-1]:
        unreached = int(np.count_nonzero(~reached))
        limit = time[-1] - launch - (sample - capture) + setup
        bounds[~reached] = max(limit, bounds[reached][-1]) + 1e-12 * np.arange(1, unreached + 1)
    return {"bits": bits, "code": code, "bubbles": bubbles, "bounds": bounds,
            "reached": int(np.count_nonzero(reached)),
            "word": sum(bit << j for j, bit in enumerate(bits))}


def predicted_word(bounds, period):
    return sum(1 << j for j, bound in enumerate(bounds) if period > bound)


# ------------------------------------------------------------------------------
# Line table and walk
# ------------------------------------------------------------------------------

def tdc_code_at(bounds, period):
    """Highest tap whose boundary is shorter than the period (-1 for none)."""
    below = np.nonzero(np.asarray(bounds) < period)[0]
    return int(below[-1]) if below.size else -1


def cell_rows(bounds, low_mhz=400, high_mhz=MHZ):
    """Coarse codes whose cells the fit measures: those of the anchors, and
    one either side of the TDC codes from low_mhz to high_mhz, which hold
    every lock and carry of a loop run over that range."""
    high = tdc_code_at(bounds, 1e-6 / high_mhz)
    low = tdc_code_at(bounds, 1e-6 / low_mhz)
    if high < 0 or low < high:
        raise FitError(f"TDC codes {high} at {high_mhz} MHz and {low} at {low_mhz} MHz")
    rows = {coarse for coarse, _ in ANCHORS}
    rows |= set(range(max(high - 1, 0), min(low + 1, COARSE_CODES - 1) + 1))
    return sorted(rows)


def fill_rows(cells):
    """Cell delays at every coarse code from those of the measured rows.

    A row between measured rows is interpolated, and one outside them is
    extrapolated by the mean coarse step of the measured rows at the same
    fine code. Such rows only stand where the loop does not act on the line
    (the preset codes before the TDC pass), so the model runs through them."""
    filled = {}
    for edge, table in cells.items():
        rows = sorted({coarse for coarse, _ in table})
        if len(rows) < 2:
            raise FitError("the cell table needs two coarse codes or more")
        filled[edge] = dict(table)
        for fine in CELL_FINE:
            values = np.array([table[(coarse, fine)] for coarse in rows])
            step = (values[-1] - values[0]) / (rows[-1] - rows[0])
            for coarse in range(COARSE_CODES):
                if coarse in rows:
                    continue
                if rows[0] < coarse < rows[-1]:
                    value = np.interp(coarse, rows, values)
                elif coarse < rows[0]:
                    value = values[0] - (rows[0] - coarse) * step
                else:
                    value = values[-1] + (coarse - rows[-1]) * step
                filled[edge][(coarse, fine)] = float(value)
    return filled


def line_tables(cells, offset, slope, measured):
    """Rising and falling line tables, 10 x 32 (s): four cells mapped onto
    the line, with the codes measured in the core in place."""
    tables = {}
    for edge in ("rise", "fall"):
        rows = []
        for coarse in range(COARSE_CODES):
            points = {fine: cells[edge][(coarse, fine)] for fine in CELL_FINE}
            rows.append(offset + slope * 4 * interpolate_fine(points))
        tables[edge] = np.array(rows)
    for (coarse, fine), delay in measured.items():
        tables["rise"][coarse, fine] = delay
    return tables


def walk_codes(analog, fpc, walk=(MHZ, STEP_MHZ), margin=WALK_MARGIN):
    """Codes the model walks from lock at walk[0] MHz to lock at walk[1] MHz,
    with `margin` fine codes either side of each, in order of line delay."""
    start, end = walk
    control = Control()
    run = Loop(analog, control, lambda n: 1e-6 / start if n < 1024 else 1e-6 / end)
    control.write("fpc", fpc)
    run.run(1024 + 768)
    walked = {(cycle.coarse, cycle.fine) for cycle in run.cycles[768:]}
    if not any(cycle.lock for cycle in run.cycles[900:1024]):
        raise FitError(f"the model from the anchor fit does not lock at {start} MHz")
    codes = set(walked)
    for coarse, fine in walked:
        for step in range(-margin, margin + 1):
            if 0 <= fine + step < FINE_CODES:
                codes.add((coarse, fine + step))
    return sorted(codes, key=lambda code: analog.line_delay(*code))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

SCALE = {"tt": 1.0, "ss_hot": 1.4, "ff_cold": 0.8}


def expected_line(where, coarse, fine):
    """Rough four-cell delay for run lengths, from the cell bench's estimate."""
    base, coarse_step, fine_step = cell.TYPICAL_DELAY
    scale = SCALE.get(where.name, cell.SLOW_SCALE)
    return 4 * scale * (base + coarse * coarse_step + fine * fine_step)


def run_length(codes, delays, spare=1.15):
    """Time from the first reference edge until the edge of the last code
    has left the line, with some spare."""
    ends = [k * PERIOD + max(delays[codes[k]], delays[codes[max(k - 1, 0)]])
            for k in range(len(codes))]
    return spare * max(ends)


def cpu_seconds(since):
    """CPU time of the child processes that ended since a getrusage reading."""
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (now.ru_utime + now.ru_stime) - (since.ru_utime + since.ru_stime)


def write_cells(path, cells):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "rise_ps", "fall_ps"])
        for code in sorted(cells["rise"]):
            writer.writerow([code[0], code[1], f"{cells['rise'][code] * 1e12:.2f}",
                             f"{cells['fall'][code] * 1e12:.2f}"])


def write_line(path, analog, measured, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "rise_ps", "fall_ps", "source"])
        for coarse in range(COARSE_CODES):
            for fine in range(FINE_CODES):
                source = ("core" if (coarse, fine) in measured else
                          "cells" if coarse in rows else "filled")
                writer.writerow([coarse, fine, f"{analog.rise[coarse, fine] * 1e12:.2f}",
                                 f"{analog.fall[coarse, fine] * 1e12:.2f}", source])


def in_core_decisions(table, vdd, first, offset, sign):
    """Detector decisions in a core run that disagree with the fitted
    detector, where the phase error is 10 ps or more from its offset, and
    the count of such decisions."""
    dts, bits = tworun.decisions(table["time"], table["v(xcore.clk0_pd)"],
                                 table["v(xcore.clk360)"], table["v(early)"], vdd, PERIOD, first)
    judged = np.abs(dts - offset) >= bbpd.SURE_PS * 1e-12
    ahead = (dts < offset).astype(int)
    expected = ahead if sign > 0 else 1 - ahead
    return int(np.count_nonzero(judged & (bits != expected))), int(np.count_nonzero(judged))


def fit(where, walk=(MHZ, STEP_MHZ), max_step=None):
    """Analog model of the loop at the corner of `where`, from transistor
    runs of the blocks and of dll_core; files go to where.folder / fit.

    walk is None for no walk in dll_core, or a pair of frequencies in MHz:
    the walk then measures every code that the model walks from the lock at
    the first to the lock at the second, one fine code either side. Every
    deck runs at max_step, spice.MAX_STEP by default."""
    max_step = spice.MAX_STEP if max_step is None else max_step
    folder = where.folder / "fit"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    here = spice.Corner(where.name, where.vdd, where.temp, where.header, where.netlist, folder)
    began = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ------------------------------------------------------------------
    # Block decks and the TDC pass in the core, in parallel
    # ------------------------------------------------------------------
    anchor_codes = held(ANCHORS, ANCHOR_CYCLES)
    estimates = {code: expected_line(here, *code) for code in anchor_codes}
    # The TDC outputs are read 0.9 periods after the capture edge, which
    # the receiver delays past its reference edge.
    anchor_stop = max(run_length(anchor_codes, estimates), TDC_CLEAR * PERIOD + TDC_SPAN,
                      (TDC_CLEAR + 2) * PERIOD)
    jobs = {
        "fit_anchor": core_deck(here, "fit_anchor", anchor_codes, ANCHOR_QUIET, anchor_stop,
                                tdc_pass=True, change=ANCHOR_CHANGE, max_step=max_step),
        "fit_div": retime(spice.deck(here, "* divider at 533 MHz",
                                     div8.body(here, MHZ, "fit_div")), max_step,
                          stop=DIVIDER_PERIODS * PERIOD),
        "fit_detector": retime(spice.deck(here, "* detector sweep",
                                          bbpd.body(here, "fit_detector")), max_step),
        "fit_setup": setup_deck(here, max_step),
    }
    sizes = {"fit_anchor": spice.CORE_GB}
    runs = spice.run_jobs(here, jobs, sizes, limit=PARALLEL)
    preset_missed(runs["fit_anchor"][1])
    folders = {name: run_folder for name, (run_folder, _) in runs.items()}
    costs = {name: cost.analysis_seconds(log) for name, (_, log) in runs.items()}

    ratio, errors, rise_delay, fall_delay = div8.measure(here, folders["fit_div"], "fit_div")
    if errors:
        raise FitError(f"the divider made {errors} errors at 533 MHz")
    table = waves.read_table(folders["fit_detector"] / "fit_detector.txt")
    offset, sign, early_delay = detector(table, here.vdd)
    setup = read_setup(waves.read_table(folders["fit_setup"] / "setup.txt"), here.vdd)

    anchor_table = waves.read_table(folders["fit_anchor"] / "fit_anchor.txt")
    control_at_rest(anchor_table, here.vdd)
    first = ANCHOR_QUIET + PERIOD / 4
    anchor_edges = cell_edges(anchor_table, here.vdd, len(anchor_codes), first)
    anchors = walk_delays(anchor_edges, anchor_codes)
    passed = tdc_pass(anchor_table, here.vdd, setup, after=first - PERIOD)
    if passed["bubbles"]:
        raise FitError(f"the TDC pass in the core read a bubble: {passed['bits']}")

    # ------------------------------------------------------------------
    # Tap boundaries, held to the word that the core captured
    # ------------------------------------------------------------------
    bounds = passed["bounds"].copy()
    for j, bit in enumerate(passed["bits"]):
        if bit and bounds[j] >= PERIOD:
            bounds[j] = PERIOD - 0.1e-12
        if not bit and bounds[j] <= PERIOD:
            bounds[j] = PERIOD + 0.1e-12
    adjusted = int(np.count_nonzero(bounds != passed["bounds"]))

    # ------------------------------------------------------------------
    # Cells at the coarse codes that the TDC codes call for
    # ------------------------------------------------------------------
    rows = cell_rows(bounds, *((MODEL_MHZ[0], MODEL_MHZ[-1]) if walk is None else
                               (min(walk), max(walk))))
    plan, starts, stop, body = cell.build(here, [(coarse, fine) for coarse in rows
                                                 for fine in CELL_FINE])
    cell_deck = retime(spice.deck(here, "* delay cell over the fit codes", body,
                                  parents=["dll_cell"]), max_step)
    run_folder, log = spice.simulate(here, "fit_cells", cell_deck, gigabytes=cell.CELL_GB)
    costs["fit_cells"] = cost.analysis_seconds(log)
    measured_cells = cell_table(waves.read_table(run_folder / "cell.txt"), here.vdd, plan,
                                starts, stop)
    write_cells(folder / "cells.csv", measured_cells)
    cells = fill_rows(measured_cells)

    def model(measured):
        cell_rows = {}
        for coarse, fine in measured:
            row = {f: cells["rise"][(coarse, f)] for f in CELL_FINE}
            cell_rows[(coarse, fine)] = interpolate_fine(row)[fine]
        line_offset, slope = line_map(cell_rows, measured)
        tables = line_tables(cells, line_offset, slope, measured)
        return Analog(corner=here.name, rise=tables["rise"], fall=tables["fall"],
                      tap_bounds=bounds, detector_offset=offset, detector_sign=sign,
                      divider_delay=rise_delay, divider_fall_delay=fall_delay,
                      early_delay=early_delay, new_cells=NEW_CELLS), (line_offset, slope)

    # ------------------------------------------------------------------
    # Walk in the core, planned on a model from the anchors
    # ------------------------------------------------------------------
    # The walk is planned on a detector of the right sign, so a crossed
    # detector is still fitted over the codes where the loop should lock.
    measured, walk_fpc = {}, None
    if walk is None:
        # The anchor codes hold the line far from one period, where no
        # detector decision is near its offset, so none is judged.
        updated = NEW_CELLS
        wrong, judged = None, None
    else:
        provisional, _ = model(anchors)
        planning = dataclasses.replace(provisional, detector_sign=1)
        walk_fpc = fpc_rule.rule_pair([planning], PERIOD) or (FPC_RESET, FPC_RESET)
        codes = walk_plan(walk_codes(planning, walk_fpc, walk))
        walk_stop = run_length(codes, {code: provisional.line_delay(*code) for code in codes})
        walk_deck = core_deck(here, "fit_walk", codes, WALK_QUIET, walk_stop, tdc_pass=False,
                              max_step=max_step)
        run_folder, log = spice.simulate(here, "fit_walk", walk_deck, gigabytes=spice.CORE_GB)
        preset_missed(log)
        costs["fit_walk"] = cost.analysis_seconds(log)
        walk_table = waves.read_table(run_folder / "fit_walk.txt")
        control_at_rest(walk_table, here.vdd)
        first = WALK_QUIET + PERIOD / 4
        walk_edges = cell_edges(walk_table, here.vdd, len(codes), first)
        updated = new_cells(walk_edges, codes)
        measured = walk_delays(walk_edges, codes, updated, walk_tolerance(provisional, codes))
        wrong, judged = in_core_decisions(walk_table, here.vdd, first, offset, sign)

    # ------------------------------------------------------------------
    # Final model
    # ------------------------------------------------------------------
    both = dict(anchors)
    both.update(measured)
    analog, (line_offset, slope) = model(both)
    analog.new_cells = updated
    replica = {j: float(bounds[j] - analog.line_delay(j, 0))
               for j in rows if j < passed["reached"]}
    code_533 = passed["code"]
    analog.notes = {
        "tdc_word_533": passed["word"],
        "tdc_code_533": code_533,
        "tdc_bounds_adjusted": adjusted,
        "tdc_taps_reached": passed["reached"],
        "tdc_setup_s": setup,
        "replica_offset_s": replica,
        "line_offset_s": float(line_offset),
        "line_slope": float(slope),
        "anchors_s": {f"{c}/{f}": d for (c, f), d in anchors.items()},
        "walk_s": {f"{c}/{f}": d for (c, f), d in measured.items()},
        "cell_rows": rows,
        "walk_fpc": walk_fpc,
        "new_cells_measured": walk is not None,
        "walk_mhz": None if walk is None else list(walk),
        "max_step_s": max_step,
        "divider_ratio": ratio,
        "in_core_decisions_judged": judged,
        "in_core_decisions_wrong": wrong,
        "run_seconds": costs,
        "thread_seconds": float(sum(costs.values())),
        "cpu_seconds": cpu_seconds(used),
        "wall_seconds": time.monotonic() - began,
    }
    analog.to_json(folder / "fit.json", header=f"sim/fit.py at {here.name}")
    write_line(folder / "line.csv", analog, both, rows)
    return analog
