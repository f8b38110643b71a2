# ------------------------------------------------------------------------------
# loop.py : whole transistor loop with co-simulated control logic
# ------------------------------------------------------------------------------
"""The loop check at 533 MHz from both preset ends, in one of two forms.

The two-run form, the default and the one at every corner: the analog model
fitted at the corner (sim/fit.py), settling runs of dll_logic under
Icarus around it, then ten reference cycles of dll_core on transistors at the
codes of that lock and two fine units outside them, and the logic's power
from OpenSTA.

The whole form (LOOP_FORM=whole, make loop): dll_core with dll_ctrl in d_cosim
from both preset ends, then a single edge through the line at each final code."""

import csv
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import cosim, cost, loopmeasure, spice, tworun, waves  # noqa: E402

# The model package goes in front, because benches/model.py shares its name.
sys.path.insert(0, str(spice.ROOT))
sys.path.insert(1, str(spice.ROOT / "tb"))
import logic_run  # noqa: E402

from sim import logic_power  # noqa: E402

BEGAN = time.monotonic()

FREQUENCY = 533e6
CYCLES = 256
LOCKED_CYCLES = 64
RESET_CYCLES = 8
STEP = 20e-12
PRESETS = {"low": 0, "high": 1}
PRESET_CODES = {"low": (0, 0), "high": (9, 31)}
COSIM = cosim.LIBRARY

# two-run form
TEN_CYCLES = 10
OUTER_UNITS = 2
PARALLEL = 2

# The runs two units outside the pair give the period count on their first
# edge and judged decisions of one sign on the edges after it. Four cycles
# give two decisions, read at the third and fourth reference edges.
OUTER_CYCLES = 4

# The cycle runs skip the operating point, whose solution with the code
# latches forced took minutes, and start from the preset voltages. The clock
# stays low until the line has flushed whatever that start left in it:
# 6 ns in the first cycle runs and the solver study's decks, which holds a
# line at coarse 6. At codes near one period the flush ends within 3 ns at
# every corner (the walk of sim/fit.py rests from 3 ns after the same
# start, WALK_QUIET), so the two-run form holds the clock low for 4.5 ns.
QUIET = 6e-9
CYCLE_QUIET = 4.5e-9
REST = 1.5e-9
TAPS = ("clk90", "clk180", "clk270", "clk360")

PARENTS = ["dll_cell", "dll_line", "dll_core"]

def period():
    return 1.0 / FREQUENCY


def clock_source(vdd, edge=60e-12, start=None):
    """Reference through 50 ohms, with a real edge time, first rising at `start`."""
    t = period()
    start = t / 4 if start is None else start
    return (f"vclk clk_source 0 pulse(0 {vdd} {start:.4e} {edge:.3e} {edge:.3e} "
            f"{t / 2 - edge:.4e} {t:.6e})\n"
            "rsource clk_source pad 50\n"
            "* pad and bond wire, estimate\n"
            "cpad pad 0 0.4p\n")


