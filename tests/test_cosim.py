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
from sim import cosim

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
    assert inputs[:2] == ["pwdata15", "pwdata14"] and inputs[15:17] == ["pwdata0", "pwdata31"]
    assert inputs[32:35] == ["test_en", "test_index7", "test_index6"]
    assert inputs[41:46] == ["presetn", "clk_ctrl", "rst_n", "early", "q10"]
    assert inputs[-11:-6] == ["preset_high", "pclk", "psel", "penable", "pwrite"]
    assert inputs[-3:] == ["paddr2", "paddr1", "paddr0"]
    assert outputs[:5] == ["lock", "line_en", "tdc_en", "upd", "c8"]
    assert outputs[12:14] == ["c0", "prdata31"]
    assert outputs[29:31] == ["f30", "f29"]
    assert outputs[60:63] == ["fpc4", "fpc3", "fpc2"]
    assert outputs[-3:] == ["prdata2", "prdata1", "prdata0"]
    assert len(inputs) == 67 and len(outputs) == 107


def test_deck_matches_header_sample():
    expected = walk.pin_order(walk.read_ports(CASES / "cosim_ports.h"))
    assert walk.deck_order(walk.DECK.read_text()) == expected


def test_port_wider_than_31_bits_fails(tmp_path):
    header = tmp_path / "Vlng.h"
    header.write_text("VL_IN(&pins_in,24,0);\nVL_OUT64(&wide_out,45,0);\n")
    with pytest.raises(cosim.CosimError, match="46 bits"):
        cosim.read_ports(header)


def test_unparsed_port_line_fails(tmp_path):
    header = tmp_path / "Vlng.h"
    header.write_text("VL_IN(&pins_in,24,0);\nVL_OUT(fine_out 30 0);\n")
    with pytest.raises(cosim.CosimError, match="unparsed"):
        cosim.read_ports(header)


def test_missing_header_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_ports(tmp_path / "Vlng.h")


def test_port_of_wrong_width_fails():
    with pytest.raises(cosim.CosimError, match="ctrl_out"):
        cosim.pin_order([("out", "ctrl_out", 14)])
    with pytest.raises(cosim.CosimError, match="pins_in"):
        cosim.pin_order([("in", "pins_in", 22)])


def test_bridge_out_of_step_with_instance_fails():
    text = walk.DECK.read_text().replace("+    [lock line_en tdc_en upd",
                                         "+    [line_en lock tdc_en upd")
    with pytest.raises(walk.WalkError, match="output bridge"):
        walk.deck_order(text)


def _lists(card):
    joined = card.replace("\n+", " ")
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", joined)]


def _core_inputs():
    inputs = {pin: f"n_{pin}" for pin in ["clk_ctrl", "rst_n", "early", "preset_high", "pclk",
                                          "presetn"]
              + [f"q{k}" for k in range(11)]}
    inputs.update({pin: f"n_{pin}" for pin in cosim.BUS_PINS})
    return inputs


def test_cosim_block_orders_pins_from_header():
    text = cosim.cosim_block("/lib/dll_cosim.so", CASES / "cosim_ports.h", _core_inputs(),
                             {"c0": "c0_drv", "lock": "lock_drv"})
    cards = text.split("\nactrl")
    assert 'simulation="/lib/dll_cosim.so" delay=20p' in cards[0]
    analog, digital = _lists(cards[1])
    assert analog[:2] == ["n_pwdata15", "n_pwdata14"] and analog[32:41] == ["0"] * 9
    assert analog[41:45] == ["n_presetn", "n_clk_ctrl", "n_rst_n", "n_early"]
    assert digital[0] == "d_pwdata15" and digital[-1] == "d_paddr0"
    pins_in, pins_out = _lists(cards[2])
    assert pins_in == digital and pins_out[0] == "d_lock" and pins_out[13] == "d_prdata31"
    assert _lists(cards[3]) == [["d_lock", "d_c0"], ["lock_drv", "c0_drv"]]


def test_cosim_block_rejects_open_and_unknown_pins():
    with pytest.raises(cosim.CosimError, match="input early not connected"):
        cosim.cosim_block("x.so", CASES / "cosim_ports.h", {"clk_ctrl": "a"}, {})
    with pytest.raises(cosim.CosimError, match="no pin c9"):
        cosim.cosim_block("x.so", CASES / "cosim_ports.h", _core_inputs(), {"c9": "c9_drv"})


# ------------------------------------------------------------------------------
# Logic lines of the loop decks
# ------------------------------------------------------------------------------

def _pwl(lines, pin):
    line = next(line for line in lines if line.startswith(f"vbus_{pin} "))
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    return list(zip(values[::2], values[1::2]))


