# ------------------------------------------------------------------------------
# bbpd.py : detector offset and decision bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import cost, spice, waves  # noqa: E402

MHZ = 533
EDGE = 80e-12
SURE_PS = 10.0
STEP = spice.MAX_STEP

# Cell 4 stands at a code near the 533 MHz lock of the slow corners, with its
# fine unit half full, so the output stage sees a typical edge on its input.
CELL_CODE = (1, 16)
COARSE_CODES = 9
FINE_CODES = 31

# The probe run places fb on ref: both paths are timed from their sources
# over PROBE_CYCLES, the first SETTLE_CYCLES left out.
PROBE_CYCLES = 6
SETTLE_CYCLES = 2
PATH_SPREAD = 2e-12

WARMUP_PS = (-40.0, 40.0, -40.0, 40.0)
COARSE_PS = (-40.0, -30.0, -25.0)
FINE_PS = tuple(float(step) for step in range(-20, 21))

# dt runs up and then down, so a decision that follows the last one shows
UP_PS = WARMUP_PS + COARSE_PS + FINE_PS + tuple(-value for value in reversed(COARSE_PS))
DOWN_PS = tuple(-value for value in COARSE_PS) + tuple(reversed(FINE_PS)) + tuple(reversed(COARSE_PS))
SWEEP_PS = UP_PS + DOWN_PS


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def decisions(time, ref, fb, early, vdd):
    """dt (fb minus ref, rising, s) and the early bit each ref edge gave.

    Each decision is read at the following ref rising edge, after the
    retiming flop has moved early on ref falling."""
    half = vdd / 2
    ref_rises = waves.crossings(time, ref, half, "rise")
    fb_rises = waves.crossings(time, fb, half, "rise")
    if ref_rises.size < 2 or fb_rises.size < 1:
        raise waves.WaveError("too few ref or fb edges")
    period = float(np.median(np.diff(ref_rises)))
    nearest = np.searchsorted(fb_rises, ref_rises)
    dts, bits = [], []
    for k, edge in enumerate(ref_rises[:-1]):
        around = fb_rises[max(nearest[k] - 1, 0):nearest[k] + 1]
        if around.size == 0:
            raise waves.WaveError("ref edge with no fb edge near it")
        dt = around[np.argmin(np.abs(around - edge))] - edge
        if abs(dt) > period / 4:
            raise waves.WaveError(f"fb edge {dt * 1e12:.1f} ps from ref")
        level = np.interp(ref_rises[k + 1], time, early)
        if half * 0.4 < level < half * 1.6:
            raise waves.WaveError(f"early at {level:.3f} V when read")
        dts.append(dt)
        bits.append(1 if level > half else 0)
    return np.array(dts), np.array(bits)


def offset(dts, bits):
    """dt where the decision flips: midway between the latest fb edge still
    read early and the earliest one read late."""
    dts = np.asarray(dts, dtype=float)
    bits = np.asarray(bits)
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise waves.WaveError("the decision never flips")
    return 0.5 * (dts[bits == 1].max() + dts[bits == 0].min())


def wrong_decisions(dts, bits, sure=SURE_PS * 1e-12):
    """Decisions against the sign of dt where |dt| is at least `sure`."""
    dts = np.asarray(dts, dtype=float)
    bits = np.asarray(bits)
    early_wrong = (dts <= -sure) & (bits == 0)
    late_wrong = (dts >= sure) & (bits == 1)
    return int(np.count_nonzero(early_wrong | late_wrong))


def early_delay(time, ref, early, vdd):
    """Shortest and longest time from a ref rising edge to an early transition (s).

    A move before the first ref edge is the flop settling from its start
    and is left out."""
    half = vdd / 2
    ref_rises = waves.crossings(time, ref, half, "rise")
    if ref_rises.size == 0:
        raise waves.WaveError("ref never rises")
    moves = np.sort(np.concatenate([waves.crossings(time, early, half, "rise"),
                                    waves.crossings(time, early, half, "fall")]))
    moves = moves[moves > ref_rises[0]]
    if moves.size == 0:
        raise waves.WaveError("early never moves")
    index = np.searchsorted(ref_rises, moves) - 1
    delays = moves - ref_rises[index]
    return float(np.min(delays)), float(np.max(delays))