def loop_deck(where, preset):
    t = period()
    stop = CYCLES * t
    release = RESET_CYCLES * t
    vdd = where.vdd
    d_ports = " ".join(f"d{k}" for k in range(40))
    q_ports = " ".join(f"q{k}" for k in range(11))
    body = [f".param vdd={vdd}",
            f"vdd vpwr 0 {vdd}",
            f"vline vdd_line 0 {vdd}",
            clock_source(vdd),
            "* power-on reset through a kit buffer",
            f"vreset reset_source 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {vdd})",
            "xbreset reset_source 0 0 vpwr vpwr rst_n sky130_fd_sc_hd__buf_1",
            ""]
    body += cosim.logic_block(vdd, PRESETS[preset])
    body += ["", "* code registers start at the preset code, as the logic holds it from reset"]
    body += preset_state(code_bits(*PRESET_CODES[preset]), vdd)
    body += ["",
             "* analog top",
             f"xcore pad {d_ports} upd tdc_en line_en rst_n early clk {q_ports} clk0_o clk90_o "
             "vpwr vdd_line 0 dll_core",
             "",
             "* KLU factors this matrix about six times faster than the default solver",
             spice.OPTIONS,
             ".save v(clk0_o) v(clk90_o) v(xcore.clk0_line) v(xcore.clk360) v(clk) v(early) "
             "v(logic_lock) v(logic_tdc_en) v(logic_underflow) v(logic_overflow) "
             + " ".join(f"v(q{k})" for k in range(11)) + " "
             + " ".join(f"v(logic_coarse{k})" for k in range(4)) + " "
             + " ".join(f"v(logic_fine{k})" for k in range(5)) + " "
             + " ".join(f"v(xcore.a{k})" for k in range(40)) + " "
             + " ".join(f"v(xcore.b{k})" for k in range(40)) + " i(vdd) i(vline)",
             spice.tran(stop),
             ".control",
             "run",
             f"meas tran i_vdd avg i(vdd) from={stop - LOCKED_CYCLES * t:.6e} to={stop:.6e}",
             f"meas tran i_line avg i(vline) from={stop - LOCKED_CYCLES * t:.6e} to={stop:.6e}",
             "echo \"power_core_mw = $&i_vdd\"",
             "echo \"power_line_mw = $&i_line\"",
             "wrdata loop.txt v(clk0_o) v(clk90_o) v(xcore.clk0_line) v(xcore.clk360) "
             "v(logic_lock) v(logic_tdc_en) v(logic_underflow) v(logic_overflow) "
             + " ".join(f"v(q{k})" for k in range(11)) + " "
             + " ".join(f"v(logic_coarse{k})" for k in range(4)) + " "
             + " ".join(f"v(logic_fine{k})" for k in range(5)),
             "wrdata codes.txt " + " ".join(f"v(xcore.a{k})" for k in range(40)) + " "
             + " ".join(f"v(xcore.b{k})" for k in range(40)),
             "quit",
             ".endc"]
    return spice.deck(where, f"Livqs loop from the {preset} preset", "\n".join(body), PARENTS)


def code_bits(coarse, fine):
    """Code lines d0..d39: coarse thermometer, then fine thermometer."""
    return [1] * coarse + [0] * (9 - coarse) + [1] * fine + [0] * (31 - fine)


def preset_state(bits, vdd):
    """Initial register state at a code.

    The register clocks come from the line, and some codes that are not a
    thermometer stop the line, so the bench starts the master latches, the
    slaves and the code lines they drive at the code that the logic holds.
    The master and slave windows start shut, as every tap low leaves them;
    left at 0 V with the slave nodes preset, a pmos pass gate started open
    between them and stopped the ss_hot anchor run at its first time step.
    The upd latch starts where the start leaves it. A node named here that
    the registers lack fails the run (preset_missed)."""
    lines = [f".ic v(xcore.xreg.m)=0 v(xcore.xreg.mb)={vdd} v(xcore.xreg.g13)=0 "
             f"v(xcore.xreg.g13b)={vdd} v(xcore.xreg.g24)=0 v(xcore.xreg.g24b)={vdd}"]
    for index, bit in enumerate(bits):
        level = vdd * bit
        node = f"xcore.xreg.xbit{index}"
        lines.append(f".ic v({node}.mq)={level} v({node}.mx)={vdd - level} "
                     f"v({node}.s13b)={vdd - level} v({node}.s24b)={vdd - level} "
                     f"v(xcore.a{index})={level} v(xcore.b{index})={level}")
    return lines


def preset_missed(log):
    """Fails a run whose log shows an initial condition that found no node."""
    missed = [line for line in log.splitlines() if "IC on non-existent node" in line]
    if missed:
        raise loopmeasure.MeasureError(f"{len(missed)} preset nodes not in the deck: "
                                       + missed[0].split("-", 1)[-1].strip())
    return log


