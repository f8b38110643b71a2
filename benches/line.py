# ------------------------------------------------------------------------------
# line.py : line and output buffers under supply ripple
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cell  # noqa: E402
from sim import cost, spice, waves  # noqa: E402

FREQUENCIES = (400e6, 533e6)
DCD_FREQUENCY = 533e6
COARSE_TOP = 9
FINE_TOP = 31
EDGE = 60e-12
CODE_EDGE = 100e-12
SETTLE = 250e-12

# Ripple on vdd_line. The supply sits at the crest from the start and the
# ripple starts there (phase 90 degrees), so that half a ripple period holds
# both extremes.
RIPPLE_VOLTS = 50e-3
RIPPLE_FREQUENCY = 20e6
RIPPLE_PHASE = 90
RIPPLE_SPAN = 0.5

# Skews and spacings are differences of edges through equal stages, so their
# step errors cancel and they hold at twice the project's edge step
# (doc/notes/line_ripple.rst, section 5).
STEP = 5e-12

# held-code run: rest, warm-up cycle, quiet cycles, ripple
REST = 0.3e-9
WARM_CYCLES = 1
QUIET_CYCLES = 2

# lock code search: the cell deck at both fine ends of the coarse codes near
# the guess, then the line at the target frequency over fine codes around the
# estimate, one code a reference cycle after one warm-up cycle
SEARCH_SPAN = 1
SWEEP_UNITS = 2
SWEEP_WARM_CYCLES = 1

# A sweep that does not bracket the period moves by its own width, at most
# this many times, and overlaps the last sweep by one code.
SWEEP_MOVES = 2

# A line cell drives a cell and two buffer inputs, the cell deck's measured
# cell a cell and one, so the line's cells are slower than the cell deck's:
# by three fine units at tt and 2.5 % at ss 1.71 V -40 C. The estimate aims
# at a cell this much faster than a quarter period. Where the cell deck's
# fine 0 delay lies just under a quarter period, that takes the coarse code
# below, as a TDC on the line would.
LINE_LOAD = 1.03

# Each bank changes code in its own idle quarter, as the code registers do:
# bank a (cells 1 and 3) before the cycle's clk0_line edge, bank b (cells 2
# and 4) after it, so every rising edge crosses the whole line at one code.
# The lead and lag are those of 533 MHz. A longer period widens both idle
# quarters, and each change moves by half of the widening to keep its place
# in its quarter.
BANK_A_LEAD = 320e-12
BANK_B_LAG = 130e-12
BANK_FREQUENCY = 533e6
BANKS = ("a", "b", "a", "b")

# The first sweep of a frequency places its clk0_line edges at this receiver
# delay, and every later sweep at the delay the one before it measured. At
# ss 1.71 V -40 C the receiver took 158 ps, and cell 4 of a line 83 ps over a
# period left after bank b's next change at 400 MHz. A sweep whose edges
# leave their windows runs once more on the measured delay when that differs
# from the planned one by more than the tolerance.
RX_DELAY = 100e-12
RX_TOLERANCE = 20e-12

# peak memory of a line deck on the kit's models
DECK_GB = 1.0

TAPS = ("clk0_line", "clk90", "clk180", "clk270", "clk360")
LINE_FILE = spice.ROOT / "cells" / "dll_line.spice"
CODEREG_FILE = spice.ROOT / "cells" / "dll_codereg.spice"


class MeasureError(ValueError):
    pass


def period(frequency):
    return 1.0 / frequency


def mhz(frequency):
    return int(round(frequency / 1e6))


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def line_ports(path=LINE_FILE):
    """Port names of dll_line, read from its subcircuit line."""
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(r"(?im)^\.subckt\s+dll_line\s+(.*)$", text)
    if not found:
        raise MeasureError(f"{path}: no .subckt dll_line")
    return found[1].split()


def line_instance(ports):
    """dll_line placed on nodes of its own port names, supplies mapped."""
    supplies = {"vcc": "vpwr", "vss": "0", "vdd_line": "vdd_line"}
    for needed in ("clk0_line", "clk0_out", "clk90", "clk360", "clk0_o", "clk90_o"):
        if needed not in ports:
            raise MeasureError(f"dll_line has no port {needed}")
    return "xline " + " ".join(supplies.get(port, port) for port in ports) + " dll_line"


