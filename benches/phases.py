# ------------------------------------------------------------------------------
# phases.py : phase spacing of the four cells under mismatch
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import line  # noqa: E402
from sim import cost, spice, waves  # noqa: E402

FREQUENCY = 533e6
SEARCH_SPAN = 1

# The loop bench holds 2/12 and 2/13 at tt with the extracted fine unit (3/6
# and 3/7 on its schematic, where every sample of the first run of this bench
# found one of them, doc/notes/phases.rst), so a sample sweeps three codes
# around 2/12 and moves its sweep only where they miss the period. Other
# corners start from the cell deck estimate.
TYPICAL_START = {"tt": (2, 12)}
SWEEP_UNITS = 1


def spacing_errors(delays):
    """Each cell's delay less the mean of the four."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (4,) or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise line.MeasureError("spacing needs four positive cell delays")
    return delays - np.mean(delays)


def mismatch_seed(header, seed):
    """The sample's seed, after checking that the header draws mismatch for it.
    No seed means a nominal run."""
    if not seed:
        return None
    text = Path(header).read_text(errors="replace")
    if not re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\b", text):
        raise spice.SimError(f"sample {seed}: {header} does not switch mismatch on")
    if not re.search(rf"(?im)^\.option\s+seed\s*=\s*{int(seed)}\b", text):
        raise spice.SimError(f"sample {seed}: {header} does not set seed {seed}")
    return int(seed)


def main():
    where = spice.corner()
    meter = cost.Meter()
    seed = mismatch_seed(where.header, os.environ.get("SIGNOFF_SEED", ""))
    start = TYPICAL_START.get(where.name) if (where.vdd, where.temp) == (1.8, 27) else None
    found = line.search_codes(where, (FREQUENCY,), "phases", SWEEP_UNITS, SEARCH_SPAN, meter,
                              start and {FREQUENCY: start})[FREQUENCY]
    coarse, fine = found["code"]
    rise = spacing_errors(found["rise"])
    print(f"# {'sample ' + str(seed) if seed else 'nominal run'}: lock code {coarse}/{fine}, "
          f"line delay {np.sum(found['rise']) * 1e12:.2f} ps, rising cell delays "
          + ", ".join(f"{value * 1e12:.2f}" for value in found["rise"]) + " ps")
    print(meter.line())
    figures = {f"spacing_err_{k + 1}_ps": rise[k] * 1e12 for k in range(4)}
    figures["line_delay_ps"] = np.sum(found["rise"]) * 1e12
    figures["lock_coarse"] = coarse
    figures["lock_fine"] = fine
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, waves.WaveError, line.MeasureError, cost.CostError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
