# ------------------------------------------------------------------------------
# halfstep.py : a bench at a fraction of its steps, outside signoff
# ------------------------------------------------------------------------------
"""Usage: halfstep.py BENCH CORNER RUN_FOLDER [SCALE]

Runs the bench's main() with its steps times SCALE (0.5 unless given) on the
header and netlist that `signoff sim ... --out RUN_FOLDER` wrote, one ngspice
run at a time, in build/halfstep/BENCH_CORNER."""
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
bench, corner, run = sys.argv[1], sys.argv[2], Path(sys.argv[3])
scale = float(sys.argv[4]) if len(sys.argv) > 4 else 0.5
source = run / "spec" / bench / corner
folder = ROOT / "build" / ("halfstep" if scale == 0.5 else f"scale_{scale:g}") / f"{bench}_{corner}"
if folder.exists():
    shutil.rmtree(folder)
folder.mkdir(parents=True)
for name in ("header.spice", "cells.spice"):
    shutil.copy(source / name, folder / name)
header = (folder / "header.spice").read_text()
vdd = next(line.split("=")[1] for line in header.splitlines() if line.startswith(".param vdd="))
temp = next(line.split()[1] for line in header.splitlines() if line.startswith(".temp "))
os.environ.update(SIGNOFF_CORNER=corner, SIGNOFF_VDD=vdd.strip(), SIGNOFF_TEMP=temp,
                  SIGNOFF_HEADER=str(folder / "header.spice"),
                  SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                  SIGNOFF_SEED="1")

import spice

# one ngspice run at a time
run_jobs = spice.run_jobs
spice.run_jobs = lambda *args, **keys: run_jobs(*args, **dict(keys, limit=1))

if bench == "powerup":
    import powerup as module
    module.STEP = module.STEP * scale
elif bench == "tdc":
    spice.COUNT_STEP = spice.COUNT_STEP * scale
    import tdc as module
elif bench == "codereg":
    import codereg as module
    module.QUARTER_STEP *= scale
    module.SWEEP_STEP *= scale
else:
    sys.exit(f"no half-step rule for {bench}")
steps = {"powerup": lambda: [module.STEP], "tdc": lambda: [spice.COUNT_STEP],
         "codereg": lambda: [module.QUARTER_STEP, module.SWEEP_STEP]}[bench]()
print("# steps", " ".join(f"{s * 1e12:g} ps" for s in steps), "header", source, flush=True)
begin = time.time()
os.chdir(ROOT)
module.main()
print(f"# wall {time.time() - begin:.0f} s")
