# ------------------------------------------------------------------------------
# convergence.py : solver step and option study of the timing decks
# ------------------------------------------------------------------------------
"""Runs the ten-cycle dll_core deck of the loop check and the deck of the cell
bench over maximum steps and solver options, on a frozen copy of the cells and
of the header and netlist that signoff wrote, and prints the figures of every
run with their shift against the run at half the step.

    python3 studies/convergence.py snapshot          freeze cells/ and the signoff files
    python3 studies/convergence.py run [NAME ...]    run the plan, or some of its runs
    python3 studies/convergence.py measure NAME ...  measure finished runs again
    python3 studies/convergence.py table             print what has run
"""

import argparse
import json
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import bbpd, cell, loop, rx  # noqa: E402
from sim import spice, waves  # noqa: E402

STUDY = spice.ROOT / "build" / "d1"
SNAPSHOT = STUDY / "snapshot"
RUNS = STUDY / "runs"
PARALLEL = 3

CORNERS = {"tt": (1.8, 27.0), "ss_hot": (1.71, 125.0), "ff_cold": (1.89, -40.0)}

# ten-cycle deck of the loop check: tt lock code at 533 MHz
CORE_CODE = (3, 5)

# limits the figures answer to
PERIOD_BAND = (0.95, 1.05)
JUDGED_PS = 10.0
CLK90_MAX_PS = 25.0
POWER_MAX_MW = 8.0
CELL_LIMITS = {"delay_min_ps": ("max", 430.0), "delay_max_ps": ("min", 690.0),
               "fine_step_max_ps": ("max", 12.0), "fine_range_coarse": ("min", 1.2)}
EDGE_LIMITS = {"offset_ps": 10.0, "skew_line_out_ps": 4.0, "skew_pd_line_ps": 2.0}

# a figure is converged where halving the step moves it by less than this
# share of its margin to the limit
SHARE = 0.1
TIMING = ("line_delay_ps", "phase_ps", "clk90_error_ps")


class StudyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BASE = {"method": "trap", "klu": True, "reltol": "1e-3", "bypass": "1"}


@dataclass(frozen=True)
class Setting:
    max_step: float
    changes: tuple = ()

    def options(self):
        values = dict(BASE)
        values.update(self.changes)
        words = []
        for key, value in values.items():
            if value is True:
                words.append(key)
            elif value not in (False, None):
                words.append(f"{key}={value}")
        return ".options " + " ".join(words)

    def label(self):
        changes = " ".join(f"{key}={value}" if value not in (True, False) else
                           (key if value else f"no {key}") for key, value in self.changes)
        return f"{self.max_step * 1e12:g} ps" + (f", {changes}" if changes else "")


def name_of(deck, corner, setting):
    text = f"{deck}_{corner}_{setting.max_step * 1e12:g}ps"
    for key, value in setting.changes:
        text += f"_{key}" + ("" if value is True else f"{value}" if value is not False else "off")
    return text.replace(".", "p").replace("-", "m")


STEPS = (20e-12, 10e-12, 5e-12, 2.5e-12, 1.25e-12)
EDGE_STEPS = (5e-12, 2.5e-12, 2e-12, 1.25e-12, 1e-12)
OPTION_CHANGES = ((("reltol", "2e-3"),), (("reltol", "1e-4"),), (("trtol", "1"),),
                  (("bypass", "0"),), (("method", "gear"),), (("klu", False),),
                  (("vntol", "1e-4"),), (("reltol", "2e-3"), ("vntol", "1e-4")))