def gate_widths(path=CODEREG_FILE):
    """Width and length in um of every MOSFET gate on each port of the
    dll_codereg subcircuit itself (its bit cells are not searched)."""
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(r"(?ims)^\.subckt\s+dll_codereg\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise MeasureError(f"{path}: no .subckt dll_codereg")
    ports = found[1].split()
    gates = {port: [] for port in ports}
    for row in found[2].splitlines():
        words = row.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "fet" not in words[5]:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if words[2] in gates and "w" in sizes and "l" in sizes:
            gates[words[2]].append((float(sizes["w"]), float(sizes["l"])))
    return gates


def register_clock_loads(ports, gates):
    # The register clock pins of dll_codereg carry tens of um of gate. The
    # bench holds them as capacitors, 8.4 fF/um2 of channel and 0.5 fF/um of
    # overlap, to keep the register devices out of the deck.
    loads = []
    for port in ports:
        if not port.endswith("_reg"):
            continue
        pin = port[:-len("_reg")]
        if not gates.get(pin):
            raise MeasureError(f"dll_line drives {port}, and dll_codereg has no gate on {pin}")
        farads = sum(width * (8.4 * length + 0.5) for width, length in gates[pin]) * 1e-15
        loads.append(f"creg_{port} {port} 0 {farads:.4g} $ register clock pins, estimate")
    return loads


def clock_source(vdd, frequency, start):
    t = period(frequency)
    return [f"vclk clk_source 0 pulse(0 {vdd} {start:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{t / 2 - EDGE:.5e} {t:.6e})",
            "rsource clk_source pad 50",
            "cpad pad 0 0.4p $ pad and bond wire, estimate"]


def fixture(vdd, vline):
    """Receiver, its branch loads as in dll_core, detector, divider and TDC."""
    return [
        f"vdd vpwr 0 {vdd}",
        vline,
        "xrx pad vpwr clk0_line clk0_out clk0_pd clk0_aux vpwr 0 dll_rx",
        "xdummy_line_buf clk0_line dummy_line_o vdd_line 0 dll_obuf",
        "xdummy_out_turn clk0_out vdd_line dummy_out_turn vdd_line 0 dll_nand2",
        "xdummy_out_fwd clk0_out 0 dummy_out_fwd vdd_line 0 dll_nand2",
        "xdummy_pd_turn clk0_pd vdd_line dummy_pd_turn vdd_line 0 dll_nand2",
        "xdummy_pd_fwd clk0_pd 0 dummy_pd_fwd vdd_line 0 dll_nand2",
        "xdummy_pd_buf clk0_pd dummy_pd_o vdd_line 0 dll_obuf",
        "xpd clk0_pd clk360 early vpwr 0 dll_bbpd",
        "cw_clk360 clk360 0 4f $ route to the detector, as in dll_core",
        "cearly early 0 5f $ logic capture flop, estimate",
        "xdiv clk0_aux vpwr clk_ctrl vpwr 0 dll_div8",
        "cclk clk_ctrl 0 5f $ logic clock pin, estimate",
        *tdc_clock_load(),
    ]


def tdc_clock_load():
    # While en is low the TDC is idle behind its launch and strobe flops, so
    # the bench keeps the two flops that load clk0_aux and leaves out the 992
    # devices of the replica, which would double the cost of the deck.
    return [f"xtdc_{name} clk0_aux 0 0 0 vpwr vpwr tdc_{name} sky130_fd_sc_hd__dfxtp_1"
            for name in ("launch", "strobe")]


def code_bits(coarse, fine):
    """Levels of code lines 0..39: coarse thermometer, then fine thermometer."""
    if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP):
        raise MeasureError(f"code {coarse}/{fine} is outside the line's range")
    return [1] * coarse + [0] * (COARSE_TOP - coarse) + [1] * fine + [0] * (FINE_TOP - fine)


def bank_drivers(bank, codes, starts, vdd):
    """Code lines of one bank through kit buffers on vdd_line, as the line
    drivers of dll_codereg are, each code from its start. The sources swing
    to vdd, as the register storage does, so the ripple reaches the code
    lines through the buffers alone."""
    lines = []
    levels = np.array([code_bits(*code) for code in codes])
    for k in range(levels.shape[1]):
        points = [f"0 {vdd * levels[0, k]:g}"]
        for j in range(1, len(codes)):
            if levels[j, k] != levels[j - 1, k]:
                points += [f"{starts[j]:.5e} {vdd * levels[j - 1, k]:g}",
                           f"{starts[j] + CODE_EDGE:.5e} {vdd * levels[j, k]:g}"]
        source = f"pwl({' '.join(points)})" if len(points) > 1 else points[0].split()[1]
        lines.append(f"vcode{bank}{k} code_{bank}{k} 0 {source}")
        lines.append(f"xbuf{bank}{k} code_{bank}{k} 0 0 vdd_line vdd_line {bank}{k} "
                     "sky130_fd_sc_hd__buf_2")
    return lines