def single_edge_deck(where, coarse, fine):
    """The line alone at fixed codes, one rising edge from the receiver."""
    t = period()
    vdd = where.vdd
    code = code_bits(coarse, fine)
    a_ports = " ".join(f"a{k}" for k in range(40))
    b_ports = " ".join(f"b{k}" for k in range(40))
    body = [f"vdd vpwr 0 {vdd}",
            f"vline vdd_line 0 {vdd}",
            f"vedge edge_source 0 pwl(0 0 1n 0 {1e-9 + 60e-12:.4e} {vdd})",
            "rsource edge_source pad 50",
            "* pad and bond wire, estimate",
            "cpad pad 0 0.4p",
            "xrx pad vpwr clk0_line clk0_out clk0_pd clk0_aux vpwr 0 dll_rx",
            "* receiver loads as in dll_core, with an idle divider and TDC",
            "xdummy_line_buf clk0_line dummy_line_o vdd_line 0 dll_obuf",
            "xdummy_out_turn clk0_out vdd_line dummy_out_turn vdd_line 0 dll_nand2",
            "xdummy_out_fwd clk0_out 0 dummy_out_fwd vdd_line 0 dll_nand2",
            "xdummy_pd_turn clk0_pd vdd_line dummy_pd_turn vdd_line 0 dll_nand2",
            "xdummy_pd_fwd clk0_pd 0 dummy_pd_fwd vdd_line 0 dll_nand2",
            "xdummy_pd_buf clk0_pd dummy_pd_o vdd_line 0 dll_obuf",
            "xpd clk0_pd clk360 early vpwr 0 dll_bbpd",
            "cw_clk360 clk360 0 4f $ route to the detector, as in dll_core",
            "xdiv clk0_aux vpwr clk_ctrl vpwr 0 dll_div8",
            "xtdc clk0_aux 0 " + " ".join(f"q{k}" for k in range(11)) + " vpwr 0 dll_tdc",
            "* code lines, held",
            ]
    for k, bit in enumerate(code):
        level = vdd if bit else 0
        body.append(f"vcode{k} code_source{k} 0 {level}")
        body.append(f"xbufa{k} code_source{k} 0 0 vpwr vpwr a{k} sky130_fd_sc_hd__buf_2")
        body.append(f"xbufb{k} code_source{k} 0 0 vpwr vpwr b{k} sky130_fd_sc_hd__buf_2")
    body += [f"xline clk0_line clk0_out {a_ports} {b_ports} clk90 clk180 clk270 clk360 "
             "clk0_o clk90_o clk90_reg clk180_reg clk270_reg clk360_reg vpwr vdd_line 0 dll_line",
             spice.OPTIONS,
             ".save v(clk0_line) v(clk360)",
             spice.tran(1e-9 + 3 * t),
             ".control",
             "run",
             "linearize",
             "wrdata edge.txt v(clk0_line) v(clk360)",
             "quit",
             ".endc"]
    return spice.deck(where, f"Livqs line at coarse {coarse} fine {fine}, single edge",
                      "\n".join(body), ["dll_cell", "dll_line"])


def edge_delay(where, folder):
    """Line delay of the single edge deck in `folder`."""
    table = waves.read_table(folder / "edge.txt")
    start = waves.crossings(table["time"], table["v(clk0_line)"], where.vdd / 2, "rise")
    end = waves.crossings(table["time"], table["v(clk360)"], where.vdd / 2, "rise")
    if start.size == 0:
        raise loopmeasure.MeasureError(f"{folder.name}: no edge into the line")
    out = waves.next_after(start[:1], end)[0]
    if not np.isfinite(out):
        raise loopmeasure.MeasureError(f"{folder.name}: no edge out of the line")
    return out - start[0]


def binary(table, prefix, bits, vdd, at):
    """Integer value of logic monitor lines at time `at`."""
    index = np.searchsorted(table["time"], at)
    index = min(index, table["time"].size - 1)
    value = 0
    for k in range(bits):
        level = table[f"v(logic_{prefix}{k})"][index]
        value |= int(level > vdd / 2) << k
    return value


