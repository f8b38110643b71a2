# ------------------------------------------------------------------------------
# test_rx.py : branch skew arithmetic
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import rx

PERIOD = 1.876e-9
VDD = 1.8


def edges(offset=0.0, count=10):
    return PERIOD / 2 + PERIOD * np.arange(count) + offset


def test_skew_sign_and_size():
    assert rx.skew(edges(3e-12), edges(), PERIOD) == pytest.approx(3e-12, abs=1e-15)
    assert rx.skew(edges(), edges(3e-12), PERIOD) == pytest.approx(-3e-12, abs=1e-15)
    assert rx.skew(edges(-7e-12), edges(2e-12), PERIOD) == pytest.approx(-9e-12, abs=1e-15)


def test_skew_pairs_nearest_edge():
    later = edges(40e-12)[1:]
    assert rx.skew(later, edges()[1:], PERIOD) == pytest.approx(40e-12, abs=1e-15)


def test_skew_rejects_missing_and_stray_edges():
    with pytest.raises(rx.waves.WaveError):
        rx.skew(np.array([]), edges(), PERIOD)
    with pytest.raises(rx.waves.WaveError):
        rx.skew(edges(PERIOD / 2), edges(), PERIOD)


def test_skew_rejects_drift():
    drifting = edges() + np.arange(10) * 0.5e-12
    with pytest.raises(rx.waves.WaveError):
        rx.skew(drifting, edges(), PERIOD)


def test_branch_edges_from_table():
    time = np.arange(0.0, 4 * PERIOD, 1e-12)
    phase = (time % PERIOD) / PERIOD
    table = {"time": time}
    shifts = {"pad": 0.0, "clk0_line": 0.10, "clk0_out": 0.10, "clk0_pd": 0.11}
    for branch, shift in shifts.items():
        table[f"v({branch})"] = np.where(((phase - shift) % 1.0) < 0.5, VDD, 0.0)
    found = rx.branch_edges(table, VDD, PERIOD)
    assert found["clk0_pd", "rise"][0] - found["clk0_line", "rise"][0] == pytest.approx(0.01 * PERIOD, abs=2e-12)
    assert found["clk0_line", "fall"][0] - found["clk0_line", "rise"][0] == pytest.approx(PERIOD / 2, abs=2e-12)
    with pytest.raises(KeyError):
        rx.branch_edges({"time": time}, VDD, PERIOD)
