# ------------------------------------------------------------------------------
# bbpd.py : detector offset and decision bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cost  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

MHZ = 533
EDGE = 80e-12
SURE_PS = 10.0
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
    """Shortest and longest time from a ref rising edge to an early transition (s)."""
    half = vdd / 2
    ref_rises = waves.crossings(time, ref, half, "rise")
    moves = np.sort(np.concatenate([waves.crossings(time, early, half, "rise"),
                                    waves.crossings(time, early, half, "fall")]))
    if moves.size == 0:
        raise waves.WaveError("early never moves")
    index = np.searchsorted(ref_rises, moves) - 1
    if np.any(index < 0):
        raise waves.WaveError("early moves before the first ref edge")
    delays = moves - ref_rises[index]
    return float(np.min(delays)), float(np.max(delays))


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
    period = 1e-6 / MHZ
    stop = (len(SWEEP_PS) + 1) * period
    return f"""
vsup   vdd  0    {where.vdd}
vref   sref 0    pulse(0 {where.vdd} {period / 2:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
rref   sref ref  50
vfb    sfb  0    pwl({fb_source(where.vdd, period, SWEEP_PS)})
rfb    sfb  fb   50

* fbb inverter as the core places it
xpi    fbb  fb   vdd vdd sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xni    fbb  fb   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6  ad=0.12 as=0.12 pd=1.41 ps=1.41
cwfbb  fbb  0    0.5f

xdut   ref  fb fbb early vdd 0 dll_bbpd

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


def measure(where, folder, name):
    """Figures of a run of the bench deck in `folder`."""
    table = waves.read_table(folder / f"{name}.txt")
    time, ref, fb, early = table["time"], table["v(ref)"], table["v(fb)"], table["v(early)"]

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
    name = "bbpd"
    folder, log = spice.simulate(where, name, spice.deck(where, "* bbpd bench", body(where, name)))
    meter.add(log)
    figures = measure(where, folder, name)
    print(meter.line())
    spice.report(figures)


if __name__ == "__main__":
    main()
