# ------------------------------------------------------------------------------
# loop.py : whole transistor loop with co-simulated control logic
# ------------------------------------------------------------------------------
"""Runs the analog top (dll_core) with dll_ctrl in d_cosim at 533 MHz from
both preset ends, then a single edge through the line at each final code."""

import csv
import sys

import numpy as np

try:
    from benches import loopmeasure, spice, waves
except ImportError:
    import loopmeasure
    import spice
    import waves

FREQUENCY = 533e6
CYCLES = 256
LOCKED_CYCLES = 64
RESET_CYCLES = 8
STEP = 20e-12
PRESETS = {"low": 0, "high": 1}
WHOLE_LOOP_CORNERS = ("tt",)
COSIM = spice.ROOT / "build" / "cosim" / "dll_cosim.so"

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


def clock_source(vdd, edge=60e-12):
    """Reference through 50 ohms, with a real edge time."""
    t = period()
    return (f"vclk clk_source 0 pulse(0 {vdd} {t / 4:.4e} {edge:.3e} {edge:.3e} "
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
    body += preset_state(preset, vdd)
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


def preset_state(preset, vdd):
    """Initial register state at the preset code.

    The register clocks come from the line, and some codes that are not a
    thermometer stop the line, so the bench starts the master and slave
    latches at the code that the logic holds from reset. The front latches
    and the upd latches start where the operating point leaves them."""
    level = vdd * PRESETS[preset]
    lines = []
    for bit in range(40):
        node = f"xcore.xreg.xbit{bit}"
        lines.append(f".ic v({node}.mq)={level} v({node}.mx)={vdd - level} "
                     f"v({node}.s13)={level} v({node}.s13b)={vdd - level} "
                     f"v({node}.s24)={level} v({node}.s24b)={vdd - level}")
    return lines


def single_edge_deck(where, coarse, fine):
    """The line alone at fixed codes, one rising edge from the receiver."""
    t = period()
    vdd = where.vdd
    code = [1] * coarse + [0] * (9 - coarse) + [1] * fine + [0] * (31 - fine)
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

    power = {}
    for line in log.splitlines():
        for name in ("power_core_mw", "power_line_mw"):
            if line.startswith(name + " ="):
                power[name] = -float(line.split("=")[1]) * vdd * 1e3
    if len(power) != 2:
        raise loopmeasure.MeasureError("supply currents missing from the log")

    return {"locked": locked, "tdc_code": tdc_code, "coarse": coarse_a, "fine": fine_a,
            "coarse_b": coarse_b, "fine_b": fine_b, "clk90_error_ps": error,
            "power_mw": power["power_core_mw"] + power["power_line_mw"],
            "lock_cycles": lock_cycles(time, table["v(logic_lock)"], vdd, t)}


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


def main():
    where = spice.corner()
    if where.name not in WHOLE_LOOP_CORNERS:
        raise spice.SimError(
            f"no loop figures at {where.name}: one start of the whole transistor loop costs over "
            "30 minutes of one ngspice thread, and the two-run form that serves in its place "
            "(behavioural settling run and ten transistor cycles from lock) is not built yet")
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
        table = waves.read_table(folder / "edge.txt")
        start = waves.crossings(table["time"], table["v(clk0_line)"], where.vdd / 2, "rise")
        end = waves.crossings(table["time"], table["v(clk360)"], where.vdd / 2, "rise")
        delay = waves.delays(start[:1], end)[0]
        periods.append(loopmeasure.lock_periods(delay, period()))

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


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, waves.WaveError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
