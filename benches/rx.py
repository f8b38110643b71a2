# ------------------------------------------------------------------------------
# rx.py : receiver skew, duty and Standby gate bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import cost, spice, waves  # noqa: E402

CYCLES = 10
SETTLE_CYCLES = 4

# Input conditions
# Every deck runs at both ends of the frequency range and with fast and slow
# pad edges. The source ramps are full swing, so the slow one is 300 ps from
# 10 to 90 %.
FAST_EDGE = 80e-12
SLOW_EDGE = 375e-12
EDGES = {"fast": FAST_EDGE, "slow": SLOW_EDGE}
FREQUENCIES = (533, 400)
CONDITIONS = tuple((mhz, name) for mhz in FREQUENCIES for name in EDGES)

# Cell 1 codes near lock at tt. The 400 MHz quarter period is 156 ps longer,
# about two coarse steps.
CELL_CODES = {533: (2, 15), 400: (4, 15)}

# Standby gate sweep
# line_en falls at 16 phases of CLK0 and rises 3.5 periods after each fall,
# so the rising edges take 16 phases too. Through two flops and a latch the
# line stops or restarts by the third CLK0 rising edge, 2.5 periods after the
# enable at the latest, so each stop and each run lasts a period or more.
GATE_PHASES = 16
GATE_BLOCK = 7.0
GATE_HALF = 3.5
GATE_LEAD = 4
GATE_TAIL = 4
GATE_LATENCY = 2.5
GATE_EDGE = 100e-12

# The sweep judges whole pulses, not edge times, so it runs at 10 ps. At 5 ps
# the narrowest pulse moved by 0.0001 of the input pulse at tt and ss_hot.
GATE_STEP = 10e-12

# A clk0_line pulse narrower than this fraction of the input's own high or low
# time, or one that stays this fraction of the supply short of a rail, is a runt.
PULSE_FRACTION = 0.9
RAIL_FRACTION = 0.1


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def skew(later, earlier, period):
    """Mean of later minus earlier over paired edges (s).

    Each edge of `earlier` is paired with the nearest edge of `later`; a
    pair further apart than a quarter period or a spread above 1 ps fails."""
    later = np.asarray(later, dtype=float)
    earlier = np.asarray(earlier, dtype=float)
    if later.size == 0 or earlier.size == 0:
        raise waves.WaveError("no edges to compare")
    index = np.clip(np.searchsorted(later, earlier), 1, max(later.size - 1, 1))
    before = later[index - 1]
    after = later[np.minimum(index, later.size - 1)]
    nearest = np.where(np.abs(before - earlier) <= np.abs(after - earlier), before, after)
    difference = nearest - earlier
    if np.any(np.abs(difference) > period / 4):
        raise waves.WaveError("an edge has no partner within a quarter period")
    if np.ptp(difference) > 1e-12:
        raise waves.WaveError(f"skew moves by {np.ptp(difference) * 1e12:.2f} ps over the run")
    return float(np.mean(difference))


def branch_edges(table, vdd, after):
    """Rising and falling mid-supply crossings of each branch after `after`."""
    edges = {}
    for branch in ("clk0_line", "clk0_out", "clk0_pd", "pad"):
        volts = table[f"v({branch})"]
        for edge in ("rise", "fall"):
            times = waves.crossings(table["time"], volts, vdd / 2, edge)
            edges[branch, edge] = times[times > after]
    return edges


def clock_times(time, volts, vdd):
    """Median high and low times of a clock at mid-supply (s)."""
    rises = waves.crossings(time, volts, vdd / 2, "rise")
    falls = waves.crossings(time, volts, vdd / 2, "fall")
    highs = waves.next_after(rises, falls) - rises
    lows = waves.next_after(falls, rises) - falls
    highs, lows = highs[np.isfinite(highs)], lows[np.isfinite(lows)]
    if highs.size < 2 or lows.size < 2:
        raise waves.WaveError("the input holds fewer than two whole periods")
    return float(np.median(highs)), float(np.median(lows))


def duty(time, volts, vdd):
    """Duty cycle of a clock at mid-supply, from its median high and low times."""
    high, low = clock_times(time, volts, vdd)
    return high / (high + low)


def dcd_pct(duty_in, duty_out):
    """Duty-cycle distortion between two nodes, in percent of a period."""
    duties = np.array([duty_in, duty_out], dtype=float)
    if not np.all((duties > 0) & (duties < 1)):
        raise waves.WaveError("a duty cycle is outside 0 to 1")
    return float(abs(duties[1] - duties[0]) * 100)


