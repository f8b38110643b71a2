# ------------------------------------------------------------------------------
# main_report.py : plain verdict of the main job's loop run
# ------------------------------------------------------------------------------
"""Usage: main_report.py SIM_FOLDER

SIM_FOLDER is the folder of `signoff sim signoff/dll.toml loop --corner tt`
(build/signoff/dll.sim.loop). Prints the rows of the run and one line that
says whether the loop locked, and exits 1 unless it did."""

import csv
import sys
from pathlib import Path

FIELDS = ["row", "where", "value", "unit", "netlist"]


class ReportError(RuntimeError):
    pass


def read_values(folder):
    """Figures of a signoff sim run: {row: (value, unit, corner)}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path}: no figures, the run did not finish")
    with open(path) as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != FIELDS:
            raise ReportError(f"{path}: header {header} is not {FIELDS}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(FIELDS):
                raise ReportError(f"{path}:{number}: {len(line)} fields")
            row, where, text, unit, _ = line
            try:
                values[row] = (float(text), unit, where)
            except ValueError:
                raise ReportError(f"{path}:{number}: value {text!r} is not a number") from None
    return values


def verdict(values):
    """One line on the lock and whether it counts as locked."""
    if "lock_typical" not in values:
        return False, "loop at tt: NOT MEASURED (no lock_typical figure)"
    value, _, where = values["lock_typical"]
    if value != 1.0:
        return False, f"loop at {where}: NOT LOCKED (lock_typical {value:g})"
    parts = []
    for row, label in (("one_period", "line"), ("clk90_error", "CLK90 error"), ("power", "power")):
        if row in values:
            figure, unit, _ = values[row]
            parts.append(f"{label} {figure:.4g} {unit}".rstrip())
    return True, f"loop at {where}: LOCKED" + (f" ({', '.join(parts)})" if parts else "")


def main(folder):
    try:
        values = read_values(folder)
    except ReportError as error:
        print(f"main: {error}")
        return 1
    table = Path(folder) / "spec" / "table.md"
    if table.is_file():
        print(table.read_text().rstrip())
    locked, line = verdict(values)
    print(f"main: {line}")
    return 0 if locked else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1]))
