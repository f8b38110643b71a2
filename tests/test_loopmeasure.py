# ------------------------------------------------------------------------------
# test_loopmeasure.py : lock, code and phase figures of the loop
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim import loopmeasure as lm

VDD = 1.8
PERIOD = 1.875e-9


def step_trace(t_rise, t_stop=600e-9, t_fall=None, edge=50e-12, step=10e-12):
    time = np.arange(0.0, t_stop, step)
    volts = VDD * np.clip((time - t_rise) / edge, 0, 1)
    if t_fall is not None:
        volts = volts * (1 - np.clip((time - t_fall) / edge, 0, 1))
    return time, volts


def code_lines(codes, hold=10e-9, count=9, edge=50e-12, step=10e-12):
    """Lines of a thermometer code that steps through `codes`, one per hold."""
    time = np.arange(0.0, hold * len(codes), step)
    lines = np.zeros((count, time.size))
    for k, code in enumerate(codes):
        start = k * hold
        for line in range(count):
            target = VDD if line < code else 0.0
            before = lines[line, np.searchsorted(time, start) - 1] if k else target
            ramp = np.clip((time - start) / edge, 0, 1)
            span = time >= start
            lines[line, span] = before + (target - before) * ramp[span]
    return time, lines


# ------------------------------------------------------------------------------
# thermometer_codes
# ------------------------------------------------------------------------------

def test_thermometer_codes_known_steps():
    time, lines = code_lines([0, 3, 9, 1])
    samples = [5e-9, 15e-9, 25e-9, 35e-9]
    assert list(lm.thermometer_codes(time, lines, VDD, samples)) == [0, 3, 9, 1]


def test_thermometer_codes_reads_line_order():
    # line 0 is the lowest bit: a code of two sets lines 0 and 1, not 7 and 8
    time, lines = code_lines([2])
    assert lm.thermometer_codes(time, lines, VDD, [5e-9])[0] == 2
    with pytest.raises(lm.MeasureError):
        lm.thermometer_codes(time, lines[::-1], VDD, [5e-9])


def test_thermometer_codes_scale_with_vdd():
    # the same lines read against twice the supply are no longer high
    time, lines = code_lines([4])
    with pytest.raises(lm.MeasureError):
        lm.thermometer_codes(time, lines, 2 * VDD, [5e-9])


def test_thermometer_codes_bubble_raises():
    time, lines = code_lines([5])
    lines[2] = 0.0
    with pytest.raises(lm.MeasureError, match="bubble"):
        lm.thermometer_codes(time, lines, VDD, [5e-9])


def test_thermometer_codes_undecided_line_raises():
    time, lines = code_lines([0, 6], edge=2e-9)
    with pytest.raises(lm.MeasureError, match="undecided"):
        lm.thermometer_codes(time, lines, VDD, [11e-9])


@pytest.mark.parametrize("case", ["short", "nan", "outside", "vector", "none", "vdd"])
def test_thermometer_codes_garbled_input(case):
    time, lines = code_lines([3])
    samples = [5e-9]
    vdd = VDD
    if case == "short":
        lines = lines[:, :-1]
    elif case == "nan":
        lines[1, 100] = np.nan
    elif case == "outside":
        samples = [20e-9]
    elif case == "vector":
        lines = lines[0]
    elif case == "none":
        samples = []
    elif case == "vdd":
        vdd = 0.0
    with pytest.raises(lm.MeasureError):
        lm.thermometer_codes(time, lines, vdd, samples)


# ------------------------------------------------------------------------------
# locked
# ------------------------------------------------------------------------------

def test_locked_when_high_over_the_window():
    time, volts = step_trace(200e-9)
    assert lm.locked(time, volts, VDD, 590e-9, PERIOD, cycles=64) == 1


def test_not_locked_when_rise_inside_the_window():
    # 64 cycles are 120 ns: a rise at 500 ns is inside a window from 470 ns
    time, volts = step_trace(500e-9)
    assert lm.locked(time, volts, VDD, 590e-9, PERIOD, cycles=64) == 0
    assert lm.locked(time, volts, VDD, 590e-9, PERIOD, cycles=32) == 1


