# ------------------------------------------------------------------------------
# tdc.py : TDC one-shot, thermometer and replica offset bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cell  # noqa: E402
from sim import cost, spice, waves  # noqa: E402

TAPS         = 11
LINE_CODES   = 10
EDGE         = 60e-12

# passes: en held for each count of periods, rising at a phase after a clk rise
FREQUENCIES  = {400: 2.5e-9, 533: 1.875e-9}
HOLDS        = (8, 16)
EN_PHASES    = (0.25, 0.75)
LEAD_PERIODS = 2
GAP_PERIODS  = 6
TAIL_PERIODS = 6
SETTLE       = 0.9

# reference line, in decks of a few codes each, because every code holds
# four cells and their buffers (about 0.4 GB)
LINE_STOP    = 9e-9
LINE_DECKS   = ((0, 1, 2), (3, 4, 5), (6, 7), (8, 9))

# peak memory of each deck, GB, for the pool
DECK_GB      = {"tdc_400": 0.6, "tdc_533": 0.6, "setup": 0.4}
DECK_GB.update({f"line_{codes[0]}": 0.15 + 0.45 * len(codes) for codes in LINE_DECKS})

# setup probes: sampling latches on a sample net like the one in dll_tdc
SAMPLE_WIRE  = "5f"
PROBES       = 11
PROBE_STEP   = 2e-12
PROBE_OFFSETS = (-300e-12, 200e-12)
PROBE_PERIOD = 2e-9


class TdcError(waves.WaveError):
    pass


# ------------------------------------------------------------------------------
# Code reading
# ------------------------------------------------------------------------------

def logic_level(volts, vdd):
    """0 or 1 for a settled output; an output between 20 % and 80 % of vdd fails."""
    level = probe_level(volts, vdd)
    if level is None:
        raise TdcError(f"output at {float(volts):.3f} V is neither low nor high")
    return level


def probe_level(volts, vdd):
    """0, 1, or None for a probe latch still resolving between 20 % and 80 % of vdd."""
    volts = float(volts)
    if not np.isfinite(volts) or vdd <= 0:
        raise TdcError(f"no logic level from {volts} V at vdd {vdd} V")
    if volts <= 0.2 * vdd:
        return 0
    if volts >= 0.8 * vdd:
        return 1
    return None


def thermometer(bits):
    """Highest set tap (-1 when none is set) and the clear taps below it."""
    bits = list(bits)
    if len(bits) != TAPS or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise TdcError(f"a code is {TAPS} bits of 0 or 1, not {bits!r}")
    set_taps = [index for index, bit in enumerate(bits) if bit]
    if not set_taps:
        return -1, 0
    code = set_taps[-1]
    return code, code + 1 - len(set_taps)


