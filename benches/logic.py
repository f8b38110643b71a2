#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py : cocotb logic bench around the model and the reset test
# ------------------------------------------------------------------------------
"""Usage: logic.py [FOLDER [MODEL]]   (runs go to FOLDER, else $SIGNOFF_DIR;
the analog model is MODEL, else model/tt_table.json)"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "tb"))
import logic_run  # noqa: E402
import reset_test  # noqa: E402
from model.analog import Analog, AnalogError  # noqa: E402

TABLE = ROOT / "model" / "tt_table.json"


class BenchError(RuntimeError):
    pass


def run_cases(folder, table=TABLE, cases=None, sources=logic_run.SOURCES):
    """One record a case of the cocotb bench around the analog model."""
    try:
        Analog.from_json(table)
    except AnalogError as error:
        raise BenchError(f"analog model: {error}") from error
    try:
        simulator = logic_run.build(folder, sources)
        return logic_run.run(folder, simulator, cases or logic_run.CASES, table)
    except logic_run.RunError as error:
        raise BenchError(str(error)) from error


def failures(records, cases=None):
    """Failing cases; a case with no record fails."""
    found = {record["case"]: record for record in records}
    return [case for case in (cases or logic_run.CASES)
            if case not in found or found[case]["failures"]]


def describe(record):
    figures = ", ".join(f"{key} {value}" for key, value in record.get("figures", {}).items())
    verdict = "pass" if not record["failures"] else "FAIL: " + "; ".join(record["failures"])
    return f"# {record['case']}: {verdict}" + (f" ({figures})" if figures else "")


def main(argv):
    where = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not where or len(argv) > 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(where).resolve()
    table = Path(argv[2]).resolve() if len(argv) > 2 else TABLE
    try:
        records = run_cases(folder / "cases", table)
        unknown = reset_test.run(folder / "reset")
    except (BenchError, reset_test.ResetError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for record in records:
        print(describe(record))
    print(f"# cases around the analog model of {table} under Icarus; the reset test from both "
          "presets")
    print(f"failures = {len(failures(records))}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