def test_not_locked_after_a_drop_in_the_window():
    time, volts = step_trace(100e-9, t_fall=550e-9)
    assert lm.locked(time, volts, VDD, 590e-9, PERIOD) == 0
    assert lm.locked(time, volts, VDD, 540e-9, PERIOD) == 1


def test_not_locked_when_lock_dropped_before_the_end_only():
    time, volts = step_trace(100e-9, t_fall=589e-9)
    assert lm.locked(time, volts, VDD, 595e-9, PERIOD) == 0


def test_not_locked_when_never_rose():
    time = np.arange(0.0, 600e-9, 10e-12)
    assert lm.locked(time, np.zeros_like(time), VDD, 590e-9, PERIOD) == 0
    # high from the first point is an unset LOCK, not a lock
    assert lm.locked(time, np.full_like(time, VDD), VDD, 590e-9, PERIOD) == 0


def test_locked_threshold_follows_vdd():
    time, volts = step_trace(200e-9)
    assert lm.locked(time, volts, 4 * VDD, 590e-9, PERIOD) == 0


@pytest.mark.parametrize("case", ["late_end", "early_window", "cycles", "period", "shape"])
def test_locked_garbled_input(case):
    time, volts = step_trace(200e-9)
    args = dict(t_end=590e-9, period=PERIOD, cycles=64)
    if case == "late_end":
        args["t_end"] = 700e-9
    elif case == "early_window":
        args["t_end"] = 100e-9
    elif case == "cycles":
        args["cycles"] = 0
    elif case == "period":
        args["period"] = -PERIOD
    elif case == "shape":
        volts = volts[:-3]
    with pytest.raises(lm.MeasureError):
        lm.locked(time, volts, VDD, **args)


# ------------------------------------------------------------------------------
# lock_cycles
# ------------------------------------------------------------------------------

def test_lock_cycles_known_count():
    # a 50 ps ramp crosses half of vdd 25 ps after its start
    time, volts = step_trace(100 * PERIOD - 25e-12 + 10e-9)
    assert lm.lock_cycles(time, volts, VDD, PERIOD, 10e-9) == pytest.approx(100, abs=0.01)
    assert lm.lock_cycles(time, volts, VDD, 2 * PERIOD, 10e-9) == pytest.approx(50, abs=0.01)


def test_lock_cycles_takes_the_first_rise():
    time, first = step_trace(100e-9, t_fall=200e-9)
    _, second = step_trace(300e-9)
    volts = np.maximum(first, second)
    cycles = lm.lock_cycles(time, volts, VDD, PERIOD, 0.0)
    assert cycles == pytest.approx((100e-9 + 25e-12) / PERIOD, abs=0.01)
    cycles = lm.lock_cycles(time, volts, VDD, PERIOD, 250e-9)
    assert cycles == pytest.approx((50e-9 + 25e-12) / PERIOD, abs=0.01)


def test_lock_cycles_garbled_input():
    time, volts = step_trace(100e-9)
    with pytest.raises(lm.MeasureError, match="never rises"):
        lm.lock_cycles(time, np.zeros_like(time), VDD, PERIOD, 0.0)
    with pytest.raises(lm.MeasureError, match="already high"):
        lm.lock_cycles(time, volts, VDD, PERIOD, 200e-9)
    with pytest.raises(lm.MeasureError):
        lm.lock_cycles(time, volts, VDD, PERIOD, 700e-9)
    with pytest.raises(lm.MeasureError):
        lm.lock_cycles(time, volts, VDD, 0.0, 0.0)
    with pytest.raises(lm.MeasureError):
        lm.lock_cycles(time[::-1], volts, VDD, PERIOD, 0.0)


# ------------------------------------------------------------------------------
# clk90_error_ps
# ------------------------------------------------------------------------------

def test_clk90_error_known_offset():
    clk0 = np.arange(20) * PERIOD
    clk90 = clk0 + PERIOD / 4 + 12e-12
    assert lm.clk90_error_ps(clk0, clk90, PERIOD, 0.0, 30e-9) == pytest.approx(12, abs=1e-6)


def test_clk90_error_sign_does_not_cancel():
    clk0 = np.arange(20) * PERIOD
    early = clk0 + PERIOD / 4 - 7e-12
    assert lm.clk90_error_ps(clk0, early, PERIOD, 0.0, 30e-9) == pytest.approx(7, abs=1e-6)


