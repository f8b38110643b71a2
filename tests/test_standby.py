# ------------------------------------------------------------------------------
# test_standby.py : Standby power, restart and hold checks
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import standby

VDD = 1.8
T = 1 / 533e6
STEP = 5e-12


def square(start, stop, edges, high=T / 2, rise=40e-12):
    """A clock that rises at each of `edges` and stays high for `high`."""
    time = np.arange(start, stop, STEP)
    volts = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise, 0, 1)
        down = np.clip((time - edge - high) / rise, 0, 1)
        volts = np.maximum(volts, VDD * (up - down))
    return time, volts


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_whole_periods_start_after():
    rises = np.arange(10) * T + 0.1e-9
    start, stop = standby.whole_periods(rises, 2.5 * T, 4)
    assert start == pytest.approx(3 * T + 0.1e-9)
    assert stop - start == pytest.approx(4 * T)
    with pytest.raises(standby.StandbyError):
        standby.whole_periods(rises, 6.5 * T, 4)


def test_average_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -2e-3)
    assert standby.average_power_mw(time, current, VDD, 1e-9, 4e-9) == pytest.approx(1.8)
    assert standby.average_power_mw(time, current, VDD, 6e-9, 9e-9) == pytest.approx(3.6)
    both = standby.average_power_mw(time, current, VDD, 3e-9, 7e-9)
    assert both == pytest.approx(2.7, rel=1e-3)


def test_average_power_needs_window_inside_run():
    time = np.linspace(0, 10e-9, 11)
    current = -np.ones_like(time)
    with pytest.raises(standby.StandbyError):
        standby.average_power_mw(time, current, VDD, 5e-9, 11e-9)
    with pytest.raises(standby.StandbyError):
        standby.average_power_mw(time, current[:-1], VDD, 1e-9, 2e-9)


def test_power_ratio_adds_logic_to_both():
    assert standby.power_ratio(0.5, 3.0, 1.0) == pytest.approx(0.375)
    assert standby.power_ratio(3.0, 0.5, 1.0) == pytest.approx(8 / 3)
    with pytest.raises(standby.StandbyError):
        standby.power_ratio(float("nan"), 3.0, 1.0)
    with pytest.raises(standby.StandbyError):
        standby.power_ratio(0.5, -3.0, 1.0)


# ------------------------------------------------------------------------------
# Restart
# ------------------------------------------------------------------------------

def standby_clock(cut=None, runt=None):
    """A tap that runs, stops after edge 4 and restarts at edge 10; `cut`
    shortens one pulse, `runt` adds a half-height blip."""
    edges = [k * T for k in range(1, 5)] + [k * T for k in range(10, 14)]
    time, volts = square(0, 16 * T, edges)
    if cut is not None:
        index = (time > edges[cut] + 0.3 * T) & (time < edges[cut] + T / 2 + 0.1 * T)
        volts[index] = 0.0
    if runt is not None:
        index = (time > runt) & (time < runt + 0.1e-9)
        volts[index] = 0.5 * VDD
    return time, volts


def test_whole_pulses_pass():
    time, volts = standby_clock()
    assert standby.pulse_faults(time, volts, VDD, T, 0.5 * T, 16 * T) == 0


def test_cut_last_and_first_pulses_count():
    for cut in (3, 4):
        time, volts = standby_clock(cut=cut)
        assert standby.pulse_faults(time, volts, VDD, T, 0.5 * T, 16 * T) == 1


def test_runt_counts():
    time, volts = standby_clock(runt=7.5 * T)
    assert standby.pulse_faults(time, volts, VDD, T, 0.5 * T, 16 * T) == 1


def test_stopped_and_restarted_tap_passes():
    time, volts = standby_clock()
    assert standby.stop_faults(time, volts, VDD, T, 2.0 * T, 9.5 * T, 16 * T) == 0


def test_tap_that_never_stops_or_restarts_fails():
    time, running = square(0, 16 * T, [k * T for k in range(1, 16)])
    assert standby.stop_faults(time, running, VDD, T, 2.0 * T, 9.5 * T, 16 * T) >= 1
    time, stopped = square(0, 16 * T, [k * T for k in range(1, 5)])
    assert standby.stop_faults(time, stopped, VDD, T, 2.0 * T, 9.5 * T, 16 * T) == 1
    high = stopped.copy()
    high[(time > 7.5 * T) & (time < 9.6 * T)] = VDD
    assert standby.stop_faults(time, high, VDD, T, 2.0 * T, 9.5 * T, 16 * T) >= 1