def analyse_start(where, folder, log):
    """Figures of one start, from its tables."""
    vdd = where.vdd
    t = period()
    stop = CYCLES * t
    table = waves.read_table(folder / "loop.txt")
    codes = waves.read_table(folder / "codes.txt")
    time = table["time"]
    if time[-1] < stop - 2 * STEP:
        raise loopmeasure.MeasureError(f"run ended at {time[-1]:.4e} s, before {stop:.4e} s")
    stop = min(stop, time[-1], codes["time"][-1])

    # lock over the last cycles
    locked = loopmeasure.locked(time, table["v(logic_lock)"], vdd, stop, t, LOCKED_CYCLES)

    # TDC code read as tdc_en falls
    falls = waves.crossings(time, table["v(logic_tdc_en)"], vdd / 2, "fall")
    if falls.size == 0:
        raise loopmeasure.MeasureError("tdc_en never fell: no TDC pass")
    taps = np.array([table[f"v(q{k})"] for k in range(11)])
    tdc = loopmeasure.thermometer_codes(time, taps, vdd, [falls[0] - 2 * STEP])[0]
    if tdc in (0, 11):
        tdc_code = None
    else:
        tdc_code = tdc - 1

    # final codes on the cells' own lines
    end = [stop - STEP]
    a_lines = np.array([codes[f"v(xcore.a{k})"] for k in range(40)])
    b_lines = np.array([codes[f"v(xcore.b{k})"] for k in range(40)])
    coarse_a = loopmeasure.thermometer_codes(codes["time"], a_lines[:9], vdd, end)[0]
    fine_a = loopmeasure.thermometer_codes(codes["time"], a_lines[9:], vdd, end)[0]
    coarse_b = loopmeasure.thermometer_codes(codes["time"], b_lines[:9], vdd, end)[0]
    fine_b = loopmeasure.thermometer_codes(codes["time"], b_lines[9:], vdd, end)[0]

    # CLK90 against CLK0 in lock
    rises0 = waves.crossings(time, table["v(clk0_o)"], vdd / 2, "rise")
    rises90 = waves.crossings(time, table["v(clk90_o)"], vdd / 2, "rise")
    error = loopmeasure.clk90_error_ps(rises0, rises90, t, stop - LOCKED_CYCLES * t, stop - t)


    return {"locked": locked, "tdc_code": tdc_code, "coarse": coarse_a, "fine": fine_a,
            "coarse_b": coarse_b, "fine_b": fine_b, "clk90_error_ps": error,
            "power_mw": log_power(log, vdd),
            "lock_cycles": lock_cycles(time, table["v(logic_lock)"], vdd, t)}


def log_power(log, vdd):
    """Core plus line supply power in mW from the averaged currents in a run log."""
    power = {}
    for line in log.splitlines():
        for name in ("power_core_mw", "power_line_mw"):
            if line.startswith(name + " ="):
                power[name] = -float(line.split("=")[1]) * vdd * 1e3
    if len(power) != 2:
        raise loopmeasure.MeasureError("supply currents missing from the log")
    return power["power_core_mw"] + power["power_line_mw"]


def lock_cycles(time, lock, vdd, t):
    try:
        return loopmeasure.lock_cycles(time, lock, vdd, t, 0.0)
    except loopmeasure.MeasureError:
        return float("nan")


def write_trace(where, folder, preset):
    """Per-cycle codes and phase error, for the lock plot."""
    vdd = where.vdd
    t = period()
    table = waves.read_table(folder / "loop.txt")
    time = table["time"]
    rises0 = waves.crossings(time, table["v(xcore.clk0_line)"], vdd / 2, "rise")
    rises360 = waves.crossings(time, table["v(xcore.clk360)"], vdd / 2, "rise")
    rows = []
    for edge in rises360:
        nearest = rises0[np.argmin(np.abs(rises0 - edge))] if rises0.size else np.nan
        coarse = binary(table, "coarse", 4, vdd, edge)
        fine = binary(table, "fine", 5, vdd, edge)
        lock = int(np.interp(edge, time, table["v(logic_lock)"]) > vdd / 2)
        rows.append((edge * 1e9, coarse, fine, (edge - nearest) * 1e12, lock))
    path = where.folder / f"trace_{preset}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "coarse", "fine", "phase_error_ps", "lock"])
        writer.writerows(rows)
    return path


# ------------------------------------------------------------------------------
# Two-run form
# ------------------------------------------------------------------------------

