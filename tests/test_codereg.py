# ------------------------------------------------------------------------------
# test_codereg.py : code register bench checks
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import codereg, waves

VDD = 1.8
PERIOD = 2e-9
CYCLE = 2 * PERIOD
STEP = 1e-12


def ramps(time, steps, start=0.0, edge=100e-12):
    """Levels that ramp linearly to each (time, level) over `edge`."""
    volts = np.full(time.shape, start * VDD)
    for when, level in steps:
        before = np.interp(when, time, volts)
        ramp = np.clip((time - when) / edge, 0, 1)
        volts = np.where(time >= when, before + (level * VDD - before) * ramp, volts)
    return volts


def clock(time, first):
    """Clock whose rising edges cross half of vdd at first + k * PERIOD."""
    phase = np.mod(time - first, PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0)


# ------------------------------------------------------------------------------
# Expected words and samples
# ------------------------------------------------------------------------------

def test_expected_words_hold_without_upd():
    sequence = [([1, 0], 1, 0.0), ([0, 1], 0, 0.0), ([0, 0], 1, 0.0)]
    words = codereg.expected_words(sequence)
    assert [list(word) for word in words] == [[1, 0], [1, 0], [0, 0]]


def test_expected_words_need_a_first_update():
    with pytest.raises(ValueError):
        codereg.expected_words([([1, 0], 0, 0.0)])


def test_sample_times():
    assert np.allclose(codereg.sample_times(3, CYCLE, PERIOD),
                       [CYCLE + PERIOD, 2 * CYCLE + PERIOD, 3 * CYCLE + PERIOD])


def test_sample_times_with_offset():
    assert np.allclose(codereg.sample_times(2, CYCLE, 0.25e-9),
                       [CYCLE + 0.25e-9, 2 * CYCLE + 0.25e-9])


# ------------------------------------------------------------------------------
# Line errors
# ------------------------------------------------------------------------------

def line_case(steps, start=1.0):
    time = np.arange(0.0, 4 * CYCLE, STEP)
    return time, ramps(time, steps, start)


SAMPLES = np.array([CYCLE + 1e-9, 2 * CYCLE + 1e-9, 3 * CYCLE + 1e-9])


def test_clean_line_has_no_error():
    time, volts = line_case([(2 * CYCLE - 1e-9, 0)])
    assert codereg.line_errors(time, volts, VDD, SAMPLES, [1, 0, 0]) == 0


def test_missed_capture_counts():
    time, volts = line_case([])
    assert codereg.line_errors(time, volts, VDD, SAMPLES, [1, 0, 0]) == 3


def test_capture_without_update_counts():
    time, volts = line_case([(2 * CYCLE - 1e-9, 0)])
    assert codereg.line_errors(time, volts, VDD, SAMPLES, [1, 1, 1]) == 3


def test_glitch_between_samples_counts():
    time, volts = line_case([(2 * CYCLE - 1e-9, 0), (2 * CYCLE - 0.5e-9, 1)])
    assert codereg.line_errors(time, volts, VDD, SAMPLES, [1, 1, 1]) == 2


def test_runt_counts():
    time, volts = line_case([(2 * CYCLE - 1e-9, 0.6), (2 * CYCLE - 0.5e-9, 1)])
    assert codereg.line_errors(time, volts, VDD, SAMPLES, [1, 1, 1]) == 1


def test_undecided_level_counts():
    time, volts = line_case([(2 * CYCLE - 1e-9, 0.5)])
    assert codereg.line_errors(time, volts, VDD, SAMPLES, [1, 1, 1]) >= 2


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
    # falling edges settle at 10 %, the same 240 ps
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


def test_settle_measured_from_the_latest_edge():
    # a line that moves after the second edge is timed from it, not the first
    time = np.arange(0.0, 3 * PERIOD, STEP)
    openings = np.array([0.5e-9, 2.5e-9, 4.5e-9])
    volts = ramps(time, [(2.6e-9, 1)], start=0.0)
    assert codereg.line_settle(time, volts, VDD, openings, 1e-9) == pytest.approx(190e-12, abs=2e-12)