def test_window_outside_run_fails():
    time, volts = standby_clock()
    with pytest.raises(standby.StandbyError):
        standby.stop_faults(time, volts, VDD, T, 2.0 * T, 9.5 * T, 20 * T)


def test_moved_lines_count_each_line():
    time = np.linspace(0, 10e-9, 101)
    table = {"v(a)": np.full_like(time, VDD), "v(b)": np.zeros_like(time)}
    assert standby.moved_lines(time, table, ["a", "b"], [1, 0], VDD, 1e-9, 9e-9) == 0
    assert standby.moved_lines(time, table, ["a", "b"], [0, 1], VDD, 1e-9, 9e-9) == 2
    table["v(b)"] = np.where(time > 5e-9, 0.3, 0.0)
    assert standby.moved_lines(time, table, ["a", "b"], [1, 0], VDD, 1e-9, 9e-9) == 1
    assert standby.moved_lines(time, table, ["a", "b"], [1, 0], VDD, 1e-9, 4e-9) == 0
    with pytest.raises(standby.StandbyError):
        standby.moved_lines(time, table, ["a", "c"], [1, 0], VDD, 1e-9, 9e-9)


# ------------------------------------------------------------------------------
# Register hold
# ------------------------------------------------------------------------------

def hold_measures(word, changes=None):
    values = {}
    for group in ("13", "24"):
        for bit, level in enumerate(word):
            tag = f"q{group}_{bit}"
            values.update({f"{tag}_ref": VDD * level, f"{tag}_hi": VDD * level,
                           f"{tag}_lo": VDD * level})
    values.update(changes or {})
    return values


def test_held_word_passes():
    word = [1, 0, 1, 1]
    assert standby.held_bits(hold_measures(word), word, VDD) == (0, 0.0)


def test_drooping_high_and_rising_low_bits_count():
    word = [1, 0, 1, 1]
    droop = hold_measures(word, {"q13_2_lo": 1.4, "q24_1_hi": 0.1})
    faults, worst = standby.held_bits(droop, word, VDD)
    assert faults == 1
    assert worst == pytest.approx(0.4 / VDD)
    rise = hold_measures(word, {"q13_2_lo": 1.7, "q24_1_hi": 0.3})
    faults, worst = standby.held_bits(rise, word, VDD)
    assert faults == 1
    assert worst == pytest.approx(0.3 / VDD)


def test_wrong_word_at_the_start_counts():
    word = [1, 0, 1, 1]
    assert standby.held_bits(hold_measures([1, 1, 1, 1]), word, VDD)[0] == 2


def test_missing_hold_measure_fails():
    word = [1, 0]
    values = hold_measures(word)
    del values["q24_1_lo"]
    with pytest.raises(standby.StandbyError):
        standby.held_bits(values, word, VDD)


def test_hold_measures_read_from_log():
    log = "q13_0_ref = 1.71e+00\nq13_0_hi = 1.72e+00 at= 2e-06\n"
    assert standby.read_measures(log) == {"q13_0_ref": 1.71, "q13_0_hi": 1.72}
    with pytest.raises(standby.StandbyError):
        standby.read_measures(log + "q13_0_ref = 1.6\n")


def test_hold_sequence_order():
    t = T
    last, start, stop = standby.hold_times(t)
    upd_low = standby.codereg.CYCLE_PERIODS * t + standby.codereg.DIVIDER["ss_hot"][0]
    assert last - upd_low > standby.codereg.CYCLE_PERIODS * t
    assert start > last
    assert (stop - start) * 533e6 == pytest.approx(standby.HOLD_PERIODS)


def test_hold_deck_measures_every_output():
    where = standby.spice.Corner("ss_hot", 1.71, 125.0, "header", "cells", "folder")
    text = standby.hold_deck(where)
    assert text.count(".meas tran") == 3 * 2 * standby.BITS
    assert "dll_codereg" in text
    assert "xreg " in text and " vpwr 0 dll_codereg" in text