def cycle_deck(where, coarse, fine, cycles=TEN_CYCLES, lean=False, quiet=QUIET):
    """dll_core on transistors for some reference cycles at a held code.
    A lean deck leaves out the resting TDC but its clock pins
    (fit.lean_core)."""
    t = period()
    stop = quiet + t / 4 + cycles * t
    average = min(4, cycles - 1) * t
    release = quiet + 2 * t
    vdd = where.vdd
    d_ports = " ".join(f"d{k}" for k in range(40))
    q_ports = " ".join(f"q{k}" for k in range(11))
    body = [f"vdd vpwr 0 {vdd}",
            f"vline vdd_line 0 {vdd}",
            clock_source(vdd, start=quiet + t / 4),
            f"vreset reset_source 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {vdd})",
            "xbreset reset_source 0 0 vpwr vpwr rst_n sky130_fd_sc_hd__buf_1",
            "",
            "* code lines held by the buffers that the logic drives them with",
            ]
    for index, bit in enumerate(code_bits(coarse, fine)):
        body.append(f"vcode{index} code_source{index} 0 {vdd * bit}")
        body.append(f"xdrv{index} code_source{index} 0 0 vpwr vpwr d{index} "
                    "sky130_fd_sc_hd__buf_1")
    body += [f"vupd upd_source 0 {vdd}",
             "xdrv_upd upd_source 0 0 vpwr vpwr upd sky130_fd_sc_hd__buf_1",
             "vtdc tdc_source 0 0",
             "xdrv_tdc tdc_source 0 0 vpwr vpwr tdc_en sky130_fd_sc_hd__buf_1",
             "", "* code registers start at the held code, every other node at 0 V"]
    body += preset_state(code_bits(coarse, fine), vdd)
    if lean:
        from sim import fit

        core = [fit.lean_core((spice.ROOT / "cells" / "dll_core.spice").read_text()), "",
                f"xcore pad {d_ports} upd tdc_en vpwr rst_n early clk clk0_o clk90_o "
                "vpwr vdd_line 0 dll_core_lean"]
    else:
        core = [f"xcore pad {d_ports} upd tdc_en vpwr rst_n early clk {q_ports} clk0_o clk90_o "
                "vpwr vdd_line 0 dll_core"]
    body += [""] + core + [
             "* capture flop input of the logic on early and its clock, estimate",
             "cearly early 0 5f",
             "cclk clk 0 5f",
             "",
             spice.OPTIONS,
             ".save v(clk0_o) v(clk90_o) v(xcore.clk0_line) v(xcore.clk0_pd) "
             + " ".join(f"v(xcore.{tap})" for tap in TAPS) + " v(early) i(vdd) i(vline)",
             spice.tran(stop, uic=True),
             ".control",
             "run",
             cost.RUSAGE,
             f"meas tran i_vdd avg i(vdd) from={stop - average:.6e} to={stop:.6e}",
             f"meas tran i_line avg i(vline) from={stop - average:.6e} to={stop:.6e}",
             "echo \"power_core_mw = $&i_vdd\"",
             "echo \"power_line_mw = $&i_line\"",
             "wrdata cycles.txt v(clk0_o) v(clk90_o) v(xcore.clk0_line) v(xcore.clk0_pd) "
             + " ".join(f"v(xcore.{tap})" for tap in TAPS) + " v(early)",
             "quit",
             ".endc"]
    return spice.deck(where, f"Livqs core, {cycles} cycles at coarse {coarse} fine {fine}",
                      "\n".join(body), PARENTS)


def tdc_idle_deck(where):
    """dll_tdc alone at its operating point with clk and en low, as it rests
    in the cycle runs, for the supply current of its parts that the lean
    core leaves out."""
    q_ports = " ".join(f"q{k}" for k in range(11))
    body = [f"vsup vdd 0 {where.vdd}",
            f"vtdc vtdc 0 {where.vdd}",
            "vclk clk_source 0 0",
            "rclk clk_source clk 50",
            "ven en_source 0 0",
            "xbuf en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_1",
            f"xtdc clk en {q_ports} vtdc 0 dll_tdc",
            "",
            spice.OPTIONS,
            ".control",
            "op",
            cost.RUSAGE,
            "let idle = -i(vtdc)",
            'echo "tdc_idle_a = $&idle"',
            "quit",
            ".endc"]
    return spice.deck(where, "Livqs TDC at rest, clk and en low", "\n".join(body))


def tdc_idle_mw(log, vdd):
    """Supply power of the resting TDC from its run log, mW."""
    found = [line for line in log.splitlines() if line.startswith("tdc_idle_a =")]
    if len(found) != 1:
        raise loopmeasure.MeasureError("the TDC supply current is missing from its log")
    try:
        current = float(found[0].split("=")[1])
    except ValueError:
        raise loopmeasure.MeasureError(f"unparsed TDC supply current {found[0]!r}") from None
    if not current >= 0:
        raise loopmeasure.MeasureError(f"TDC supply current {current} A is not a load")
    return current * vdd * 1e3


