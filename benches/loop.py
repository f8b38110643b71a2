# ------------------------------------------------------------------------------
# loop.py : whole transistor loop with co-simulated control logic
# ------------------------------------------------------------------------------
"""The loop check at 533 MHz from both preset ends, in one of two forms.

The two-run form, the default and the one at every corner: cell delays and a
TDC pass on transistors, a settling run of dll_ctrl around a behavioural line
fitted to those delays, then ten reference cycles of dll_core on transistors at
the codes of that lock and two fine units outside them.

The whole form (LOOP_FORM=whole, make loop): dll_core with dll_ctrl in d_cosim
from both preset ends, then a single edge through the line at each final code."""

import csv
import os
import subprocess
import sys

import numpy as np

try:
    from benches import bbpd, cell, div8, loopmeasure, spice, tdc, tworun, waves
except ImportError:
    import bbpd
    import cell
    import div8
    import loopmeasure
    import spice
    import tdc
    import tworun
    import waves

sys.path.insert(0, str(spice.ROOT / "tb"))
import behav_loop  # noqa: E402

FREQUENCY = 533e6
CYCLES = 256
LOCKED_CYCLES = 64
RESET_CYCLES = 8
STEP = 20e-12
PRESETS = {"low": 0, "high": 1}
PRESET_CODES = {"low": (0, 0), "high": (9, 31)}
COSIM = spice.ROOT / "build" / "cosim" / "dll_cosim.so"

# two-run form
MHZ = 533
TEN_CYCLES = 10
OUTER_UNITS = 2
FIT_PLAN = [(coarse, fine) for coarse in range(10) for fine in (0, 31)]
LINE_CODES = ((1, 16), (6, 16))
LINE_CYCLES = 3

# The cycle runs skip the operating point, whose solution with the code
# latches forced took minutes, and start from the preset voltages. The clock
# stays low until the line has flushed whatever that start left in it.
QUIET = 6e-9
REST = 1.5e-9
TAPS = ("clk90", "clk180", "clk270", "clk360")
BEHAV_SOURCES = ["tb/behav_loop.sv", "rtl/dll_reset_sync.sv", "rtl/dll_tdc_encode.sv",
                 "rtl/dll_ctrl.sv"]

PARENTS = ["dll_cell", "dll_line", "dll_core"]

INPUT_PINS = (["clk", "rst_n", "early"] + [f"q{k}" for k in range(10, -1, -1)]
              + ["preset_high", "test_en"] + [f"test_index{k}" for k in range(6, -1, -1)])
OUTPUT_PINS = (["lock", "line_en", "tdc_en", "upd"]
               + [f"c{k}" for k in range(8, -1, -1)] + [f"f{k}" for k in range(30, -1, -1)]
               + ["underflow", "overflow"] + [f"coarse{k}" for k in range(3, -1, -1)]
               + [f"fine{k}" for k in range(4, -1, -1)]
               + [f"coarse_pub{k}" for k in range(3, -1, -1)]
               + [f"fine_pub{k}" for k in range(4, -1, -1)])
