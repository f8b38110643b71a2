# ------------------------------------------------------------------------------
# plot_tuning.py : cell tuning curves from the cell bench tables
# ------------------------------------------------------------------------------
"""Usage: plot_tuning.py OUTPUT.png RUN_FOLDER ...

Each RUN_FOLDER is a cell bench run at one corner
(build/signoff/dll.sim.cell/spec/cell/CORNER), holding cell_delays.csv and
the netlist that signoff wrote."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from plots import runs  # noqa: E402

COARSE_CODES = range(10)
FIELDS = ["coarse", "fine", "rise_ps", "fall_ps"]


def read_cells(path):
    """Cell delays in ps by coarse code: {coarse: [(fine, rise, fall)]}."""
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise ValueError(f"{path}: not a cell table")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: empty cell table")
    table = {}
    for number, row in enumerate(rows, start=2):
        try:
            point = (int(row["fine"]), float(row["rise_ps"]), float(row["fall_ps"]))
            coarse = int(row["coarse"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}:{number}: unread row {row}") from None
        table.setdefault(coarse, []).append(point)
    return {coarse: sorted(points) for coarse, points in table.items()}


def every_code(table, path):
    """The table, once it holds both fine ends at every coarse code."""
    for coarse in COARSE_CODES:
        fines = {point[0] for point in table.get(coarse, [])}
        if not {0, 31} <= fines:
            raise ValueError(f"{path}: coarse code {coarse} lacks fine code 0 or 31")
    extra = sorted(set(table) - set(COARSE_CODES))
    if extra:
        raise ValueError(f"{path}: coarse codes {extra} lie outside 0 to 9")
    return table


def main(output, folders):
    if not folders:
        raise SystemExit(__doc__)
    figure, axes = plt.subplots(1, len(folders), sharey=True,
                                figsize=(3.4 * len(folders), 4.2), dpi=80, squeeze=False)
    names = []
    for axis, folder in zip(axes[0], folders):
        folder = Path(folder)
        path = folder / "cell_delays.csv"
        table = every_code(read_cells(path), path)
        names.append(f"{folder.name}: run {runs.name(folder, runs.netlist_kind(folder))}")
        colours = plt.cm.viridis([k / (len(COARSE_CODES) - 1) for k in COARSE_CODES])
        for colour, coarse in zip(colours, COARSE_CODES):
            points = table[coarse]
            fines = [point[0] for point in points]
            axis.plot(fines, [point[1] for point in points], color=colour, marker="o",
                      markersize=2.0, linewidth=0.9, label=f"{coarse}")
            axis.plot(fines, [point[2] for point in points], color=colour, linestyle=":",
                      linewidth=0.7)
        axis.set_title(folder.name, fontsize=9)
        axis.set_xlabel("fine code")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("cell delay, ps")
    axes[0][-1].legend(title="coarse", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")

    # Codes 1 to 8 were measured at both fine ends only, so their lines are chords.
    figure.suptitle("Cell delay at coarse codes 0 to 9 (solid: rising edge, dotted: falling "
                    "edge; codes 1 to 8 measured at fine 0 and 31)", fontsize=8)
    figure.text(0.01, 0.01, "\n".join(names), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.03 + 0.03 * len(names), 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