def test_settle_ignores_edges_before_after():
    time = np.arange(0.0, 3 * PERIOD, STEP)
    openings = np.array([0.5e-9, 2.5e-9, 4.5e-9])
    volts = ramps(time, [(0.9e-9, 1)], start=0.0)
    assert codereg.line_settle(time, volts, VDD, openings, 1.5e-9) == 0.0


def test_settle_without_opening_edge_raises():
    time = np.arange(0.0, 3 * PERIOD, STEP)
    volts = ramps(time, [(2.6e-9, 1)], start=0.0)
    with pytest.raises(waves.WaveError):
        codereg.line_settle(time, volts, VDD, np.array([5.0e-9]), 1e-9)


# ------------------------------------------------------------------------------
# Whole check on a synthetic table
# ------------------------------------------------------------------------------

def synthetic_table(delay13=200e-12, delay24=250e-12, slow_bit=None):
    """Two-bit registers that copy each word in the period after it arrives,
    group 13 from clk90 rising and group 24 from clk180 falling."""
    sequence = [([1, 0], 1, 0.3e-9), ([0, 1], 1, 0.3e-9), ([1, 1], 0, 0.3e-9)]
    time = np.arange(0.0, 3 * CYCLE + 1.5 * PERIOD, STEP)
    clk90_rise, clk180_fall = 0.25 * PERIOD, 0.0
    table = {"time": time,
             "v(clk90)": clock(time, clk90_rise),
             "v(clk180)": clock(time, 0.5 * PERIOD)}
    for group, rise, delay in (("13", clk90_rise, delay13), ("24", clk180_fall, delay24)):
        for bit in range(2):
            steps = []
            for index, (word, upd, _) in enumerate(sequence):
                if upd and index:
                    steps.append((index * CYCLE + PERIOD + rise + delay - 50e-12, word[bit]))
            if slow_bit == (group, bit):
                steps = [(when + 0.4e-9, level) for when, level in steps]
            table[f"v(q{group}_{bit})"] = ramps(time, steps, start=sequence[0][0][bit])
    return table, sequence


def test_check_synthetic_known_settle():
    table, sequence = synthetic_table()
    errors, settle = codereg.check(table, VDD, sequence, PERIOD, CYCLE)
    assert errors == 0
    assert settle["13"] == pytest.approx(240e-12, abs=3e-12)
    assert settle["24"] == pytest.approx(290e-12, abs=3e-12)


def test_check_synthetic_groups_not_swapped():
    table, sequence = synthetic_table(delay13=300e-12, delay24=150e-12)
    _, settle = codereg.check(table, VDD, sequence, PERIOD, CYCLE)
    assert settle["13"] > settle["24"]


def test_check_synthetic_slow_line_sets_the_settle():
    table, sequence = synthetic_table(slow_bit=("24", 1))
    errors, settle = codereg.check(table, VDD, sequence, PERIOD, CYCLE)
    assert errors == 0
    assert settle["24"] == pytest.approx(290e-12 + 0.4e-9, abs=3e-12)
    assert settle["13"] == pytest.approx(240e-12, abs=3e-12)


def test_check_missing_line_raises():
    table, sequence = synthetic_table()
    del table["v(q24_1)"]
    with pytest.raises(KeyError):
        codereg.check(table, VDD, sequence, PERIOD, CYCLE)


def test_check_short_run_raises():
    table, sequence = synthetic_table()
    keep = table["time"] < 2.5 * CYCLE
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(waves.WaveError):
        codereg.check(short, VDD, sequence, PERIOD, CYCLE)


def early_table():
    """Lines that copy each word 1.2 ns after it changes, within its own
    period, as at cell delays over half a period."""
    sequence = [([1, 0], 1, 0.3e-9), ([0, 1], 1, 0.3e-9), ([1, 1], 1, 0.3e-9)]
    time = np.arange(0.0, 3 * CYCLE + 1.5 * PERIOD, STEP)
    table = {"time": time,
             "v(clk90)": clock(time, 0.25 * PERIOD),
             "v(clk180)": clock(time, 0.5 * PERIOD)}
    for group in ("13", "24"):
        for bit in range(2):
            steps = [(index * CYCLE + 1.2e-9, word[bit])
                     for index, (word, _, _) in enumerate(sequence) if index]
            table[f"v(q{group}_{bit})"] = ramps(time, steps, start=sequence[0][0][bit])
    return table, sequence


