# ------------------------------------------------------------------------------
# waves.py : edge times and delays from ngspice tables
# ------------------------------------------------------------------------------
"""Reads tables that ngspice writes with `wrdata` (wr_singlescale and
wr_vecnames set) and turns node voltages into edge times and delays."""

import numpy as np


class WaveError(ValueError):
    pass


def read_table(path):
    """Columns of a wrdata file by vector name; the first is time."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"no table {path}: {error}") from error
    if not header or header[0] != "time":
        raise WaveError(f"{path}: header does not start with time")
    if not rows:
        raise WaveError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed row: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the header")
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def crossings(time, volts, level, edge="rise"):
    """Times where the waveform crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise WaveError("time and voltage must be equal arrays of two or more points")
    if not np.all(np.isfinite(volts)):
        raise WaveError("waveform holds a non-finite value")
    above = volts > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise WaveError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def next_after(starts, candidates):
    """For each start time, the first candidate edge after it (nan if none)."""
    starts = np.asarray(starts, dtype=float)
    candidates = np.sort(np.asarray(candidates, dtype=float))
    index = np.searchsorted(candidates, starts, side="right")
    found = index < candidates.size
    result = np.full(starts.shape, np.nan)
    result[found] = candidates[index[found]]
    return result


def delays(t_in, t_out, after=0.0):
    """Delay from each input edge later than `after` to the next output edge."""
    t_in = np.asarray(t_in, dtype=float)
    t_in = t_in[t_in > after]
    arrival = next_after(t_in, t_out)
    keep = np.isfinite(arrival)
    if not np.any(keep):
        raise WaveError("no output edge follows an input edge")
    return arrival[keep] - t_in[keep]


def runts(time, volts, vdd, low=0.2, high=0.8):
    """Count of excursions that cross one threshold but turn back before the other."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise WaveError("time and voltage must be equal arrays of two or more points")
    state = np.where(volts >= high * vdd, 1, np.where(volts <= low * vdd, -1, 0))
    count = 0
    last = 0
    left_from = 0
    for value in state:
        if value == 0:
            if last != 0:
                left_from = last
            last = 0
            continue
        if last == 0 and left_from == value:
            count += 1
        last = value
        left_from = value
    return count