def count_changes(time, volts, start, stop, vdd):
    """Crossings of half vdd, either way, in the window (start, stop]."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if not start < stop:
        raise TdcError(f"empty window {start} to {stop}")
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise TdcError(f"window {start} to {stop} lies outside the trace")
    edges = np.concatenate([waves.crossings(time, volts, vdd / 2, "rise"),
                            waves.crossings(time, volts, vdd / 2, "fall")])
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def pass_edges(clock_rises, en_rise, en_fall):
    """Launch and capture edges of one pass: the first two clock rises after en."""
    clock_rises = np.sort(np.asarray(clock_rises, dtype=float))
    if not en_rise < en_fall:
        raise TdcError(f"en falls at {en_fall} before it rises at {en_rise}")
    after = clock_rises[clock_rises > en_rise]
    if after.size < 2:
        raise TdcError("fewer than two clock rises follow en")
    launch, capture = after[0], after[1]
    if capture >= en_fall:
        raise TdcError("en falls before the capture edge")
    return launch, capture


# ------------------------------------------------------------------------------
# Replica offset
# ------------------------------------------------------------------------------

def setup_time(margins, captured):
    """Data-to-sample margin at which the latch turns from missing to capturing.

    A probe still resolving (None) was sampled at the latch's balance point, so
    such probes give the margin where they lie between the last miss and the
    first capture."""
    if len(margins) != len(captured) or len(margins) < 2:
        raise TdcError("margins and results must be equal lists of two or more")
    if not all(result in (0, 1, None) for result in captured):
        raise TdcError("results must be 0, 1 or None")
    margins = np.asarray(margins, dtype=float)
    order = np.argsort(margins)
    margins = margins[order]
    captured = [captured[index] for index in order]
    resolved = np.array([result is not None for result in captured])
    levels = np.array([-1 if result is None else result for result in captured])
    if not resolved.any() or levels[resolved][0] != 0 or levels[resolved][-1] != 1:
        raise TdcError("the sweep does not reach both a miss and a capture")
    last_miss = margins[np.flatnonzero(levels == 0)[-1]]
    first_capture = margins[np.flatnonzero(levels == 1)[0]]
    if last_miss > first_capture:
        raise TdcError("a miss follows a capture at a larger margin")
    hanging = margins[~resolved]
    if hanging.size:
        if np.any(hanging <= last_miss) or np.any(hanging >= first_capture):
            raise TdcError("a probe still resolving lies outside the turn from miss to capture")
        return float(hanging.mean())
    return 0.5 * (last_miss + first_capture)


def boundary_period(tap, launch, sample, capture, setup):
    """Shortest launch-to-capture period at which the tap reads set."""
    return (tap - launch) - (sample - capture) + setup


def expected_code(line_delays, period):
    """Highest coarse code whose line delay is shorter than the period."""
    line_delays = np.asarray(line_delays, dtype=float)
    if line_delays.ndim != 1 or line_delays.size == 0 or np.any(np.diff(line_delays) <= 0):
        raise TdcError("line delays must rise with the code")
    shorter = np.nonzero(line_delays < period)[0]
    return int(shorter[-1]) if shorter.size else -1


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def control(table, vectors, stop, step=None):
    """Transient of the saved vectors only, written to one table."""
    vectors = " ".join(vectors)
    return (f"{spice.OPTIONS}\n{spice.tran(stop, step)}\n"
            f".control\nsave {vectors}\nrun\n{cost.RUSAGE}\nwrdata {table} {vectors}\n.endc")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def en_plan(period):
    """Rise and fall times of the en source: one pass of each hold length."""
    plan, rise_edge = [], LEAD_PERIODS
    for hold, phase in zip(HOLDS, EN_PHASES):
        rise = (rise_edge + phase) * period
        plan.append((rise, rise + hold * period))
        rise_edge += hold + GAP_PERIODS
    stop = plan[-1][1] + TAIL_PERIODS * period
    return plan, stop


def tdc_deck(where, mhz, step=None):
    period = FREQUENCIES[mhz]
    vdd = where.vdd
    line = cell.line_volts(where)
    plan, stop = en_plan(period)
    points = [(0.0, 0.0)]
    for rise, fall in plan:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    probes = ["clk", "en", "xtdc.start", "xtdc.sample"]
    probes += [f"xtdc.tap{j}" for j in range(TAPS)] + [f"q{j}" for j in range(TAPS)]
    q_ports = " ".join(f"q{j}" for j in range(TAPS))
    q_loads = "\n".join(f"cq{j} q{j} 0 5f $ wire to the logic, estimate" for j in range(TAPS))
    body = f"""
* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* The TDC sits on vdd_line as in dll_core. Its clock stands in for the
* receiver and its en for the logic, both on vdd.
vdd   vdd 0 {vdd}
vline vdd_line 0 {line}
vclk  clk_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
rclk  clk_src clk 50
ven   en_src 0 {pwl(points)}
xben  en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* TDC and logic loads
* ------------------------------------------------------------------------------
xtdc  clk en {q_ports} vdd_line 0 dll_tdc
{q_loads}