def test_check_offset_reads_before_the_next_change():
    table, sequence = early_table()
    errors, _ = codereg.check(table, VDD, sequence, 0.25e-9, CYCLE)
    assert errors == 0


def test_check_one_period_offset_sees_the_next_word():
    table, sequence = early_table()
    errors, _ = codereg.check(table, VDD, sequence, PERIOD, CYCLE)
    assert errors > 0


# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

def test_plan_crosses_half_a_period_where_the_cells_reach_it():
    runs = codereg.plan("ss_hot")
    for frequency in (codereg.FAST, codereg.SLOW):
        spacings = [spacing for rate, spacing, _, _, _ in runs.values() if rate == frequency]
        half = 0.5 / frequency
        assert min(spacings) < half < max(spacings)
        assert any(abs(spacing - half) < 1e-15 for spacing in spacings)
    rate, spacing, sequence, offset, step = runs["quarter"]
    assert rate == codereg.FAST and spacing == pytest.approx(0.25 / codereg.FAST)
    assert sequence is codereg.SEQUENCE and 0 < offset < 1 / codereg.FAST
    assert step == codereg.spice.LONG_STEP
    assert all(run[4] == codereg.spice.COUNT_STEP for name, run in runs.items() if name != "quarter")


def test_plan_leaves_out_spacings_beyond_the_longest_cell():
    shortest, longest = codereg.SPACINGS["ff_cold"]
    spacings = [spacing for _, spacing, _, _, _ in codereg.plan("ff_cold").values()]
    assert max(spacings) == pytest.approx(longest) and min(spacings) == pytest.approx(shortest)
    assert len(codereg.plan("ff_cold")) == 5
    assert len(codereg.plan("tt")) == 8
    assert len(codereg.plan("ss_hot")) == 11


def test_plan_unknown_corner_fails():
    with pytest.raises(codereg.spice.SimError):
        codereg.plan("nokit")


@pytest.mark.parametrize("corner, shortest, longest", [
    ("ss_cold", 320e-12, 1375e-12), ("ff_hot_low", 230e-12, 1070e-12),
    ("ss_rc_low", 330e-12, 1465e-12), ("ff_rc_high", 190e-12, 850e-12)])
def test_crossing_takes_its_own_cell_delays(corner, shortest, longest):
    assert codereg.cell_delays(corner) == pytest.approx((shortest, longest), abs=1e-15)
    spacings = [spacing for name, (_, spacing, _, _, _) in codereg.plan(corner).items()
                if name != "quarter"]
    assert min(spacings) == pytest.approx(shortest, abs=1e-15)
    assert max(spacings) == pytest.approx(longest, abs=1e-15)


def test_crossing_runs_cross_half_a_period_where_its_cells_reach_it():
    counts = {corner: len(codereg.plan(corner))
              for corner in ("ss_cold", "ff_hot_low", "ss_rc_low", "ff_rc_high")}
    assert counts == {"ss_cold": 11, "ff_hot_low": 8, "ss_rc_low": 11, "ff_rc_high": 5}


@pytest.mark.parametrize("corner", ["nokit", "ss", "SS_COLD", ""])
def test_cell_delays_unknown_corner_fails(corner):
    with pytest.raises(codereg.spice.SimError):
        codereg.cell_delays(corner)


def test_deck_ends_just_after_the_last_read():
    where = codereg.spice.Corner("tt", 1.8, 27.0, None, None, None)
    period = 1 / codereg.SLOW
    text = codereg.netlist(where, 400e-12, codereg.SWEEP, period, codereg.SWEEP_OFFSET,
                           codereg.spice.COUNT_STEP)
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    stop = float(tran[0].split()[2])
    last = codereg.sample_times(len(codereg.SWEEP), codereg.CYCLE_PERIODS * period,
                                codereg.SWEEP_OFFSET)[-1]
    assert last < stop <= last + 2 * codereg.TAIL
    assert f"{codereg.spice.COUNT_STEP:.4e}" in tran[0]
    assert "sky130_fd_sc_hd__buf_1" in text and "rusage" in text
