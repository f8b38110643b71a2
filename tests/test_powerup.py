# ------------------------------------------------------------------------------
# test_powerup.py : power-up bench checks
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import powerup
from sim import waves

VDD = 1.8
PERIOD = 2e-9
QUIET = 1e-9
CYCLES = 6
STEP = 5e-12


def square(time, first):
    """Clock rising at first + k * PERIOD, low before `first`."""
    phase = np.mod(time - first, PERIOD)
    return np.where((time >= first) & (phase < PERIOD / 2), VDD, 0.0)


def healthy_table():
    """Every tap running, every latch and line at the low preset, upd high."""
    time = np.arange(0.0, QUIET + CYCLES * PERIOD, STEP)
    table = {"time": time}
    for index, tap in enumerate(powerup.TAPS):
        table[f"v(xcore.{tap})"] = square(time, QUIET + index * PERIOD / 4)
    for node, level in powerup.latch_targets() + powerup.line_targets():
        table[f"v({node})"] = np.full(time.shape, level * VDD)
    return table


def figures(table):
    return powerup.figures(table, VDD, PERIOD, QUIET, CYCLES, steady=2)


def test_healthy_start_has_no_error():
    assert figures(healthy_table()) == {"stopped_taps": 0, "wrong_latches": 0,
                                        "wrong_lines": 0, "errors": 0}


def test_stopped_tap_counts():
    table = healthy_table()
    time = table["time"]
    # clk270 stops high half way through the run
    table["v(xcore.clk270)"] = np.where(time > QUIET + 3 * PERIOD, VDD, table["v(xcore.clk270)"])
    found = figures(table)
    assert found["stopped_taps"] == 1
    assert found["errors"] == 1


def test_line_left_high_counts():
    table = healthy_table()
    table["v(xcore.b3)"] = np.full(table["time"].shape, VDD)
    found = figures(table)
    assert found["wrong_lines"] == 1 and found["wrong_latches"] == 0


def test_late_glitch_on_a_line_counts():
    table = healthy_table()
    time = table["time"]
    end = QUIET + CYCLES * PERIOD
    table["v(xcore.a12)"] = np.where((time > end - 0.5 * PERIOD) & (time < end - 0.4 * PERIOD),
                                     0.5 * VDD, 0.0)
    assert figures(table)["wrong_lines"] == 1


def test_early_glitch_before_the_steady_window_is_ignored():
    table = healthy_table()
    time = table["time"]
    table["v(xcore.a12)"] = np.where(time < QUIET + PERIOD, VDD, 0.0)
    assert figures(table)["errors"] == 0


def test_latches_count():
    table = healthy_table()
    table["v(xcore.xreg.xbit7.s24b)"] = np.zeros(table["time"].shape)
    table["v(xcore.xreg.xbit8.mq)"] = np.full(table["time"].shape, VDD)
    assert figures(table)["wrong_latches"] == 2


def test_update_latch_is_no_target():
    # the update latch follows clk_ctrl, which is high over the last cycles
    assert "xcore.xreg.uq" not in [node for node, _ in powerup.latch_targets()]


def test_short_run_fails():
    table = healthy_table()
    keep = table["time"] < QUIET + (CYCLES - 1) * PERIOD
    with pytest.raises(waves.WaveError):
        figures({name: values[keep] for name, values in table.items()})


def test_missing_vector_fails():
    table = healthy_table()
    del table["v(xcore.xreg.xbit39.mq)"]
    with pytest.raises(KeyError):
        figures(table)


def test_hostile_state_alternates_and_splits_the_banks():
    lines = powerup.hostile_state(VDD)
    assert f"v(xcore.xreg.xbit0.mq)={VDD}" in lines[0]
    assert "v(xcore.xreg.xbit1.mq)=0.0" in lines[1]
    assert f"v(xcore.xreg.xbit0.s13b)={VDD}" in lines[0]
    assert "v(xcore.xreg.xbit0.s24b)=0.0" in lines[0]
    assert "v(xcore.xreg.xbit1.s13b)=0.0" in lines[1]
    assert "v(xcore.xreg.xbit0.s13)=0.0" in lines[0]
    assert f"v(xcore.xreg.xbit0.s24)={VDD}" in lines[0]
    assert f"v(xcore.xreg.xbit0.my)={VDD}" in lines[0]
    assert "v(xcore.xreg.uq)=0" in lines[-1]


# ------------------------------------------------------------------------------
# Every coarse word on the coarse line
# ------------------------------------------------------------------------------

def word_levels(count=4, low=0.001, high=1.799, bad=None):
    levels = {}
    for number in range(count):
        for name, level in (("low", low), ("high", high)):
            if bad == (number, name):
                level = high if name == "low" else low
            levels[(number, name)] = level
    return levels


def test_every_word_list_is_complete():
    assert len(powerup.WORDS) == 512
    assert len({tuple(word) for word in powerup.WORDS}) == 512
    assert powerup.WORDS[5] == [1, 0, 1, 0, 0, 0, 0, 0, 0]


def test_words_that_follow_the_input_pass():
    assert powerup.word_figures(word_levels(), VDD, count=4) == {"blocking_words": 0}


@pytest.mark.parametrize("bad", [(2, "low"), (3, "high")])
def test_word_stuck_at_either_level_counts(bad):
    assert powerup.word_figures(word_levels(bad=bad), VDD, count=4) == {"blocking_words": 1}


def test_output_at_mid_supply_counts():
    levels = word_levels()
    levels[(1, "high")] = 0.9
    assert powerup.word_figures(levels, VDD, count=4) == {"blocking_words": 1}


def test_missing_word_fails():
    levels = word_levels()
    del levels[(3, "low")]
    with pytest.raises(waves.WaveError):
        powerup.word_figures(levels, VDD, count=4)


def test_word_table_reads_both_levels_of_every_word(tmp_path):
    rows = ["v-sweep v(in_source) v(line_out)"]
    for level in (0.0, VDD):
        for step in range(4):
            out = 0.4 if (step == 3 and level) else (0.001 if level == 0 else VDD - 0.001)
            rows.append(f"{step} {level} {out}")
    path = tmp_path / "words.txt"
    path.write_text("\n".join(rows) + "\n")
    levels = powerup.word_levels(path, VDD)
    # step 3 of the sweep is word 2 in Gray order
    assert levels[(2, "high")] == pytest.approx(0.4) and levels[(3, "low")] == pytest.approx(0.001)
    assert powerup.word_figures(levels, VDD, count=4) == {"blocking_words": 1}
    path.write_text("v-sweep v(in_source)\n0 0\n")
    with pytest.raises(waves.WaveError):
        powerup.word_levels(path, VDD)


def test_gray_order_visits_every_word_once_one_bit_apart():
    words = [powerup.gray(step) for step in range(512)]
    assert sorted(words) == list(range(512))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(words, words[1:]))


def test_word_deck_gives_each_code_line_its_gray_bit():
    class Where:
        vdd = VDD
        header = "header.spice"
        netlist = "cells.spice"
    text = powerup.word_deck(Where(), count=512)
    assert f"dc vword 0 511 1 vin 0 {VDD} {VDD}" in text
    for bit in range(powerup.COARSE):
        line = [row for row in text.splitlines() if row.startswith(f"bc{bit} ")][0]
        assert f"/ {2 ** bit})" in line and f"/ {2 ** (bit + 2)})" in line
