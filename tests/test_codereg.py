# ------------------------------------------------------------------------------
# test_codereg.py : code register bench checks
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from benches import codereg
from sim import waves

VDD = 1.8
PERIOD = 2e-9
STEP = 1e-12
ROOT = Path(__file__).resolve().parent.parent


def ramps(time, steps, start=0.0, edge=100e-12):
    """Levels that ramp linearly to each (time, level) over `edge`."""
    volts = np.full(time.shape, start * VDD)
    for when, level in steps:
        before = np.interp(when, time, volts)
        ramp = np.clip((time - when) / edge, 0, 1)
        volts = np.where(time >= when, before + (level * VDD - before) * ramp, volts)
    return volts


def clock(time, first, period=PERIOD, high=0.5):
    """Clock whose rising edges cross half of vdd at first + k * period."""
    phase = np.mod(time - first, period)
    return np.where(phase < high * period, VDD, 0.0)


# ------------------------------------------------------------------------------
# Words and held states
# ------------------------------------------------------------------------------

def test_expected_words_hold_without_upd():
    sequence = [([1, 0], 1, 0.0), ([0, 1], 0, 0.0), ([0, 0], 1, 0.0)]
    words = codereg.expected_words(sequence)
    assert [list(word) for word in words] == [[1, 0], [1, 0], [0, 0]]


def test_expected_words_need_a_first_update():
    with pytest.raises(ValueError):
        codereg.expected_words([([1, 0], 0, 0.0)])


def test_held_times_take_the_middle_of_long_gaps():
    found = codereg.held_times(None, np.array([1.0e-9, 1.05e-9, 3.0e-9]), 0.0, 4.0e-9)
    assert np.allclose(found, [0.5e-9, 2.025e-9, 3.5e-9, 4.0e-9])


def test_held_times_skip_short_gaps_and_outside_crossings():
    found = codereg.held_times(None, np.array([-1e-9, 1.0e-9, 1.1e-9, 9e-9]), 0.0, 2.0e-9)
    assert np.allclose(found, [0.5e-9, 1.55e-9, 2.0e-9])


# ------------------------------------------------------------------------------
# Capture check on a synthetic table
# ------------------------------------------------------------------------------

CYCLE = 8 * PERIOD
RISE, FALL = 0.3e-9, 0.4e-9


def capture_table(copy=None, bits=2, last=([0, 0], 0, 7.0e-9)):
    """Lines that copy each word once, one period after clk_ctrl falls, in
    a run of four control cycles. `copy` maps (cycle, group, bit) to the
    copy time of that line, or None to leave it out."""
    sequence = [([1, 0], 1, 0.5e-9), ([0, 1], 1, 7.0e-9), ([1, 1], 1, 0.5e-9), last]
    sequence = [(word[:bits], upd, after) for word, upd, after in sequence]
    time = np.arange(0.0, 4 * CYCLE + PERIOD, STEP)
    phase = np.mod(time, CYCLE)
    control = np.where((phase > RISE) & (phase < 4 * PERIOD + FALL), VDD, 0.0)
    table = {"time": time, "v(clk_ctrl)": control}
    words = codereg.expected_words(sequence)
    copy = copy or {}
    for group in ("13", "24"):
        for bit in range(bits):
            steps = []
            for index in range(1, len(sequence)):
                when = index * CYCLE + 5 * PERIOD + (0.3e-9 if group == "13" else 0.8e-9)
                when = copy.get((index, group, bit), when)
                if when is not None:
                    steps.append((when, words[index][bit]))
            table[f"v(q{group}_{bit})"] = ramps(time, steps, start=words[0][bit])
    return table, sequence


def names_for(bits):
    return lambda group: [f"q{group}_{k}" for k in range(bits)]


@pytest.fixture
def two_bits(monkeypatch):
    monkeypatch.setattr(codereg, "group_names", names_for(2))


def test_capture_clean_has_no_error(two_bits):
    table, sequence = capture_table()
    assert codereg.capture_errors(table, VDD, sequence) == 0


def test_capture_missed_copy_counts(two_bits):
    table, sequence = capture_table({(1, "13", 0): None})
    assert codereg.capture_errors(table, VDD, sequence) >= 2


