# ------------------------------------------------------------------------------
# test_div8.py : divider period and reset checks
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