def path_delay(time, into, out, vdd, settle=SETTLE_CYCLES, spread=PATH_SPREAD):
    """Delay from each rising edge of `into` to the next rising edge of `out`
    (s), as the median after the first `settle` edges. The delays must agree
    within `spread`, or the path has not settled."""
    half = vdd / 2
    starts = waves.crossings(time, into, half, "rise")
    ends = waves.crossings(time, out, half, "rise")
    if starts.size < settle + 2 or ends.size == 0:
        raise waves.WaveError("too few edges to time the path")
    period = float(np.median(np.diff(starts)))
    delays = []
    for start in starts[settle:]:
        later = ends[ends > start]
        if later.size == 0 or later[0] - start > period:
            raise waves.WaveError(f"no output edge within a period of {start * 1e9:.3f} ns")
        delays.append(later[0] - start)
    delays = np.array(delays)
    if np.ptp(delays) > spread:
        raise waves.WaveError(f"path delays spread over {np.ptp(delays) * 1e12:.2f} ps")
    return float(np.median(delays))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def fb_source(vdd, period, sweep):
    """PWL points of fb: each rising and falling edge dt after ref's."""
    points = [(0.0, 0.0)]
    for k, dt_ps in enumerate(sweep):
        rise = period / 2 + k * period + dt_ps * 1e-12
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def body(where, name):
    """The detector alone between two 50-ohm sources, which the loop model's
    fit sweeps for the detector's sign and offset."""
    period = 1e-6 / MHZ
    stop = (len(SWEEP_PS) + 1) * period
    return f"""
vsup   vdd  0    {where.vdd}
vref   sref 0    pulse(0 {where.vdd} {period / 2:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
rref   sref ref  50
vfb    sfb  0    pwl({fb_source(where.vdd, period, SWEEP_PS)})
rfb    sfb  fb   50

xdut   ref  fb early vdd 0 dll_bbpd

* control logic sampling flop and wire
xload  clk_ctrl early 0 0 vdd vdd qload sky130_fd_sc_hd__dfxtp_1
vctrl  clk_ctrl 0 0
cwire  early 0 10f

{spice.OPTIONS}
{spice.tran(stop)}
.control
run
{cost.RUSAGE}
wrdata {name}.txt v(ref) v(fb) v(early)
.endc
"""


def cell_source(vdd, period, sweep, lead):
    """PWL points of the cell input: each edge `lead` plus dt after the pad's."""
    points = [(0.0, 0.0)]
    for k, dt_ps in enumerate(sweep):
        rise = (k + 1) * period + lead + dt_ps * 1e-12
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    if points[1][0] <= 0:
        raise ValueError(f"the cell input would rise at {points[1][0] * 1e12:.1f} ps")
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def cell_codes():
    coarse, fine = CELL_CODE
    return " ".join(["hi"] * coarse + ["lo"] * (COARSE_CODES - coarse)
                    + ["hi"] * fine + ["lo"] * (FINE_CODES - fine))