def test_capture_while_clk_ctrl_high_counts(two_bits):
    # both lines of group 24 copy the new word together, but in the high half
    when = CYCLE + 2 * PERIOD
    table, sequence = capture_table({(1, "24", 0): when, (1, "24", 1): when})
    assert codereg.capture_errors(table, VDD, sequence) == 2


def test_capture_partial_copy_counts(two_bits):
    # bit 0 one period before bit 1: the lines hold a mixed word for a period
    late = CYCLE + 6 * PERIOD + 0.3e-9
    table, sequence = capture_table({(1, "13", 1): late})
    assert codereg.capture_errors(table, VDD, sequence) == 1


def test_capture_copy_one_period_late_is_clean(two_bits):
    late = CYCLE + 6 * PERIOD + 0.3e-9
    table, sequence = capture_table({(1, "13", 0): late, (1, "13", 1): late})
    assert codereg.capture_errors(table, VDD, sequence) == 0


def test_capture_without_update_counts(two_bits):
    # cycle 3 carries no upd, so its word must not reach the lines
    table, _ = capture_table(last=([0, 0], 1, 7.0e-9))
    _, sequence = capture_table()
    assert codereg.capture_errors(table, VDD, sequence) == 12


def test_capture_short_run_raises(two_bits):
    table, sequence = capture_table()
    keep = table["time"] < 3.5 * CYCLE
    with pytest.raises(waves.WaveError):
        codereg.capture_errors({name: values[keep] for name, values in table.items()}, VDD, sequence)


def test_capture_missing_line_raises(two_bits):
    table, sequence = capture_table()
    del table["v(q24_1)"]
    with pytest.raises(KeyError):
        codereg.capture_errors(table, VDD, sequence)


def split_lines(table, factor):
    """The table with every code line scaled, clk_ctrl kept."""
    return {name: (values * factor if name.startswith("v(q") else values)
            for name, values in table.items()}


def test_capture_reads_lines_at_the_line_supply(two_bits):
    table, sequence = capture_table()
    low = split_lines(table, 1.71 / 1.89)
    assert codereg.capture_errors(low, VDD, sequence, line_vdd=VDD * 1.71 / 1.89) == 0
    high = split_lines(table, 1.89 / 1.71)
    assert codereg.capture_errors(high, VDD, sequence, line_vdd=VDD * 1.89 / 1.71) == 0


def test_capture_with_lines_at_half_the_line_supply_counts(two_bits):
    table, sequence = capture_table()
    assert codereg.capture_errors(table, VDD, sequence, line_vdd=2 * VDD) > 0


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_known_time_rising():
    # 100 ps ramp starting 150 ps after the edge: 90 % at 240 ps
    time = np.arange(0.0, 3 * PERIOD, STEP)
    openings = np.array([0.5e-9, 2.5e-9, 4.5e-9])
    volts = ramps(time, [(2.65e-9, 1)], start=0.0)
    assert codereg.line_settle(time, volts, VDD, openings, 1e-9) == pytest.approx(240e-12, abs=2e-12)


def test_settle_known_time_falling():
    time = np.arange(0.0, 3 * PERIOD, STEP)
    openings = np.array([0.5e-9, 2.5e-9, 4.5e-9])
    volts = ramps(time, [(2.65e-9, 0)], start=1.0)
    assert codereg.line_settle(time, volts, VDD, openings, 1e-9) == pytest.approx(240e-12, abs=2e-12)