def plan():
    """Runs of the study by name: (deck, corner, setting). Cost runs name a
    variant of dll_core as a fourth item."""
    runs = {}

    # maximum step
    for deck, corners in (("core", ("tt",)), ("cell", ("tt", "ss_hot"))):
        for corner in corners:
            for step in STEPS:
                setting = Setting(step)
                runs[name_of(deck, corner, setting)] = (deck, corner, setting)

    # one option at a time
    for changes in ((("method", "gear"),), (("bypass", "0"),)):
        setting = Setting(10e-12, changes)
        runs[name_of("core", "tt", setting)] = ("core", "tt", setting)
    for changes in OPTION_CHANGES:
        decks = (("cell", "tt"),) if ("klu", False) in changes else (("core", "tt"), ("cell", "tt"))
        for deck, corner in decks:
            setting = Setting(5e-12, changes)
            runs[name_of(deck, corner, setting)] = (deck, corner, setting)

    # reference without breakpoints
    for step in (10e-12, 5e-12):
        runs[name_of("smooth", "tt", Setting(step))] = ("smooth", "tt", Setting(step))
    loose = Setting(2.5e-12, (("reltol", "2e-3"), ("vntol", "1e-4")))
    runs[name_of("core", "tt", loose)] = ("core", "tt", loose)
    for step in (20e-12, 10e-12, 2.5e-12):
        setting = Setting(step, (("trtol", "1"),))
        runs[name_of("core", "tt", setting)] = ("core", "tt", setting)

    # single-edge benches
    for deck in ("bbpd", "rx"):
        for step in EDGE_STEPS:
            runs[name_of(deck, "tt", Setting(step))] = (deck, "tt", Setting(step))

    # cost of each block
    for variant in VARIANTS:
        runs[f"cost_{variant}"] = ("core", "tt", COST_SETTING, variant)
    return runs


# ------------------------------------------------------------------------------
# Cost variants of dll_core
# ------------------------------------------------------------------------------

# Each variant swaps one block of dll_core for the load it puts on its
# neighbours, or splices in changed leaf blocks: cut takes the TDC and divider
# of cells/, current every leaf and parent of cells/ as they stand, and lean
# the same core without its resting TDC but its clock pins (fit.lean_core),
# as the cycle runs of the loop check hold it. The lean_bare variants swap a
# block of that lean core. The register clock loads are the gate widths on
# clk90 (37 um) and clk180 (26 um) at about 1.8 fF/um, and for the current
# registers on clk90 (15 um), clk180 (32 um) and clk270 (8 um). CPU time
# moves with the load of the machine, so a variant is compared with a run
# made beside it (whole, whole_again, lean_again).
COST_SETTING = Setting(2.5e-12)
BARE_TDC = ["xtdc_launch clk0_aux tdc_en vss vss vcc vcc tdc_launch sky130_fd_sc_hd__dfxtp_1",
            "xtdc_strobe clk0_aux tdc_launch vss vss vcc vcc tdc_strobe sky130_fd_sc_hd__dfxtp_1"]
BARE_DIV8 = ["xdiv_stage clk0_aux vcc clk_ctrl vcc vss dll_div8_stage"]
BARE_CODEREG = ([f"xhold_a{k} d{k} vss vss vcc vcc a{k} sky130_fd_sc_hd__buf_2" for k in range(40)]
                + [f"xhold_b{k} d{k} vss vss vcc vcc b{k} sky130_fd_sc_hd__buf_2" for k in range(40)]
                + ["* register clock pins, estimate", "creg90 clk90_reg vss 65f",
                   "creg180 clk180_reg vss 47f"])
LIVE_CODEREG = (BARE_CODEREG[:80]
                + ["* register clock pins, estimate", "creg90 clk90_reg vss 27f",
                   "creg180 clk180_reg vss 58f", "creg270 clk270_reg vss 14f"])
VARIANTS = {"whole": {}, "whole_again": {}, "bare_tdc": {"xtdc": BARE_TDC},
            "bare_div8": {"xdiv": BARE_DIV8}, "bare_codereg": {"xreg": BARE_CODEREG},
            "cut": {}, "current": {}, "lean": {}, "lean_again": {},
            "lean_bare_codereg": {"xreg": LIVE_CODEREG}, "lean_bare_div8": {"xdiv": BARE_DIV8}}
CUT_CELLS = ("dll_tdc", "dll_div8")
CURRENT_CELLS = ("dll_tdc", "dll_div8", "dll_codereg")
LEAN = ("lean", "lean_again", "lean_bare_codereg", "lean_bare_div8")
LIVE_CELLS = {"cut": CUT_CELLS, "current": CURRENT_CELLS,
              **{variant: CURRENT_CELLS for variant in LEAN}}
LIVE_PARENTS = ("current",) + LEAN


