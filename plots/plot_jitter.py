# ------------------------------------------------------------------------------
# plot_jitter.py : CLK90 random jitter estimate by noise source
# ------------------------------------------------------------------------------
"""Usage: plot_jitter.py OUTPUT.png TITLE CORNER=COMMAND.log ...

Each COMMAND.log is the command.log of a jitter bench run (benches/jitter.py)
at that corner, whose comment lines give each node's noise and its share."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from plots import runs  # noqa: E402

SOURCE = re.compile(r"^# (\w+): (\S+) A\^2/Hz, sensitivity (\S+) ps/fC, (\S+) fs rms$")
TOTAL = re.compile(r"^clk90_rj_rms_fs = (\S+)$", re.M)


def read_sources(path):
    """({node: rms fs}, total rms fs) from a jitter bench log."""
    text = Path(path).read_text()
    sources = {}
    for line in text.splitlines():
        if not line.startswith("# ") or " A^2/Hz" not in line:
            continue
        match = SOURCE.match(line)
        if not match:
            raise ValueError(f"{path}: unread noise line: {line}")
        try:
            rms = float(match.group(4))
        except ValueError:
            raise ValueError(f"{path}: unread noise line: {line}") from None
        if not rms >= 0:
            raise ValueError(f"{path}: negative or undefined rms in: {line}")
        sources[match.group(1)] = rms
    total = TOTAL.search(text)
    if not sources or not total:
        raise ValueError(f"{path}: no noise sources or no clk90_rj_rms_fs")
    return sources, float(total.group(1))


def main(output, title, sources):
    if not sources:
        raise SystemExit(__doc__)
    tables, names = [], []
    for source in sources:
        corner, _, path = source.partition("=")
        tables.append((corner, *read_sources(path)))
        folder = Path(path).parent
        names.append(f"{corner}: run {runs.name(folder, runs.netlist_kind(folder))}")
    nodes = []
    for _, values, _ in tables:
        nodes += [node for node in values if node not in nodes]
    figure, axis = plt.subplots(figsize=(9.0, 3.6 + 0.15 * len(names)), dpi=80)
    width = 0.8 / len(tables)
    for k, (corner, values, total) in enumerate(tables):
        axis.bar([n + (k - (len(tables) - 1) / 2) * width for n in range(len(nodes))],
                 [values.get(node, 0.0) for node in nodes], width,
                 label=f"{corner}, total {total:.0f} fs")
    axis.set_xticks(range(len(nodes)))
    axis.set_xticklabels(nodes, rotation=35, ha="right", fontsize=7)
    axis.set_ylabel("rms, fs")
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=8)
    figure.text(0.01, 0.01, "\n".join(names), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.03 + 0.035 * len(names), 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