def core_body(where, name, sweep, lead):
    """The detector between the receiver's clk0_pd branch and cell 4, each
    loaded as in dll_core."""
    period = 1e-6 / MHZ
    stop = (len(sweep) + 1.5) * period
    return f"""
vsup   vdd  0    {where.vdd}
vhi    hin  0    {where.vdd}
xhi    hin  0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
xlo    0    0 0 vdd vdd lo sky130_fd_sc_hd__buf_2

* ref: pad, bond wire and the clk0_pd branch of the receiver
vpad   spad 0    pulse(0 {where.vdd} {period:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
rpad   spad pad  50
cpad   pad  0    0.4p $ pad and bond wire, estimate
xrx    pad vdd clk0_line clk0_out clk0_pd clk0_aux vdd 0 dll_rx

* receiver branch loads as in dll_core
xline_fwd  clk0_line lo line_fwd  vdd 0 dll_nand2
xline_turn clk0_line hi line_turn vdd 0 dll_nand2
xline_buf  clk0_line line_buf vdd 0 dll_obuf
xobuf0     clk0_out clk0_o vdd 0 dll_obuf
xcap0      clk0_o lo 0 0 vdd vdd cap0_q sky130_fd_sc_hd__dfxtp_1
croute0    clk0_o 0 50f
xout_fwd   clk0_out lo out_fwd  vdd 0 dll_nand2
xout_turn  clk0_out hi out_turn vdd 0 dll_nand2
xpd_fwd    clk0_pd lo pd_fwd  vdd 0 dll_nand2
xpd_turn   clk0_pd hi pd_turn vdd 0 dll_nand2
xpd_buf    clk0_pd pd_buf vdd 0 dll_obuf
xdiv       clk0_aux hi clk_ctrl vdd 0 dll_div8

* The TDC clock reaches only its launch and strobe flops, so two kit flops
* stand in for it.
xtdc1      clk0_aux lo 0 0 vdd vdd launch sky130_fd_sc_hd__dfxtp_1
xtdc2      clk0_aux launch 0 0 vdd vdd strobe sky130_fd_sc_hd__dfxtp_1

* fb: cell 4 from a 50-ohm source, with its load in the line
vcell  scell 0   pwl({cell_source(where.vdd, period, sweep, lead)})
rcell  scell cin 50
xcell4 cin clk360 {cell_codes()} vdd 0 dll_cell
xreg360    clk360 clk360_reg vdd 0 dll_obuf
cregroute  clk360_reg 0 50f
xdummy360  clk360 dummy360_o vdd 0 dll_obuf
cdummy360  dummy360_o 0 50f
cw_clk360  clk360 0 4f $ route to the detector, as in dll_core

xdut   clk0_pd clk360 early vdd 0 dll_bbpd

* control logic sampling flop and wire
xload  clk_ctrl early 0 0 vdd vdd qload sky130_fd_sc_hd__dfxtp_1
cwire  early 0 10f

{spice.OPTIONS}
.save v(spad) v(scell) v(clk0_pd) v(clk360) v(early)
{spice.tran(stop, STEP)}
.control
run
{cost.RUSAGE}
wrdata {name}.txt v(spad) v(scell) v(clk0_pd) v(clk360) v(early)
.endc
"""


def lead_time(where, folder, name):
    """Delay of the cell input source behind the pad source that puts the
    rising fb edge on the rising ref edge at the detector pins (s)."""
    table = waves.read_table(folder / f"{name}.txt")
    time = table["time"]
    ref_delay = path_delay(time, table["v(spad)"], table["v(clk0_pd)"], where.vdd)
    fb_delay = path_delay(time, table["v(scell)"], table["v(clk360)"], where.vdd)
    return ref_delay - fb_delay


def measure(where, folder, name):
    """Figures of a run of the bench deck in `folder`."""
    table = waves.read_table(folder / f"{name}.txt")
    time, ref, fb, early = table["time"], table["v(clk0_pd)"], table["v(clk360)"], table["v(early)"]

    dts, bits = decisions(time, ref, fb, early, where.vdd)
    if dts.size != len(SWEEP_PS):
        raise waves.WaveError(f"{dts.size} decisions for {len(SWEEP_PS)} ref edges")
    rising = np.arange(dts.size) < len(UP_PS)
    shortest, longest = early_delay(time, ref, early, where.vdd)

    # a runt on early is a wrong decision for the logic that samples it
    return {
        "offset_ps": offset(dts, bits) * 1e12,
        "wrong_decisions": wrong_decisions(dts, bits) + waves.runts(time, early, where.vdd),
        "offset_up_ps": offset(dts[rising], bits[rising]) * 1e12,
        "offset_down_ps": offset(dts[~rising], bits[~rising]) * 1e12,
        "early_delay_min_ps": shortest * 1e12,
        "early_delay_max_ps": longest * 1e12,
    }


def main():
    where = spice.corner()
    meter = cost.Meter()

    # probe: both paths timed with their sources in step
    probe = "bbpd_probe"
    text = spice.deck(where, "* bbpd bench, path probe",
                      core_body(where, probe, (0.0,) * PROBE_CYCLES, 0.0), parents=["dll_cell"])
    folder, log = spice.simulate(where, probe, text)
    meter.add(log)
    lead = lead_time(where, folder, probe)
    print(f"# cell input {lead * 1e12:.2f} ps after the pad")

    # sweep
    name = "bbpd"
    text = spice.deck(where, "* bbpd bench", core_body(where, name, SWEEP_PS, lead),
                      parents=["dll_cell"])
    folder, log = spice.simulate(where, name, text)
    meter.add(log)
    figures = measure(where, folder, name)
    print(meter.line())
    spice.report(figures)


if __name__ == "__main__":
    main()