def swap_instance(text, instance, lines):
    """The subcircuit text with one instance, continuation lines included,
    replaced by `lines`."""
    source = text.splitlines()
    starts = [k for k, line in enumerate(source) if line.split()[:1] == [instance]]
    if len(starts) != 1:
        raise StudyError(f"{len(starts)} instances named {instance}")
    end = starts[0] + 1
    while end < len(source) and source[end].startswith("+"):
        end += 1
    return "\n".join(source[:starts[0]] + list(lines) + source[end:]) + "\n"


def splice_subckt(netlist, name, text, add=False):
    """The netlist with every definition of subcircuit `name` replaced by the
    one in `text`. With `add`, a subcircuit that the netlist lacks is
    appended."""
    pattern = re.compile(rf"^\.subckt {re.escape(name)} .*?^\.ends[^\n]*\n", re.M | re.S | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise StudyError(f"{name}: {len(found)} definitions in the new text")
    spliced, count = pattern.subn(lambda _: found[0], netlist)
    if count == 0:
        if not add:
            raise StudyError(f"{name} is not in the netlist")
        spliced = netlist.rstrip("\n") + "\n" + found[0]
    return spliced


def variant_files(variant, snapshot, folder):
    """Netlist and dll_core of a variant, written into its run folder."""
    netlist = (snapshot / "cells.spice").read_text()
    core = (snapshot / "cells" / "dll_core.spice").read_text()
    if variant not in LEAN:
        for instance, lines in VARIANTS[variant].items():
            core = swap_instance(core, instance, lines)
    # leaf parts new since the snapshot (the TDC latch) are appended
    for name in LIVE_CELLS.get(variant, ()):
        text = (spice.ROOT / "cells" / f"{name}.spice").read_text()
        for part in re.findall(r"^\.subckt (\S+)", text, re.M):
            netlist = splice_subckt(netlist, part, text, add=True)
    folder.mkdir(parents=True, exist_ok=True)
    if variant in LIVE_PARENTS:
        core = (spice.ROOT / "cells" / "dll_core.spice").read_text()
        for parent in ("dll_cell", "dll_line"):
            shutil.copy(spice.ROOT / "cells" / f"{parent}.spice", folder / f"{parent}.spice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "dll_core.spice").write_text(core)
    return folder / "cells.spice", folder / "dll_core.spice"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def retime(text, setting):
    """The deck with its one .options line and its one .tran line set to the
    setting; the stop time and uic of the .tran line are kept."""
    lines = text.splitlines()
    options = [k for k, line in enumerate(lines) if line.lower().startswith(".options")]
    trans = [k for k, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(options) != 1 or len(trans) != 1:
        raise StudyError(f"a deck needs one .options and one .tran line, not "
                         f"{len(options)} and {len(trans)}")
    words = lines[trans[0]].split()
    if len(words) < 3:
        raise StudyError(f"unparsed .tran line: {lines[trans[0]]}")
    lines[options[0]] = setting.options()
    lines[trans[0]] = spice.tran(float(spice_number(words[2])), setting.max_step,
                                 uic="uic" in (word.lower() for word in words))
    return "\n".join(lines) + "\n"


def spice_number(word):
    """A SPICE number with an optional scale suffix, in SI units."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
              "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         word.strip().lower())
    if not found:
        raise StudyError(f"not a number: {word!r}")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


def where_for(corner, snapshot, folder):
    if corner not in CORNERS:
        raise StudyError(f"unknown corner {corner}")
    vdd, temp = CORNERS[corner]
    header = snapshot / f"header_{corner}.spice"
    netlist = snapshot / "cells.spice"
    for path in (header, netlist, snapshot / "cells"):
        if not path.exists():
            raise StudyError(f"missing {path}: make the snapshot first")
    return spice.Corner(corner, vdd, temp, header, netlist, folder)


def frozen(text, snapshot):
    """Parents read from the snapshot, not from the working cells/."""
    live = str(spice.ROOT / "cells") + "/"
    return text.replace(live, str(snapshot / "cells") + "/")


def core_deck(where, snapshot, setting, live=False, lean=False):
    """The ten-cycle deck. On the snapshot's registers (`live` false) the
    preset takes the form that their latches need."""
    text = retime(loop.cycle_deck(where, *CORE_CODE, lean=lean), setting)
    if not live:
        text = snapshot_preset(text, where.vdd)
    return frozen(text, snapshot)


def snapshot_preset(text, vdd):
    """The deck with its register preset in the form that the study's runs
    took, for the latches of the snapshot.

    The snapshot's slaves hold their bit on both s13 and s13b (s24, s24b),
    and the runs of the study preset both, so decks on those registers keep
    that form and stay equal to the runs. The preset of loop.py names the
    current registers, whose slaves have no s13 node."""
    pattern = re.compile(r"^\.ic v\(xcore\.xreg\.xbit(\d+)\.mq\)=(\S+) ")
    lines, count = [], 0
    for line in text.splitlines():
        found = pattern.match(line)
        if found:
            node = f"xcore.xreg.xbit{found.group(1)}"
            level = float(found.group(2))
            line = (f".ic v({node}.mq)={level} v({node}.mx)={vdd - level} "
                    f"v({node}.s13)={level} v({node}.s13b)={vdd - level} "
                    f"v({node}.s24)={level} v({node}.s24b)={vdd - level}")
            count += 1
        lines.append(line)
    if count != 40:
        raise StudyError(f"{count} register preset lines in the deck, 40 expected")
    return "\n".join(lines) + "\n"


def smooth_clock(text, vdd):
    """The deck with its PULSE reference replaced by a tanh square wave of the
    same period, phase and mid-edge slope, which sets no breakpoints."""
    t = loop.period()
    start = loop.QUIET + t / 4
    gain = t / (60e-12 * np.pi)
    line = (f"bclk clk_source 0 v = u(time - {start - t / 4:.6e}) * {vdd / 2} * "
            f"(1 + tanh({gain:.4f} * sin(6.283185307 * (time - {start:.6e}) / {t:.6e})))")
    lines = text.splitlines()
    found = [k for k, item in enumerate(lines) if item.startswith("vclk clk_source 0 pulse(")]
    if len(found) != 1:
        raise StudyError("the deck has no single PULSE reference")
    lines[found[0]] = line
    return "\n".join(lines) + "\n"


def cell_deck(where, snapshot, setting):
    plan_codes, starts, stop, body = cell.build(where)
    text = spice.deck(where, "* delay cell over coarse and fine codes", body, parents=["dll_cell"])
    return frozen(retime(text, setting), snapshot), (plan_codes, starts, stop)


EDGE_BENCHES = {"bbpd": bbpd, "rx": rx}


def edge_deck(deck, where, snapshot, setting, name):
    """The deck of the bbpd or rx bench, whose figures hang on single edges."""
    parents = ["dll_cell"] if deck == "rx" else []
    text = spice.deck(where, f"* {deck} bench", EDGE_BENCHES[deck].body(where, name), parents)
    return frozen(retime(text, setting), snapshot)


def with_usage(text):
    """Puts the whole run statistics of ngspice after the first run command,
    in place of a shorter rusage line there, so the log holds one set."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.strip().lower() == "run":
            if k + 1 < len(lines) and lines[k + 1].split()[:1] == ["rusage"]:
                lines[k + 1] = "rusage everything"
            else:
                lines.insert(k + 1, "rusage everything")
            return "\n".join(lines) + "\n"
    raise StudyError("the deck has no run command")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def usage(log):
    """CPU seconds of the analysis, time points, Newton iterations and
    equations from a run log."""
    found = {}
    for key, pattern in (("cpu_s", r"Total analysis time \(seconds\) = ([-+.\deE]+)"),
                         ("points", r"Accepted timepoints = (\d+)"),
                         ("rejected", r"Rejected timepoints = (\d+)"),
                         ("iterations", r"Transient iterations = (\d+)"),
                         ("equations", r"Circuit Equations = (\d+)"),
                         ("size_mb", r"Maximum ngspice program size =\s+([-+.\deE]+) MB")):
        matches = re.findall(pattern, log)
        if len(matches) != 1:
            raise StudyError(f"the run log holds {len(matches)} values of {key}, one expected")
        found[key] = float(matches[0])
    return found


def run_times(folder, name):
    """Start and end of a run in UTC, from its setup file and its log."""
    stamps = []
    for path in (folder / ".spiceinit", folder / f"{name}.log"):
        if not path.exists():
            raise StudyError(f"missing {path}")
        stamps.append(datetime.fromtimestamp(path.stat().st_mtime, timezone.utc))
    return [stamp.strftime("%Y-%m-%d %H:%M:%S") for stamp in stamps]


def core_figures(where, folder, log):
    result = loop.analyse_cycles(where, folder, log)
    return {"line_delay_ps": result["periods"] * loop.period() * 1e12,
            "phase_ps": [float(dt) * 1e12 for dt in result["dts"]],
            "clk90_error_ps": result["clk90_error_ps"],
            "power_mw": result["power_mw"]}


def cell_deck_figures(where, folder, timing):
    plan_codes, starts, stop = timing
    delays = cell.measure(where, folder, plan_codes, starts, stop)
    found = cell.cell_figures(delays)
    return {key: found[key] for key in CELL_LIMITS}


def margin(figure, value):
    """Distance of a figure to its limit, in the figure's unit. A detector
    phase answers to the edge of the judged band nearer to it."""
    value = float(value)
    if not np.isfinite(value):
        raise StudyError(f"{figure} is not a number")
    if figure == "line_delay_ps":
        period = loop.period() * 1e12
        low, high = (bound * period for bound in PERIOD_BAND)
        return min(value - low, high - value)
    if figure == "phase_ps":
        return abs(abs(value) - JUDGED_PS)
    if figure == "clk90_error_ps":
        return CLK90_MAX_PS - value
    if figure == "power_mw":
        return POWER_MAX_MW - value
    if figure in EDGE_LIMITS:
        return EDGE_LIMITS[figure] - abs(value)
    if figure in CELL_LIMITS:
        sense, limit = CELL_LIMITS[figure]
        return limit - value if sense == "max" else value - limit
    raise StudyError(f"no limit for {figure}")


def shifts(coarse, fine):
    """Largest move of each figure from one run to another, and the share of
    its margin (taken at the finer run) that the move uses. A figure given per
    cycle moves by its largest move over the cycles."""
    if set(coarse) != set(fine):
        raise StudyError("the runs give different figures")
    found = {}
    for figure in fine:
        a = np.atleast_1d(np.asarray(coarse[figure], dtype=float))
        b = np.atleast_1d(np.asarray(fine[figure], dtype=float))
        if a.shape != b.shape or a.size == 0:
            raise StudyError(f"{figure}: {a.size} values against {b.size}")
        moves = np.abs(a - b)
        room = np.array([margin(figure, value) for value in b])
        if np.any(room <= 0):
            raise StudyError(f"{figure} is past its limit at the finer run")
        worst = int(np.argmax(moves / room))
        found[figure] = (float(moves[worst]), float(moves[worst] / room[worst]))
    return found


def converged(moves, share=SHARE):
    """True where every figure moved by less than `share` of its margin."""
    if not moves:
        raise StudyError("no figures to judge")
    return all(used < share for _, used in moves.values())


def subcircuits(text):
    """Instance lines of every subcircuit in a netlist, by name, with
    continuation lines joined. A later definition replaces an earlier one."""
    found, current = {}, None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise StudyError("a .subckt line without a name")
            current = words[1]
            found[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() in "xm":
            found[current].append(words)
    return found


def device_count(text, top, multiplied=False):
    """Kit transistor instances inside subcircuit `top`, through every level.
    With `multiplied`, a kit device with m=N counts N times."""
    found = subcircuits(text)
    counts = {}

    def count(name, path):
        if name in path:
            raise StudyError(f"{name} instantiates itself")
        if name not in counts:
            if name not in found:
                raise StudyError(f"no subcircuit {name}")
            total = 0
            for words in found[name]:
                model = [word for word in words[1:] if "=" not in word][-1]
                if model.startswith("sky130_fd_pr__"):
                    factor = [word[2:] for word in words if word.lower().startswith("m=")]
                    total += int(factor[0]) if multiplied and factor else 1
                else:
                    total += count(model, path + (name,))
            counts[name] = total
        return counts[name]

    return count(top, ())


def core_devices(deck, header):
    """Simulated devices and transistors of the core instance xcore in a
    deck, through the files it includes other than the model header."""
    text = deck.read_text()
    parts = []
    for path in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        if Path(path) == Path(header):
            continue
        if not Path(path).is_file():
            raise StudyError(f"missing include {path}")
        parts.append(Path(path).read_text())
    parts.append(text)
    joined = re.sub(r"\n\+", " ", "\n".join(parts))
    tops = [line.split() for line in joined.splitlines() if line.split()[:1] == ["xcore"]]
    if len(tops) != 1:
        raise StudyError(f"{len(tops)} core instances in {deck.name}")
    model = [word for word in tops[0] if "=" not in word][-1]
    return device_count(joined, model), device_count(joined, model, multiplied=True)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def prepare(name, deck, corner, setting, snapshot, runs, variant=None):
    """Corner, deck text, window timing (cell deck) and memory of one run."""
    where = where_for(corner, snapshot, runs)
    timing, size = None, 0.0
    if variant is not None:
        netlist, core = variant_files(variant, snapshot, runs / name)
        where = spice.Corner(where.name, where.vdd, where.temp, where.header, netlist, runs)
        live = variant in LIVE_PARENTS
        text = core_deck(where, snapshot, setting, live, lean=variant in LEAN).replace(
            str(snapshot / "cells" / "dll_core.spice"), str(core))
        if live:
            text = text.replace(str(snapshot / "cells") + "/", str(runs / name) + "/")

        # the lean core is written into the deck itself, so it is swapped there
        if variant in LEAN:
            for instance, lines in VARIANTS[variant].items():
                text = swap_instance(text, instance, lines)
        if "xreg" in VARIANTS[variant]:
            text = "\n".join(line for line in text.splitlines()
                              if not line.startswith(".ic v(xcore.xreg.")) + "\n"
        size = spice.CORE_GB
    elif deck == "core":
        text, size = core_deck(where, snapshot, setting), spice.CORE_GB
    elif deck == "smooth":
        text, size = smooth_clock(core_deck(where, snapshot, setting), where.vdd), spice.CORE_GB
    elif deck == "cell":
        text, timing = cell_deck(where, snapshot, setting)
        size = 2.6 if setting.max_step < 5e-12 else 1.6
    elif deck in EDGE_BENCHES:
        text = edge_deck(deck, where, snapshot, setting, name)
    else:
        raise StudyError(f"unknown deck {deck}")
    return where, with_usage(text), timing, size


def measure_one(name, deck, corner, setting, where, timing, folder, log, variant=None, wall=None):
    """Figures and run statistics of a finished run, also written to its folder."""
    try:
        if deck in ("core", "smooth"):
            figures = core_figures(where, folder, log)
        elif deck == "cell":
            figures = cell_deck_figures(where, folder, timing)
        else:
            found = EDGE_BENCHES[deck].measure(where, folder, name)
            figures = {key: found[key] for key in EDGE_LIMITS if key in found}
        result = {"name": name, "figures": figures, **usage(log)}
        result["began"], result["ended"] = run_times(folder, name)
        if deck == "core":
            result["devices"], result["transistors"] = core_devices(folder / f"{name}.sp",
                                                                    where.header)
    except (waves.WaveError, StudyError, ValueError) as error:
        result = {"name": name, "failed": f"measure: {error}"}
    result.update({"deck": deck, "corner": corner, "variant": variant,
                   "options": setting.options(), "max_step": setting.max_step, "wall_s": wall,
                   "command": f"ngspice -b {name}.sp in {folder}"})
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def record_failure(name, deck, corner, setting, folder, error, variant=None):
    result = {"name": name, "failed": error, "deck": deck, "corner": corner,
              "variant": variant, "options": setting.options(), "max_step": setting.max_step,
              "command": f"ngspice -b {name}.sp in {folder}"}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run_one(name, deck, corner, setting, snapshot, runs, variant=None):
    where, text, timing, size = prepare(name, deck, corner, setting, snapshot, runs, variant)
    began = time.monotonic()
    try:
        folder, log = spice.simulate(where, name, text, gigabytes=size)
    except spice.SimError as error:
        return record_failure(name, deck, corner, setting, runs / name, str(error), variant)
    return measure_one(name, deck, corner, setting, where, timing, folder, log, variant,
                       time.monotonic() - began)


def remeasure(names, snapshot, runs):
    """Measures finished runs again from their folders."""
    everything = plan()
    for name in names:
        if name not in everything:
            raise StudyError(f"not in the plan: {name}")
        deck, corner, setting, *variant = everything[name]
        where, _, timing, _ = prepare(name, deck, corner, setting, snapshot, runs, *variant)
        folder = runs / name
        try:
            log = spice.finish(SimpleNamespace(wait=lambda: 0), folder, name)
        except spice.SimError as error:
            record_failure(name, deck, corner, setting, folder, str(error), *variant)
            continue
        measure_one(name, deck, corner, setting, where, timing, folder, log, *variant)


def run(names, snapshot, runs, parallel=PARALLEL):
    everything = plan()
    unknown = [name for name in names if name not in everything]
    if unknown:
        raise StudyError("not in the plan: " + ", ".join(unknown))
    chosen = names or list(everything)
    runs.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(parallel) as pool:
        futures = [pool.submit(run_one, name, *everything[name][:3], snapshot, runs,
                               *everything[name][3:]) for name in chosen]
        results = [future.result() for future in futures]
    failed = [result for result in results if "failed" in result]
    for result in failed:
        print(f"# {result['name']} failed: {result['failed']}")
    return not failed


def results(runs):
    found = {}
    for path in sorted(runs.glob("*/result.json")):
        item = json.loads(path.read_text())
        found[item["name"]] = item
    return found


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def summary(figures):
    text = []
    for key, value in figures.items():
        if isinstance(value, list):
            text.append(f"{key} {min(value):+.2f} to {max(value):+.2f}")
        else:
            text.append(f"{key} {value:.4g}")
    return ", ".join(text)


def halving_pairs(done):
    """(coarse run, run at half its step) for every pair of the plan that ran."""
    everything = plan()
    pairs = []
    for name, (deck, corner, setting, *variant) in everything.items():
        if variant:
            continue
        half = Setting(setting.max_step / 2, setting.changes)
        other = name_of(deck, corner, half)
        if other in everything and name in done and other in done:
            pairs.append((name, other))
    return pairs


def option_pairs(done):
    """(run with one option changed, run on the base options at that step)."""
    everything = plan()
    pairs = []
    for name, (deck, corner, setting, *variant) in everything.items():
        if variant or not setting.changes:
            continue
        base = name_of(deck, corner, Setting(setting.max_step))
        if name in done and base in done:
            pairs.append((name, base))
    return pairs


def core_nanoseconds():
    """Simulated time of the ten-cycle deck, ns."""
    t = loop.period()
    return (loop.QUIET + t / 4 + loop.TEN_CYCLES * t) * 1e9


# run made beside each variant, whole or lean; the TDC swap and the lean
# repeat ran beside none
BESIDE = {"bare_tdc": None, "bare_div8": "whole", "bare_codereg": "whole",
          "cut": "whole_again", "current": "whole_again", "lean": "whole_again",
          "lean_again": None, "lean_bare_codereg": "lean_again",
          "lean_bare_div8": "lean_again"}


def cost_rows(done):
    """Rate (CPU s a simulated ns) of each whole run and of each variant, with
    the share of the rate that the variant saved against the run made beside
    it. A variant of the whole deck without that run is compared with the
    study run at the cost setting, and a lean swap with none."""
    study_run = done.get(name_of("core", "tt", COST_SETTING))
    rows = []
    for variant in VARIANTS:
        item = done.get(f"cost_{variant}")
        if variant.startswith("whole"):
            if item is not None:
                rows.append((variant, item["cpu_s"] / core_nanoseconds(), None))
            continue
        if item is None:
            continue
        rate = item["cpu_s"] / core_nanoseconds()
        if BESIDE[variant] is None:
            rows.append((variant, rate, None))
            continue
        base = done.get(f"cost_{BESIDE[variant]}")
        if base is None and BESIDE[variant].startswith("whole"):
            base = study_run
        if base is not None:
            rows.append((variant, rate, 1.0 - item["cpu_s"] / base["cpu_s"]))
    if study_run is not None:
        rows.insert(0, ("whole deck, study run", study_run["cpu_s"] / core_nanoseconds(), None))
    return rows


def variant_moves(done):
    """Moves of the timing figures of each variant against the run made
    beside it, as (variant, moves). The supply power is left out,
    because a swap changes it by design."""
    found = []
    for variant, base in BESIDE.items():
        item, whole = done.get(f"cost_{variant}"), done.get(f"cost_{base}")
        if base is None or item is None or whole is None:
            continue
        moves = shifts(whole["figures"], item["figures"])
        found.append((variant, {key: move for key, move in moves.items() if key in TIMING}))
    return found


def table(runs):
    done = {name: item for name, item in results(runs).items() if "figures" in item}
    print(f"{'run':40s} {'cpu s':>8s} {'points':>8s}  figures")
    for name, item in results(runs).items():
        if "figures" not in item:
            print(f"{name:40s} failed: {item['failed']}")
            continue
        print(f"{name:40s} {item['cpu_s']:8.1f} {item['points']:8.0f}  {summary(item['figures'])}")
    for title, pairs in (("halving the step", halving_pairs(done)),
                         ("one option against the base", option_pairs(done))):
        print(f"\n# {title}: largest move and share of margin, per figure")
        for first, second in pairs:
            try:
                moves = shifts(done[first]["figures"], done[second]["figures"])
            except StudyError as error:
                print(f"{first:40s} {second:40s} {error}")
                continue
            verdict = "converged" if converged(moves) else "moves"
            print(f"{first:40s} {second:40s} {verdict:9s} " + ", ".join(
                f"{key} {move:.3g} ({used:.2f})" for key, (move, used) in moves.items()))
    print(f"\n# cost at {COST_SETTING.label()}: CPU s a simulated ns, the share saved against "
          "the run beside, devices, equations, iterations, points and run times (UTC)")
    for label, rate, share in cost_rows(done):
        item = done.get(f"cost_{label}", {})
        counts = " ".join(f"{item[key]:8.0f}" if key in item else f"{'':8s}"
                          for key in ("devices", "equations", "iterations", "points"))
        times = f"{item['began']} to {item['ended'][11:]}" if "began" in item else ""
        print(f"{label:40s} {rate:8.2f} " + (f"{'':7s}" if share is None else f"{share:+7.1%}")
              + f" {counts}  {times}")
    print("\n# timing figures of each variant against the run beside it")
    for variant, moves in variant_moves(done):
        verdict = "same" if converged(moves) else "moves"
        print(f"{variant:40s} {verdict:9s} " + ", ".join(
            f"{key} {move:.3g} ({used:.2f})" for key, (move, used) in moves.items()))


# ------------------------------------------------------------------------------
# Snapshot
# ------------------------------------------------------------------------------

def snapshot(target, corners):
    """Copies cells/, the netlist of the loop bench, which lists every leaf
    block, and each corner's header from the signoff run folders. What the
    snapshot already holds is kept, so that every run sees one circuit."""
    runs = spice.ROOT / "build" / "signoff"
    target.mkdir(parents=True, exist_ok=True)
    if not (target / "cells").exists():
        shutil.copytree(spice.ROOT / "cells", target / "cells")
    if not (target / "cells.spice").exists():
        netlist = runs / "dll.sim.loop" / "spec" / "loop" / "tt" / "cells.spice"
        if not netlist.is_file():
            raise StudyError(f"missing {netlist}: run the loop bench under signoff sim first")
        shutil.copy(netlist, target / "cells.spice")
    for corner in corners:
        if (target / f"header_{corner}.spice").exists():
            continue
        headers = sorted(runs.glob(f"dll.sim.*/spec/*/{corner}/header.spice"))
        if not headers:
            raise StudyError(f"no signoff run folder holds a {corner} header")
        shutil.copy(headers[0], target / f"header_{corner}.spice")


def main():
    parser = argparse.ArgumentParser(description="solver step and option study")
    parser.add_argument("action", choices=("snapshot", "run", "measure", "table"))
    parser.add_argument("names", nargs="*")
    parser.add_argument("--snapshot", type=Path, default=SNAPSHOT)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    args = parser.parse_args()

    # decks include their run folder's files by absolute path
    args.snapshot, args.runs = args.snapshot.resolve(), args.runs.resolve()
    if args.action == "snapshot":
        snapshot(args.snapshot, args.names or ["tt"])
        return 0
    ok = True
    if args.action == "run":
        ok = run(args.names, args.snapshot, args.runs, args.parallel)
    elif args.action == "measure":
        remeasure(args.names, args.snapshot, args.runs)
    table(args.runs)
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SimError) as error:
        print(f"convergence study failed: {error}", file=sys.stderr)
        sys.exit(1)
