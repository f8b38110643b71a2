#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# synth.py : synthesis of dll_logic on sky130_fd_sc_hd
# ------------------------------------------------------------------------------
"""Usage: synth.py FOLDER SOURCE...   (netlist, script, log and stat go to FOLDER)"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import memory  # noqa: E402

TOP = "dll_logic"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# power-gating, probe and clock-gate cells are kept out of the control logic
DONT_USE = ["*lpflow*", "*probe*", "*dlclkp*", "*sdlclkp*"]

LATCH = re.compile(r"sky130_fd_sc_hd__(dl|sdl|lpflow_inputisolatch)")
UNDRIVEN = re.compile(r"Warning: Wire (\S+) .*(used but has no driver|is undriven)")
UNKNOWN = re.compile(r"assign (.+?) = \d+'[bh]x+;|\.(\w+)\(\d+'[bh]x+\)")
PROBLEMS = re.compile(r"Found and reported (\d+) problems")


class SynthError(RuntimeError):
    pass


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SynthError("PDK_ROOT is not set")
    path = Path(root) / LIBERTY
    if not path.is_file():
        raise SynthError(f"no Liberty file {path}")
    return path


def script(sources, top, library, netlist, stat):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {library}",
        f"read_slang {' '.join(str(source) for source in sources)} --top {top}",
        f"synth -top {top} -flatten",
        "tee -o generic_latches.txt select -count t:$_DLATCH* t:$_DLATCHSR* t:$_SR_*",
        f"dfflibmap -liberty {library} {dont_use}",
        f"abc -liberty {library} {dont_use}",
        "opt_clean -purge",
        "check",
        f"tee -q -o {stat} stat -json -liberty {library}",
        f"write_verilog -noattr {netlist}",
        ""])


def run(folder, sources, top=TOP, library=None):
    """Synthesises `top` and returns its log with the netlist after it, the
    stat report and the count of generic latches."""
    if shutil.which("yosys") is None:
        raise SynthError("yosys is not installed")
    library = library or liberty()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise SynthError("missing sources: " + ", ".join(missing))
    netlist = folder / f"{top}.v"
    stat = folder / "stat.json"
    for path in (netlist, stat, folder / "generic_latches.txt"):
        path.unlink(missing_ok=True)
    (folder / "synth.ys").write_text(script([Path(s).resolve() for s in sources], top,
                                            library, netlist.name, stat.name))
    result = memory.run(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], cwd=folder,
                        capture_output=True, text=True, timeout=600)
    log = (folder / "synth.log").read_text(errors="replace") if (folder / "synth.log").is_file() \
        else ""
    if result.returncode != 0:
        raise SynthError(f"yosys exit {result.returncode}: "
                         + (result.stderr or result.stdout).strip()[-500:])
    if not stat.is_file() or not netlist.is_file():
        raise SynthError("yosys wrote no netlist or stat report")
    return (log + netlist.read_text(), json.loads(stat.read_text()),
            (folder / "generic_latches.txt").read_text())


def figures(log, stat, generic_latches, top=TOP):
    """Cells, area and the problems that fail synthesis."""
    module = stat.get("modules", {}).get(f"\\{top}") or stat.get("modules", {}).get(top)
    if module is None:
        raise SynthError(f"stat report has no module {top}")
    by_type = module.get("num_cells_by_type")
    if by_type is None or "area" not in module or "num_cells" not in module:
        raise SynthError("stat report lacks cells or area")
    counted = re.search(r"(\d+) objects", generic_latches)
    checks = PROBLEMS.findall(log)
    if counted is None or not checks:
        raise SynthError("log lacks the latch count or the check pass")
    # Yosys ties a net that nothing drives to x, so those count as undriven
    latches = max(int(counted.group(1)), sum(count for cell, count in by_type.items()
                                             if LATCH.match(cell)))
    undriven = sorted(set(match.group(1) for match in UNDRIVEN.finditer(log))
                      | set(match.group(1) or match.group(2) for match in UNKNOWN.finditer(log)))
    flops = sum(count for cell, count in by_type.items()
                if re.match(r"sky130_fd_sc_hd__(df|edf|sdf)", cell))
    return {"cells": int(module["num_cells"]), "area_um2": float(module["area"]),
            "flops": flops, "latches": latches, "undriven": len(undriven),
            "check_problems": int(checks[-1]), "undriven_nets": undriven}


def problems(values):
    found = []
    if values["latches"]:
        found.append(f"{values['latches']} latches")
    if values["undriven"]:
        found.append("undriven nets: " + ", ".join(values["undriven_nets"][:5]))
    if values["check_problems"]:
        found.append(f"{values['check_problems']} problems in the check pass")
    return found


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        log, stat, generic = run(argv[1], argv[2:])
        values = figures(log, stat, generic)
    except (SynthError, subprocess.TimeoutExpired, json.JSONDecodeError) as error:
        print(f"synth: FAIL: {error}", file=sys.stderr)
        return 1
    for key in ("cells", "area_um2", "flops", "latches", "undriven"):
        print(f"synth_{key} = {values[key]:.6g}")
    found = problems(values)
    if found:
        print("synth: FAIL: " + "; ".join(found), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