def code_drivers(codes, changes, vdd):
    """Both banks, each with its own change times (the first at 0)."""
    return [row for bank in ("a", "b") for row in bank_drivers(bank, codes, changes[bank], vdd)]


def line_body(where, frequency, codes, changes, stop, vline, saved, table):
    ports = line_ports()
    body = fixture(where.vdd, vline)
    body += clock_source(where.vdd, frequency, REST)
    body += code_drivers(codes, changes, where.vdd)
    body += [line_instance(ports), *register_clock_loads(ports, gate_widths()),
             spice.OPTIONS,
             ".save " + " ".join(f"v({node})" for node in saved),
             spice.tran(stop, STEP),
             ".control",
             "run",
             cost.RUSAGE,
             f"wrdata {table} " + " ".join(f"v({node})" for node in saved),
             "quit",
             ".endc"]
    return "\n".join(body)


def bank_times(frequency):
    """Lead of bank a's change on the clk0_line edge, and lag of bank b's."""
    widening = (period(frequency) - period(BANK_FREQUENCY)) / 4
    if widening < -BANK_B_LAG:
        raise MeasureError(f"{mhz(frequency)} MHz leaves bank b no idle time")
    return BANK_A_LEAD + widening / 2, BANK_B_LAG + widening / 2


def sweep_plan(frequency, coarse, fines, receiver=RX_DELAY):
    """Code cycles of a fine sweep: the expected clk0_line edge of each code's
    cycle, the change times of each bank, the stop time and the codes. The
    warm-up cycle runs at the first code."""
    t = period(frequency)
    lead, lag = bank_times(frequency)
    edges = REST + receiver + t * np.arange(SWEEP_WARM_CYCLES, SWEEP_WARM_CYCLES + len(fines))
    changes = {"a": np.concatenate([[0.0], edges[1:] - lead]),
               "b": np.concatenate([[0.0], edges[1:] + lag])}
    stop = edges[-1] + t + t / 8
    return edges, changes, stop, [(coarse, fine) for fine in fines]


def receiver_delay(table, frequency, vdd):
    """Source edge of the warm-up cycle to its clk0_line edge."""
    rises = waves.crossings(table["time"], table["v(clk0_line)"], vdd / 2, "rise")
    rises = rises[rises > REST]
    if rises.size == 0 or rises[0] - REST > period(frequency) / 2:
        raise MeasureError("no clk0_line edge within half a period of the first source edge")
    return float(rises[0] - REST)


def sweep_deck(where, frequency, coarse, fines, name, receiver=RX_DELAY):
    edges, changes, stop, codes = sweep_plan(frequency, coarse, fines, receiver)
    body = line_body(where, frequency, codes, changes, stop,
                     f"vline vdd_line 0 {cell.line_volts(where)}",
                     TAPS + ("clk90_o",), f"{name}.txt")
    text = spice.deck(where, f"* line at {mhz(frequency)} MHz, coarse {coarse}, fine sweep",
                      body, parents=["dll_cell", "dll_line"])
    return text, edges, changes, stop, codes


def ripple_times(frequency, quiet_cycles):
    """Start of the ripple, end of the window that holds its crest and trough
    with one reference cycle to spare, and the stop time, a quarter period
    after the window's last CLK90_OUT edge."""
    t = period(frequency)
    begin = REST + (WARM_CYCLES + quiet_cycles) * t
    end = begin + RIPPLE_SPAN / RIPPLE_FREQUENCY + t
    return begin, end, end + t / 4


def ripple_deck(where, frequency, code, name):
    begin, _, stop = ripple_times(frequency, QUIET_CYCLES)
    vline = (f"vline vdd_line 0 sin({cell.line_volts(where)} {RIPPLE_VOLTS:g} "
             f"{RIPPLE_FREQUENCY:g} {begin:.6e} 0 {RIPPLE_PHASE})")
    codes = [code]
    body = line_body(where, frequency, codes, {"a": [0.0], "b": [0.0]}, stop, vline,
                     ("clk0_line", "clk90", "clk0_o", "clk90_o", "vdd_line"), f"{name}.txt")
    return spice.deck(where, f"* line at {mhz(frequency)} MHz, code {code[0]}/{code[1]}, "
                      "ripple on vdd_line", body, parents=["dll_cell", "dll_line"])


