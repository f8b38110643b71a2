# ------------------------------------------------------------------------------
# plot_tuning.py : cell tuning curves from the fit's cell tables
# ------------------------------------------------------------------------------
"""Usage: plot_tuning.py OUTPUT.png CORNER=CELLS.csv ...

Each CELLS.csv is the cells.csv that benches/fit.py writes into the fit
folder of a model bench run at that corner."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_cells(path):
    """Cell delays in ps by coarse code: {coarse: [(fine, rise, fall)]}."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"coarse", "fine", "rise_ps", "fall_ps"}:
        raise ValueError(f"{path}: not a cell table")
    table = {}
    for row in rows:
        table.setdefault(int(row["coarse"]), []).append(
            (int(row["fine"]), float(row["rise_ps"]), float(row["fall_ps"])))
    return {coarse: sorted(points) for coarse, points in table.items()}


def main(output, sources):
    if not sources:
        raise SystemExit(__doc__)
    figure, axes = plt.subplots(1, len(sources), sharey=True, figsize=(3.2 * len(sources), 3.6),
                                dpi=80, squeeze=False)
    for axis, source in zip(axes[0], sources):
        corner, _, path = source.partition("=")
        table = read_cells(Path(path))
        colours = plt.cm.viridis([k / max(1, len(table) - 1) for k in range(len(table))])
        for colour, (coarse, points) in zip(colours, sorted(table.items())):
            fines = [point[0] for point in points]
            axis.plot(fines, [point[1] for point in points], color=colour, marker="o",
                      markersize=2.5, linewidth=0.9, label=f"{coarse}")
            axis.plot(fines, [point[2] for point in points], color=colour, linestyle=":",
                      linewidth=0.7)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("fine code")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("cell delay, ps")
    axes[0][-1].legend(title="coarse", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    figure.suptitle("Cell delay, extracted fine unit (solid: rising edge, dotted: falling edge)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