def farthest(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise waves.WaveError("no finite value to pick from")
    return float(values[np.argmax(np.abs(values))])


def pulses(time, volts, vdd, rail=RAIL_FRACTION):
    """Whole pulses of a waveform as (kind, extreme, width).

    A high pulse is a stretch above the low rail band, a low pulse a stretch
    below the high one. The width lies between the outermost mid-supply
    crossings inside the stretch, 0 if it never crosses. Stretches cut by the
    ends of the record are left out."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 3 or not np.all(np.isfinite(volts)):
        raise waves.WaveError("a pulse record needs equal finite arrays of three or more points")
    found = []
    for kind, inside in (("high", volts > rail * vdd), ("low", volts < (1 - rail) * vdd)):
        step = np.diff(np.concatenate(([0], inside.astype(int), [0])))
        for start, end in zip(np.flatnonzero(step == 1), np.flatnonzero(step == -1)):
            if start == 0 or end == volts.size:
                continue
            span_t, span_v = time[start - 1:end + 1], volts[start - 1:end + 1]
            rises = waves.crossings(span_t, span_v, vdd / 2, "rise")
            falls = waves.crossings(span_t, span_v, vdd / 2, "fall")
            if kind == "high":
                extreme = float(np.max(volts[start:end]))
                width = falls[-1] - rises[0] if rises.size and falls.size else 0.0
            else:
                extreme = float(np.min(volts[start:end]))
                width = rises[-1] - falls[0] if rises.size and falls.size else 0.0
            found.append((kind, extreme, max(float(width), 0.0)))
    return found


def runt_count(found, high_time, low_time, vdd, fraction=PULSE_FRACTION, rail=RAIL_FRACTION):
    """Pulses that are narrower than `fraction` of the input's own or that
    stay short of the far rail band."""
    count = 0
    for kind, extreme, width in found:
        if kind == "high":
            count += extreme < (1 - rail) * vdd or width < fraction * high_time
        else:
            count += extreme > rail * vdd or width < fraction * low_time
    return count


def narrowest(found, high_time, low_time):
    """Narrowest pulse as a fraction of the input's own high or low time."""
    if not found:
        raise waves.WaveError("no whole pulse to judge")
    return min(width / (high_time if kind == "high" else low_time) for kind, _, width in found)


def enable_edges(time, volts, vdd, count):
    """Falling and rising mid-supply crossings of line_en, `count` of each,
    each fall ahead of its rise."""
    falls = waves.crossings(time, volts, vdd / 2, "fall")
    rises = waves.crossings(time, volts, vdd / 2, "rise")
    if falls.size != count or rises.size != count or np.any(rises <= falls):
        raise waves.WaveError(f"line_en has {falls.size} falls and {rises.size} rises, "
                              f"{count} of each in turn expected")
    if np.any(falls[1:] <= rises[:-1]):
        raise waves.WaveError("line_en falls again before it has risen")
    return falls, rises


def gate_misses(table, vdd, period, falls, rises, latency=GATE_LATENCY, rail=RAIL_FRACTION):
    """Enable edges after which the line fails to stop with clk0_line and its
    tap low, or fails to pass every CLK0 pulse again, within `latency` periods."""
    time = table["time"]
    pad = waves.crossings(time, table["v(pad)"], vdd / 2, "rise")
    line = waves.crossings(time, table["v(clk0_line)"], vdd / 2, "rise")
    end = time[-1]
    misses = 0

    # stopped: no line edge, line and tap in the low band
    for fall, rise in zip(falls, rises):
        edges = line[(line > fall + latency * period) & (line <= rise + period)]
        window = (time >= fall + (latency + 0.5) * period) & (time <= rise + period)
        if not np.any(window):
            raise waves.WaveError("a stop window holds no sample")
        high = max(np.max(table["v(clk0_line)"][window]), np.max(table["v(clk90)"][window]))
        misses += edges.size > 0 or high > rail * vdd

    # running: every CLK0 pulse from the latency on reaches clk0_line
    starts = np.concatenate(([time[0] + latency * period], rises + latency * period))
    stops = np.concatenate((falls + period / 2, [end - period]))
    for start, stop in zip(starts, stops):
        wanted = pad[(pad >= start) & (pad < stop)]
        delay = waves.next_after(wanted, line) - wanted
        misses += bool(np.any(~(delay <= period / 4)))
    return int(misses)


def branch_changes(table, vdd, period, high_time, low_time):
    """Missing and extra edges and runts of clk0_out, clk0_pd and clk0_aux,
    and the largest move of one of their edges from its branch's median
    delay (s)."""
    time = table["time"]
    changes = 0
    largest = 0.0
    for branch in ("clk0_out", "clk0_pd", "clk0_aux"):
        volts = table[f"v({branch})"]
        changes += runt_count(pulses(time, volts, vdd), high_time, low_time, vdd)
        for edge in ("rise", "fall"):
            pad = waves.crossings(time, table["v(pad)"], vdd / 2, edge)
            pad = pad[(pad > period) & (pad < time[-1] - period)]
            if pad.size < 2:
                raise waves.WaveError("fewer than two reference edges to pair")
            found = waves.crossings(time, volts, vdd / 2, edge)
            found = found[(found > pad[0]) & (found < pad[-1] + period / 4)]
            delay = waves.next_after(pad, found) - pad
            paired = delay <= period / 4
            changes += int(np.sum(~paired)) + max(found.size - int(np.sum(paired)), 0)
            if np.any(paired):
                move = np.abs(delay[paired] - np.median(delay[paired]))
                largest = max(largest, float(np.max(move)))
    return changes, largest


def gate_figures(table, vdd, period, phases=GATE_PHASES):
    """Runts, narrowest pulse, missed enable edges and other-branch changes
    of one sweep run, from its second period on."""
    # At ff_cold the operating point leaves clk0 and line_en near mid-supply,
    # as it did before the receiver had a gate, so the first period is skipped.
    keep = table["time"] >= period
    if np.count_nonzero(keep) < 3:
        raise waves.WaveError("the sweep record ends within its first period")
    table = {name: values[keep] for name, values in table.items()}
    time = table["time"]
    high_time, low_time = clock_times(time, table["v(pad)"], vdd)
    falls, rises = enable_edges(time, table["v(line_en)"], vdd, phases)
    found = pulses(time, table["v(clk0_line)"], vdd)
    changes, shift = branch_changes(table, vdd, period, high_time, low_time)
    return {"gate_runts": runt_count(found, high_time, low_time, vdd),
            "gate_pulse_min": narrowest(found, high_time, low_time),
            "gate_missed": gate_misses(table, vdd, period, falls, rises),
            "gate_branch_changes": changes,
            "gate_branch_shift_ps": shift * 1e12}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cell_codes(mhz):
    coarse_code, fine_code = CELL_CODES[mhz]
    coarse = ["hi"] * coarse_code + ["lo"] * (9 - coarse_code)
    fine = ["hi"] * fine_code + ["lo"] * (31 - fine_code)
    return " ".join(coarse + fine)


def pad_source(vdd, mhz, edge):
    """Pad clock at `mhz` through 50 ohms, 50 % duty at mid-supply."""
    period = 1e-6 / mhz
    ramp = EDGES[edge]
    return (f"vpad    src  0    pulse(0 {vdd} {period / 2:.6e} {ramp:.4e} {ramp:.4e} "
            f"{period / 2 - ramp:.6e} {period:.6e})\n"
            "rpad    src  pad  50")


def loads(vdd, mhz):
    """Branch loads of the receiver, as in dll_core and dll_line."""
    return f"""
* static code and control levels
vhi     hin  0    {vdd}
xhi     hin  0 0 vdd vdd hi  sky130_fd_sc_hd__buf_2
xlo     0    0 0 vdd vdd lo  sky130_fd_sc_hd__buf_2

* clk0_line: cell 1, then its buffer and the next cell's input gates
xcell1  clk0_line clk90 {cell_codes(mhz)} vdd 0 dll_cell
xobuf90 clk90 clk90_o vdd 0 dll_obuf
xcap90  clk90_o lo 0 0 vdd vdd q90 sky130_fd_sc_hd__dfxtp_1
crt90   clk90_o 0 50f
xnext1  clk90 hi next1 vdd 0 dll_nand2
xnext2  clk90 lo next2 vdd 0 dll_nand2

* clk0_line: dummy buffer input
xdobuf  clk0_line dobuf vdd 0 dll_obuf

* clk0_out: CLK0 buffer, capture flop, route
xobuf0  clk0_out clk0_o vdd 0 dll_obuf
xcap0   clk0_o lo 0 0 vdd vdd q0c sky130_fd_sc_hd__dfxtp_1
crt0    clk0_o 0 50f

* clk0_out: dummy cell input
xdcell1 clk0_out hi dcell1 vdd 0 dll_nand2
xdcell2 clk0_out lo dcell2 vdd 0 dll_nand2

* clk0_pd: detector, fb from CLK0_OUT for a live input pair
xpd     clk0_pd clk0_o early vdd 0 dll_bbpd

* clk0_pd: dummy cell and buffer inputs
xdpcell1 clk0_pd hi dpcell1 vdd 0 dll_nand2
xdpcell2 clk0_pd lo dpcell2 vdd 0 dll_nand2
xdpobuf  clk0_pd dpobuf vdd 0 dll_obuf

* clk0_aux: divider and the TDC clock pins
* The TDC clock reaches only its launch and strobe flops, so two kit flops
* stand in for it to keep its idle replica chain out of this run.
xdiv    clk0_aux hi clk_ctrl vdd 0 dll_div8
xtdc1   clk0_aux lo 0 0 vdd vdd launch sky130_fd_sc_hd__dfxtp_1
xtdc2   clk0_aux launch 0 0 vdd vdd strobe sky130_fd_sc_hd__dfxtp_1
"""


def body(where, name, mhz=FREQUENCIES[0], edge="fast"):
    period = 1e-6 / mhz
    stop = CYCLES * period
    vectors = "v(pad) v(clk0_line) v(clk0_out) v(clk0_pd) v(clk0_o) v(clk90_o)"
    return f"""
vsup    vdd  0    {where.vdd}
{pad_source(where.vdd, mhz, edge)}

xdut    pad vdd clk0_line clk0_out clk0_pd clk0_aux vdd 0 dll_rx
{loads(where.vdd, mhz)}
{spice.OPTIONS}
.save {vectors}
{spice.tran(stop)}
.control
run
{cost.RUSAGE}
wrdata {name}.txt {vectors}
.endc
"""


def gate_plan(period):
    """Times at which the line_en source starts to fall and to rise."""
    falls = [(GATE_LEAD + k * GATE_BLOCK) * period + period / 2 + k * period / GATE_PHASES
             for k in range(GATE_PHASES)]
    rises = [fall + GATE_HALF * period for fall in falls]
    stop = falls[-1] + (GATE_BLOCK + GATE_TAIL) * period
    return falls, rises, stop


def enable_source(vdd, falls, rises):
    points = ["0 " + f"{vdd}"]
    for fall, rise in zip(falls, rises):
        points += [f"{fall:.6e} {vdd}", f"{fall + GATE_EDGE:.6e} 0",
                   f"{rise:.6e} 0", f"{rise + GATE_EDGE:.6e} {vdd}"]
    return f"pwl({' '.join(points)})"


def gate_body(where, mhz, edge, name, step=None):
    """The bench deck with line_en swept over one CLK0 period at `mhz`."""
    period = 1e-6 / mhz
    falls, rises, stop = gate_plan(period)
    vectors = "v(pad) v(line_en) v(clk0_line) v(clk0_out) v(clk0_pd) v(clk0_aux) v(clk90)"
    return f"""
vsup    vdd  0    {where.vdd}
{pad_source(where.vdd, mhz, edge)}

* line_en from the logic, through a kit buffer
ven     enable_source 0 {enable_source(where.vdd, falls, rises)}
xben    enable_source 0 0 vdd vdd line_en sky130_fd_sc_hd__buf_2

xdut    pad line_en clk0_line clk0_out clk0_pd clk0_aux vdd 0 dll_rx
{loads(where.vdd, mhz)}
{spice.OPTIONS}
.save {vectors}
{spice.tran(stop, GATE_STEP if step is None else step)}
.control
run
{cost.RUSAGE}
wrdata {name}.txt {vectors}
.endc
"""


def deck_figures(table, vdd, mhz):
    """Skews, receiver delay and duty-cycle distortion from the pad to
    CLK0_OUT and CLK90_OUT of one main deck."""
    period = 1e-6 / mhz
    edges = branch_edges(table, vdd, SETTLE_CYCLES * period)
    figures = {}
    for edge, label in (("rise", ""), ("fall", "_fall")):
        line, out, pd = edges["clk0_line", edge], edges["clk0_out", edge], edges["clk0_pd", edge]
        figures[f"skew_line_out{label}_ps"] = skew(line, out, period) * 1e12
        figures[f"skew_pd_line{label}_ps"] = skew(pd, line, period) * 1e12

    # pad rising gives clk0 falling and the branches rising
    figures["delay_ps"] = skew(edges["clk0_line", "rise"], edges["pad", "rise"], period) * 1e12

    # duty from the settled cycles, every output in pad polarity
    keep = table["time"] > SETTLE_CYCLES * period
    time = table["time"][keep]
    duty_pad = duty(time, table["v(pad)"][keep], vdd)
    figures["dcd_clk0_pct"] = dcd_pct(duty_pad, duty(time, table["v(clk0_o)"][keep], vdd))
    figures["dcd_clk90_pct"] = dcd_pct(duty_pad, duty(time, table["v(clk90_o)"][keep], vdd))
    return figures


def measure(where, folder, name, mhz=FREQUENCIES[0]):
    """Figures of a run of the main deck in `folder`."""
    return deck_figures(waves.read_table(folder / f"{name}.txt"), where.vdd, mhz)


def merge_main(runs):
    """Worst of the main deck figures over the input conditions: skews by
    size with their sign, delay and distortion by value."""
    if not runs:
        raise waves.WaveError("no main run to merge")
    merged = {}
    for name in ("skew_line_out_ps", "skew_pd_line_ps", "skew_line_out_fall_ps",
                 "skew_pd_line_fall_ps"):
        merged[name] = farthest(run[name] for run in runs)
    merged["delay_ps"] = max(run["delay_ps"] for run in runs)
    merged["dcd_pad_pct"] = max(max(run["dcd_clk0_pct"], run["dcd_clk90_pct"]) for run in runs)
    return merged


def merge_gate(runs):
    """Worst of the sweep figures over the runs."""
    if not runs:
        raise waves.WaveError("no sweep run to merge")
    return {"gate_runts": sum(run["gate_runts"] for run in runs),
            "gate_pulse_min": min(run["gate_pulse_min"] for run in runs),
            "gate_missed": sum(run["gate_missed"] for run in runs),
            "gate_branch_changes": sum(run["gate_branch_changes"] for run in runs),
            "gate_branch_shift_ps": max(run["gate_branch_shift_ps"] for run in runs)}


def main(step=None):
    where = spice.corner()
    meter = cost.Meter()
    jobs = {}
    for mhz, edge in CONDITIONS:
        name = f"rx_{mhz}_{edge}"
        jobs[name] = spice.deck(where, f"* rx bench at {mhz} MHz, {edge} pad edges",
                                body(where, name, mhz, edge), parents=["dll_cell"])
        name = f"rx_gate_{mhz}_{edge}"
        jobs[name] = spice.deck(where, f"* rx bench, line_en swept at {mhz} MHz, {edge} pad edges",
                                gate_body(where, mhz, edge, name, step), parents=["dll_cell"])
    runs = meter.add_runs(spice.run_jobs(where, jobs, limit=2))

    mains, sweeps = [], []
    for mhz, edge in CONDITIONS:
        name = f"rx_{mhz}_{edge}"
        found = measure(where, runs[name][0], name, mhz)
        mains.append(found)
        name = f"rx_gate_{mhz}_{edge}"
        table = waves.read_table(runs[name][0] / f"{name}.txt")
        sweep = gate_figures(table, where.vdd, 1e-6 / mhz)
        sweeps.append(sweep)
        print(f"# {mhz} MHz, {edge} pad edges: line - out {found['skew_line_out_ps']:+.3f} ps "
              f"(fall {found['skew_line_out_fall_ps']:+.3f}), pd - line "
              f"{found['skew_pd_line_ps']:+.3f} ps (fall {found['skew_pd_line_fall_ps']:+.3f}), "
              f"pad to line {found['delay_ps']:.2f} ps, distortion from the pad "
              f"{found['dcd_clk0_pct']:.3f} % at CLK0_OUT and {found['dcd_clk90_pct']:.3f} % "
              f"at CLK90_OUT; sweep runts {sweep['gate_runts']}, pulse "
              f"{sweep['gate_pulse_min']:.4f}, missed {sweep['gate_missed']}, branch changes "
              f"{sweep['gate_branch_changes']}, shift {sweep['gate_branch_shift_ps']:.2f} ps")
    figures = merge_main(mains)
    figures.update(merge_gate(sweeps))
    print(meter.line())
    spice.report(figures)


if __name__ == "__main__":
    main()
