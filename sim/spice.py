# ------------------------------------------------------------------------------
# spice.py : corner, deck assembly and ngspice runs for bench scripts
# ------------------------------------------------------------------------------
"""Bench scripts run under `signoff`, which sets SIGNOFF_HEADER (models at the
corner), SIGNOFF_NETLIST (the listed cells) and SIGNOFF_DIR (the run folder)."""

import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from sim import memory

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
"""


# ------------------------------------------------------------------------------
# Solver settings of every deck that measures time (doc/notes/solver_study.rst)
# ------------------------------------------------------------------------------

OPTIONS    = ".options method=trap klu reltol=1e-3 bypass=1"

# Edge times: halving 2.5 ps moves the detector phase of the ten-cycle
# dll_core deck by 0.8 ps, a sixteenth of its margin to the judged band.
MAX_STEP   = 2.5e-12

# Long block decks (the cell bench, 195 ns), whose delays and fine steps move
# by less than a tenth of their margins when 5 ps is halved.
LONG_STEP  = 5e-12

# TDC bench, whose rows count output changes and bubbles and hold at half
# this step. The edge times it prints at this step are not converged.
COUNT_STEP = 20e-12

# peak memory of the large decks on the kit's continuous models, GB
CORE_GB = 2.4
TDC_GB = 4.2


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner():
    """The corner that signoff runs this bench at."""
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                               "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(key)]
    if missing:
        raise SimError("run under signoff: missing " + ", ".join(missing))
    found = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    for path in (found.header, found.netlist):
        if not path.is_file():
            raise SimError(f"missing {path}")
    return found


def deck(where, title, body, parents=()):
    """A deck on the corner's models and cells, with parent subcircuits."""
    lines = [title, f".include {where.header}", f".include {where.netlist}"]
    lines += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in parents]
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def tran(stop, max_step=None, uic=False):
    """The .tran line of a timing deck, on the project's solver settings."""
    step = MAX_STEP if max_step is None else max_step

    # The first step follows TSTEP. A uic start of dll_core at 1.71 V with
    # TSTEP at 10 ps stopped at 0.1 ps with the timestep too small, so TSTEP
    # never exceeds the project's maximum step.
    first = min(step, MAX_STEP)
    return f".tran {first:.4e} {stop:.6e} 0 {step:.4e}" + (" uic" if uic else "")


def start(where, name, text):
    """Writes the deck into its own folder and starts ngspice on it, once
    the run holds a CPU token."""
    folder = where.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = memory.popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, folder


def finish(process, folder, name):
    """Waits for a run and fails on a crash or an ngspice error."""
    code = process.wait()
    log = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if code != 0 or errors:
        raise SimError(f"{name}: ngspice exit {code}: " + "; ".join(errors[:3]))
    return log


def run_jobs(where, jobs, gigabytes=None, limit=3):
    """Runs decks by name, at most `limit` at a time, and returns each run's
    folder and log.

    `gigabytes` gives the peak memory of the large decks. Each deck of
    memory.HEAVY_GB or more starts only once it holds that much of the
    machine-wide pool, which it gives back when it ends."""
    gigabytes = gigabytes or {}
    waiting = list(jobs)
    running = {}
    done = {}
    failures = []
    while waiting or running:
        for name in list(waiting):
            if len(running) >= limit:
                break
            token = None
            if gigabytes.get(name, 0) >= memory.HEAVY_GB:
                token = memory.Token(gigabytes[name])
                if not token.try_acquire():
                    continue
            running[name] = start(where, name, jobs[name]) + (token,)
            waiting.remove(name)
        for name, (process, folder, token) in list(running.items()):
            if process.poll() is None:
                continue
            del running[name]
            if token is not None:
                token.release()
            try:
                done[name] = (folder, finish(process, folder, name))
            except SimError as error:
                failures.append(str(error))
                waiting.clear()
        if running or waiting:
            time.sleep(1)
    if failures:
        raise SimError("; ".join(failures))
    return done


def simulate(where, name, text, gigabytes=0.0):
    """One ngspice run to completion; returns the folder and log."""
    return run_jobs(where, {name: text}, {name: gigabytes}, limit=1)[name]


def report(figures):
    """Prints figures as signoff reads them."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()