def test_bus_write_sets_lines_for_two_pclk_cycles():
    period = cosim.PCLK_PERIOD
    lines = cosim.bus_sources(1.8, [(0x08, 5)], start=4 * period)
    assert len(lines) == len(cosim.BUS_PINS)
    psel = _pwl(lines, "psel")
    assert [round(time / period, 3) for time, _ in psel[1:]] == [4, 4.01, 6, 6.01]
    assert [level for _, level in psel] == [0, 0, 1.8, 1.8, 0]
    penable = _pwl(lines, "penable")
    assert [round(time / period, 3) for time, _ in penable[1:]] == [5, 5.01, 6, 6.01]
    assert len(_pwl(lines, "paddr3")) == 5 and len(_pwl(lines, "paddr2")) == 1
    assert len(_pwl(lines, "pwdata2")) == 5 and len(_pwl(lines, "pwdata1")) == 1


def test_bus_writes_follow_each_other():
    period = cosim.PCLK_PERIOD
    lines = cosim.bus_sources(1.8, [(0x00, 5), (0x04, 1)])
    psel = _pwl(lines, "psel")
    assert [round(time / period, 3) for time, _ in psel[1:]] == [0, 0.01, 2, 2.01, 3, 3.01,
                                                                    5, 5.01]
    assert [round(time / period, 3) for time, _ in _pwl(lines, "paddr2")[1:]] == [3, 3.01, 5,
                                                                                  5.01]


def test_bad_bus_write_fails():
    with pytest.raises(cosim.CosimError, match="address"):
        cosim.bus_sources(1.8, [(0x06, 1)])
    with pytest.raises(cosim.CosimError, match="address"):
        cosim.bus_sources(1.8, [(0x40, 1)])
    with pytest.raises(cosim.CosimError, match="falling edge"):
        cosim.bus_sources(1.8, [(0x08, 1)], start=cosim.PCLK_PERIOD / 3)
    with pytest.raises(cosim.CosimError, match="before the one ahead"):
        cosim.bus_sources(1.8, [(0x08, 1, 0.0), (0x08, 2, cosim.PCLK_PERIOD)])


def test_bus_writes_at_their_own_times():
    period = cosim.PCLK_PERIOD
    lines = cosim.bus_sources(1.8, [(0x08, 1, 2 * period), (0x00, 3, 10 * period)])
    psel = _pwl(lines, "psel")
    assert [round(time / period, 3) for time, _ in psel[1:]] == [2, 2.01, 4, 4.01, 10, 10.01,
                                                                    12, 12.01]


def test_logic_block_bridges_and_buffers(tmp_path):
    library = tmp_path / "dll_cosim.so"
    library.write_bytes(b"")
    lines = cosim.logic_block(1.8, True, library=library, header=CASES / "cosim_ports.h")
    text = "\n".join(lines)
    assert "vpreset preset_high 0 1.8" in text
    assert next(line for line in lines if line.startswith("vpresetn ")).startswith(
        "vpresetn presetn 0 pwl(0 0 2.5000e-09 0")
    assert "xbpclk pclk_source 0 0 vpwr vpwr pclk sky130_fd_sc_hd__buf_1" in text
    buffers = [line for line in lines if line.startswith("xdrv_")]
    assert len(buffers) == 43
    assert "xdrv_line_en logic_line_en 0 0 vpwr vpwr line_en sky130_fd_sc_hd__buf_1" in buffers
    assert "xdrv_c0 logic_c0 0 0 vpwr vpwr d0 sky130_fd_sc_hd__buf_1" in buffers
    assert "xdrv_f30 logic_f30 0 0 vpwr vpwr d39 sky130_fd_sc_hd__buf_1" in buffers
    cards = text.split("\nactrl")
    analog, _ = _lists(cards[1])
    assert analog[41:45] == ["presetn", "clk", "rst_n", "early"]
    assert analog[0] == "bus_pwdata15"
    assert analog.count("0") == 9 and "pclk" in analog
    outputs, nodes = _lists(cards[3])
    assert len(outputs) == 107 and nodes[0] == "logic_lock" and nodes[-1] == "logic_prdata0"


def test_logic_block_without_library_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="make cosim"):
        cosim.logic_block(1.8, False, library=tmp_path / "dll_cosim.so",
                          header=CASES / "cosim_ports.h")


def test_pclk_stops_after_its_cycles():
    line = cosim.pclk_source(1.8, 2e-9, cycles=3)[0]
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert len(points) == 1 + 4 * 3 and points[-1] == pytest.approx((6.1e-9, 0.0))
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level > before]
    assert rises == pytest.approx([1.1e-9, 3.1e-9, 5.1e-9])
    with pytest.raises(cosim.CosimError):
        cosim.pclk_source(1.8, 2e-9, cycles=0)