def line_edges(where, table, quiet=QUIET):
    """Rising edges into and out of the line, once every cell output has
    rested low for longer than a cell delay before the clock."""
    time = table["time"]
    half = where.vdd / 2
    start = quiet + period() / 4
    rises0 = waves.crossings(time, table["v(xcore.clk0_line)"], half, "rise")
    for tap in TAPS:
        volts = table[f"v(xcore.{tap})"]
        edges = np.concatenate([waves.crossings(time, volts, half, "rise"),
                                waves.crossings(time, volts, half, "fall")])
        tworun.check_rest(rises0, edges, np.interp(start, time, volts) > half, quiet - REST, start)
    rises360 = waves.crossings(time, table["v(xcore.clk360)"], half, "rise")
    return rises0, rises360


def analyse_cycles(where, folder, log, cycles=TEN_CYCLES, quiet=QUIET):
    """Count, CLK90 error, detector decisions and power of one cycle run;
    a run shorter than ten cycles gives the count and decisions alone."""
    vdd = where.vdd
    t = period()
    table = waves.read_table(folder / "cycles.txt")
    time = table["time"]
    stop = quiet + t / 4 + cycles * t
    if time[-1] < stop - 2 * STEP:
        raise loopmeasure.MeasureError(f"run ended at {time[-1]:.4e} s, before {stop:.4e} s")
    rises0, rises360 = line_edges(where, table, quiet)
    periods = tworun.first_edge_periods(rises0, rises360, t)
    dts, bits = tworun.decisions(time, table["v(xcore.clk0_pd)"], table["v(xcore.clk360)"],
                                 table["v(early)"], vdd, t, quiet + t / 4)
    result = {"periods": periods, "dts": dts, "bits": bits}
    if cycles >= TEN_CYCLES:
        out0 = waves.crossings(time, table["v(clk0_o)"], vdd / 2, "rise")
        out90 = waves.crossings(time, table["v(clk90_o)"], vdd / 2, "rise")
        result["clk90_error_ps"] = loopmeasure.clk90_error_ps(out0, out90, t, quiet + 2 * t,
                                                              stop - t)
        result["power_mw"] = log_power(log, vdd)
    try:
        result["thread_s"] = cost.analysis_seconds(log)
    except cost.CostError as error:
        raise loopmeasure.MeasureError(f"cycle run: {error}") from error
    return result


def settle(where, analog_path, frequency=FREQUENCY):
    """Settling runs of dll_logic around the fitted model at the bench's
    frequency, from both presets."""
    folder = where.folder / "settle"
    try:
        simulator = logic_run.build(folder)
        results = {}
        for preset in PRESETS:
            record = logic_run.run(folder, simulator, ["settle"], analog_path,
                                   {"LOGIC_SETTLE": preset,
                                    "LOGIC_SETTLE_FREQUENCY": repr(float(frequency))})[0]
            (folder / f"settle_{preset}.json").write_text(json.dumps(record, indent=1) + "\n")
            if record.get("edges") is None:
                raise spice.SimError(f"settling run from the {preset} preset: "
                                     + "; ".join(record["failures"]))
            results[preset] = {**record["figures"], "mismatches": record["mismatches"]}
    except logic_run.RunError as error:
        raise spice.SimError(f"settling run: {error}") from error
    return results


def power_figures(analog_mw, logic_mw):
    """The power row and its two parts, in mW."""
    for name, value in (("analog", analog_mw), ("logic", logic_mw)):
        if not np.isfinite(value) or value < 0:
            raise loopmeasure.MeasureError(f"{name} power {value} is not a power")
    return {"power_mw": analog_mw + logic_mw, "power_analog_mw": analog_mw,
            "power_logic_mw": logic_mw}


