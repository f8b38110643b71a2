# ------------------------------------------------------------------------------
# powerup.py : dll_core from a hostile register state
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import cost, spice, waves  # noqa: E402

FREQUENCY = 533e6
BITS = 40
# The registers copy only while clk_ctrl is low. clk_ctrl rises within the
# first periods after reset and can hold a group shut until it falls four
# periods later, so the run lasts twelve cycles.
CYCLES = 12
STEADY_CYCLES = 2
QUIET = 1e-9
EDGE = 60e-12
TAPS = ("clk0_line", "clk90", "clk180", "clk270", "clk360")
PARENTS = ["dll_cell", "dll_line", "dll_core"]

# Every figure is a count of taps or of levels, which holds at half this step
# (doc/notes/codereg_powerup.rst).
STEP = spice.COUNT_STEP

# low preset as the logic holds it from reset: every code line low, upd high
PRESET = [0] * BITS

# Every coarse word on the coarse line of a cell, loaded by its fine unit,
# at both input levels. The line turns at its first low bit and holds every
# stage above it static, so the output must follow the input for every word.
COARSE = 9
WORDS = [[(number >> bit) & 1 for bit in range(COARSE)] for number in range(2 ** COARSE)]


def period():
    return 1.0 / FREQUENCY


def hostile_state(vdd):
    """Alternating bits along every latch column, and the two slaves of a bit
    opposite, so both banks start off the preset and off each other. A slave
    holds the inverse of its bit on s13b or s24b and the bit on s13 or s24."""
    lines = []
    for bit in range(BITS):
        master = vdd * (bit % 2 == 0)
        slave13 = vdd - master
        slave24 = master
        node = f"xcore.xreg.xbit{bit}"
        lines.append(f".ic v({node}.mq)={master} v({node}.mx)={vdd - master} v({node}.my)={master} "
                     f"v({node}.s13b)={vdd - slave13} v({node}.s13)={slave13} "
                     f"v({node}.s24b)={vdd - slave24} v({node}.s24)={slave24}")
    lines.append(f".ic v(xcore.xreg.uq)=0 v(xcore.xreg.ux)={vdd}")
    return lines


def latch_targets():
    """Latch nodes and their level at the preset: the master of the d
    polarity and the slave storage nodes inverted. The update latch takes
    upd gated by clk_ctrl, which is high over the last cycles, so it is not
    a target."""
    found = [(f"xcore.xreg.xbit{bit}.mq", PRESET[bit]) for bit in range(BITS)]
    found += [(f"xcore.xreg.xbit{bit}.{name}", 1 - PRESET[bit])
              for bit in range(BITS) for name in ("s13b", "s24b")]
    return found


def line_targets():
    """Code lines at the cell pins and their level at the preset."""
    return [(f"xcore.{bank}{bit}", PRESET[bit]) for bank in "ab" for bit in range(BITS)]


def deck(where):
    t = period()
    stop = QUIET + CYCLES * t
    vdd = where.vdd
    d_ports = " ".join(f"d{k}" for k in range(BITS))
    q_ports = " ".join(f"q{k}" for k in range(11))
    vectors = " ".join(f"v(xcore.{tap})" for tap in TAPS) + " " + " ".join(
        f"v({node})" for node, _ in line_targets() + latch_targets())
    body = [f"vdd vpwr 0 {vdd}",
            f"vline vdd_line 0 {vdd}",
            "",
            "* reference through 50 ohms, pad and bond wire estimated",
            f"vclk clk_source 0 pulse(0 {vdd} {QUIET:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{t / 2 - EDGE:.4e} {t:.6e})",
            "rsource clk_source pad 50",
            "cpad pad 0 0.4p",
            "",
            "* logic outputs after reset, through the kit buffers the logic drives",
            f"vreset reset_source 0 pwl(0 0 {QUIET:.4e} 0 {QUIET + 100e-12:.4e} {vdd})",
            "xbreset reset_source 0 0 vpwr vpwr rst_n sky130_fd_sc_hd__buf_1"]
    for index, bit in enumerate(PRESET):
        body.append(f"vcode{index} code_source{index} 0 {vdd * bit}")
        body.append(f"xdrv{index} code_source{index} 0 0 vpwr vpwr d{index} "
                    "sky130_fd_sc_hd__buf_1")
    body += [f"vupd upd_source 0 {vdd}",
             "xdrv_upd upd_source 0 0 vpwr vpwr upd sky130_fd_sc_hd__buf_1",
             "vtdc tdc_source 0 0",
             "xdrv_tdc tdc_source 0 0 vpwr vpwr tdc_en sky130_fd_sc_hd__buf_1",
             "",
             "* The latches are held at a hostile state through the operating point,",
             "* so the line rests with its taps low and no edge reaches the registers",
             "* before the reference starts."]
    body += hostile_state(vdd)
    body += ["",
             f"xcore pad {d_ports} upd tdc_en vpwr rst_n early clk {q_ports} clk0_o clk90_o "
             "vpwr vdd_line 0 dll_core",
             "* capture flop input of the logic on early and its clock, estimate",
             "cearly early 0 5f",
             "cclk clk 0 5f",
             "",
             spice.OPTIONS,
             f".save {vectors}",
             spice.tran(stop, STEP),
             ".control",
             "run",
             cost.RUSAGE,
             f"wrdata powerup.txt {vectors}",
             "quit",
             ".endc"]
    return spice.deck(where, "Livqs core from a hostile register state at the low preset",
                      "\n".join(body), PARENTS)


