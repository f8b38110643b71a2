#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py : dll_logic through the ORFS flow, slack and violations
# ------------------------------------------------------------------------------
"""Usage: flow.py [FOLDER]   (the flow works in FOLDER, else $SIGNOFF_DIR,
else build/flow; the figures come from its final metrics)"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import memory  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
STAGES = "sky130hd/dll_logic/base"
CORNERS = ("slow", "fast")

FIGURES = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
           "hold_slack_fast_ns", "drc_violations", "antenna_violations"]


class FlowError(RuntimeError):
    pass


def read_metrics(path):
    """Every value of each key of one stage's metrics, in file order. A stage
    with two corners writes some keys twice, so no entry may be dropped."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        pairs = json.loads(path.read_text(), object_pairs_hook=list)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name}: not JSON ({error})") from error
    if not isinstance(pairs, list) or not all(isinstance(pair, tuple) for pair in pairs):
        raise FlowError(f"{path.name}: not a table of metrics")
    metrics = {}
    for key, value in pairs:
        metrics.setdefault(key, []).append(value)
    return metrics


def numbers(metrics, key, source):
    """The finite numbers under key; a missing key or any value that is not one fails."""
    if key not in metrics:
        raise FlowError(f"{source}: no metric {key}")
    for value in metrics[key]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise FlowError(f"{source}: {key} is not a number ({value!r})")
    return [float(value) for value in metrics[key]]


def worst_count(metrics, key, source):
    values = numbers(metrics, key, source)
    if any(value < 0 or value != int(value) for value in values):
        raise FlowError(f"{source}: {key} is not a count ({values})")
    return int(max(values))


def corner_slacks(report):
    """Worst setup and hold slack of each corner over every path group, from
    the finish metrics. The least of the two corners must be the stock worst
    slack of the same report, so no check is left out."""
    found = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            key = f"finish__timing__{check}__ws__corner:{corner}"
            found[f"{check}_slack_{corner}_ns"] = min(numbers(report, key, "6_report.json"))
        stock = min(numbers(report, f"finish__timing__{check}__ws", "6_report.json"))
        worst = min(found[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        if abs(worst - stock) > 1e-4:
            raise FlowError(f"6_report.json: worst {check} slack of the corners {worst:.4f} ns "
                            f"differs from the report's {stock:.4f} ns")
    return found


def figures(logs):
    """The six figures from the final report and the detailed route."""
    logs = Path(logs)
    report = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")
    values = corner_slacks(report)
    values["drc_violations"] = worst_count(route, "detailedroute__route__drc_errors",
                                           "5_2_route.json")
    values["antenna_violations"] = worst_count(route, "detailedroute__antenna__violating__nets",
                                               "5_2_route.json")
    return values


def design(logs):
    """Cells, area and utilisation of the final layout, for the log."""
    report = read_metrics(Path(logs) / "6_report.json")
    return {name: numbers(report, f"finish__design__{key}", "6_report.json")[-1]
            for name, key in (("cells", "instance__count__stdcell"),
                              ("area_um2", "instance__area__stdcell"),
                              ("utilisation", "instance__utilization"))}


def run(folder):
    """Runs the flow in folder and returns its log folder."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # The bench's time-out in signoff/dll.toml bounds the run. Beside the
    # other CI benches the flow took over twice its 8 to 9 minutes alone.
    with open(folder / "flow.log", "w") as log:
        result = memory.run([str(RUN), str(folder / "orfs")], count=2, stdout=log,
                            stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (folder / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow exit {result.returncode}:\n" + "\n".join(tail))
    return folder / "orfs" / "logs" / STAGES


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    where = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
    try:
        logs = run(where)
        values = figures(logs)
        shape = design(logs)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# routed dll_logic from {logs}: {shape['cells']:.0f} cells, "
          f"{shape['area_um2']:.1f} um2, utilisation {shape['utilisation']:.3f}")
    for name in FIGURES:
        value = values[name]
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
