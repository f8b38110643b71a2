# ------------------------------------------------------------------------------
# test_cosim.py : d_cosim pin order and walking-ones checker
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import cosim_walk as walk
from tb import behav_loop as behav

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def perfect_table(steps, outputs, vdd=walk.VDD, points=4):
    """A read-back table that follows the walk exactly."""
    time, columns = [], {f"v({name})": [] for name in outputs}
    for index, (_, high) in enumerate(steps + [steps[-1]]):
        for k in range(points):
            time.append((index + 1) * walk.STEP + k * walk.STEP / points)
            for name in outputs:
                columns[f"v({name})"].append(vdd if name in high else 0.0)
    table = {name: np.array(values) for name, values in columns.items()}
    table["time"] = np.array(time)
    return table


# ------------------------------------------------------------------------------
# Pin order
# ------------------------------------------------------------------------------

def test_header_order_gives_pins_msb_first():
    inputs, outputs = walk.pin_order(walk.read_ports(CASES / "cosim_ports.h"))
    assert inputs[:4] == ["clk", "rst_n", "early", "q10"]
    assert inputs[-3:] == ["test_index2", "test_index1", "test_index0"]
    assert outputs[:5] == ["lock", "line_en", "tdc_en", "upd", "c8"]
    assert outputs[12:14] == ["c0", "f30"]
    assert outputs[44:46] == ["underflow", "overflow"]
    assert outputs[-1] == "fine_pub0"
    assert len(inputs) == 23 and len(outputs) == 64


def test_deck_matches_header_sample():
    expected = walk.pin_order(walk.read_ports(CASES / "cosim_ports.h"))
    assert walk.deck_order(walk.DECK.read_text()) == expected


def test_port_wider_than_31_bits_fails(tmp_path):
    header = tmp_path / "Vlng.h"
    header.write_text("VL_IN(&pins_in,22,0);\nVL_OUT64(&wide_out,45,0);\n")
    with pytest.raises(walk.WalkError, match="46 bits"):
        walk.read_ports(header)


def test_unparsed_port_line_fails(tmp_path):
    header = tmp_path / "Vlng.h"
    header.write_text("VL_IN(&pins_in,22,0);\nVL_OUT(fine_out 30 0);\n")
    with pytest.raises(walk.WalkError, match="unparsed"):
        walk.read_ports(header)


def test_missing_header_fails(tmp_path):
    with pytest.raises(walk.WalkError):
        walk.read_ports(tmp_path / "Vlng.h")


def test_port_of_wrong_width_fails():
    with pytest.raises(walk.WalkError, match="ctrl_out"):
        walk.pin_order([("out", "ctrl_out", 13)])


def test_bridge_out_of_step_with_instance_fails():
    text = walk.DECK.read_text().replace("+    [lock line_en tdc_en upd",
                                         "+    [line_en lock tdc_en upd")
    with pytest.raises(walk.WalkError, match="output bridge"):
        walk.deck_order(text)


def _lists(card):
    joined = card.replace("\n+", " ")
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", joined)]


def test_cosim_block_orders_pins_from_header():
    inputs = {pin: f"n_{pin}" for pin in ["clk", "rst_n", "early", "preset_high"]
              + [f"q{k}" for k in range(11)]}
    text = walk.cosim_block("/lib/dll_cosim.so", CASES / "cosim_ports.h", inputs,
                            {"c0": "c0_drv", "lock": "lock_drv"})
    cards = text.split("\nactrl")
    assert 'simulation="/lib/dll_cosim.so" delay=20p' in cards[0]
    analog, digital = _lists(cards[1])
    assert analog[:3] == ["n_clk", "n_rst_n", "n_early"] and analog[15:] == ["0"] * 8
    assert digital[0] == "d_clk" and digital[-1] == "d_test_index0"
    pins_in, pins_out = _lists(cards[2])
    assert pins_in == digital and pins_out[0] == "d_lock" and pins_out[13] == "d_f30"
    assert _lists(cards[3]) == [["d_lock", "d_c0"], ["lock_drv", "c0_drv"]]