def gray(number):
    """Word at step `number` of the sweep, one bit from the word before."""
    return number ^ (number >> 1)


def word_deck(where, count=len(WORDS)):
    """Operating points of the coarse line at every word, input low and high.

    One DC sweep steps through the words in Gray order for each input level,
    so each point moves one code line and starts from the point before."""
    vdd = where.vdd
    codes = " ".join(f"c{bit}" for bit in range(COARSE))
    body = [f"vdd vdd 0 {vdd}",
            "vin in_source 0 dc 0",
            "rsource in_source line_in 50",
            f"xdut line_in line_out {codes} vdd 0 dll_coarse",
            "xfine line_out fine_out " + " ".join(["fine_low"] * 31) + " vdd 0 dll_fine",
            "cnext fine_out 0 5f $ cell output stage, estimate",
            "",
            "* coarse words and the low fine lines through kit buffers",
            "vword step 0 dc 0",
            "vfine fine_source 0 dc 0",
            "xbf fine_source 0 0 vdd vdd fine_low sky130_fd_sc_hd__buf_2"]
    bits = [f"(floor((v(step) + 0.5) / {2 ** bit}) - 2 * floor((v(step) + 0.5) / {2 ** (bit + 1)}))"
            for bit in range(COARSE + 1)]
    for bit in range(COARSE):
        body.append(f"bc{bit} c{bit}_source 0 v = {vdd} * abs({bits[bit]} - {bits[bit + 1]})")
        body.append(f"xbc{bit} c{bit}_source 0 0 vdd vdd c{bit} sky130_fd_sc_hd__buf_2")
    body += ["", ".control",
             f"dc vword 0 {count - 1} 1 vin 0 {vdd} {vdd}",
             cost.RUSAGE,
             "wrdata words.txt v(in_source) v(line_out)",
             "quit", ".endc"]
    return spice.deck(where, "Livqs coarse line at every coarse word", "\n".join(body))


def word_levels(path, vdd):
    """Output level by (word, input level) from the table of the word deck,
    whose first column is the sweep step."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.array([line.split() for line in handle if line.strip()], dtype=float)
    except (OSError, ValueError) as error:
        raise waves.WaveError(f"unreadable word table {path}: {error}") from error
    names = [name.lower() for name in header]
    if "v(in_source)" not in names or "v(line_out)" not in names or rows.ndim != 2 \
            or rows.shape[1] != len(names):
        raise waves.WaveError(f"{path}: not a word table")
    levels = {}
    for row in rows:
        name = "low" if row[names.index("v(in_source)")] < 0.5 * vdd else "high"
        levels[(gray(int(round(row[0]))), name)] = row[names.index("v(line_out)")]
    return levels


def word_figures(levels, vdd, count=len(WORDS)):
    """Words whose coarse line output does not follow its input."""
    missing = [number for number in range(count)
               if (number, "low") not in levels or (number, "high") not in levels]
    if missing:
        raise waves.WaveError(f"no operating point for {len(missing)} words, first {missing[0]}")
    blocked = sum(1 for number in range(count)
                  if levels[(number, "low")] > 0.2 * vdd or levels[(number, "high")] < 0.8 * vdd)
    return {"blocking_words": blocked}


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def tap_edges(time, volts, vdd, start):
    """Rising edges of a tap after `start`."""
    rises = waves.crossings(time, volts, vdd / 2, "rise")
    return rises[rises > start]


def wrong_levels(time, table, targets, vdd, start):
    """Nodes that leave their wanted level (0 or 1) by more than a fifth of
    the supply anywhere from `start` to the end."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise waves.WaveError("no samples in the steady window")
    wrong = 0
    for node, wanted in targets:
        levels = table[f"v({node})"][keep] / vdd
        wrong += int(np.min(levels) < 0.8) if wanted else int(np.max(levels) > 0.2)
    return wrong


def figures(table, vdd, t=None, quiet=QUIET, cycles=CYCLES, steady=STEADY_CYCLES):
    """Stopped taps, wrong latches and wrong code lines at the end of the run."""
    t = period() if t is None else t
    time = table["time"]
    stop = quiet + cycles * t
    if time[-1] < stop - t / 4:
        raise waves.WaveError(f"run ended at {time[-1]:.4e} s, before {stop:.4e} s")
    start = stop - steady * t

    # every tap must keep running to the end
    stopped = 0
    for tap in TAPS:
        rises = tap_edges(time, table[f"v(xcore.{tap})"], vdd, start - t)
        stopped += int(rises.size < steady)

    # latches and code lines at the preset over the last cycles
    wrong_latches = wrong_levels(time, table, latch_targets(), vdd, start)
    wrong_lines = wrong_levels(time, table, line_targets(), vdd, start)
    return {"stopped_taps": stopped, "wrong_latches": wrong_latches, "wrong_lines": wrong_lines,
            "errors": stopped + wrong_latches + wrong_lines}


def main():
    where = spice.corner()
    meter = cost.Meter()
    done = spice.run_jobs(where, {"powerup": deck(where), "words": word_deck(where)},
                          {"powerup": spice.CORE_GB}, limit=2)
    meter.add_runs(done)
    found = figures(waves.read_table(done["powerup"][0] / "powerup.txt"), where.vdd)
    found.update(word_figures(word_levels(done["words"][0] / "words.txt", where.vdd), where.vdd))
    found["errors"] += found["blocking_words"]
    spice.report(found)
    print(meter.line())
    print(f"# peak memory {cost.peak_memory_gb():.2f} GB")


if __name__ == "__main__":
    main()