{control(f"tdc_{mhz}.txt", [f"v({name})" for name in probes], stop, step)}
"""
    return spice.deck(where, f"* tdc bench, {mhz} MHz, {where.name}", body)


def line_deck(where, codes, step=None):
    """One edge into four cells at each of the codes, fine 0."""
    vdd = where.vdd
    line = cell.line_volts(where)
    blocks = []
    for code in codes:
        bank = " ".join("vdd_line" if k < code else "0" for k in range(9)) + " " + " ".join(["0"] * 31)
        nodes = [f"in{code}"] + [f"p{phase}_{code}" for phase in (90, 180, 270)] + [f"out{code}"]
        blocks.append(f"xdrv{code} clk 0 0 vdd vdd in{code} sky130_fd_sc_hd__buf_2")
        for stage in range(4):
            blocks.append(f"xcell{stage + 1}_{code} {nodes[stage]} {nodes[stage + 1]} {bank} "
                          "vdd_line 0 dll_cell")
            for branch in "ab":
                name = f"{stage + 1}{branch}_{code}"
                blocks.append(f"xobuf{name} {nodes[stage + 1]} ob{name} vdd_line 0 dll_obuf")
                blocks.append(f"croute{name} ob{name} 0 50f $ route to a flop or register, estimate")
        blocks.append(f"xturn{code} out{code} vdd_line turn{code} vdd_line 0 dll_nand2")
        blocks.append(f"xforward{code} out{code} 0 forward{code} vdd_line 0 dll_nand2")
    probes = [f"v({node}{code})" for code in codes for node in ("in", "out")]
    body = f"""
* ------------------------------------------------------------------------------
* One edge into four cells at each code, fine 0
* ------------------------------------------------------------------------------
* Every cell output carries two buffer inputs, as in dll_line, and cell 4 a
* further cell input. The cells and their code lines sit on vdd_line, and
* the driver in place of the receiver on vdd.
vdd   vdd 0 {vdd}
vline vdd_line 0 {line}
vclk  clk_src 0 pwl(0 0 1n 0 {1e-9 + EDGE:.6e} {vdd})
rclk  clk_src clk 50
{chr(10).join(blocks)}

{control("line.txt", probes, LINE_STOP, step)}
"""
    return spice.deck(where, f"* tdc bench, reference line, {where.name}", body, parents=["dll_cell"])


def probe_plan():
    """Source offsets of the D edges against the strobe source, trial by probe."""
    offsets = np.arange(PROBE_OFFSETS[0], PROBE_OFFSETS[1], PROBE_STEP)
    trials = int(np.ceil(offsets.size / PROBES))
    offsets = np.resize(offsets, (trials, PROBES))
    return offsets


def setup_deck(where, step=None):
    # Every part of this deck stands for a part of the TDC, so the whole deck
    # runs on the line supply.
    vdd = cell.line_volts(where)
    offsets = probe_plan()
    trials = offsets.shape[0]
    first = 2e-9
    clock = [(0.0, 0.0)]
    for trial in range(2 * trials):
        edge = first + trial * PROBE_PERIOD
        clock += [(edge, 0.0), (edge + EDGE, vdd),
                  (edge + PROBE_PERIOD / 2, vdd), (edge + PROBE_PERIOD / 2 + EDGE, 0.0)]
    lines = []
    for probe in range(PROBES):
        points = [(0.0, 0.0)]
        for trial in range(trials):
            edge = first + 2 * trial * PROBE_PERIOD
            rise = edge + offsets[trial, probe]
            points += [(rise, 0.0), (rise + EDGE, vdd),
                       (edge + PROBE_PERIOD / 2, vdd), (edge + PROBE_PERIOD / 2 + EDGE, 0.0)]
        lines.append(f"vd{probe} dsrc{probe} 0 {pwl(points)}\n"
                     f"xbd{probe} dsrc{probe} 0 0 vdd vdd da{probe} sky130_fd_sc_hd__buf_2\n"
                     f"xgd{probe}a da{probe} vdd db{probe} vdd 0 dll_nand2\n"
                     f"xgd{probe}b db{probe} vdd d{probe} vdd 0 dll_nand2\n"
                     f"xld{probe} d{probe} vdd ld{probe} vdd 0 dll_nand2\n"
                     f"xff{probe} d{probe} q{probe} sample sampleb vdd 0 dll_tdc_latch")
    stop = first + 2 * trials * PROBE_PERIOD
    probes = ["v(sample)"] + [f"v({node}{probe})" for probe in range(PROBES) for node in ("d", "q")]
    body = f"""
