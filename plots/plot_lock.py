# ------------------------------------------------------------------------------
# plot_lock.py : lock transient plot from the loop bench traces
# ------------------------------------------------------------------------------
"""Usage: plot_lock.py RUN_FOLDER OUTPUT.png

RUN_FOLDER is the loop bench's run folder at one corner, holding
trace_low.csv and trace_high.csv."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from plots import runs  # noqa: E402


def read_trace(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: empty trace")
    columns = {name: [float(row[name]) for row in rows] for name in rows[0]}
    for name in ("time_ns", "coarse", "fine", "phase_error_ps", "lock"):
        if name not in columns:
            raise ValueError(f"{path}: no column {name}")
    return columns


def main(folder, output):
    folder = Path(folder)
    run = runs.name(folder, runs.netlist_kind(folder))
    figure, (coarse, fine, phase) = plt.subplots(3, 1, sharex=True, figsize=(7.5, 6.0), dpi=100)
    for preset, colour in (("low", "tab:blue"), ("high", "tab:red")):
        trace = read_trace(folder / f"trace_{preset}.csv")
        label = f"{preset} preset"
        coarse.step(trace["time_ns"], trace["coarse"], where="post", color=colour, label=label)
        fine.step(trace["time_ns"], trace["fine"], where="post", color=colour, label=label)
        phase.plot(trace["time_ns"], trace["phase_error_ps"], color=colour, marker=".",
                   markersize=2, linewidth=0.6, label=label)
        locked = [t for t, lock in zip(trace["time_ns"], trace["lock"]) if lock]
        if locked:
            for axis in (coarse, fine, phase):
                axis.axvline(locked[0], color=colour, linestyle=":", linewidth=0.8)
    coarse.set_ylabel("coarse code")
    fine.set_ylabel("fine code")
    phase.set_ylabel("CLK360 - CLK0, ps")
    phase.set_xlabel("time, ns")
    phase.set_ylim(-300, 300)
    for axis in (coarse, fine, phase):
        axis.grid(alpha=0.3)
    coarse.legend(fontsize=7)
    figure.suptitle("Livqs lock transient, transistor loop, tt, 533 MHz (dotted: LOCK rises)\n"
                    f"run {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
