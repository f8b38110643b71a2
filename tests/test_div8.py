# ------------------------------------------------------------------------------
# test_div8.py : divider period, reset and stopped-clock checks
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import div8

PERIOD = 1.876e-9
LATENCY = 0.3e-9
VDD = 1.8


def clock(count=200):
    return PERIOD / 2 + PERIOD * np.arange(count)


def divided(clk, start, stop, ratio=8, latency=LATENCY):
    """Output rises on the first clock edge after start, then every ratio edges."""
    edges = clk[(clk > start) & (clk < stop)]
    return edges[::ratio] + latency


# ------------------------------------------------------------------------------
# Ratio and errors
# ------------------------------------------------------------------------------

def test_clean_divider_reads_eight():
    clk = clock()
    windows = [(3.25 * PERIOD, 100 * PERIOD), (110.75 * PERIOD, clk[-1] + PERIOD)]
    ctrl = np.concatenate([divided(clk, start, stop) for start, stop in windows])
    ratio, errors = div8.check_divider(clk, ctrl, windows)
    assert ratio == pytest.approx(8.0, abs=1e-9)
    assert errors == 0


def test_divide_by_four_fails():
    clk = clock()
    windows = [(3.25 * PERIOD, clk[-1] + PERIOD)]
    ratio, errors = div8.check_divider(clk, divided(clk, *windows[0], ratio=4), windows)
    assert ratio == pytest.approx(4.0, abs=1e-9)
    assert errors > 0


def test_missing_edge_counts():
    clk = clock()
    windows = [(3.25 * PERIOD, clk[-1] + PERIOD)]
    ctrl = np.delete(divided(clk, *windows[0]), 5)
    assert div8.check_divider(clk, ctrl, windows)[1] == 1


def test_short_first_period_counts():
    clk = clock()
    windows = [(3.25 * PERIOD, clk[-1] + PERIOD)]
    ctrl = divided(clk, *windows[0])
    ctrl = np.concatenate([[ctrl[0] - 0.25 * PERIOD], ctrl[1:]])
    assert div8.check_divider(clk, ctrl, windows)[1] == 1


def test_edge_in_reset_counts():
    clk = clock()
    windows = [(3.25 * PERIOD, 100 * PERIOD), (110.75 * PERIOD, clk[-1] + PERIOD)]
    ctrl = np.sort(np.concatenate([divided(clk, start, stop) for start, stop in windows]
                                  + [[105 * PERIOD]]))
    assert div8.check_divider(clk, ctrl, windows)[1] == 1


def test_no_output_after_reset_counts():
    clk = clock()
    windows = [(3.25 * PERIOD, 100 * PERIOD), (110.75 * PERIOD, clk[-1] + PERIOD)]
    late = divided(clk, 130 * PERIOD, windows[1][1])
    ctrl = np.concatenate([divided(clk, *windows[0]), late])
    assert div8.check_divider(clk, ctrl, windows)[1] == 1


def test_garbled_inputs_fail():
    clk = clock()
    windows = [(3.25 * PERIOD, clk[-1] + PERIOD)]
    with pytest.raises(div8.waves.WaveError):
        div8.check_divider(clk[:1], divided(clk, *windows[0]), windows)
    with pytest.raises(div8.waves.WaveError):
        div8.check_divider(clk, divided(clk, *windows[0])[:1], windows)


def test_latency_known():
    clk = clock()
    ctrl = divided(clk, 3.25 * PERIOD, 100 * PERIOD)
    assert div8.latency(clk, ctrl) == pytest.approx(LATENCY, abs=1e-15)
    for index in (0, 3, -1):
        late = ctrl.copy()
        late[index] += 0.1e-9
        assert div8.latency(clk, late) == pytest.approx(LATENCY + 0.1e-9, abs=1e-15)


def test_latency_needs_edges():
    clk = clock()
    with pytest.raises(div8.waves.WaveError):
        div8.latency(clk, np.array([]))
    with pytest.raises(div8.waves.WaveError):
        div8.latency(clk, np.array([clk[0] - 1e-9]))


# ------------------------------------------------------------------------------
# Reset windows
# ------------------------------------------------------------------------------

def test_reset_windows_from_trace():
    time = np.linspace(0, 100e-9, 10001)
    volts = np.where((time > 10e-9) & (time < 50e-9), VDD, 0.0)
    volts = np.where(time > 70e-9, VDD, volts)
    windows = div8.reset_windows(time, volts, VDD, time[-1])
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(10e-9, abs=0.02e-9)
    assert windows[0][1] == pytest.approx(50e-9, abs=0.02e-9)
    assert windows[1] == (pytest.approx(70e-9, abs=0.02e-9), time[-1])


def test_reset_never_released_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(div8.waves.WaveError):
        div8.reset_windows(time, np.zeros_like(time), VDD, time[-1])


def test_deck_loads_clk_ctrl_with_the_register_gate_buffer():
    where = div8.spice.Corner("ss_hot", 1.71, 125.0, None, None, None)
    text = div8.body(where, 533, "div8_533")
    assert "xgbuf  clk_ctrl gate_clk vdd 0 dll_obuf" in text
    assert "xload  clk_ctrl" in text


# ------------------------------------------------------------------------------
# Stopped reference
# ------------------------------------------------------------------------------