@pytest.mark.parametrize("first, second", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_settle_takes_the_worst_in_either_order(first, second):
    time = np.arange(0.0, 3 * PERIOD, STEP)
    openings = np.array([0.5e-9, 2.5e-9, 4.5e-9])
    volts = ramps(time, [(2.5e-9 + first, 1), (4.5e-9 + second, 0)], start=0.0)
    worst = max(first, second) + 90e-12
    assert codereg.line_settle(time, volts, VDD, openings, 1e-9) == pytest.approx(worst, abs=2e-12)


def test_settle_without_opening_edge_raises():
    time = np.arange(0.0, 3 * PERIOD, STEP)
    volts = ramps(time, [(2.6e-9, 1)], start=0.0)
    with pytest.raises(waves.WaveError):
        codereg.line_settle(time, volts, VDD, np.array([5.0e-9]), 1e-9)


def settle_table(delay13, delay24, period=PERIOD):
    """Two-bit registers that copy a new word every period, group 13 from
    the clk90 tap rising and group 24 from the clk180 tap rising."""
    changes = [(index * period + period / 2, word, 1)
               for index, word in enumerate([[1, 0], [0, 1], [1, 1], [0, 0], [1, 0]])]
    time = np.arange(0.0, (len(changes) + 1) * period, STEP)
    table = {"time": time, "v(clk90_tap)": clock(time, period / 4, period),
             "v(clk180_tap)": clock(time, period / 2, period)}
    for group, opening, delay in (("13", period / 4, delay13), ("24", period / 2, delay24)):
        for bit in range(2):
            steps = [((index + 1) * period + opening + delay - 50e-12, word[bit])
                     for index, (_, word, _) in enumerate(changes)]
            table[f"v(q{group}_{bit})"] = ramps(time, steps, start=changes[0][1][bit])
    return table, changes


def test_settle_check_known_figures(two_bits):
    table, changes = settle_table(200e-12, 250e-12)
    errors, settle = codereg.settle_check(table, VDD, changes, PERIOD)
    assert errors == 0
    assert settle["13"] == pytest.approx(240e-12, abs=3e-12)
    assert settle["24"] == pytest.approx(290e-12, abs=3e-12)


def test_settle_check_groups_not_swapped(two_bits):
    table, changes = settle_table(300e-12, 150e-12)
    _, settle = codereg.settle_check(table, VDD, changes, PERIOD)
    assert settle["13"] == pytest.approx(340e-12, abs=3e-12)
    assert settle["24"] == pytest.approx(190e-12, abs=3e-12)


def test_settle_check_counts_a_late_word(two_bits):
    # a copy that lands after the read one period later is a wrong word
    table, changes = settle_table(200e-12, 1.6e-9)
    errors, _ = codereg.settle_check(table, VDD, changes, PERIOD)
    assert errors > 0


# ------------------------------------------------------------------------------
# Setup and hold
# ------------------------------------------------------------------------------

def outcomes(setup, hold, offsets):
    """Whole new word up to -setup, whole old word from hold, mixed between."""
    return [(offset, 1 if offset <= -setup else 0 if offset >= hold else -1) for offset in offsets]


def test_latch_bounds_known_answer():
    offsets = np.arange(-12, 9) * 25e-12
    setup, hold, spans = codereg.latch_bounds(outcomes(110e-12, 40e-12, offsets))
    assert setup == pytest.approx(125e-12)
    assert hold == pytest.approx(50e-12)
    assert spans == pytest.approx((25e-12, 25e-12))


def test_latch_bounds_negative_setup_and_order():
    offsets = np.arange(-10, 11) * 10e-12
    found = outcomes(-20e-12, 60e-12, offsets)[::-1]
    setup, hold, _ = codereg.latch_bounds(found)
    assert setup == pytest.approx(-20e-12)
    assert hold == pytest.approx(60e-12)


def test_latch_bounds_stop_at_the_first_mixed_word():
    offsets = np.arange(-10, 11) * 10e-12
    found = outcomes(20e-12, 40e-12, offsets)
    found[3] = (found[3][0], -1)
    setup, _, _ = codereg.latch_bounds(found)
    assert setup == pytest.approx(80e-12)


@pytest.mark.parametrize("found", [[], [(-1e-10, 0), (1e-10, 0)], [(-1e-10, 1), (1e-10, 1)]])
def test_latch_bounds_need_both_ends(found):
    with pytest.raises(ValueError):
        codereg.latch_bounds(found)


def test_fine_offsets_bracket_both_bounds():
    found = codereg.fine_offsets(100e-12, 30e-12, step=5e-12, span=10e-12)
    assert np.allclose(found, np.array([-110, -105, -100, -95, -90, 20, 25, 30, 35, 40]) * 1e-12)


def test_sweep_changes_sit_on_the_closing_edge():
    period = 1 / codereg.FAST
    changes = codereg.sweep_changes([-100e-12, 50e-12], period / 4, period)
    assert len(changes) == 4
    close = codereg.EDGE / 2
    assert changes[2][0] == pytest.approx(2 * period + close - 100e-12 - codereg.BUFFER_DELAY)
    assert changes[3][0] == pytest.approx(3 * period + close + 50e-12 - codereg.BUFFER_DELAY)
    assert not np.array_equal(changes[2][1], changes[3][1])


# ------------------------------------------------------------------------------
# Decks and plan
# ------------------------------------------------------------------------------

WHERE = codereg.spice.Corner("tt", 1.8, 27.0, None, None, None)


def test_deck_places_the_register_on_its_own_port_order():
    text = (ROOT / "cells" / "dll_codereg.spice").read_text().replace("\n+", " ")
    ports = re.search(r"(?m)^\.subckt dll_codereg\s+(.*)$", text)[1].split()
    deck = codereg.capture_deck(WHERE, codereg.FAST, 0.25 / codereg.FAST, codereg.DIVIDER["ss_hot"], 0.6)
    placed = next(line for line in deck.splitlines() if line.startswith("xreg ")).split()[1:-1]
    supplies = {"vdd": "vpwr", "vdd_line": "vline", "vss": "0"}
    assert placed == [supplies.get(port, port) for port in ports]
    # a node past the hundredth must not share a parameter's name
    assert "vdd_line" not in placed and "vdd" not in placed
    assert placed.index("vline") < 100


def test_register_instance_fails_on_a_missing_or_extra_port(tmp_path):
    text = (ROOT / "cells" / "dll_codereg.spice").read_text()
    short = tmp_path / "short.spice"
    short.write_text(text.replace(" clk360 vdd_line\n", " clk360\n", 1))
    with pytest.raises(codereg.spice.SimError):
        codereg.register_instance(short)
    extra = tmp_path / "extra.spice"
    extra.write_text(text.replace(" clk360 vdd_line\n", " clk360 vdd_line vbias\n", 1))
    with pytest.raises(codereg.spice.SimError):
        codereg.register_instance(extra)
    with pytest.raises(codereg.spice.SimError):
        codereg.register_instance(ROOT / "cells" / "dll_obuf.spice")


def test_deck_drives_every_clock_pin_through_a_buffer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LINE", "1.71")
    where = codereg.spice.Corner("ss_cold_vcc_high", 1.89, -40.0, None, None, None)
    deck = codereg.capture_deck(where, codereg.FAST, 0.25 / codereg.FAST, codereg.DIVIDER["ss_hot"], 0.6)
    rows = deck.splitlines()
    assert "vpwr vpwr 0 1.89" in rows and "vline vline 0 1.71" in rows
    for tap in codereg.TAPS:
        assert f"xbuf_{tap} {tap}_tap {tap} vline 0 dll_obuf" in rows
        assert " 1.71 " in next(row for row in rows if row.startswith(f"v{tap} "))
    assert "xbuf_ctrl ctrl_div clk_ctrl vpwr 0 dll_obuf" in rows
    assert " 1.89 " in next(row for row in rows if row.startswith("vctrl "))


def test_control_source_holds_four_periods_high():
    period = 2e-9
    line = codereg.control_source(1.8, (0.3e-9, 0.5e-9), period)[0]
    values = [float(word) for word in line.split("pulse(")[1].rstrip(")").split()]
    low, high, delay, rise, fall, width, repeat = values
    assert (low, high) == (0, 1.8)
    assert delay == pytest.approx(0.3e-9)
    assert delay + rise + width == pytest.approx(4 * period + 0.5e-9)
    assert repeat == pytest.approx(8 * period)


def test_tap_source_duty_and_phase():
    line = codereg.tap_source("clk90", 1.8, 2.5e-9, 2e-9, 0.6)[0]
    values = [float(word) for word in line.split("pulse(")[1].rstrip(")").split()]
    assert values[2] == pytest.approx(0.5e-9)
    assert values[3] + values[5] == pytest.approx(1.2e-9)


def test_capture_changes_follow_clk_ctrl_and_lead_by_the_buffer():
    sequence = [([1], 1, 0.5e-9), ([0], 1, 7.18e-9)]
    found = codereg.capture_changes(sequence, 2e-9, 0.4e-9)
    assert found[0][0] == pytest.approx(0.4e-9 + 0.5e-9 - codereg.BUFFER_DELAY)
    assert found[1][0] == pytest.approx(16e-9 + 0.4e-9 + 7.18e-9 - codereg.BUFFER_DELAY)


def test_capture_plan_names_carry_no_dot():
    assert all("." not in name for name in codereg.capture_plan("tt"))


def test_capture_plan_covers_both_ends():
    runs = codereg.capture_plan("ss_hot")
    values = list(runs.values())
    assert {frequency for frequency, _, _, _ in values} == {codereg.FAST, codereg.SLOW}
    assert {duty for _, _, _, duty in values} == {0.4, 0.6}
    assert {divider for _, _, divider, _ in values} == set(codereg.DIVIDER.values())
    spacings = {spacing for _, spacing, _, _ in values}
    assert 330e-12 in spacings and 1465e-12 in spacings
    assert any(spacing == pytest.approx(0.25 / codereg.FAST) for spacing in spacings)


def test_sequence_carries_the_latest_and_earliest_change():
    afters = [after for _, _, after in codereg.SEQUENCE]
    assert codereg.LATEST in afters and codereg.EARLIEST in afters
    assert any(not upd for _, upd, _ in codereg.SEQUENCE)


@pytest.mark.parametrize("corner", ["nokit", "ss", "SS_COLD", ""])
def test_cell_delays_unknown_corner_fails(corner):
    with pytest.raises(codereg.spice.SimError):
        codereg.cell_delays(corner)


# ------------------------------------------------------------------------------
# Latch sweep with the taps and lines on vdd_line
# ------------------------------------------------------------------------------

def sweep_table(vdd, line_vdd, offsets=(-100e-12, 150e-12)):
    """Two swept periods: the first word is taken, the second left. clk360
    rises at 0.5 ns into each period and d0 swings to vdd, the tap and the
    lines to line_vdd, all with 50 ps ramps."""
    time = np.arange(0.0, 9e-9, STEP)
    words = [[0, 0], [1, 0], [0, 1], [1, 1]]
    changes = [(0.0, words[0], 1), (1e-9, words[1], 1)]
    for index, offset in enumerate(offsets, start=2):
        changes.append((index * PERIOD + 0.5e-9 + offset - codereg.BUFFER_DELAY, words[index], 1))

    def ramp(steps, top, start=0):
        volts = np.full(time.shape, start * top)
        for when, level in steps:
            before = np.interp(when, time, volts)
            volts = np.where(time >= when, before + (level * top - before)
                             * np.clip((time - when) / 50e-12, 0, 1), volts)
        return volts

    tap = ramp([(k * PERIOD + 0.5e-9 + half, level) for k in range(5)
                for half, level in ((0.0, 1), (PERIOD / 2, 0))], line_vdd)
    table = {"time": time, "v(clk360_tap)": tap,
             "v(d0)": ramp([(when + codereg.BUFFER_DELAY, word[0]) for when, word, _ in changes[1:]],
                           vdd)}
    taken = 2 * PERIOD + 0.5e-9 + 0.3e-9
    for group in ("13", "24"):
        for bit in range(2):
            table[f"v(q{group}_{bit})"] = ramp([(0.5e-9, words[1][bit]), (taken, words[2][bit])],
                                               line_vdd)
    return table, changes


def test_sweep_outcomes_take_the_tap_at_half_the_line_supply(two_bits):
    table, changes = sweep_table(1.89, 1.71)
    found = codereg.sweep_outcomes(table, 1.89, changes, PERIOD, 1.71)
    assert [outcome for _, outcome in found] == [1, 0]
    assert [offset for offset, _ in found] == pytest.approx([-100e-12, 150e-12], abs=0.3e-12)
    # read at half of vcc the tap edge lies 2.6 ps late, and every offset early
    late = codereg.sweep_outcomes(table, 1.89, changes, PERIOD)
    assert found[0][0] - late[0][0] == pytest.approx(50e-12 * (1.89 / 1.71 - 1) / 2, abs=0.3e-12)


def test_sweep_outcomes_lines_off_their_levels_are_neither_word(two_bits):
    table, changes = sweep_table(1.71, 1.71)
    for name in [name for name in table if name.startswith("v(q")]:
        table[name] = table[name] * 0.5
    found = codereg.sweep_outcomes(table, 1.71, changes, PERIOD, 1.71)
    assert [outcome for _, outcome in found] == [-1, -1]


def test_sweep_outcomes_fail_without_a_tap_edge(two_bits):
    table, changes = sweep_table(1.71, 1.71)
    with pytest.raises(ValueError):
        codereg.sweep_outcomes(table, 1.71, changes, PERIOD, 2 * 1.71)