* ------------------------------------------------------------------------------
* Sample gate as in dll_tdc, launch held high, eleven probe latches
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vclk  clk_src 0 {pwl(clock)}
xbc1  clk_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xsd1  strobe vdd sd1 vdd 0 dll_nand2
xsd2  sd1 vdd sd2 vdd 0 dll_nand2
xsin  strobeb sd2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsip  strobeb sd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xsgate vdd strobeb sample vdd 0 dll_nand2
xsbn  sampleb sample 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsbp  sampleb sample vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
cwsample sample 0 {SAMPLE_WIRE} $ wire, estimate
cwsampleb sampleb 0 {SAMPLE_WIRE} $ wire, estimate

* ------------------------------------------------------------------------------
* D edges through two replica gates, loaded like a tap
* ------------------------------------------------------------------------------
{chr(10).join(lines)}

{control("setup.txt", probes, stop, step)}
"""
    return spice.deck(where, f"* tdc bench, latch setup probes, {where.name}", body)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_passes(table, mhz, vdd, line_vdd=None):
    """Code, output changes and tap boundaries of every pass in one run.
    clk and en swing to vdd, the TDC's own nodes to line_vdd (vdd when not
    given)."""
    period = FREQUENCIES[mhz]
    time = table["time"]
    clock_rises = waves.crossings(time, table["v(clk)"], vdd / 2, "rise")
    en_rises = waves.crossings(time, table["v(en)"], vdd / 2, "rise")
    en_falls = waves.crossings(time, table["v(en)"], vdd / 2, "fall")
    vdd = vdd if line_vdd is None else line_vdd
    if en_rises.size != len(HOLDS) or en_falls.size != len(HOLDS):
        raise TdcError(f"{mhz} MHz: en made {en_rises.size} passes, not {len(HOLDS)}")
    passes = []
    for number, (en_rise, en_fall) in enumerate(zip(en_rises, en_falls)):
        launch, capture = pass_edges(clock_rises, en_rise, en_fall)
        start = waves.next_after([launch], waves.crossings(time, table["v(xtdc.start)"], vdd / 2))[0]
        sample = waves.next_after([capture], waves.crossings(time, table["v(xtdc.sample)"], vdd / 2))[0]
        if not launch < start < capture or not capture < sample < capture + period / 2:
            raise TdcError(f"{mhz} MHz pass {number}: launch or strobe outside its period")
        settled = capture + SETTLE * period
        index = int(np.searchsorted(time, settled))
        bits = [logic_level(table[f"v(q{j})"][index], vdd) for j in range(TAPS)]
        code, bubbles = thermometer(bits)
        changes = sum(count_changes(time, table[f"v(q{j})"], settled, en_fall, vdd)
                      for j in range(TAPS))
        taps = []
        for j in range(TAPS):
            arrival = waves.next_after([launch], waves.crossings(time, table[f"v(xtdc.tap{j})"], vdd / 2))[0]
            if not np.isfinite(arrival) or arrival > en_fall:
                raise TdcError(f"{mhz} MHz pass {number}: tap {j} never rose while en was high")
            taps.append(arrival)
        passes.append({"code": code, "bubbles": bubbles, "bits": bits, "changes": changes,
                       "launch": launch,
                       "capture": capture, "sample": sample, "taps": taps, "en_fall": en_fall})
    return passes


def idle_toggles(table, passes, vdd, period, line_vdd=None):
    """Edges on the replica, strobe and outputs once they must rest with en
    low. clk swings to vdd, the TDC's own nodes to line_vdd."""
    time = table["time"]
    clock_rises = waves.crossings(time, table["v(clk)"], vdd / 2, "rise")
    vdd = vdd if line_vdd is None else line_vdd
    names = ["v(xtdc.start)", "v(xtdc.sample)"] + [f"v(q{j})" for j in range(TAPS)]
    names += [f"v(xtdc.tap{j})" for j in range(TAPS)]
    count = 0
    for number, item in enumerate(passes):
        later = clock_rises[clock_rises > item["en_fall"]]
        if later.size < 2:
            raise TdcError("the run ends before the strobe falls")
        last_tap = waves.crossings(time, table[f"v(xtdc.tap{TAPS - 1})"], vdd / 2, "fall")
        last_tap = last_tap[last_tap > item["en_fall"]]
        if last_tap.size == 0:
            raise TdcError("the replica never returned low after en fell")
        start = max(last_tap[0], later[1] + period / 2)
        stop = passes[number + 1]["launch"] - period / 2 if number + 1 < len(passes) else time[-1]
        if not start < stop:
            raise TdcError("en stays low too briefly for the replica to rest")
        count += sum(count_changes(time, table[name], start, stop, vdd) for name in names)
    return count


