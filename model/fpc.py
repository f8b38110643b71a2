# ------------------------------------------------------------------------------
# fpc.py : fine-per-coarse carry setting from TDC code and frequency
# ------------------------------------------------------------------------------
"""Software sets the FPC register once the TDC pass has loaded the coarse
code. The register holds two fields, FPC_EVEN for the carries across the
boundaries above even coarse codes and FPC_ODD for those above odd ones.
`fpc(tdc_code, frequency)` is the rule and gives the pair, read from the
table in fpc_table.json, which `python3 -m model.fpc FIT ...` generates
from the analog models fitted at the three corners and the stand-ins
between the first of them and each other one."""

import json
import sys
from pathlib import Path

from model.analog import COARSE_CODES, FINE_CODES, Analog, blend
from model.control import tdc_encode

TABLE = Path(__file__).resolve().parent / "fpc_table.json"
FPC_RANGE = range(1, FINE_CODES)
FPC_DEFAULT = (22, 22)
PARITIES = (0, 1)
COLUMNS = ["tdc_code", "low_mhz", "high_mhz", "fpc_even", "fpc_odd"]
# The table spans more than the 400 to 533 MHz of the specification, so that a
# part faster or slower than the fitted corners still finds a row of its own
# TDC code, and codes shared by two corners can be interpolated between them.
LOW_MHZ = 300
HIGH_MHZ = 760
GRID_MHZ = 1

# A part between two corners reads the same TDC code at some frequency as
# parts nearer either corner, so the minimax of each cell takes stand-ins
# blended from the typical fit and each other fit at these weights.
STAND_IN_WEIGHTS = tuple(k / 10 for k in range(1, 10))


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
    The rule calls it once for the even boundaries and once for the odd."""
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


def parity_boundaries(analog, period):
    """Boundaries of each parity that set its FPC field at a period: those
    of boundaries(), and for a parity with none there (a TDC code at an end
    of the line) the nearest boundary of that parity further in."""
    code = tdc_code(analog, period)
    if code is None:
        return {}
    near = boundaries(analog, period)
    chosen = {}
    for parity in PARITIES:
        mine = [coarse for coarse in near if coarse % 2 == parity]
        if not mine:
            inside = [coarse for coarse in range(COARSE_CODES - 1) if coarse % 2 == parity]
            mine = [min(inside, key=lambda coarse: abs(coarse - code))]
        chosen[parity] = mine
    return chosen


def best_pair(pairs):
    """(FPC_EVEN, FPC_ODD) from (analog, boundary) pairs, each field by
    best_fpc over the boundaries of its parity."""
    fields = []
    for parity in PARITIES:
        mine = [(analog, coarse) for analog, coarse in pairs if coarse % 2 == parity]
        if not mine:
            raise FpcError(f"no {'odd' if parity else 'even'} boundary to set its FPC")
        fields.append(best_fpc([analog for analog, _ in mine], [coarse for _, coarse in mine]))
    return tuple(fields)


def boundary_pairs(analog, period):
    """(analog, boundary) pairs of parity_boundaries() at a period."""
    return [(analog, coarse) for chosen in parity_boundaries(analog, period).values()
            for coarse in chosen]


def rule_pair(analogs, period):
    """(FPC_EVEN, FPC_ODD) for the models at a period, None where none of
    them gives a TDC code in range."""
    pairs = [pair for analog in analogs for pair in boundary_pairs(analog, period)]
    return best_pair(pairs) if pairs else None


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def build_table(analogs, low=LOW_MHZ, high=HIGH_MHZ, grid=GRID_MHZ):
    """Rows (tdc_code, low_mhz, high_mhz, fpc_even, fpc_odd) over the
    frequency range. At each grid frequency every model gives a TDC code and
    its boundaries, and the models that share a TDC code share the pair
    that suits them all."""
    cells = {}
    for mhz in range(low, high + 1, grid):
        period = 1e-6 / mhz
        for analog in analogs:
            pairs = boundary_pairs(analog, period)
            if pairs:
                cells.setdefault((tdc_code(analog, period), mhz), []).extend(pairs)
    rows = []
    for (code, mhz), pairs in sorted(cells.items()):
        even, odd = best_pair(pairs)
        if (rows and rows[-1][0] == code and rows[-1][3:] == [even, odd]
                and rows[-1][2] == mhz - grid):
            rows[-1][2] = mhz
        else:
            rows.append([code, mhz, mhz, even, odd])
    return [tuple(row) for row in rows]


def stand_ins(analogs, weights=STAND_IN_WEIGHTS):
    """Stand-ins between the first model and each other one."""
    if not analogs:
        raise FpcError("no analog model")
    first, *others = analogs
    return [blend(first, other, weight) for other in others for weight in weights]


def load_table(path=TABLE):
    try:
        data = json.loads(Path(path).read_text())
        rows = [tuple(int(value) for value in row) for row in data["rows"]]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FpcError(f"no FPC table in {path}: {error}") from error
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise FpcError(f"{path}: rows are " + ", ".join(COLUMNS))
    if any(not 0 < value < FINE_CODES for row in rows for value in row[3:]):
        raise FpcError(f"{path}: an FPC field is outside 1 to {FINE_CODES - 1}")
    return rows


def fpc(tdc_code, frequency, rows=None):
    """(FPC_EVEN, FPC_ODD) for a TDC code at a reference frequency (Hz): the
    row of that code whose band holds the frequency; between two bands of
    that code, each field interpolated in frequency between their nearest
    edges and rounded; else the nearest band of that code."""
    rows = load_table() if rows is None else rows
    mhz = frequency / 1e6
    mine = sorted((row for row in rows if row[0] == tdc_code), key=lambda row: row[1])
    if not mine:
        return FPC_DEFAULT
    for row in mine:
        if row[1] <= mhz <= row[2]:
            return tuple(row[3:])
    below = [row for row in mine if row[2] < mhz]
    above = [row for row in mine if row[1] > mhz]
    if below and above:
        lower, upper = below[-1], above[0]
        weight = (mhz - lower[2]) / (upper[1] - lower[2])
        return tuple(int(round(a + (b - a) * weight)) for a, b in zip(lower[3:], upper[3:]))
    return tuple((below[-1] if below else above[0])[3:])


def write_table(rows, sources, path=TABLE):
    data = {"generated": "by python3 -m model.fpc from the analog models "
                         + ", ".join(sources) + "; do not edit",
            "columns": COLUMNS,
            "rows": [list(row) for row in rows]}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def main(paths):
    if not paths:
        raise SystemExit("usage: python3 -m model.fpc FIT.json ...")
    analogs = [Analog.from_json(path) for path in paths]
    rows = build_table(analogs + stand_ins(analogs))
    names = [f"{a.corner} ({Path(p).name})" for a, p in zip(analogs, paths)]
    weights = f"{STAND_IN_WEIGHTS[0]:g} to {STAND_IN_WEIGHTS[-1]:g}"
    write_table(rows, names + [f"stand-ins from {analogs[0].corner} to each other model at "
                               f"weights {weights}"])
    for row in rows:
        print("tdc %d  %d to %d MHz  fpc_even %d  fpc_odd %d" % row)


if __name__ == "__main__":
    main(sys.argv[1:])