def two_run(where):
    from sim import fit

    # The dither pair needs the line near the lock alone, so the walk in the
    # core starts and ends there.
    mhz = FREQUENCY / 1e6
    analog = fit.fit(where, walk=(mhz, mhz))
    analog_path = where.folder / "fit" / "fit.json"
    print(f"# fitted: divider delay {analog.divider_delay * 1e12:.1f} ps, detector offset "
          f"{analog.detector_offset * 1e12:+.1f} ps, sign {analog.detector_sign:+d}, TDC word "
          f"{analog.notes.get('tdc_word_533', 0):011b} at 533 MHz, new code in cells "
          + ",".join(str(cell) for cell in analog.new_cells))
    settling = settle(where, analog_path, FREQUENCY)
    for preset, result in settling.items():
        print(f"# settling run, {preset} preset: " + ", ".join(
            f"{key} {result[key]}" for key in ("tdc_code", "lock_cycles", "drops", "low_coarse",
                                               "low_fine", "high_coarse", "high_fine",
                                               "coarse_pub", "fine_pub", "fpc", "mismatches")))

    # transistor cycles at the dither codes of both starts and two units outside them
    codes = {}
    for preset, result in settling.items():
        low, high = tworun.dither_codes(result)
        for name, code in ((f"dither_{preset}_low", low), (f"dither_{preset}_high", high)):
            if code not in codes.values():
                codes[name] = code
    low, high = tworun.dither_codes(settling["low"])
    fpc = settling["low"]["fpc"]
    codes["outer_low"] = tworun.offset_code(*low, -OUTER_UNITS, fpc)
    codes["outer_high"] = tworun.offset_code(*high, OUTER_UNITS, fpc)
    lengths = {name: OUTER_CYCLES if name.startswith("outer") else TEN_CYCLES for name in codes}
    decks = {name: cycle_deck(where, *code, cycles=lengths[name], lean=True, quiet=CYCLE_QUIET)
             for name, code in codes.items()}
    decks["tdc_idle"] = tdc_idle_deck(where)
    runs = spice.run_jobs(where, decks, {name: spice.CORE_GB for name in codes}, limit=PARALLEL)
    idle_log = runs.pop("tdc_idle")[1]
    idle = tdc_idle_mw(idle_log, where.vdd)
    cycles = {name: analyse_cycles(where, folder, preset_missed(log), lengths[name], CYCLE_QUIET)
              for name, (folder, log) in runs.items()}
    for result in cycles.values():
        if "power_mw" in result:
            result["power_mw"] += idle
    print(f"# TDC at rest: {idle * 1e3:.2f} uW from its operating point with clk and en low "
          "(tdc_idle), added to the power of each dither run, which leaves the resting TDC "
          "out but keeps its clock pins on clk0_aux")

    for name, result in cycles.items():
        print(f"# transistor cycles, {name} {codes[name][0]}/{codes[name][1]}, "
              f"{lengths[name]} cycles: periods {result['periods']:.4f}, phase error "
              + " ".join(f"{dt * 1e12:+.1f}" for dt in result["dts"]) + " ps, early "
              + "".join(str(int(bit)) for bit in result["bits"])
              + (f", clk90 error {result['clk90_error_ps']:.2f} ps, power "
                 f"{result['power_mw']:.3f} mW" if "power_mw" in result else "")
              + f", {result['thread_s']:.0f} s of analysis")
    values, counts = tworun.figures(settling, cycles)
    print(f"# locked from the settling runs ({counts['settled']}), the count of every transistor "
          f"run ({counts['counted']}), {counts['early']} early and {counts['late']} late judged "
          f"decisions, {counts['wrong']} wrong, {counts['unbracketed']} dither codes judged "
          "on the wrong side")

    logic = logic_share(where, analog_path)
    print(f"# logic power: {logic['total_mw']:.4f} mW from OpenSTA on the synthesised dll_logic "
          f"(tt_025C_1v80), clk_ctrl {logic['control_mhz']:.1f} MHz, pclk "
          f"{logic['pclk_mhz']:.0f} MHz, activity of a gate-level lock around the fitted model: "
          f"internal {logic['internal_mw']:.4f}, switching {logic['switching_mw']:.4f}, "
          f"leakage {logic['leakage_mw']:.2e} mW")
    print("# tdc_miss_coarse and the settling cycles from the settling runs of dll_logic around "
          "the model fitted at this corner; lock_periods, clk90_error_ps and power_analog_mw "
          "from the transistor cycles at the dither codes; power_logic_mw from OpenSTA")
    values.update(power_figures(values.pop("power_analog_mw"), logic["total_mw"]))
    values["fit_thread_s"] = analog.notes["thread_seconds"]
    values["cycles_thread_s"] = sum(result["thread_s"] for result in cycles.values())
    values["thread_min"] = (values["fit_thread_s"] + values["cycles_thread_s"]
                            + cost.analysis_seconds(idle_log)) / 60
    values["bench_wall_s"] = time.monotonic() - BEGAN
    values["peak_memory_gb"] = cost.peak_memory_gb()
    spice.report(values)


