# ------------------------------------------------------------------------------
# outside.py : a bench at a crossing, outside signoff
# ------------------------------------------------------------------------------
"""Usage: outside.py BENCH CORNER HEADER NETLIST [REGISTER_NETLIST]

Runs the bench's main() at its own steps on a header that signoff wrote for
the crossing (the cell bench's crossing run) and the netlist of a signoff run
of the bench, one ngspice run at a time, in build/crossings/outside. For the
update bench the code register subcircuits are taken from REGISTER_NETLIST."""
import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

REGISTERS = re.compile(r"(?ims)^\.subckt dll_codereg_bit\b.*?^\.ends[^\n]*\n.*?"
                       r"^\.subckt dll_codereg\b.*?^\.ends[^\n]*\n")


def prepare(folder, corner, header, netlist):
    """A fresh run folder with the header and netlist, and the environment
    that signoff gives a command bench, with one ngspice run at a time."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    lines = header.splitlines()
    vdd = next(line.split("=")[1] for line in lines if line.startswith(".param vdd="))
    temp = next(line.split()[1] for line in lines if line.startswith(".temp "))
    os.environ.update(SIGNOFF_CORNER=corner, SIGNOFF_VDD=vdd.strip(), SIGNOFF_TEMP=temp,
                      SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                      SIGNOFF_SEED="1")
    from sim import spice
    run_jobs = spice.run_jobs
    spice.run_jobs = lambda *args, **keys: run_jobs(*args, **dict(keys, limit=1))
    return spice


def run(module):
    begin = time.time()
    os.chdir(ROOT)
    module.main()
    print(f"# wall {time.time() - begin:.0f} s")


def main(bench, corner, header_path, netlist_path, registers=None):
    netlist = Path(netlist_path).read_text()
    if registers:
        found = REGISTERS.search(Path(registers).read_text())
        if not found:
            sys.exit(f"no dll_codereg subcircuits in {registers}")
        netlist += "\n" + found.group(0)
    folder = ROOT / "build" / "crossings" / "outside" / f"{bench}_{corner}"
    prepare(folder, corner, Path(header_path).read_text(), netlist)
    print("# header", folder / "header.spice", flush=True)
    run(__import__(bench))


if __name__ == "__main__":
    main(*sys.argv[1:6])