# ------------------------------------------------------------------------------
# Lock code
# ------------------------------------------------------------------------------

def estimate_code(delays, target):
    """Code whose cell delay reaches target, from rising delays at both fine
    ends of each coarse code: the highest coarse code whose fine 0 delay is at
    or below target, as the TDC loads it, and the fine code by interpolation."""
    coarses = sorted({coarse for coarse, _ in delays})
    if not coarses or coarses != list(range(coarses[0], coarses[-1] + 1)):
        raise MeasureError("cell delays are needed at consecutive coarse codes")
    try:
        rows = [(coarse, float(delays[(coarse, 0)]), float(delays[(coarse, FINE_TOP)]))
                for coarse in coarses]
    except KeyError as error:
        raise MeasureError(f"no cell delay at code {error.args[0]}") from error
    for coarse, low, high in rows:
        if not (np.isfinite(low) and np.isfinite(high)) or low <= 0 or high <= low:
            raise MeasureError(f"cell delays at coarse {coarse} are not ordered positive numbers")
    below = [row for row in rows if row[1] <= target]
    if not below:
        raise MeasureError(f"the shortest code is longer than {target * 1e12:.1f} ps")
    coarse, low, high = below[-1]
    if coarse == rows[-1][0] and high < target:
        raise MeasureError(f"code {coarse}/{FINE_TOP} is shorter than {target * 1e12:.1f} ps")
    fine = int(round(FINE_TOP * (target - low) / (high - low)))
    return coarse, min(max(fine, 0), FINE_TOP)


def sweep_fines(fine, units=SWEEP_UNITS):
    """Fine codes of a sweep around an estimate, kept inside the range."""
    low = min(max(fine - units, 0), FINE_TOP - 2 * units)
    return list(range(low, low + 2 * units + 1))


def tap_levels(vdd, line_vdd=None):
    """Half swing of each tap: clk0_line comes from the receiver on vcc, the
    cell outputs from vdd_line."""
    line_vdd = vdd if line_vdd is None else line_vdd
    return [vdd / 2] + [line_vdd / 2] * (len(TAPS) - 1)


def cycle_cell_delays(table, edges, changes, stop, vdd, settle=SETTLE, line_vdd=None):
    """Rising delay of each cell in each code cycle: array [cycle, cell].

    A cycle's edge is the clk0_line rise nearest its expected time, followed
    tap by tap. Each cell's input edge must come `settle` after its bank took
    the cycle's code, and its output edge before the bank's next change."""
    time = table["time"]
    rises = [waves.crossings(time, table[f"v({tap})"], level, "rise")
             for tap, level in zip(TAPS, tap_levels(vdd, line_vdd))]
    spacing = float(np.min(np.diff(edges))) if len(edges) > 1 else np.inf
    found = np.full((len(edges), len(TAPS) - 1), np.nan)
    for cycle, expected in enumerate(edges):
        if rises[0].size == 0:
            raise MeasureError("clk0_line never rises")
        edge = rises[0][np.argmin(np.abs(rises[0] - expected))]
        if abs(edge - expected) > min(spacing / 4, 200e-12):
            raise MeasureError(f"cycle {cycle} has no clk0_line edge near {expected:.4e} s")
        for index, bank in enumerate(BANKS):
            after = waves.next_after([edge], rises[index + 1])[0]
            begin = changes[bank][cycle] + settle
            end = changes[bank][cycle + 1] if cycle + 1 < len(edges) else stop
            if not np.isfinite(after) or edge < begin or after > end:
                raise MeasureError(f"the edge of cycle {cycle} does not cross cell {index + 1} "
                                   "inside its bank's code window")
            found[cycle, index] = after - edge
            edge = after
    return found


def sweep_move(codes, cell_delays, target):
    """Fine units to move a sweep that does not bracket target and does not
    end at the fine end on that side: 0 when none is needed."""
    line = np.sum(np.asarray(cell_delays, dtype=float), axis=1)
    if line.size != len(codes) or line.size < 2 or not np.all(np.isfinite(line)):
        raise MeasureError("a sweep needs a finite line delay for each of two or more codes")
    width = len(codes) - 1
    if line[-1] < target and codes[-1][1] < FINE_TOP:
        return width
    if line[0] > target and codes[0][1] > 0:
        return -width
    return 0