def test_cosim_block_rejects_open_and_unknown_pins():
    with pytest.raises(walk.WalkError, match="input early not connected"):
        walk.cosim_block("x.so", CASES / "cosim_ports.h", {"clk": "a"}, {})
    inputs = {pin: pin for pin in ["clk", "rst_n", "early", "preset_high"]
              + [f"q{k}" for k in range(11)]}
    with pytest.raises(walk.WalkError, match="no pin c9"):
        walk.cosim_block("x.so", CASES / "cosim_ports.h", inputs, {"c9": "c9_drv"})


# ------------------------------------------------------------------------------
# Schedule and stimulus
# ------------------------------------------------------------------------------

def test_every_output_walked_once_alone():
    steps = walk.schedule()
    singles = [high for _, high in steps[:64]]
    assert all(len(high) == 1 for high in singles)
    assert sorted(name for high in singles for name in high) == sorted(walk.FLAT)
    assert len(steps) == 64 + 1 + 21 + 2 + 2 * len(walk.SEQUENCE)


def test_input_walk_echoes_on_fine():
    steps = walk.schedule()
    drive, high = next(step for step in steps[64:] if step[0]["clk"])
    assert high == {"f22", "f7", "f6"}
    assert sum(drive.values()) == 3
    drive, high = next(step for step in steps[64:] if step[0]["q0"])
    assert high == {"f9", "f7", "f6"}


def test_logic_outputs_known_state():
    high = walk.logic_outputs(coarse=2, fine=5, coarse_pub=9, fine_pub=16, upd=1)
    assert high == {"c0", "c1", "f0", "f1", "f2", "f3", "f4", "coarse1", "fine0", "fine2",
                    "coarse_pub0", "coarse_pub3", "fine_pub4", "upd"}


def test_start_up_steps_clock_once_per_state():
    steps = walk.schedule()[86:]
    rises = [index for index in range(1, len(steps))
             if steps[index][0]["clk"] and not steps[index - 1][0]["clk"]]
    assert len(rises) == len(walk.SEQUENCE)
    assert all(drive["test_en"] == 0 and drive["q2"] and not drive["q3"] for drive, _ in steps)
    load = walk.logic_outputs(**walk.SEQUENCE[6])
    assert steps[rises[6]][1] == load and {"c0", "c1"} <= load and "c2" not in load


def test_stimulus_edges_at_step_times():
    steps = walk.schedule()
    text = walk.stimulus(steps)
    line = next(line for line in text.splitlines() if line.startswith("vclk "))
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    rise = next(index for index, (drive, _) in enumerate(steps) if drive["clk"])
    assert points[1] == pytest.approx(((rise + 1) * walk.STEP, 0.0))
    assert points[2] == pytest.approx(((rise + 1) * walk.STEP + walk.EDGE, walk.VDD))
    assert text.strip().endswith(f".tran 5p {(len(steps) + 1) * walk.STEP:.6g} 0 5p")


# ------------------------------------------------------------------------------
# Read-back check
# ------------------------------------------------------------------------------

def test_perfect_table_passes():
    steps = walk.schedule()
    _, outputs = walk.pin_order(walk.read_ports(CASES / "cosim_ports.h"))
    assert walk.check(perfect_table(steps, outputs), steps, outputs) == []


def test_swapped_nodes_are_both_reported():
    steps = walk.schedule()
    _, outputs = walk.pin_order(walk.read_ports(CASES / "cosim_ports.h"))
    table = perfect_table(steps, outputs)
    table["v(f3)"], table["v(f4)"] = table["v(f4)"], table["v(f3)"]
    misses = walk.check(table, steps, outputs)
    assert {line.split(": ")[1].split()[0] for line in misses} == {"f3", "f4"}
    differ = sum(("f3" in high) != ("f4" in high) for _, high in steps)
    assert differ >= 4 and len(misses) == 2 * differ


def test_stuck_node_is_reported():
    steps = walk.schedule()
    _, outputs = walk.pin_order(walk.read_ports(CASES / "cosim_ports.h"))
    table = perfect_table(steps, outputs)
    table["v(lock)"] = np.zeros_like(table["v(lock)"])
    misses = walk.check(table, steps, outputs)
    assert len(misses) == 1 and "lock reads 0, expected 1" in misses[0]


