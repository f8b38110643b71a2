#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset_test.py : reset test of dll_logic under Icarus
# ------------------------------------------------------------------------------
"""Usage: reset_test.py FOLDER   (the compiled image and logs go to FOLDER)"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "reset_test.sv"
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in
           ("dll_logic", "dll_regs", "dll_ctrl", "dll_reset_sync", "dll_tdc_encode")]
RESULT = re.compile(r"^reset_unknown_outputs = (\d+)$", re.M)


class ResetError(RuntimeError):
    pass


def run(folder, sources=SOURCES):
    """Unknown output bits after reset, the worst of both presets."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
                               str(BENCH)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetError("iverilog: " + compiled.stderr.strip()[-500:])
    worst = 0
    for preset in (0, 1):
        result = subprocess.run(["vvp", "-n", str(image), f"+preset_high={preset}"],
                                capture_output=True, text=True, timeout=300)
        (folder / f"reset_test_{preset}.log").write_text(result.stdout + result.stderr)
        found = RESULT.findall(result.stdout)
        if result.returncode != 0 or len(found) != 1:
            raise ResetError(f"preset_high={preset}: no result line (vvp exit "
                             f"{result.returncode})")
        worst = max(worst, int(found[0]))
    return worst


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        unknown = run(argv[1])
    except (ResetError, subprocess.TimeoutExpired) as error:
        print(f"reset_test: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {unknown}")
    return 1 if unknown else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