def nearest_period(codes, cell_delays, target):
    """Index of the code whose line delay is nearest target. Fails unless
    the sweep brackets target or ends at a fine end of the range."""
    line = np.sum(np.asarray(cell_delays, dtype=float), axis=1)
    if line.size != len(codes) or line.size < 2 or not np.all(np.isfinite(line)):
        raise MeasureError("a sweep needs a finite line delay for each of two or more codes")
    if np.any(np.diff(line) <= 0):
        raise MeasureError("line delay does not grow with the fine code")
    index = int(np.argmin(np.abs(line - target)))
    bracketed = line[0] <= target <= line[-1]
    at_end = (index == 0 and codes[0][1] == 0) or (index == line.size - 1
                                                   and codes[-1][1] == FINE_TOP)
    if not (bracketed or at_end):
        raise MeasureError(f"the sweep {codes[0]} to {codes[-1]} spans {line[0] * 1e12:.1f} to "
                           f"{line[-1] * 1e12:.1f} ps, not one period of {target * 1e12:.1f} ps")
    return index


def search_plan(targets, scale, span=SEARCH_SPAN):
    """Both fine ends of the coarse codes around those that the typical cell
    table, scaled to the corner, gives for the target delays: span - 1 codes
    below the lowest guess and span above the highest."""
    base, step, _ = cell.TYPICAL_DELAY
    guesses = [int(np.clip(round((target / scale - base) / step), 0, COARSE_TOP))
               for target in targets]
    low, high = max(min(guesses) - span + 1, 0), min(max(guesses) + span, COARSE_TOP)
    return [(coarse, fine) for coarse in range(low, high + 1) for fine in (0, FINE_TOP)]


def inside(plan, code):
    """True when a higher coarse code of the plan starts above the target,
    so that the estimate is the one the TDC would load."""
    top = max(coarse for coarse, _ in plan)
    return code[0] < top or top == COARSE_TOP


def cell_delays(where, plan, name, meter):
    plan, starts, stop, body = cell.build(where, plan)
    text = spice.deck(where, "* delay cell at both fine ends of some coarse codes", body,
                      parents=["dll_cell"])
    folder, log = spice.simulate(where, name, text, cell.CELL_GB)
    meter.add(log)
    table = waves.read_table(folder / "cell.txt")
    level = cell.line_volts(where) / 2
    t_in = waves.crossings(table["time"], table["v(dut_in)"], level, "rise")
    t_out = waves.crossings(table["time"], table["v(dut_out)"], level, "rise")
    return dict(zip(plan, cell.window_delays(t_in, t_out, starts, stop)))


def estimates(where, targets, prefix, span=SEARCH_SPAN, meter=None):
    """Estimated lock code of each target cell delay. A short cell deck runs
    near the typical guess, and all coarse codes run where it misses."""
    scale = cell.CORNER_SCALE.get((where.name, where.vdd, where.temp), cell.SLOW_SCALE)
    meter = meter or cost.Meter()
    plan = search_plan(targets, scale, span)
    delays = cell_delays(where, plan, f"{prefix}_cells", meter)
    found = {}
    for target in targets:
        try:
            code = estimate_code(delays, target)
        except MeasureError:
            code = None
        if code is None or not inside(plan, code):
            full = [(coarse, fine) for coarse in range(COARSE_TOP + 1) for fine in (0, FINE_TOP)]
            delays = cell_delays(where, full, f"{prefix}_cells_all", meter)
            return {target: estimate_code(delays, target) for target in targets}
        found[target] = code
    return found


