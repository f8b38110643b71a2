# ------------------------------------------------------------------------------
# halfstep.py : a bench at a fraction of its steps, outside signoff
# ------------------------------------------------------------------------------
"""Usage: halfstep.py BENCH CORNER RUN_FOLDER [SCALE]

Runs the bench's main() with its steps times SCALE (0.5 unless given) on the
header and netlist that `signoff sim ... --out RUN_FOLDER` wrote, one ngspice
run at a time, in build/halfstep/BENCH_CORNER."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from studies import outside  # noqa: E402


def main(bench, corner, run, scale="0.5"):
    scale = float(scale)
    source = Path(run) / "spec" / bench / corner
    folder = outside.ROOT / "build" / ("halfstep" if scale == 0.5 else f"scale_{scale:g}") / f"{bench}_{corner}"
    spice = outside.prepare(folder, corner, (source / "header.spice").read_text(),
                            (source / "cells.spice").read_text())
    if bench == "powerup":
        from benches import powerup as module
        module.STEP *= scale
        steps = [module.STEP]
    elif bench == "tdc":
        spice.COUNT_STEP *= scale
        from benches import tdc as module
        steps = [spice.COUNT_STEP]
    elif bench == "codereg":
        from benches import codereg as module
        module.QUARTER_STEP *= scale
        module.SWEEP_STEP *= scale
        steps = [module.QUARTER_STEP, module.SWEEP_STEP]
    else:
        sys.exit(f"no half-step rule for {bench}")
    print("# steps", " ".join(f"{step * 1e12:g} ps" for step in steps), "header", source, flush=True)
    outside.run(module)


if __name__ == "__main__":
    main(*sys.argv[1:5])