DRIVEN = [f"c{k}" for k in range(9)] + [f"f{k}" for k in range(31)] + ["upd", "tdc_en"]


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
            f"vpreset preset_high 0 {vdd * PRESETS[preset]}",
            "vtest test_en 0 0",
            ]
    body += [f"vindex{k} test_index{k} 0 0" for k in range(7)]
    body += ["",
             "* logic, co-simulated",
             f".model cosim_ctrl d_cosim simulation=\"{COSIM}\" delay=20p",
             f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
             "rise_delay=20p fall_delay=20p",
             f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
             "t_rise=20p t_fall=20p",
             "ain [" + " ".join(INPUT_PINS) + "] [" + " ".join("d_" + p for p in INPUT_PINS)
             + "] bridge_in",
             "actrl [" + " ".join("d_" + p for p in INPUT_PINS) + "] ["
             + " ".join("d_" + p for p in OUTPUT_PINS) + "] cosim_ctrl",
             "aout [" + " ".join("d_" + p for p in OUTPUT_PINS) + "] ["
             + " ".join("logic_" + p for p in OUTPUT_PINS) + "] bridge_out",
             "* logic output drivers into the analog top"]
    for name in DRIVEN:
        target = {"upd": "upd", "tdc_en": "tdc_en"}.get(name)
        if target is None:
            index = int(name[1:]) + (0 if name[0] == "c" else 9)
            target = f"d{index}"
        body.append(f"xdrv_{name} logic_{name} 0 0 vpwr vpwr {target} sky130_fd_sc_hd__buf_1")
    body += ["", "* code registers start at the preset code, as the logic holds it from reset"]
    body += preset_state(code_bits(*PRESET_CODES[preset]), vdd)
    body += ["",
             "* analog top",
             f"xcore pad {d_ports} upd tdc_en rst_n early clk {q_ports} clk0_o clk90_o "
             "vpwr vdd_line 0 dll_core",
             "",
             "* KLU factors this matrix about six times faster than the default solver",
             ".options method=trap klu reltol=2e-3",
             ".save v(clk0_o) v(clk90_o) v(xcore.clk0_line) v(xcore.clk360) v(clk) v(early) "
             "v(logic_lock) v(logic_tdc_en) v(logic_underflow) v(logic_overflow) "
             + " ".join(f"v(q{k})" for k in range(11)) + " "
             + " ".join(f"v(logic_coarse{k})" for k in range(4)) + " "
             + " ".join(f"v(logic_fine{k})" for k in range(5)) + " "
             + " ".join(f"v(xcore.a{k})" for k in range(40)) + " "
             + " ".join(f"v(xcore.b{k})" for k in range(40)) + " i(vdd) i(vline)",
             f".tran {STEP:.3e} {stop:.6e}",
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
    thermometer stop the line, so the bench starts the master and slave
    latches at the code that the logic holds. The front latches and the upd
    latches start where the operating point leaves them."""
    lines = []
    for index, bit in enumerate(bits):
        level = vdd * bit
        node = f"xcore.xreg.xbit{index}"
        lines.append(f".ic v({node}.mq)={level} v({node}.mx)={vdd - level} "
                     f"v({node}.s13)={level} v({node}.s13b)={vdd - level} "
                     f"v({node}.s24)={level} v({node}.s24b)={vdd - level}")
    return lines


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
            "xrx pad clk0_line clk0_out clk0_pd clk0_aux vpwr 0 dll_rx",
            "* receiver loads as in dll_core, with an idle divider and TDC",
            "xdummy_line_buf clk0_line dummy_line_o vdd_line 0 dll_obuf",
            "xdummy_out_turn clk0_out vdd_line dummy_out_turn vdd_line 0 dll_nand2",
            "xdummy_out_fwd clk0_out 0 dummy_out_fwd vdd_line 0 dll_nand2",
            "xdummy_pd_turn clk0_pd vdd_line dummy_pd_turn vdd_line 0 dll_nand2",
            "xdummy_pd_fwd clk0_pd 0 dummy_pd_fwd vdd_line 0 dll_nand2",
            "xdummy_pd_buf clk0_pd dummy_pd_o vdd_line 0 dll_obuf",
            "xpd clk0_pd clk360 clk360_b early vpwr 0 dll_bbpd",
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
             "clk360_b clk0_o clk90_o clk90_reg clk180_reg vpwr vdd_line 0 dll_line",
             ".options method=trap",
             ".save v(clk0_line) v(clk360)",
             f".tran {STEP / 4:.3e} {1e-9 + 3 * t:.6e}",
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

def cycle_deck(where, coarse, fine, cycles=TEN_CYCLES):
    """dll_core on transistors for some reference cycles at a held code."""
    t = period()
    stop = QUIET + t / 4 + cycles * t
    average = min(4, cycles - 1) * t
    release = QUIET + 2 * t
    vdd = where.vdd
    d_ports = " ".join(f"d{k}" for k in range(40))
    q_ports = " ".join(f"q{k}" for k in range(11))
    body = [f"vdd vpwr 0 {vdd}",
            f"vline vdd_line 0 {vdd}",
            clock_source(vdd, start=QUIET + t / 4),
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
    body += ["",
             f"xcore pad {d_ports} upd tdc_en rst_n early clk {q_ports} clk0_o clk90_o "
             "vpwr vdd_line 0 dll_core",
             "* capture flop input of the logic on early and its clock, estimate",
             "cearly early 0 5f",
             "cclk clk 0 5f",
             "",
             ".options method=trap klu reltol=2e-3",
             ".save v(clk0_o) v(clk90_o) v(xcore.clk0_line) v(xcore.clk0_pd) "
             + " ".join(f"v(xcore.{tap})" for tap in TAPS) + " v(early) i(vdd) i(vline)",
             f".tran {STEP:.3e} {stop:.6e} uic",
             ".control",
             "run",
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


def line_edges(where, table):
    """Rising edges into and out of the line, once every cell output has
    rested low for longer than a cell delay before the clock."""
    time = table["time"]
    half = where.vdd / 2
    start = QUIET + period() / 4
    rises0 = waves.crossings(time, table["v(xcore.clk0_line)"], half, "rise")
    for tap in TAPS:
        volts = table[f"v(xcore.{tap})"]
        edges = np.concatenate([waves.crossings(time, volts, half, "rise"),
                                waves.crossings(time, volts, half, "fall")])
        tworun.check_rest(rises0, edges, np.interp(start, time, volts) > half, QUIET - REST, start)
    rises360 = waves.crossings(time, table["v(xcore.clk360)"], half, "rise")
    return rises0, rises360


def first_edge_delay(where, folder):
    """Line delay of the first edge of a cycle run."""
    rises0, rises360 = line_edges(where, waves.read_table(folder / "cycles.txt"))
    return tworun.first_edge_periods(rises0, rises360, period()) * period()


def analyse_cycles(where, folder, log):
    """Count, CLK90 error, detector decisions and power of one cycle run."""
    vdd = where.vdd
    t = period()
    table = waves.read_table(folder / "cycles.txt")
    time = table["time"]
    stop = QUIET + t / 4 + TEN_CYCLES * t
    if time[-1] < stop - 2 * STEP:
        raise loopmeasure.MeasureError(f"run ended at {time[-1]:.4e} s, before {stop:.4e} s")
    rises0, rises360 = line_edges(where, table)
    periods = tworun.first_edge_periods(rises0, rises360, t)
    out0 = waves.crossings(time, table["v(clk0_o)"], vdd / 2, "rise")
    out90 = waves.crossings(time, table["v(clk90_o)"], vdd / 2, "rise")
    error = loopmeasure.clk90_error_ps(out0, out90, t, QUIET + 2 * t, stop - t)
    dts, bits = tworun.decisions(time, table["v(xcore.clk0_pd)"], table["v(xcore.clk360)"],
                                 table["v(early)"], vdd, t, QUIET + t / 4)
    return {"periods": periods, "clk90_error_ps": error, "dts": dts, "bits": bits,
            "power_mw": log_power(log, vdd)}


def fit_line(where):
    """Cell delays at both fine ends of every coarse code, and one TDC pass."""
    plan, starts, stop, body = cell.build(where, FIT_PLAN)
    cell_text = spice.deck(where, "* delay cell at both fine ends of each coarse code", body,
                           parents=["dll_cell"])
    jobs = {f"fit_line_{coarse}_{fine}": cycle_deck(where, coarse, fine, LINE_CYCLES)
            for coarse, fine in LINE_CODES}
    jobs.update({"fit_cells": cell_text, "fit_tdc": tdc.tdc_deck(where, MHZ),
                 "fit_div": spice.deck(where, "* divider at 533 MHz",
                                       div8.body(where, MHZ, "fit_div")),
                 "fit_detector": spice.deck(where, "* detector sweep",
                                            bbpd.body(where, "fit_detector"))})
    sizes = {name: spice.CORE_GB for name in jobs if name.startswith("fit_line")}
    sizes["fit_tdc"] = spice.TDC_GB
    runs = spice.run_jobs(where, jobs, sizes)
    folders = {name: folder for name, (folder, _) in runs.items()}

    table = waves.read_table(folders["fit_cells"] / "cell.txt")
    t_in = waves.crossings(table["time"], table["v(dut_in)"], where.vdd / 2, "rise")
    t_out = waves.crossings(table["time"], table["v(dut_out)"], where.vdd / 2, "rise")
    rows = tworun.fit_cells(dict(zip(plan, cell.window_delays(t_in, t_out, starts, stop))))
    lines = {code: first_edge_delay(where, folders[f"fit_line_{code[0]}_{code[1]}"])
             for code in LINE_CODES}
    rows = tworun.scale_to_line(rows, lines)

    table = waves.read_table(folders["fit_tdc"] / f"tdc_{MHZ}.txt")
    passes = tdc.read_passes(table, MHZ, where.vdd)
    if any(item["bits"] != passes[0]["bits"] for item in passes):
        raise loopmeasure.MeasureError("the TDC passes at 533 MHz captured different taps")

    # divider delay, the later of its edges, and detector offset
    _, _, rise_delay, fall_delay = div8.measure(where, folders["fit_div"], "fit_div")
    table = waves.read_table(folders["fit_detector"] / "fit_detector.txt")
    dts, decided = bbpd.decisions(table["time"], table["v(ref)"], table["v(fb)"],
                                  table["v(early)"], where.vdd)
    blocks = {"div_delay_ps": max(rise_delay, fall_delay) * 1e12,
              "offset_ps": bbpd.offset(dts, decided) * 1e12}
    return rows, passes[0]["bits"], blocks


def settle(where, rows, bits, blocks):
    """Behavioural settling runs of dll_ctrl from both presets."""
    folder = where.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    cells_file = folder / "cells.txt"
    cells_file.write_text(tworun.cells_text(rows))
    image = folder / "behav_loop.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "behav_loop", "-o", str(image)]
                              + [str(spice.ROOT / name) for name in BEHAV_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise spice.SimError("iverilog did not compile the settling run: "
                             + (compiled.stdout + compiled.stderr).strip()[:300])
    taps = "".join(str(bit) for bit in reversed(bits))
    results = {}
    for preset, high in PRESETS.items():
        run = subprocess.run(["vvp", "-n", str(image), f"+freq_mhz={MHZ}",
                              f"+preset_high={high}", f"+cells={cells_file}", f"+taps={taps}",
                              f"+div_delay_ps={blocks['div_delay_ps']:.2f}",
                              f"+offset_ps={blocks['offset_ps']:.2f}"],
                             capture_output=True, text=True)
        (folder / f"settle_{preset}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise spice.SimError(f"settling run from the {preset} preset: vvp exit {run.returncode}")
        try:
            results[preset] = behav_loop.parse(run.stdout)
        except behav_loop.LoopError as error:
            raise spice.SimError(f"settling run from the {preset} preset: {error}") from error
    return results


def two_run(where):
    rows, bits, blocks = fit_line(where)
    print(f"# fitted: divider delay {blocks['div_delay_ps']:.1f} ps, detector offset "
          f"{blocks['offset_ps']:+.1f} ps, TDC taps " + "".join(str(bit) for bit in reversed(bits)))
    settling = settle(where, rows, bits, blocks)
    for preset, result in settling.items():
        print(f"# settling run, {preset} preset: " + ", ".join(
            f"{key} {int(result[key])}" for key in ("tdc_code", "lock_cycles", "drops",
                                                     "low_coarse", "low_fine", "high_coarse",
                                                     "high_fine")))

    # transistor cycles at the dither codes of both starts and two units outside them
    codes = {}
    for preset, result in settling.items():
        low, high = tworun.dither_codes(result)
        for name, code in ((f"dither_{preset}_low", low), (f"dither_{preset}_high", high)):
            if code not in codes.values():
                codes[name] = code
    low, high = tworun.dither_codes(settling["low"])
    codes["outer_low"] = tworun.offset_code(*low, -OUTER_UNITS)
    codes["outer_high"] = tworun.offset_code(*high, OUTER_UNITS)
    runs = spice.run_jobs(where, {name: cycle_deck(where, *code) for name, code in codes.items()},
                          {name: spice.CORE_GB for name in codes})
    cycles = {name: analyse_cycles(where, folder, log) for name, (folder, log) in runs.items()}

    for name, result in cycles.items():
        print(f"# transistor cycles, {name} {codes[name][0]}/{codes[name][1]}: "
              f"periods {result['periods']:.4f}, clk90 error {result['clk90_error_ps']:.2f} ps, "
              f"phase error {np.mean(result['dts']) * 1e12:+.1f} ps, early "
              + "".join(str(int(bit)) for bit in result["bits"])
              + f", power {result['power_mw']:.3f} mW")
    values, counts = tworun.figures(settling, cycles)
    print(f"# locked from the settling runs ({counts['settled']}), the count of every transistor "
          f"run ({counts['counted']}), {counts['early']} early and {counts['late']} late judged "
          f"decisions, {counts['wrong']} wrong, {counts['unbracketed']} dither codes judged "
          "on the wrong side")
    print("# tdc_miss_coarse from the TDC pass on transistors and the settling runs; "
          "lock_periods, clk90_error_ps and power_analog_mw from the transistor cycles "
          "at the dither codes")
    spice.report(values)


# ------------------------------------------------------------------------------
# Whole form
# ------------------------------------------------------------------------------

def whole_loop(where):
    if not COSIM.is_file():
        raise spice.SimError(f"missing {COSIM}: run make first")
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
    misses = [(r["tdc_code"], r["coarse"]) for r in results.values()]
    if any(code is None for code, _ in misses):
        tdc_miss = 99.0
    else:
        tdc_miss = loopmeasure.tdc_miss_coarse(misses)
    both_locked = min(r["locked"] for r in results.values())
    banks_agree = all(r["coarse"] == r["coarse_b"] and r["fine"] == r["fine_b"]
                      for r in results.values())
    spice.report({
        "locked": both_locked if banks_agree else 0,
        "tdc_miss_coarse": tdc_miss,
        "lock_periods": max(periods, key=lambda p: abs(p - 1.0)),
        "clk90_error_ps": max(r["clk90_error_ps"] for r in results.values()),
        "power_analog_mw": max(r["power_mw"] for r in results.values()),
        "lock_cycles_low": results["low"]["lock_cycles"],
        "lock_cycles_high": results["high"]["lock_cycles"],
    })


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
    except (spice.SimError, waves.WaveError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