# ------------------------------------------------------------------------------
# Whole form
# ------------------------------------------------------------------------------

def logic_share(where, analog_path):
    """The logic's power from OpenSTA, with the activity of a gate-level lock
    around the model of analog_path."""
    try:
        return logic_power.logic_power(where.folder / "power", analog_path, FREQUENCY)
    except logic_power.PowerError as error:
        raise spice.SimError(f"logic power: {error}") from error


def whole_figures(results, periods, logic_mw):
    """Figures of the whole form from the results of both starts, the line
    delay in periods at each final code and the logic's power in mW."""
    if set(results) != set(PRESETS) or len(periods) != len(PRESETS):
        raise loopmeasure.MeasureError("both starts and a single edge at each final code "
                                       "are needed")
    misses = [(result["tdc_code"], result["coarse"]) for result in results.values()]
    if any(code is None for code, _ in misses):
        tdc_miss = 99.0
    else:
        tdc_miss = loopmeasure.tdc_miss_coarse(misses)
    both_locked = min(result["locked"] for result in results.values())
    banks_agree = all(result["coarse"] == result["coarse_b"] and result["fine"] == result["fine_b"]
                      for result in results.values())
    values = {
        "locked": both_locked if banks_agree else 0,
        "tdc_miss_coarse": tdc_miss,
        "lock_periods": max(periods, key=lambda p: abs(p - 1.0)),
        "clk90_error_ps": max(result["clk90_error_ps"] for result in results.values()),
    }
    values.update(power_figures(max(result["power_mw"] for result in results.values()), logic_mw))
    values["lock_cycles_low"] = results["low"]["lock_cycles"]
    values["lock_cycles_high"] = results["high"]["lock_cycles"]
    return values


def whole_loop(where):
    from sim import fit

    if not COSIM.is_file():
        raise spice.SimError(f"missing {COSIM}: run make first")

    # The logic's power takes its toggle rates from a gate-level lock around
    # the model, so the corner's model is fitted first, without a walk.
    fit.fit(where, walk=None)
    analog_path = where.folder / "fit" / "fit.json"

    # two starts in parallel
    runs = {}
    for preset in PRESETS:
        name = f"loop_{preset}"
        runs[preset] = (name,) + spice.start(where, name, loop_deck(where, preset))
    results = {}
    for preset, (name, process, folder) in runs.items():
        log = spice.finish(process, folder, name)
        results[preset] = analyse_start(where, folder, log)
        write_trace(where, folder, preset)

    # single edge at each final code
    edges = {}
    for preset, result in results.items():
        name = f"edge_{preset}"
        deck = single_edge_deck(where, result["coarse"], result["fine"])
        edges[preset] = (name,) + spice.start(where, name, deck)
    periods = []
    for preset, (name, process, folder) in edges.items():
        spice.finish(process, folder, name)
        periods.append(loopmeasure.lock_periods(edge_delay(where, folder), period()))

    for preset, result in results.items():
        print(f"# start {preset}: " + ", ".join(f"{k} {v}" for k, v in result.items()))
    logic = logic_share(where, analog_path)
    print(f"# logic power: {logic['total_mw']:.4f} mW from OpenSTA on the synthesised dll_logic "
          f"(tt_025C_1v80), activity of a gate-level lock around the model fitted at "
          f"{where.name}; power_analog_mw from the start that draws more over its last "
          f"{LOCKED_CYCLES} cycles")
    values = whole_figures(results, periods, logic["total_mw"])
    values["bench_wall_s"] = time.monotonic() - BEGAN
    values["peak_memory_gb"] = cost.peak_memory_gb()
    spice.report(values)


def main():
    where = spice.corner()
    form = os.environ.get("LOOP_FORM", "two_run")
    if form == "two_run":
        two_run(where)
    elif form == "whole":
        whole_loop(where)
    else:
        raise spice.SimError(f"LOOP_FORM is two_run or whole, not {form!r}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, waves.WaveError, cosim.CosimError, loopmeasure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
