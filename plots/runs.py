# ------------------------------------------------------------------------------
# runs.py : name of the run behind a figure
# ------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.M)


class RunError(ValueError):
    pass


def git(folder, *arguments):
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RunError(f"{folder}: not inside a git checkout, so the run has no name")
    return result.stdout.strip()


def commit_of(path):
    """Short commit of the checkout that holds `path`, marked when it has changes."""
    path = Path(path).resolve()
    folder = path if path.is_dir() else path.parent
    commit = git(folder, "rev-parse", "--short", "HEAD")
    dirty = subprocess.run(["git", "-C", str(folder), "status", "--porcelain",
                            "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return commit + (" with changes" if dirty else "")


def where(path):
    """The path from the top of its checkout."""
    path = Path(path).resolve()
    top = Path(git(path if path.is_dir() else path.parent, "rev-parse", "--show-toplevel"))
    return str(path.relative_to(top.resolve()))


def netlist_kind(folder):
    """Schematic, or schematic with the blocks that signoff extracted, from
    the netlist that signoff wrote into the run folder."""
    netlist = Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise RunError(f"{folder}: no cells.spice, so the netlist of the run is unknown")
    extracted = EXTRACTED.findall(netlist.read_text())
    if not extracted:
        return "schematic"
    return "schematic with the extracted " + ", ".join(extracted)


def name(path, kind):
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path}: no such run")
    return f"{where(path)} at {commit_of(path)}, {kind}"
