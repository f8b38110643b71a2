# ------------------------------------------------------------------------------
# plot_model_lock.py : model lock transient from reset
# ------------------------------------------------------------------------------
"""Usage: plot_model_lock.py FIT.json OUTPUT.png [MHZ]

Runs the loop model of one fitted corner from reset, from both presets, with
FPC set by the rule once the TDC code is loaded."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import model as bench  # noqa: E402
from model import fpc as fpc_rule  # noqa: E402
from model.analog import Analog  # noqa: E402
from plots import runs  # noqa: E402

CYCLES = 320


def run_name(source):
    """A fit.json inside a bench run names that run, and any other table
    names itself."""
    source = Path(source)
    folder = source.parent.parent
    if source.parent.name == "fit" and (folder / "cells.spice").is_file():
        return runs.name(folder, "model fitted on the " + runs.netlist_kind(folder))
    return runs.name(source, "model table")


def main(source, output, mhz=533):
    analog = Analog.from_json(source)
    run = run_name(source)
    rows = fpc_rule.load_table()
    figure, (coarse, fine, phase) = plt.subplots(3, 1, sharex=True, figsize=(7.5, 5.6), dpi=100)
    for preset, colour, style in ((False, "tab:blue", "-"), (True, "tab:red", "--")):
        _, _, loop = bench.lock_run(analog, mhz * 1e6, preset, rows, cycles=CYCLES)
        cycles = [cycle.n for cycle in loop.cycles]
        label = "high preset" if preset else "low preset"
        coarse.step(cycles, [cycle.coarse for cycle in loop.cycles], where="post", color=colour,
                    linestyle=style, label=label)
        fine.step(cycles, [cycle.fine for cycle in loop.cycles], where="post", color=colour,
                  linestyle=style, label=label)
        phase.plot(cycles, [cycle.phase_error * 1e12 for cycle in loop.cycles], color=colour,
                   linestyle=style, linewidth=0.7, label=label)
        if loop.lock_cycles() is not None:
            for axis in (coarse, fine, phase):
                axis.axvline(loop.lock_cycles(), color=colour, linestyle=":", linewidth=0.8)
    coarse.set_ylabel("coarse code")
    fine.set_ylabel("fine code")
    phase.set_ylabel("CLK360 - CLK0, ps")
    phase.set_xlabel("reference cycles from reset release")
    phase.set_ylim(-400, 200)
    for axis in (coarse, fine, phase):
        axis.grid(alpha=0.3)
    coarse.legend(fontsize=7)
    figure.suptitle(f"Livqs lock from reset, model fitted at {analog.corner}, {mhz} MHz "
                    f"(dotted: LOCK rises)\nrun {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