def read_setup(table, vdd):
    """Setup time of the probe flops from their captures against the margin."""
    time = table["time"]
    strobes = waves.crossings(time, table["v(sample)"], vdd / 2, "rise")
    margins, captured = [], []
    for probe in range(PROBES):
        for rise in waves.crossings(time, table[f"v(d{probe})"], vdd / 2, "rise"):
            strobe = strobes[np.argmin(np.abs(strobes - rise))]
            index = int(np.searchsorted(time, strobe + 0.45 * PROBE_PERIOD))
            margins.append(strobe - rise)
            captured.append(probe_level(table[f"v(q{probe})"][index], vdd))
    if len(margins) != probe_plan().size:
        raise TdcError(f"{len(margins)} probe edges, not {probe_plan().size}")
    return setup_time(margins, captured)


def read_line(table, vdd, codes=range(LINE_CODES), line_vdd=None):
    """Delay of each code's line, from its driver on vdd to cell 4 on vdd_line."""
    time = table["time"]
    line_vdd = vdd if line_vdd is None else line_vdd
    delays = []
    for code in codes:
        start = waves.crossings(time, table[f"v(in{code})"], vdd / 2, "rise")
        end = waves.crossings(time, table[f"v(out{code})"], line_vdd / 2, "rise")
        if start.size != 1 or end.size != 1:
            raise TdcError(f"line at code {code}: no single edge through")
        delays.append(end[0] - start[0])
    return np.array(delays)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    where = spice.corner()
    vdd = where.vdd
    meter = cost.Meter()
    # The rows of this bench are counts, so its decks take the count step,
    # and the edge times it prints come from that step too.
    step = spice.COUNT_STEP
    jobs = {f"tdc_{mhz}": tdc_deck(where, mhz, step) for mhz in FREQUENCIES}
    jobs.update({f"line_{codes[0]}": line_deck(where, codes, step) for codes in LINE_DECKS})
    jobs["setup"] = setup_deck(where, step)
    done = meter.add_runs(spice.run_jobs(where, jobs, DECK_GB, limit=2))
    folders = {name: folder for name, (folder, _) in done.items()}

    line = np.concatenate([read_line(waves.read_table(folders[f"line_{codes[0]}"] / "line.txt"),
                                     vdd, codes, cell.line_volts(where))
                           for codes in LINE_DECKS])
    line_vdd = cell.line_volts(where)
    setup = read_setup(waves.read_table(folders["setup"] / "setup.txt"), line_vdd)

    figures = {"q_changes": 0, "bubbles": 0}
    offsets, misses, idle, disagreements = [], [], 0, 0
    for mhz, period in FREQUENCIES.items():
        table = waves.read_table(folders[f"tdc_{mhz}"] / f"tdc_{mhz}.txt")
        passes = read_passes(table, mhz, vdd, line_vdd)
        figures["q_changes"] += sum(item["changes"] for item in passes)
        figures["bubbles"] += sum(item["bubbles"] for item in passes)
        figures[f"code_{mhz}"] = passes[0]["code"]
        disagreements += sum(item["code"] != passes[0]["code"] for item in passes)
        misses.append(abs(passes[0]["code"] - expected_code(line, period)))
        idle += idle_toggles(table, passes, vdd, period, line_vdd)
        for item in passes:
            for j in range(LINE_CODES):
                boundary = boundary_period(item["taps"][j], item["launch"], item["sample"],
                                           item["capture"], setup)
                offsets.append(boundary - line[j])

    figures["code_disagreements"] = disagreements
    figures["code_miss"] = max(misses)
    figures["idle_toggles"] = idle
    figures["offset_min_ps"] = min(offsets) * 1e12
    figures["offset_max_ps"] = max(offsets) * 1e12
    figures["setup_ps"] = setup * 1e12
    for code in (0, LINE_CODES - 1):
        figures[f"line_{code}_ps"] = line[code] * 1e12
    spice.report(figures)
    print(meter.line())
    print(f"# peak memory {cost.peak_memory_gb():.2f} GB")


if __name__ == "__main__":
    main()