def test_logic_block_writes_after_the_register_reset(tmp_path):
    library = tmp_path / "dll_cosim.so"
    library.write_bytes(b"")
    header = CASES / "cosim_ports.h"
    lines = cosim.logic_block(1.8, False, [(0x0C, 1 << 15 | 6 << 8 | 3)], library=library,
                              header=header, pclk_period=2e-9)
    assert [time for time, _ in _pwl(lines, "psel")[1:3]] == pytest.approx([4e-9, 4.1e-9])
    assert "vpclk pclk_source 0 pulse(0 1.8 1.0000e-09" in "\n".join(lines)
    with pytest.raises(cosim.CosimError, match="register reset"):
        cosim.logic_block(1.8, False, [(0x0C, 1)], write_start=2e-9, library=library,
                          header=header, pclk_period=2e-9)


# ------------------------------------------------------------------------------
# Schedule and stimulus
# ------------------------------------------------------------------------------

OUTPUTS = 107
ECHOES = 1 + 67 - 2


def test_every_output_walked_once_alone():
    steps = walk.schedule()
    singles = [high for _, high in steps[:OUTPUTS]]
    assert all(len(high) == 1 for high in singles)
    assert sorted(name for high in singles for name in high) == sorted(walk.FLAT)
    assert len(steps) == OUTPUTS + ECHOES + 2 + 2 * len(walk.SEQUENCE) + len(walk.BUS)


def test_input_walk_echoes_on_outputs():
    steps = walk.schedule()[OUTPUTS:]
    drive, high = next(step for step in steps if step[0]["clk_ctrl"])
    assert high == {"f24", "mode0", "mode1"}
    assert sum(drive.values()) == 3
    drive, high = next(step for step in steps if step[0]["presetn"])
    assert high == {"f25", "mode0", "mode1"}
    drive, high = next(step for step in steps if step[0]["q0"])
    assert high == {"f11", "mode0", "mode1"}
    drive, high = next(step for step in steps if step[0]["pwdata31"])
    assert high == {"fine4", "mode0", "mode1"}


def test_logic_outputs_known_state():
    high = walk.logic_outputs(coarse=2, fine=5, coarse_pub=9, fine_pub=16, upd=1, mode=3,
                              prdata=0x80000001)
    assert high == {"c0", "c1", "f0", "f1", "f2", "f3", "f4", "coarse1", "fine0", "fine2",
                    "coarse_pub0", "coarse_pub3", "fine_pub4", "upd", "mode0", "mode1",
                    "fpc1", "fpc2", "fpc4", "pready", "prdata0", "prdata31"}


def test_start_up_steps_clock_once_per_state():
    steps = walk.schedule()[OUTPUTS + ECHOES:]
    rises = [index for index in range(1, len(steps))
             if steps[index][0]["clk_ctrl"] and not steps[index - 1][0]["clk_ctrl"]]
    assert len(rises) == len(walk.SEQUENCE)
    assert all(drive["test_en"] == 0 and drive["q2"] and not drive["q3"] for drive, _ in steps)
    load = walk.logic_outputs(**walk.SEQUENCE[6])
    assert steps[rises[6]][1] == load and {"c0", "c1", "mode1"} <= load
    assert "c2" not in load and "mode0" not in load


def test_bus_steps_read_back_the_written_fpc():
    steps = walk.schedule()[-len(walk.BUS):]
    pclk_rises = [index for index in range(1, len(steps))
                  if steps[index][0]["pclk"] and not steps[index - 1][0]["pclk"]]
    assert len(pclk_rises) == 5
    reads = [high & {f"prdata{k}" for k in range(32)} for _, high in steps]
    assert [read for read in reads if read] == [{"prdata0", "prdata2"}]
    assert [index for index, (_, high) in enumerate(steps) if "pslverr" in high] == [14]
    assert all("pready" in high for _, high in steps)


def test_stimulus_edges_at_step_times():
    steps = walk.schedule()
    text = walk.stimulus(steps)
    line = next(line for line in text.splitlines() if line.startswith("vclk_ctrl "))
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    rise = next(index for index, (drive, _) in enumerate(steps) if drive["clk_ctrl"])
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
    high = [index for index, (_, pins) in enumerate(steps) if "lock" in pins]
    assert len(high) == 2 and len(misses) == 2
    assert all("lock reads 0, expected 1" in line for line in misses)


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
# Planted pin swap
# ------------------------------------------------------------------------------

def test_planted_pin_swap_fails_the_walk(tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches", "sim", "Makefile"):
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