def held_measures(count=8, drift=None, ctrl=None):
    """Measures of dividers that hold their count: stage outputs from the
    count, every other node at a rail. `drift` maps a measure tag to a
    (hi, lo) pair, `ctrl` a divider index to its clk_ctrl (ref, hi, lo)."""
    values = {}
    for index in range(count):
        bits = {"div2": index & 1, "div4": (index >> 1) & 1, "q8": (index >> 2) & 1}
        for label in div8.state_nodes(index):
            level = VDD * bits.get(label, 1)
            values.update({f"s{index}_{label}_ref": level, f"s{index}_{label}_hi": level,
                           f"s{index}_{label}_lo": level})
    for tag, (high, low) in (drift or {}).items():
        values[f"{tag}_hi"], values[f"{tag}_lo"] = high, low
    for index, (ref, high, low) in (ctrl or {}).items():
        values.update({f"s{index}_ctrl_ref": ref, f"s{index}_ctrl_hi": high,
                       f"s{index}_ctrl_lo": low})
    return values


def test_held_dividers_pass():
    edges, drift, node = div8.stopped_figures(held_measures(), VDD)
    assert edges == 0
    assert drift == 0.0


def test_drift_is_worst_of_both_directions():
    down = held_measures(drift={"s3_stage2_m": (VDD, 0.7 * VDD), "s5_stage1_ss": (VDD, 0.9 * VDD)})
    edges, drift, node = div8.stopped_figures(down, VDD)
    assert drift == pytest.approx(0.3)
    assert node == "s3_stage2_m"
    assert edges == 0
    swapped = held_measures(drift={"s3_stage2_m": (VDD, 0.9 * VDD), "s5_stage1_ss": (VDD, 0.7 * VDD)})
    assert div8.stopped_figures(swapped, VDD)[1:] == (pytest.approx(0.3), "s5_stage1_ss")


def test_rising_low_node_counts_as_drift():
    values = held_measures()
    values["s2_stage3_sm_ref"], values["s2_stage3_sm_lo"], values["s2_stage3_sm_hi"] = 0.0, 0.0, 0.45
    assert div8.stopped_figures(values, VDD)[1] == pytest.approx(0.25)


def test_stray_clk_ctrl_edges_count():
    rising = held_measures(ctrl={0: (0.0, VDD, 0.0)})
    assert div8.stopped_figures(rising, VDD)[0] == 1
    falling = held_measures(ctrl={1: (VDD, VDD, 0.0), 6: (VDD, VDD, 0.1)})
    assert div8.stopped_figures(falling, VDD)[0] == 2
    sagging = held_measures(ctrl={4: (VDD, VDD, 0.6 * VDD)})
    assert div8.stopped_figures(sagging, VDD)[0] == 0
    undecided = held_measures(ctrl={2: (VDD / 2, VDD / 2, VDD / 2)})
    assert div8.stopped_figures(undecided, VDD)[0] == 1


def test_repeated_count_fails():
    values = held_measures()
    for kind in ("ref", "hi", "lo"):
        values[f"s7_q8_{kind}"] = 0.0
    with pytest.raises(div8.waves.WaveError):
        div8.stopped_figures(values, VDD)


def test_missing_measure_fails():
    values = held_measures()
    del values["s4_stage2_sm_hi"]
    with pytest.raises(div8.waves.WaveError):
        div8.stopped_figures(values, VDD)


def test_measures_read_from_log():
    log = ("Measurements for Transient Analysis\n\n"
           "s0_ctrl_ref         =  1.800000e+00\n"
           "s0_ctrl_hi          =  1.812000e+00 at=  5.000000e-06\n"
           "s0_ctrl_lo          =  -2.5e-03 at=  1.0e-08\n")
    found = div8.read_measures(log)
    assert found == {"s0_ctrl_ref": 1.8, "s0_ctrl_hi": 1.812, "s0_ctrl_lo": -2.5e-3}
    with pytest.raises(div8.waves.WaveError):
        div8.read_measures(log + "s0_ctrl_ref = 1.7\n")


def test_stop_clock_ends_at_its_level():
    period = 1e-6 / div8.STOP_MHZ
    for level, final in (("low", 0.0), ("high", VDD)):
        points = [float(value) for value in div8.stop_clock(VDD, period, level).split()]
        times, volts = points[0::2], points[1::2]
        assert volts[-1] == final
        assert times[-1] == pytest.approx(div8.stop_times(period, level)[0])
        assert all(b >= a for a, b in zip(times, times[1:]))
        rises = sum(1 for a, b in zip(volts, volts[1:]) if b > a)
        assert rises == div8.STOP_LAST_RISE + 1


def test_stop_deck_runs_hot_and_measures_every_node():
    where = div8.spice.Corner("ff_cold", 1.89, -40.0, None, None, None)
    text = div8.stop_body(where, "high")
    assert ".temp 125" in text
    assert text.count(".meas tran") == 3 * div8.STOP_COUNTS * len(div8.state_nodes(0))
    assert text.count("dll_div8") == div8.STOP_COUNTS
    period = 1e-6 / div8.STOP_MHZ
    _, start, stop = div8.stop_times(period, "high")
    assert (stop - start) / period == pytest.approx(div8.HOLD_PERIODS)