@pytest.mark.parametrize("order", [(5e-12, -9e-12), (-9e-12, 5e-12)])
def test_clk90_error_takes_the_worst_in_either_order(order):
    clk0 = np.arange(20) * PERIOD
    shift = np.where(np.arange(20) % 2, order[0], order[1])
    clk90 = clk0 + PERIOD / 4 + shift
    assert lm.clk90_error_ps(clk0, clk90, PERIOD, 0.0, 30e-9) == pytest.approx(9, abs=1e-6)


def test_clk90_error_window_excludes_outside_edges():
    clk0 = np.arange(20) * PERIOD
    clk90 = clk0 + PERIOD / 4
    clk90[2] += 40e-12
    assert lm.clk90_error_ps(clk0, clk90, PERIOD, 5 * PERIOD, 15 * PERIOD) == pytest.approx(0, abs=1e-6)
    assert lm.clk90_error_ps(clk0, clk90, PERIOD, 0.0, 15 * PERIOD) == pytest.approx(40, abs=1e-6)


def test_clk90_error_swapped_clocks_read_three_quarters():
    # CLK0 paired with the next CLK90 is a quarter, the other way three quarters
    clk0 = np.arange(20) * PERIOD
    clk90 = clk0 + PERIOD / 4
    error = lm.clk90_error_ps(clk90, clk0, PERIOD, 0.0, 30e-9)
    assert error == pytest.approx(PERIOD / 2 * 1e12, abs=1e-3)


def test_clk90_error_garbled_input():
    clk0 = np.arange(20) * PERIOD
    clk90 = clk0 + PERIOD / 4
    with pytest.raises(lm.MeasureError, match="no CLK90"):
        lm.clk90_error_ps(clk0, clk90[:-1], PERIOD, 0.0, 40e-9)
    with pytest.raises(lm.MeasureError, match="no CLK0"):
        lm.clk90_error_ps(clk0, clk90, PERIOD, 50e-9, 60e-9)
    with pytest.raises(lm.MeasureError):
        lm.clk90_error_ps(clk0, clk90, PERIOD, 20e-9, 10e-9)
    with pytest.raises(lm.MeasureError):
        lm.clk90_error_ps(clk0, [np.nan], PERIOD, 0.0, 10e-9)
    with pytest.raises(lm.MeasureError):
        lm.clk90_error_ps(clk0, clk90, 0.0, 0.0, 10e-9)


# ------------------------------------------------------------------------------
# lock_periods and tdc_miss_coarse
# ------------------------------------------------------------------------------

def test_lock_periods_known_ratio():
    assert lm.lock_periods(1.875e-9, 1.875e-9) == pytest.approx(1.0)
    assert lm.lock_periods(3.75e-9, 1.875e-9) == pytest.approx(2.0)
    assert lm.lock_periods(1.875e-9, 3.75e-9) == pytest.approx(0.5)


@pytest.mark.parametrize("line_delay, period", [(0.0, 1e-9), (-1e-9, 1e-9), (1e-9, 0.0),
                                                (1e-9, -1e-9), (np.nan, 1e-9), (1e-9, np.inf)])
def test_lock_periods_rejects_non_positive(line_delay, period):
    with pytest.raises(lm.MeasureError):
        lm.lock_periods(line_delay, period)


def test_tdc_miss_known_and_signed():
    assert lm.tdc_miss_coarse([(3, 3)]) == 0
    assert lm.tdc_miss_coarse([(2, 4)]) == 2
    assert lm.tdc_miss_coarse([(4, 2)]) == 2


@pytest.mark.parametrize("pairs", [[(3, 4), (6, 3)], [(6, 3), (3, 4)]])
def test_tdc_miss_takes_the_worst_in_either_order(pairs):
    assert lm.tdc_miss_coarse(pairs) == 3


@pytest.mark.parametrize("pairs", [[], [(3,)], [(3, 4, 5)], [(3.5, 4)], [(None, 4)], [(True, 1)]])
def test_tdc_miss_garbled_input(pairs):
    with pytest.raises(lm.MeasureError):
        lm.tdc_miss_coarse(pairs)
