# ------------------------------------------------------------------------------
# fpc.py : fine-per-coarse carry setting from TDC code and frequency
# ------------------------------------------------------------------------------
"""Software sets the FPC register once the TDC pass has loaded the coarse
code. `fpc(tdc_code, frequency)` is the rule, read from the table in
fpc_table.json, which `python3 -m model.fpc FIT ...` generates from the
analog models fitted at the three corners."""

import json
import sys
from pathlib import Path

from model.analog import COARSE_CODES, FINE_CODES, Analog
from model.control import tdc_encode

TABLE = Path(__file__).resolve().parent / "fpc_table.json"
FPC_RANGE = range(1, FINE_CODES)
FPC_DEFAULT = 22
LOW_MHZ = 400
HIGH_MHZ = 533
GRID_MHZ = 1


class FpcError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Carry jumps
# ------------------------------------------------------------------------------

def jumps(analog, coarse, fpc):
    """Line moves at the carries between `coarse` and `coarse + 1`, in fine
    steps of the line at `coarse`: up from coarse/31 and down from
    coarse+1/0. A carry that matched the coarse step would move one step."""
    if not 0 <= coarse < COARSE_CODES - 1:
        raise FpcError(f"no carry above coarse {coarse}")
    if fpc not in FPC_RANGE:
        raise FpcError(f"FPC {fpc} is outside 1 to {FINE_CODES - 1}")
    step = analog.fine_step(coarse)
    if not step > 0:
        raise FpcError(f"the fine step at coarse {coarse} is not positive")
    top = FINE_CODES - 1
    up = (analog.line_delay(coarse + 1, FINE_CODES - fpc)
          - analog.line_delay(coarse, top)) / step
    down = (analog.line_delay(coarse, max(0, fpc - 1))
            - analog.line_delay(coarse + 1, 0)) / step
    return up, down


def worst_jump(analog, coarse, fpc):
    return max(abs(move) for move in jumps(analog, coarse, fpc))


def mismatch(analog, coarse, fpc):
    """How far the carries stray from the single fine step they replace."""
    up, down = jumps(analog, coarse, fpc)
    return max(abs(up - 1), abs(down + 1))


def best_fpc(analogs, coarse_codes):
    """The FPC whose largest carry move over the models and their
    boundaries is smallest, and of those the one whose carries stray least
    from the step they replace; analogs and coarse_codes are paired lists.

    The line's coarse step alternates between odd and even codes, so one
    FPC cannot match both boundaries of a TDC code, and the rule holds the
    larger move down rather than matching one boundary exactly."""
    if not analogs or len(analogs) != len(coarse_codes):
        raise FpcError("one boundary a model is needed")
    pairs = list(zip(analogs, coarse_codes))
    return min(FPC_RANGE, key=lambda fpc: (
        round(max(worst_jump(analog, coarse, fpc) for analog, coarse in pairs), 6),
        max(mismatch(analog, coarse, fpc) for analog, coarse in pairs)))


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def tdc_code(analog, period):
    """Coarse code that the TDC pass loads, None when out of range."""
    code, underflow, overflow = tdc_encode(analog.tdc_taps(period))
    return None if underflow or overflow else code


def boundaries(analog, period):
    """Lower coarse codes of the carries that the loop can make in lock at a
    period: the one below the TDC code, where drift carries down from fine
    0, and the one above it, where drift carries up from fine 31."""
    code = tdc_code(analog, period)
    if code is None:
        return []
    return [coarse for coarse in (code - 1, code) if 0 <= coarse < COARSE_CODES - 1]


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def build_table(analogs, low=LOW_MHZ, high=HIGH_MHZ, grid=GRID_MHZ):
    """Rows (tdc_code, low_mhz, high_mhz, fpc) over the frequency range. At
    each grid frequency every model gives a TDC code and its boundaries, and
    the models that share a TDC code share the FPC that suits them all."""
    cells = {}
    for mhz in range(low, high + 1, grid):
        period = 1e-6 / mhz
        for analog in analogs:
            code = tdc_code(analog, period)
            for coarse in boundaries(analog, period):
                cells.setdefault((code, mhz), []).append((analog, coarse))
    rows = []
    for (code, mhz), pairs in sorted(cells.items()):
        fpc = best_fpc([a for a, _ in pairs], [c for _, c in pairs])
        if rows and rows[-1][0] == code and rows[-1][3] == fpc and rows[-1][2] == mhz - grid:
            rows[-1][2] = mhz
        else:
            rows.append([code, mhz, mhz, fpc])
    return [tuple(row) for row in rows]


def load_table(path=TABLE):
    try:
        data = json.loads(Path(path).read_text())
        rows = [tuple(int(value) for value in row) for row in data["rows"]]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FpcError(f"no FPC table in {path}: {error}") from error
    if not rows or any(len(row) != 4 for row in rows):
        raise FpcError(f"{path}: rows are tdc_code, low_mhz, high_mhz, fpc")
    return rows


def fpc(tdc_code, frequency, rows=None):
    """FPC for a TDC code at a reference frequency (Hz): the row of that code
    whose band holds the frequency, else the nearest band of that code."""
    rows = load_table() if rows is None else rows
    mhz = frequency / 1e6
    mine = [row for row in rows if row[0] == tdc_code]
    if not mine:
        return FPC_DEFAULT
    return min(mine, key=lambda row: max(row[1] - mhz, mhz - row[2], 0.0))[3]


def write_table(rows, sources, path=TABLE):
    data = {"generated": "by python3 -m model.fpc from the analog models "
                         + ", ".join(sources) + "; do not edit",
            "columns": ["tdc_code", "low_mhz", "high_mhz", "fpc"],
            "rows": [list(row) for row in rows]}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def main(paths):
    if not paths:
        raise SystemExit("usage: python3 -m model.fpc FIT.json ...")
    analogs = [Analog.from_json(path) for path in paths]
    rows = build_table(analogs)
    write_table(rows, [f"{a.corner} ({Path(p).name})" for a, p in zip(analogs, paths)])
    for row in rows:
        print("tdc %d  %d to %d MHz  fpc %d" % row)


if __name__ == "__main__":
    main(sys.argv[1:])
