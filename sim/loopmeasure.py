# ------------------------------------------------------------------------------
# loopmeasure.py : lock, code and phase figures of the loop
# ------------------------------------------------------------------------------
"""Figures of the transistor loop, computed from wrdata tables and edge times.
Every function raises MeasureError on missing or malformed input rather than
returning a figure that could pass by accident."""

import numbers

import numpy as np

from sim import waves


class MeasureError(waves.WaveError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _trace(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise MeasureError("time and voltage must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("trace holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, volts


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive and finite, not {value}")
    return value


def _edges(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D list of edge times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a non-finite edge time")
    return np.sort(values)


def _integer(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"code {value!r} is not an integer")
    return int(value)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def thermometer_codes(time, lines, vdd, sample_times, low=0.2, high=0.8):
    """Thermometer code (count of high lines) at each sample time.

    `lines` holds one row per code line in code order (line 0 first), one
    column per time point. A line between `low` and `high` times vdd at a
    sample time is undecided and raises, as does a high line above a low one.
    """
    time = np.asarray(time, dtype=float)
    lines = np.asarray(lines, dtype=float)
    vdd = _positive("vdd", vdd)
    if lines.ndim != 2 or lines.shape[0] < 1:
        raise MeasureError("lines must be a matrix of one row per code line")
    for row in lines:
        _trace(time, row)
    samples = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasureError("no usable sample times")
    if samples.min() < time[0] or samples.max() > time[-1]:
        raise MeasureError("a sample time lies outside the trace")

    codes = []
    for when in samples:
        level = np.array([np.interp(when, time, row) for row in lines]) / vdd
        undecided = np.nonzero((level > low) & (level < high))[0]
        if undecided.size:
            raise MeasureError(f"line {undecided[0]} undecided at {when:.4g} s")
        state = level >= high
        count = int(np.count_nonzero(state))
        if not np.all(state[:count]):
            raise MeasureError(f"bubble in the thermometer code at {when:.4g} s")
        codes.append(count)
    return np.array(codes, dtype=int)


def tdc_miss_coarse(pairs):
    """Largest |TDC code - final coarse code| over the starts."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no starts")
    misses = []
    for pair in pairs:
        if len(pair) != 2:
            raise MeasureError(f"start {pair!r} is not a (tdc code, final coarse) pair")
        tdc_code, coarse = (_integer(value) for value in pair)
        misses.append(abs(tdc_code - coarse))
    return max(misses)


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

def locked(time, lock_volts, vdd, t_end, period, cycles=64):
    """1 when LOCK rose and stayed high over the last `cycles` periods before
    t_end, else 0. A LOCK that was high from the first point never rose."""
    time, lock_volts = _trace(time, lock_volts)
    vdd = _positive("vdd", vdd)
    period = _positive("period", period)
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, not {cycles!r}")
    t_from = float(t_end) - cycles * period
    if t_from < time[0] or t_end > time[-1]:
        raise MeasureError("the lock window lies outside the trace")

    level = vdd / 2
    rises = waves.crossings(time, lock_volts, level, "rise")
    if not np.any(rises <= t_from):
        return 0
    inside = (time >= t_from) & (time <= t_end)
    ends = np.interp([t_from, t_end], time, lock_volts)
    if np.all(lock_volts[inside] > level) and np.all(ends > level):
        return 1
    return 0


def lock_cycles(time, lock_volts, vdd, period, t_start):
    """Reference cycles from t_start to the first rising LOCK edge after it."""
    time, lock_volts = _trace(time, lock_volts)
    vdd = _positive("vdd", vdd)
    period = _positive("period", period)
    if not time[0] <= t_start <= time[-1]:
        raise MeasureError("t_start lies outside the trace")
    level = vdd / 2
    if np.interp(t_start, time, lock_volts) > level:
        raise MeasureError("LOCK is already high at t_start")
    rises = waves.crossings(time, lock_volts, level, "rise")
    rises = rises[rises > t_start]
    if rises.size == 0:
        raise MeasureError("LOCK never rises after t_start")
    return float((rises[0] - t_start) / period)


# ------------------------------------------------------------------------------
# Phase and line delay
# ------------------------------------------------------------------------------

def clk90_error_ps(clk0_rises, clk90_rises, period, t_from, t_to):
    """Largest |t90 - t0 - period/4| in ps over the CLK0 rising edges in
    [t_from, t_to], each paired with the first CLK90 rising edge after it."""
    clk0 = _edges("clk0_rises", clk0_rises)
    clk90 = _edges("clk90_rises", clk90_rises)
    period = _positive("period", period)
    if not t_from < t_to:
        raise MeasureError("the window is empty")
    starts = clk0[(clk0 >= t_from) & (clk0 <= t_to)]
    if starts.size == 0:
        raise MeasureError("no CLK0 edge in the window")
    arrivals = waves.next_after(starts, clk90)
    if np.any(np.isnan(arrivals)):
        raise MeasureError("a CLK0 edge in the window has no CLK90 edge after it")
    error = np.abs(arrivals - starts - period / 4)
    return float(np.max(error) * 1e12)


def lock_periods(line_delay, period):
    """Line delay in reference periods."""
    return _positive("line_delay", line_delay) / _positive("period", period)