def search_codes(where, frequencies, prefix, units=SWEEP_UNITS, span=SEARCH_SPAN, meter=None,
                 start=None):
    """Lock code of each frequency: a cell deck estimate (or the fine code
    `start` gives, already centred), then fine sweeps of the line. Returns
    codes, the cell delays of the chosen cycle and the line delays of the
    last sweep."""
    meter = meter or cost.Meter()
    if start is None:
        targets = {frequency: period(frequency) / 4 / LINE_LOAD for frequency in frequencies}
        guesses = estimates(where, list(targets.values()), prefix, span, meter)
        centres = {frequency: guesses[targets[frequency]] for frequency in frequencies}
    else:
        centres = dict(start)

    found = {}
    pending = {frequency: sweep_fines(centres[frequency][1], units) for frequency in frequencies}
    receivers = {frequency: RX_DELAY for frequency in frequencies}
    moves = {frequency: 0 for frequency in frequencies}
    retried = set()
    for attempt in range(SWEEP_MOVES + 2):
        jobs, plans = {}, {}
        for frequency, fines in pending.items():
            name = f"{prefix}_sweep_{mhz(frequency)}" + (f"_{attempt}" if attempt else "")
            text, edges, changes, stop, codes = sweep_deck(where, frequency,
                                                           centres[frequency][0], fines, name,
                                                           receivers[frequency])
            jobs[name] = text
            plans[name] = (frequency, edges, changes, stop, codes)
        runs = meter.add_runs(spice.run_jobs(where, jobs, {name: DECK_GB for name in jobs},
                                             limit=2))
        pending = {}
        for name, (frequency, edges, changes, stop, codes) in plans.items():
            table = waves.read_table(runs[name][0] / f"{name}.txt")
            planned = receivers[frequency]
            receivers[frequency] = receiver_delay(table, frequency, where.vdd)
            try:
                rises = cycle_cell_delays(table, edges, changes, stop, where.vdd,
                                          line_vdd=cell.line_volts(where))
            except MeasureError:
                if (frequency in retried
                        or abs(receivers[frequency] - planned) <= RX_TOLERANCE):
                    raise
                retried.add(frequency)
                pending[frequency] = [fine for _, fine in codes]
                continue
            move = sweep_move(codes, rises, period(frequency))
            if move and moves[frequency] < SWEEP_MOVES:
                moves[frequency] += 1
                pending[frequency] = sweep_fines(codes[0][1] + units + move, units)
                continue
            index = nearest_period(codes, rises, period(frequency))
            found[frequency] = {"code": codes[index], "rise": rises[index],
                                "line": np.sum(rises, axis=1), "codes": codes,
                                "duty": cycle_duties(table, edges[index], period(frequency),
                                                     where.vdd, cell.line_volts(where))}
        if not pending:
            break
    if pending:
        names = ", ".join(f"{mhz(frequency)} MHz" for frequency in pending)
        raise MeasureError(f"the sweeps at {names} ran out of passes")
    return found


# ------------------------------------------------------------------------------
# Ripple and duty cycle
# ------------------------------------------------------------------------------

