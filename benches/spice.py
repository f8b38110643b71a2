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


def start(where, name, text):
    """Writes the deck into its own folder and starts ngspice on it."""
    folder = where.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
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


def run_jobs(where, jobs, heavy=(), limit=3):
    """Runs decks by name, at most `limit` at a time and one of the `heavy`
    ones at a time, and returns each run's folder and log.

    A dll_core deck holds over 2 GB on the kit's continuous models, so the
    benches of three corners running together must not start many at once."""
    waiting = list(jobs)
    running = {}
    done = {}
    failures = []
    while waiting or running:
        busy = any(name in heavy for name in running)
        for name in list(waiting):
            if len(running) >= limit:
                break
            if name in heavy and busy:
                continue
            running[name] = start(where, name, jobs[name])
            waiting.remove(name)
            busy = busy or name in heavy
        for name, (process, folder) in list(running.items()):
            if process.poll() is None:
                continue
            del running[name]
            try:
                done[name] = (folder, finish(process, folder, name))
            except SimError as error:
                failures.append(str(error))
                waiting.clear()
        if running:
            time.sleep(1)
    if failures:
        raise SimError("; ".join(failures))
    return done


def simulate(where, name, text):
    """One ngspice run to completion; returns the folder and log."""
    process, folder = start(where, name, text)
    return folder, finish(process, folder, name)


def report(figures):
    """Prints figures as signoff reads them."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()
