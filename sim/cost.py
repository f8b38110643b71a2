# ------------------------------------------------------------------------------
# cost.py : ngspice analysis time of a bench's runs
# ------------------------------------------------------------------------------
import re
import resource
import time

# after `run` in a deck's control block
RUSAGE = "rusage time traniter tranpoints"

ANALYSIS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", re.M)
POINTS = re.compile(r"^Transient timepoints\s*=\s*(\S+)", re.M)


class CostError(ValueError):
    pass


def analysis_seconds(log):
    """Total analysis time that `rusage time` printed in one run's log."""
    found = ANALYSIS.findall(log)
    if len(found) != 1:
        raise CostError(f"{len(found)} analysis times in the log, one expected")
    try:
        seconds = float(found[0])
    except ValueError:
        raise CostError(f"unparsed analysis time {found[0]!r}") from None
    if not seconds >= 0:
        raise CostError(f"analysis time {seconds} is not a time")
    return seconds


def time_points(log):
    found = POINTS.findall(log)
    if len(found) != 1:
        raise CostError(f"{len(found)} time point counts in the log, one expected")
    return int(found[0])


def peak_memory_gb():
    """Largest resident set of the child processes (the ngspice runs) so far."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1e6


class Meter:
    """Wall time from its creation and ngspice time of the runs added."""

    def __init__(self):
        self.begin = time.monotonic()
        self.seconds = 0.0
        self.runs = 0

    def add(self, log):
        self.seconds += analysis_seconds(log)
        self.runs += 1
        return log

    def add_runs(self, runs):
        for _, log in runs.values():
            self.add(log)
        return runs

    def line(self):
        wall = (time.monotonic() - self.begin) / 60
        return (f"# cost: {self.runs} ngspice runs, {self.seconds / 60:.2f} thread-minutes "
                f"of analysis, {wall:.2f} minutes of wall time")