def test_threshold_is_half_supply():
    steps = walk.schedule()[:1]
    outputs = ["f0", "f1"]
    time = np.array([1e-9, 2.5e-9])
    low = walk.check({"time": time, "v(f0)": np.full(2, 1.0), "v(f1)": np.full(2, 0.0)},
                     steps, outputs)
    assert low == []
    high = walk.check({"time": time, "v(f0)": np.full(2, 0.8), "v(f1)": np.full(2, 1.0)},
                      steps, outputs)
    assert len(high) == 2


def test_missing_column_fails():
    steps = walk.schedule()
    _, outputs = walk.pin_order(walk.read_ports(CASES / "cosim_ports.h"))
    table = perfect_table(steps, outputs)
    del table["v(c5)"]
    with pytest.raises(walk.WalkError, match="c5"):
        walk.check(table, steps, outputs)


def test_short_table_fails():
    steps = walk.schedule()
    _, outputs = walk.pin_order(walk.read_ports(CASES / "cosim_ports.h"))
    table = perfect_table(steps, outputs)
    keep = table["time"] < 40e-9
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(walk.WalkError, match="before the last step"):
        walk.check(short, steps, outputs)


# ------------------------------------------------------------------------------
# Behavioural loop verdict
# ------------------------------------------------------------------------------

LOCKED = ("behav: freq_mhz=533 step_mhz=0 preset_high=0 tdc_code=2 lock_cycles=17 lost=0 "
          "relock_cycles=-1 drops=0 coarse=2 fine=4 coarse_pub=2 fine_pub=4 "
          "line_pub_ps=1872.0 period_ps=1876.2 underflow=0 overflow=0 low_coarse=2 "
          "low_fine=4 high_coarse=2 high_fine=5")


def test_locked_run_passes():
    result = behav.parse("noise\n" + LOCKED + "\n")
    assert result["lock_cycles"] == 17 and result["fine_pub"] == 4
    assert behav.judge(result, True) == []


def test_published_line_above_period_fails():
    result = behav.parse(LOCKED.replace("line_pub_ps=1872.0", "line_pub_ps=1880.2"))
    assert any("from the period" in problem for problem in behav.judge(result, True))


def test_published_line_two_units_short_fails():
    result = behav.parse(LOCKED.replace("line_pub_ps=1872.0", "line_pub_ps=1836.2"))
    assert any("from the period" in problem for problem in behav.judge(result, True))


def test_late_lock_and_drops_fail():
    result = behav.parse(LOCKED.replace("lock_cycles=17", "lock_cycles=65")
                         .replace("drops=0", "drops=2"))
    problems = behav.judge(result, True)
    assert len(problems) == 2


def test_lock_on_out_of_range_case_fails():
    result = behav.parse(LOCKED.replace("overflow=0", "overflow=1"))
    assert behav.judge(result, False) == ["locked although the TDC is out of range"]


def test_garbled_result_line_fails():
    with pytest.raises(behav.LoopError):
        behav.parse(LOCKED.replace("drops=0", "drops=x"))
    with pytest.raises(behav.LoopError):
        behav.parse(LOCKED.replace(" drops=0", ""))
    with pytest.raises(behav.LoopError):
        behav.parse("behav: cycle 3\n")


# ------------------------------------------------------------------------------
# Planted pin swap
# ------------------------------------------------------------------------------

def test_planted_pin_swap_fails_the_walk(tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches", "Makefile"):
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, copy / part)
    with open(FAULTS / "cosim_pin_swap.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=patch, check=True)
    result = subprocess.run(["make", "walk"], cwd=copy, capture_output=True, text=True,
                            timeout=900)
    assert (copy / "build" / "cosim" / "dll_cosim.so").is_file(), result.stdout + result.stderr
    assert result.returncode != 0
    assert "f3 reads 0, expected 1" in result.stderr
    assert "f4 reads 1, expected 0" in result.stderr
