# ------------------------------------------------------------------------------
# codereg.py : code register settling and capture bench
# ------------------------------------------------------------------------------
"""Drives dll_codereg at 533 MHz through a sequence of control cycles and checks
every code line against the word that upd allowed through."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import waves  # noqa: E402

BITS = 40
PERIOD = 1.875e-9
CYCLE = 8 * PERIOD
EDGE = 60e-12
SOURCE_EDGE = 50e-12
STEP = 5e-12
SEED = 20261220

# d and upd of each control cycle, and when they change after the CLK0 edge
RANDOM = np.random.default_rng(SEED)
WORD_A = RANDOM.integers(0, 2, BITS)
WORD_B = RANDOM.integers(0, 2, BITS)
ALTERNATE = np.arange(BITS) % 2
SEQUENCE = [
    # (word,          upd, change after CLK0)
    (WORD_A,          1,   0.20e-9),
    (1 - WORD_A,      1,   0.10e-9),
    (1 - WORD_A,      0,   0.40e-9),
    (WORD_A,          0,   0.70e-9),
    (WORD_A,          1,   1.00e-9),
    (1 - WORD_A,      1,   1.10e-9),
    (ALTERNATE,       1,   0.40e-9),
    (1 - ALTERNATE,   1,   0.70e-9),
    (WORD_B,          0,   0.10e-9),
    (WORD_B,          1,   0.55e-9),
    (1 - WORD_B,      1,   0.25e-9),
]
SETTLE_FROM = 1


def line_names():
    return [f"q13_{k}" for k in range(BITS)] + [f"q24_{k}" for k in range(BITS)]


def pwl(name, node, levels, vdd):
    """A PWL source that steps to each (time, level) with a SOURCE_EDGE ramp."""
    points = [(0.0, levels[0][1] * vdd)]
    for when, level in levels[1:]:
        points.append((when, points[-1][1]))
        points.append((when + SOURCE_EDGE, level * vdd))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def netlist(where):
    vdd = where.vdd
    stop = len(SEQUENCE) * CYCLE + PERIOD
    high = PERIOD / 2 - EDGE
    lines = [
        f".temp {where.temp}",
        ".options method=trap",
        "",
        "* supply",
        f"vdd vdd 0 {vdd}",
        "",
        "* clocks from 50-ohm sources",
        f"vc90  c90s  0 pulse(0 {vdd} {PERIOD / 4:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        f"vc180 c180s 0 pulse(0 {vdd} {PERIOD / 2:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "rc90  c90s  clk90  50",
        "rc180 c180s clk180 50",
        "",
        "* d and upd through kit buffers",
    ]
    changes = [index * CYCLE + after for index, (_, _, after) in enumerate(SEQUENCE)]
    upd_levels = [(when, upd) for when, (_, upd, _) in zip(changes, SEQUENCE)]
    lines.append(pwl("vupd", "upd_src", upd_levels, vdd))
    lines.append("xbupd upd_src 0 0 vdd vdd upd sky130_fd_sc_hd__buf_2")
    for bit in range(BITS):
        levels = [(when, int(word[bit])) for when, (word, _, _) in zip(changes, SEQUENCE)]
        lines.append(pwl(f"vd{bit}", f"d{bit}_src", levels, vdd))
        lines.append(f"xbd{bit} d{bit}_src 0 0 vdd vdd d{bit} sky130_fd_sc_hd__buf_2")
    ports = " ".join(f"d{k}" for k in range(BITS)) + " upd clk90 clk180 " + " ".join(line_names())
    lines += ["", "* device under test", f"xreg {ports} vdd 0 dll_codereg", "",
              "* two cell code inputs and route on every line"]
    for name in line_names():
        lines.append(f"cg_{name} {name} 0 4f")
        lines.append(f"cw_{name} {name} 0 10f")
    vectors = " ".join(f"v({name})" for name in ["clk90", "clk180"] + line_names())
    lines += ["", ".control", f"tran {STEP:.1e} {stop:.6e} 0 {STEP:.1e}",
              f"wrdata codereg.txt {vectors}", ".endc"]
    return "\n".join(lines), changes


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def expected_words():
    """Word on the lines at the end of each control cycle."""
    words = []
    held = None
    for word, upd, _ in SEQUENCE:
        if upd:
            held = np.array(word)
        if held is None:
            raise ValueError("the first control cycle must carry upd")
        words.append(held.copy())
    return words


def check(table, vdd):
    time = table["time"]
    edges = {"13": waves.crossings(time, table["v(clk90)"], vdd / 2, "fall"),
             "24": waves.crossings(time, table["v(clk180)"], vdd / 2, "fall")}
    samples = [(index + 1) * CYCLE + PERIOD / 2 for index in range(len(SEQUENCE))]
    samples[-1] = min(samples[-1], time[-1])
    words = expected_words()
    errors = 0
    settle = {"13": 0.0, "24": 0.0}

    for name in line_names():
        group, bit = name[1:3], int(name.split("_")[1])
        volts = table[f"v({name})"]
        values = np.interp(samples, time, volts) / vdd
        wanted = np.array([word[bit] for word in words])

        # wrong, missed or unwanted captures at the end of each cycle
        undecided = (values > 0.2) & (values < 0.8)
        errors += int(np.count_nonzero(undecided | ((values >= 0.8) != (wanted == 1))))

        # exactly one edge where the word changed and none elsewhere
        rises = waves.crossings(time, volts, vdd / 2, "rise")
        falls = waves.crossings(time, volts, vdd / 2, "fall")
        moves = np.sort(np.concatenate([rises, falls]))
        changed = int(np.count_nonzero(np.diff(wanted[SETTLE_FROM - 1:]) != 0))
        counted = int(np.count_nonzero(moves > samples[SETTLE_FROM - 1]))
        errors += abs(counted - changed)
        errors += waves.runts(time[time > samples[0]], volts[time > samples[0]], vdd)

        # clock edge to 90 % (rising) or 10 % (falling)
        for level, found in ((0.9, rises), (0.1, falls)):
            edge = "rise" if level == 0.9 else "fall"
            ends = waves.crossings(time, volts, level * vdd, edge)
            for mid in found[found > samples[SETTLE_FROM - 1]]:
                opening = edges[group][edges[group] < mid]
                after = ends[ends >= mid]
                if opening.size == 0 or after.size == 0:
                    raise waves.WaveError(f"{name}: edge at {mid:.4g} s has no clock edge or end")
                settle[group] = max(settle[group], after[0] - opening[-1])
    if settle["13"] == 0.0 or settle["24"] == 0.0:
        raise waves.WaveError("no line moved after the first control cycle")
    return errors, settle


def main():
    where = spice.corner()
    body, _ = netlist(where)
    text = spice.deck(where, "* codereg bench: gated code registers at 533 MHz", body)
    folder, _ = spice.simulate(where, "codereg", text)
    table = waves.read_table(folder / "codereg.txt")
    errors, settle = check(table, where.vdd)
    spice.report({
        "codereg.settle_ps": max(settle.values()) * 1e12,
        "codereg.settle_13_ps": settle["13"] * 1e12,
        "codereg.settle_24_ps": settle["24"] * 1e12,
        "codereg.errors": errors,
    })


if __name__ == "__main__":
    main()