def skews(t_ref, t_out, t_from, t_to):
    """For each reference edge in [t_from, t_to], the next output edge after it
    less the reference edge."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_ref = t_ref[(t_ref >= t_from) & (t_ref <= t_to)]
    if t_ref.size < 2:
        raise MeasureError("fewer than two reference edges in the window")
    arrival = waves.next_after(t_ref, t_out)
    if not np.all(np.isfinite(arrival)):
        raise MeasureError("a reference edge has no output edge after it")
    return arrival - t_ref


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("peak to peak needs two or more finite values")
    return float(np.max(values) - np.min(values))


def cycle_duties(table, line_edge, period, vdd, line_vdd=None):
    """High time over the period of clk0_line and of CLK90_OUT in the cycle
    whose clk0_line edge is nearest `line_edge`."""
    time = table["time"]
    halves = {"clk0_line": vdd / 2, "clk90_o": (vdd if line_vdd is None else line_vdd) / 2}
    edges = {(node, edge): waves.crossings(time, table[f"v({node})"], halves[node], edge)
             for node in halves for edge in ("rise", "fall")}
    rises = edges["clk0_line", "rise"]
    if rises.size == 0:
        raise MeasureError("clk0_line never rises")
    rise_in = rises[np.argmin(np.abs(rises - line_edge))]
    fall_in = waves.next_after([rise_in], edges["clk0_line", "fall"])[0]
    rise_out = waves.next_after([rise_in], edges["clk90_o", "rise"])[0]
    fall_out = waves.next_after([rise_out], edges["clk90_o", "fall"])[0]
    if not np.all(np.isfinite([fall_in, rise_out, fall_out])):
        raise MeasureError("the cycle has no whole pulse at clk0_line or CLK90_OUT")
    if abs(rise_in - line_edge) > period / 4 or rise_out - rise_in > period / 2:
        raise MeasureError("the cycle's edges are not where its code put them")
    high_in, high_out = fall_in - rise_in, fall_out - rise_out
    if not (0 < high_in < period and 0 < high_out < period):
        raise MeasureError("a high time is not inside one period")
    return high_in / period, high_out / period


def dcd_pct(duty_in, duty_out):
    """Duty-cycle distortion added between two nodes, in percent of a period."""
    duties = np.array([duty_in, duty_out], dtype=float)
    if not np.all((duties > 0) & (duties < 1)):
        raise MeasureError("a duty cycle is outside 0 to 1")
    return float(abs(duties[1] - duties[0]) * 100)


def ripple_figures(where, table, frequency):
    """Peak-to-peak CLK90_OUT against CLK0_OUT over the ripple, and the same
    over the quiet cycles before it."""
    begin, end, _ = ripple_times(frequency, QUIET_CYCLES)
    t = period(frequency)
    time, half = table["time"], cell.line_volts(where) / 2
    if time[-1] < end:
        raise MeasureError(f"run ended at {time[-1]:.4e} s, before the ripple did")
    edges = {node: {edge: waves.crossings(time, table[f"v({node})"], half, edge)
                    for edge in ("rise", "fall")}
             for node in ("clk0_o", "clk90_o")}

    # The window reaches half a cycle past the trough, because CLK0_OUT lags
    # the source edge that the ripple phase is counted from.
    figures = {
        "djpp_ps": peak_to_peak(skews(edges["clk0_o"]["rise"], edges["clk90_o"]["rise"],
                                      begin, end - t / 2)) * 1e12,
        "djpp_fall_ps": peak_to_peak(skews(edges["clk0_o"]["fall"], edges["clk90_o"]["fall"],
                                           begin, end - t / 2)) * 1e12,
    }
    quiet_from = REST + WARM_CYCLES * t
    figures["djpp_quiet_ps"] = peak_to_peak(skews(edges["clk0_o"]["rise"],
                                                  edges["clk90_o"]["rise"],
                                                  quiet_from, begin - t / 2)) * 1e12
    return figures


def main():
    where = spice.corner()
    meter = cost.Meter()
    found = search_codes(where, FREQUENCIES, "search", meter=meter)
    for frequency, item in found.items():
        line_ps = ", ".join(f"{code[1]}:{value * 1e12:.1f}"
                            for code, value in zip(item["codes"], item["line"]))
        print(f"# {mhz(frequency)} MHz: lock code {item['code'][0]}/{item['code'][1]}, "
              f"line delay by fine code (ps) {line_ps}")

    jobs = {f"ripple_{mhz(frequency)}": ripple_deck(where, frequency, item["code"],
                                                     f"ripple_{mhz(frequency)}")
            for frequency, item in found.items()}
    runs = meter.add_runs(spice.run_jobs(where, jobs, {name: DECK_GB for name in jobs},
                                         limit=2))
    figures = {}
    for frequency in FREQUENCIES:
        name = f"ripple_{mhz(frequency)}"
        table = waves.read_table(runs[name][0] / f"{name}.txt")
        figures[frequency] = ripple_figures(where, table, frequency)
        print(f"# {mhz(frequency)} MHz: CLK90_OUT against CLK0_OUT, peak to peak "
              f"{figures[frequency]['djpp_ps']:.2f} ps under ripple (falling edges "
              f"{figures[frequency]['djpp_fall_ps']:.2f} ps), "
              f"{figures[frequency]['djpp_quiet_ps']:.2f} ps before it, at the crest")

    duty_in, duty_out = found[DCD_FREQUENCY]["duty"]
    print(f"# {mhz(DCD_FREQUENCY)} MHz without ripple, lock code cycle of the sweep: duty cycle "
          f"{duty_in * 100:.2f} % at clk0_line, {duty_out * 100:.2f} % at CLK90_OUT")
    print(meter.line())
    report = {"clk90_djpp_ps": max(item["djpp_ps"] for item in figures.values()),
              "dcd_pct": dcd_pct(duty_in, duty_out)}
    for frequency in FREQUENCIES:
        report[f"clk90_djpp_{mhz(frequency)}_ps"] = figures[frequency]["djpp_ps"]
        report[f"lock_coarse_{mhz(frequency)}"] = found[frequency]["code"][0]
        report[f"lock_fine_{mhz(frequency)}"] = found[frequency]["code"][1]
    spice.report(report)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, waves.WaveError, MeasureError, cost.CostError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
