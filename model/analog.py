# ------------------------------------------------------------------------------
# analog.py : analog side of the loop fitted at one corner
# ------------------------------------------------------------------------------
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

COARSE_CODES = 10
FINE_CODES = 32
TAPS = 11


class AnalogError(ValueError):
    pass


def _table(values, name):
    table = np.asarray(values, dtype=float)
    if table.shape != (COARSE_CODES, FINE_CODES):
        raise AnalogError(f"{name} must be {COARSE_CODES} x {FINE_CODES} delays, "
                          f"not {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise AnalogError(f"{name} holds a delay that is not a positive number")
    return table


@dataclass
class Analog:
    """Line, TDC, detector and divider of one corner, in seconds.

    rise[c][f] and fall[c][f] are the CLK0 to CLK360 delays of the line for
    rising and falling edges. Tap k of the TDC reads set when the period is
    longer than tap_bounds[k]. The detector reads early when CLK360 leads
    CLK0 by more than the offset, or the opposite with a sign of -1. The
    cells in new_cells (numbered 1 to 4) already carry a new code on the
    CLK0 edge for which the code registers copy it, the master having shut
    at CLK360 rising of the edge before."""

    corner: str
    rise: np.ndarray
    fall: np.ndarray
    tap_bounds: np.ndarray
    detector_offset: float
    detector_sign: int
    divider_delay: float
    divider_fall_delay: float
    early_delay: float
    new_cells: tuple = (3, 4)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.rise = _table(self.rise, "rise")
        self.fall = _table(self.fall, "fall")
        bounds = np.asarray(self.tap_bounds, dtype=float)
        if bounds.shape != (TAPS,) or not np.all(np.isfinite(bounds)):
            raise AnalogError(f"tap_bounds must be {TAPS} finite times")
        if np.any(np.diff(bounds) <= 0):
            raise AnalogError("tap bounds must rise with the tap")
        self.tap_bounds = bounds
        if self.detector_sign not in (1, -1):
            raise AnalogError(f"detector sign is 1 or -1, not {self.detector_sign!r}")
        for name in ("detector_offset", "divider_delay", "divider_fall_delay", "early_delay"):
            value = getattr(self, name)
            if isinstance(value, bool) or not np.isfinite(float(value)):
                raise AnalogError(f"{name} is not a number")
            setattr(self, name, float(value))
        for name in ("divider_delay", "divider_fall_delay", "early_delay"):
            if getattr(self, name) <= 0:
                raise AnalogError(f"{name} must be positive")
        try:
            cells = tuple(sorted(int(cell) for cell in self.new_cells))
        except (TypeError, ValueError):
            raise AnalogError(f"new_cells {self.new_cells!r} is not a list of cells") from None
        if len(set(cells)) != len(cells) or not set(cells) <= {1, 2, 3, 4}:
            raise AnalogError(f"new_cells {self.new_cells!r} are not cells 1 to 4")
        self.new_cells = cells

    # --------------------------------------------------------------------------
    # Line
    # --------------------------------------------------------------------------

    def line_delay(self, coarse, fine, edge="rise"):
        """CLK0 to CLK360 through the four cells at one code."""
        if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
            raise AnalogError(f"code {coarse}/{fine} is outside the line")
        table = {"rise": self.rise, "fall": self.fall}[edge]
        return float(table[coarse, fine])

    def cell_delay(self, coarse, fine, edge="rise"):
        """One of the four cells, a quarter of the line."""
        return self.line_delay(coarse, fine, edge) / 4

    def fine_step(self, coarse):
        """Mean fine step of the line at one coarse code."""
        return float(self.rise[coarse, -1] - self.rise[coarse, 0]) / (FINE_CODES - 1)

    # --------------------------------------------------------------------------
    # Detector and TDC
    # --------------------------------------------------------------------------

    def decide(self, phase_error):
        """Decision for CLK360 arriving phase_error after CLK0 (s)."""
        ahead = phase_error < self.detector_offset
        return int(ahead) if self.detector_sign > 0 else int(not ahead)

    def early(self, coarse, fine, period):
        """Decision at a held code."""
        return self.decide(self.line_delay(coarse, fine) - period)

    def tdc_taps(self, period):
        """11-bit tap word of one pass, bit k for tap k."""
        if not period > 0:
            raise AnalogError(f"period {period} is not positive")
        return sum(1 << k for k, bound in enumerate(self.tap_bounds) if period > bound)

    # --------------------------------------------------------------------------
    # Storage
    # --------------------------------------------------------------------------

    def to_dict(self):
        return {
            "corner": self.corner,
            "unit": "s",
            "rise": self.rise.tolist(),
            "fall": self.fall.tolist(),
            "tap_bounds": self.tap_bounds.tolist(),
            "detector_offset": self.detector_offset,
            "detector_sign": self.detector_sign,
            "divider_delay": self.divider_delay,
            "divider_fall_delay": self.divider_fall_delay,
            "early_delay": self.early_delay,
            "new_cells": list(self.new_cells),
            "notes": self.notes,
        }

    def to_json(self, path, header=None):
        data = {"generated": header} if header else {}
        data.update(self.to_dict())
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(corner=str(data["corner"]), rise=data["rise"], fall=data["fall"],
                       tap_bounds=data["tap_bounds"],
                       detector_offset=data["detector_offset"],
                       detector_sign=data["detector_sign"],
                       divider_delay=data["divider_delay"],
                       divider_fall_delay=data["divider_fall_delay"],
                       early_delay=data["early_delay"], new_cells=data["new_cells"],
                       notes=dict(data.get("notes", {})))
        except KeyError as error:
            raise AnalogError(f"analog model lacks {error.args[0]}") from error
        except (TypeError, ValueError) as error:
            raise AnalogError(f"analog model is garbled: {error}") from error

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except OSError as error:
            raise AnalogError(f"no analog model {path}: {error}") from error
        except json.JSONDecodeError as error:
            raise AnalogError(f"{path} is not JSON: {error}") from error
        if not isinstance(data, dict):
            raise AnalogError(f"{path} does not hold one analog model")
        return cls.from_dict(data)


# ------------------------------------------------------------------------------
# Stand-ins between corners
# ------------------------------------------------------------------------------

def blend(first, second, weight):
    """Stand-in model between two fits, weight 0 on the first and 1 on the
    second: every delay and time mixed linearly, detector sign and new cells
    of the second. It is no fit of any corner."""
    weight = float(weight)
    if not 0.0 <= weight <= 1.0:
        raise AnalogError(f"blend weight {weight} is outside 0 to 1")
    if first.detector_sign != second.detector_sign:
        raise AnalogError("the two models have detectors of opposite sign")

    def mix(name):
        return (1.0 - weight) * getattr(first, name) + weight * getattr(second, name)

    return Analog(corner=f"{first.corner}-{second.corner}@{weight:g}", rise=mix("rise"),
                  fall=mix("fall"), tap_bounds=mix("tap_bounds"),
                  detector_offset=mix("detector_offset"), detector_sign=second.detector_sign,
                  divider_delay=mix("divider_delay"),
                  divider_fall_delay=mix("divider_fall_delay"), early_delay=mix("early_delay"),
                  new_cells=second.new_cells)


# ------------------------------------------------------------------------------
# Table for the benches without a corner
# ------------------------------------------------------------------------------

def main(arguments):
    """python3 -m model.analog FIT.json OUT.json: the fit of a model bench
    run, rewritten as a generated table."""
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m model.analog FIT.json OUT.json")
    source, target = arguments
    analog = Analog.from_json(source)
    analog.to_json(target, header=f"by make model-table from the {analog.corner} fit of "
                                  "signoff sim signoff/dll.toml model; do not edit")


if __name__ == "__main__":
    main(sys.argv[1:])
