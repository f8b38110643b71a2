# ------------------------------------------------------------------------------
# test_rx.py : receiver skew, duty and gate measurements
# ------------------------------------------------------------------------------
from pathlib import Path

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


# ------------------------------------------------------------------------------
# Standby gate sweep
# ------------------------------------------------------------------------------

STEP = 2e-12
RAMP = 40e-12


def wave(time, rises, falls, start_high=False):
    """Clock of linear ramps, each rise and fall centred on the time given."""
    points = [(time[0], VDD if start_high else 0.0)]
    for at, level in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(at - RAMP / 2, VDD - level), (at + RAMP / 2, level)]
    points.append((time[-1], points[-1][1]))
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def reference(count=40, delay=0.0):
    rises = PERIOD / 2 + PERIOD * np.arange(count) + delay
    return rises, rises + PERIOD / 2


def gated(falls_at, rises_at, count=40, delay=90e-12, latency=2):
    """clk0_line of a gate that drops the CLK0 pulses from `latency` periods
    after each enable fall until `latency` periods after its rise."""
    rises, falls = reference(count, delay)
    keep = np.ones(count, dtype=bool)
    for fall, rise in zip(falls_at, rises_at):
        keep &= ~((rises > fall + latency * PERIOD) & (rises < rise + latency * PERIOD))
    return rises[keep], falls[keep]


def sweep_table(count=40, line=None, tap_high=False, enable=((8.2, 11.7), (20.6, 24.1))):
    time = np.arange(0.0, (count + 1) * PERIOD, STEP)
    falls_at = [PERIOD * a for a, _ in enable]
    rises_at = [PERIOD * b for _, b in enable]
    pad_rises, pad_falls = reference(count)
    line_rises, line_falls = line if line is not None else gated(falls_at, rises_at, count)
    table = {"time": time,
             "v(pad)": wave(time, pad_rises, pad_falls),
             "v(line_en)": wave(time, rises_at, falls_at, start_high=True),
             "v(clk0_line)": wave(time, line_rises, line_falls)}
    table["v(clk90)"] = (np.full(time.shape, VDD) if tap_high
                         else wave(time, line_rises + PERIOD / 4, line_falls + PERIOD / 4))
    for branch in ("clk0_out", "clk0_pd", "clk0_aux"):
        table[f"v({branch})"] = wave(time, pad_rises + 90e-12, pad_falls + 90e-12)
    return table, np.array(falls_at), np.array(rises_at)


def test_clock_times_known_duty():
    time = np.arange(0.0, 10 * PERIOD, STEP)
    rises = PERIOD * np.arange(10) + PERIOD / 4
    volts = wave(time, rises, rises + 0.4 * PERIOD)
    high, low = rx.clock_times(time, volts, VDD)
    assert high == pytest.approx(0.4 * PERIOD, abs=2 * STEP)
    assert low == pytest.approx(0.6 * PERIOD, abs=2 * STEP)
    with pytest.raises(rx.waves.WaveError):
        rx.clock_times(time[:100], volts[:100], VDD)


@pytest.mark.parametrize("cut", [2, 12])
def test_runt_found_and_sized(cut):
    rises, falls = reference(16)
    falls = falls.copy()
    falls[cut] = rises[cut] + PERIOD / 4
    time = np.arange(0.0, 17 * PERIOD, STEP)
    found = rx.pulses(time, wave(time, rises, falls), VDD)
    high, low = PERIOD / 2, PERIOD / 2
    assert rx.runt_count(found, high, low, VDD) == 1
    assert rx.narrowest(found, high, low) == pytest.approx(0.5, abs=0.01)


def test_whole_pulses_are_not_runts():
    rises, falls = reference(16)
    time = np.arange(0.0, 17 * PERIOD, STEP)
    found = rx.pulses(time, wave(time, rises, falls), VDD)
    assert {kind for kind, _, _ in found} == {"high", "low"}
    assert rx.runt_count(found, PERIOD / 2, PERIOD / 2, VDD) == 0
    assert rx.narrowest(found, PERIOD / 2, PERIOD / 2) == pytest.approx(1.0, abs=0.01)
    assert rx.narrowest(found, PERIOD, PERIOD / 2) == pytest.approx(0.5, abs=0.01)


def test_glitch_short_of_the_rails_is_a_runt():
    time = np.arange(0.0, 4 * PERIOD, STEP)
    volts = np.interp(time, [0, PERIOD, 1.2 * PERIOD, 1.4 * PERIOD, 4 * PERIOD],
                      [0, 0, 0.6 * VDD, 0, 0])
    found = rx.pulses(time, volts, VDD)
    assert len(found) == 1 and found[0][0] == "high"
    assert found[0][1] == pytest.approx(0.6 * VDD, abs=0.01)
    assert rx.runt_count(found, 0.01 * PERIOD, PERIOD / 2, VDD) == 1
    notch = VDD - volts
    assert rx.runt_count(rx.pulses(time, notch, VDD), PERIOD / 2, 0.01 * PERIOD, VDD) == 1


def test_pulses_reject_garbled_record():
    with pytest.raises(rx.waves.WaveError):
        rx.pulses(np.arange(5.0), np.array([0, 1, np.nan, 1, 0]), VDD)
    with pytest.raises(rx.waves.WaveError):
        rx.narrowest([], PERIOD / 2, PERIOD / 2)


def test_enable_edges_count_and_order():
    table, falls, rises = sweep_table()
    found_falls, found_rises = rx.enable_edges(table["time"], table["v(line_en)"], VDD, 2)
    assert found_falls == pytest.approx(falls, abs=2 * STEP)
    assert found_rises == pytest.approx(rises, abs=2 * STEP)
    with pytest.raises(rx.waves.WaveError):
        rx.enable_edges(table["time"], table["v(line_en)"], VDD, 3)
    with pytest.raises(rx.waves.WaveError):
        rx.enable_edges(table["time"], VDD - table["v(line_en)"], VDD, 2)


def test_gate_stops_and_restarts():
    table, falls, rises = sweep_table()
    assert rx.gate_misses(table, VDD, PERIOD, falls, rises) == 0


def test_gate_that_never_stops_misses_every_fall():
    table, falls, rises = sweep_table(line=reference(40, 90e-12))
    assert rx.gate_misses(table, VDD, PERIOD, falls, rises) == 2


def test_gate_that_stays_stopped_misses_the_restart():
    time_falls = [PERIOD * 8.2, PERIOD * 20.6]
    line = gated(time_falls, [PERIOD * 20.0, PERIOD * 50.0])
    table, falls, rises = sweep_table(line=line)
    assert rx.gate_misses(table, VDD, PERIOD, falls, rises) == 2


def test_stopped_tap_high_is_a_miss():
    table, falls, rises = sweep_table(tap_high=True)
    assert rx.gate_misses(table, VDD, PERIOD, falls, rises) == 2


def test_branch_changes_known_moves():
    table, _, _ = sweep_table()
    half = PERIOD / 2
    assert rx.branch_changes(table, VDD, PERIOD, half, half) == (0, pytest.approx(0.0, abs=0.2e-12))
    rises, falls = reference(40, 90e-12)
    rises = rises.copy()
    rises[20] += 3e-12
    table["v(clk0_pd)"] = wave(table["time"], rises, falls)
    changes, largest = rx.branch_changes(table, VDD, PERIOD, half, half)
    assert changes == 0 and largest == pytest.approx(3e-12, abs=0.3e-12)
    early = reference(40, 90e-12)[1].copy()
    early[30:33] -= 5e-12
    table["v(clk0_out)"] = wave(table["time"], reference(40, 90e-12)[0], early)
    assert rx.branch_changes(table, VDD, PERIOD, half, half)[1] == pytest.approx(5e-12, abs=0.3e-12)


def test_branch_changes_missing_extra_and_cut_pulses():
    half = PERIOD / 2
    rises, falls = reference(40, 90e-12)
    table, _, _ = sweep_table()
    table["v(clk0_aux)"] = wave(table["time"], np.delete(rises, 15), np.delete(falls, 15))
    assert rx.branch_changes(table, VDD, PERIOD, half, half)[0] == 2
    table, _, _ = sweep_table()
    extra = rises[15] + half + 100e-12
    table["v(clk0_out)"] = wave(table["time"], np.sort(np.append(rises, extra)),
                                np.sort(np.append(falls, extra + 200e-12)))
    assert rx.branch_changes(table, VDD, PERIOD, half, half)[0] >= 3
    table, _, _ = sweep_table()
    cut = falls.copy()
    cut[22] = rises[22] + PERIOD / 4
    table["v(clk0_pd)"] = wave(table["time"], rises, cut)
    # the runt, its fall with no partner near the reference, and that stray fall
    assert rx.branch_changes(table, VDD, PERIOD, half, half)[0] == 3


def test_merge_gate_takes_the_worst_in_either_order():
    calm = {"gate_runts": 0, "gate_pulse_min": 0.99, "gate_missed": 0,
            "gate_branch_changes": 0, "gate_branch_shift_ps": 0.1}
    rough = {"gate_runts": 2, "gate_pulse_min": 0.4, "gate_missed": 1,
             "gate_branch_changes": 3, "gate_branch_shift_ps": 2.5}
    for runs in ([calm, rough], [rough, calm]):
        merged = rx.merge_gate(runs)
        assert merged == {"gate_runts": 2, "gate_pulse_min": 0.4, "gate_missed": 1,
                          "gate_branch_changes": 3, "gate_branch_shift_ps": 2.5}
    with pytest.raises(rx.waves.WaveError):
        rx.merge_gate([])


def test_gate_plan_covers_one_period():
    period = 1e-6 / 533
    falls, rises, stop = rx.gate_plan(period)
    assert len(falls) == rx.GATE_PHASES == len(rises)
    phases = sorted(((np.array(falls) - period / 2) % period) / period)
    assert phases == pytest.approx(np.arange(rx.GATE_PHASES) / rx.GATE_PHASES, abs=1e-9)
    rise_phases = sorted(((np.array(rises) - period / 2) % period) / period)
    assert np.diff(rise_phases) == pytest.approx(np.full(rx.GATE_PHASES - 1, 1 / rx.GATE_PHASES), abs=1e-9)
    assert stop > rises[-1] + rx.GATE_LATENCY * period


def test_gate_figures_skip_a_garbled_first_period():
    table, _, _ = sweep_table()
    start = table["time"] < PERIOD / 2
    table["v(line_en)"][start] = 0.5 * VDD
    table["v(clk0_line)"][start] = 0.25 * VDD
    figures = rx.gate_figures(table, VDD, PERIOD, phases=2)
    assert figures["gate_runts"] == 0 and figures["gate_missed"] == 0
    assert figures["gate_branch_changes"] == 0
    assert figures["gate_pulse_min"] == pytest.approx(1.0, abs=0.02)


def test_gate_figures_count_a_cut_pulse_and_a_missing_stop():
    rises, falls = gated([PERIOD * 8.2, PERIOD * 20.6], [PERIOD * 11.7, PERIOD * 24.1])
    falls = falls.copy()
    falls[5] = rises[5] + PERIOD / 8
    table, _, _ = sweep_table(line=(rises, falls), tap_high=True)
    figures = rx.gate_figures(table, VDD, PERIOD, phases=2)
    assert figures["gate_runts"] == 1 and figures["gate_missed"] == 2
    assert figures["gate_pulse_min"] == pytest.approx(0.25, abs=0.02)
    with pytest.raises(rx.waves.WaveError):
        rx.gate_figures(table, VDD, PERIOD)


def test_gate_slower_than_its_latency_misses_both_edges():
    falls_at, rises_at = [PERIOD * 8.2, PERIOD * 20.6], [PERIOD * 11.7, PERIOD * 24.1]
    table, falls, rises = sweep_table(line=gated(falls_at, rises_at, latency=3.6))
    assert rx.gate_misses(table, VDD, PERIOD, falls, rises) == 4


# ------------------------------------------------------------------------------
# Input conditions and duty-cycle distortion from the pad
# ------------------------------------------------------------------------------

def test_conditions_cover_both_frequencies_and_edge_rates():
    assert set(rx.CONDITIONS) == {(533, "fast"), (533, "slow"), (400, "fast"), (400, "slow")}
    # 300 ps from 10 to 90 % on a full-swing ramp
    assert 0.8 * rx.EDGES["slow"] == pytest.approx(300e-12)
    assert set(rx.CELL_CODES) == set(rx.FREQUENCIES)


@pytest.mark.parametrize("mhz, edge", [(533, "fast"), (400, "slow")])
def test_pad_source_is_half_high_at_mid_supply(mhz, edge):
    words = rx.pad_source(VDD, mhz, edge).split("\n")[0]
    values = [float(word) for word in words[words.index("(") + 1:words.index(")")].split()]
    _, high, delay, rise, fall, width, period = values
    assert high == VDD and rise == fall == rx.EDGES[edge]
    assert period == pytest.approx(1e-6 / mhz, rel=1e-6)
    assert delay == pytest.approx(period / 2, rel=1e-6)
    # from mid-rise to mid-fall
    assert rise / 2 + width + fall / 2 == pytest.approx(period / 2, rel=1e-6)


def test_duty_known_answer():
    time = np.arange(0.0, 10 * PERIOD, STEP)
    rises = PERIOD * np.arange(10) + PERIOD / 4
    assert rx.duty(time, wave(time, rises, rises + 0.47 * PERIOD), VDD) == pytest.approx(
        0.47, abs=2 * STEP / PERIOD)
    assert rx.duty(time, wave(time, rises, rises + 0.53 * PERIOD), VDD) == pytest.approx(
        0.53, abs=2 * STEP / PERIOD)


def test_dcd_known_answer_in_either_order():
    assert rx.dcd_pct(0.50, 0.47) == pytest.approx(3.0)
    assert rx.dcd_pct(0.47, 0.50) == pytest.approx(3.0)
    for garbled in ((0.5, 1.2), (0.0, 0.5), (np.nan, 0.5)):
        with pytest.raises(rx.waves.WaveError):
            rx.dcd_pct(*garbled)


def test_farthest_keeps_the_sign_in_either_order():
    assert rx.farthest([0.3, -1.2, 0.9]) == pytest.approx(-1.2)
    assert rx.farthest([0.9, -1.2, 0.3]) == pytest.approx(-1.2)
    assert rx.farthest([-0.3, 1.5]) == pytest.approx(1.5)
    assert rx.farthest([1.5, -0.3]) == pytest.approx(1.5)
    for garbled in ([], [0.1, np.nan]):
        with pytest.raises(rx.waves.WaveError):
            rx.farthest(garbled)


def clock_table(shifts, highs, count=12):
    """Square clocks of linear ramps: each node's rises `shifts` after the
    pad's and its high time a fraction of the period."""
    time = np.arange(0.0, count * PERIOD, STEP)
    table = {"time": time}
    for node, shift in shifts.items():
        rises = PERIOD / 2 + PERIOD * np.arange(count) + shift
        table[f"v({node})"] = wave(time, rises, rises + highs.get(node, 0.5) * PERIOD)
    return table


def test_deck_figures_known_answer():
    shifts = {"pad": 0.0, "clk0_line": 90e-12, "clk0_out": 91e-12, "clk0_pd": 89e-12,
              "clk0_o": 200e-12, "clk90_o": PERIOD / 4 + 200e-12}
    table = clock_table(shifts, {"clk0_o": 0.48, "clk90_o": 0.525})
    found = rx.deck_figures(table, VDD, 533)
    assert found["skew_line_out_ps"] == pytest.approx(-1.0, abs=0.05)
    assert found["skew_pd_line_ps"] == pytest.approx(-1.0, abs=0.05)
    assert found["delay_ps"] == pytest.approx(90.0, abs=0.05)
    assert found["dcd_clk0_pct"] == pytest.approx(2.0, abs=0.3)
    assert found["dcd_clk90_pct"] == pytest.approx(2.5, abs=0.3)


def test_deck_figures_without_an_output_fail():
    shifts = {"pad": 0.0, "clk0_line": 90e-12, "clk0_out": 91e-12, "clk0_pd": 89e-12,
              "clk0_o": 200e-12}
    with pytest.raises(KeyError):
        rx.deck_figures(clock_table(shifts, {}), VDD, 533)
    shifts["clk90_o"] = 0.0
    table = clock_table(shifts, {})
    table["v(clk90_o)"] = np.zeros_like(table["time"])
    with pytest.raises(rx.waves.WaveError):
        rx.deck_figures(table, VDD, 533)


def test_merge_main_takes_the_worst_in_either_order():
    calm = {"skew_line_out_ps": 0.1, "skew_pd_line_ps": -0.2, "skew_line_out_fall_ps": 0.0,
            "skew_pd_line_fall_ps": 0.1, "delay_ps": 88.0, "dcd_clk0_pct": 0.2,
            "dcd_clk90_pct": 0.4}
    rough = {"skew_line_out_ps": -1.1, "skew_pd_line_ps": 0.9, "skew_line_out_fall_ps": 0.3,
             "skew_pd_line_fall_ps": -0.6, "delay_ps": 130.0, "dcd_clk0_pct": 2.1,
             "dcd_clk90_pct": 1.4}
    for runs in ([calm, rough], [rough, calm]):
        assert rx.merge_main(runs) == {"skew_line_out_ps": -1.1, "skew_pd_line_ps": 0.9,
                                       "skew_line_out_fall_ps": 0.3,
                                       "skew_pd_line_fall_ps": -0.6, "delay_ps": 130.0,
                                       "dcd_pad_pct": 2.1}
    with pytest.raises(rx.waves.WaveError):
        rx.merge_main([])
    with pytest.raises(KeyError):
        rx.merge_main([{"skew_line_out_ps": 0.1}])


def test_main_deck_saves_the_outputs_it_measures():
    where = rx.spice.Corner("tt", VDD, 27, Path("header.spice"), Path("cells.spice"), Path("."))
    text = rx.body(where, "rx_400_slow", 400, "slow")
    saved = next(row for row in text.splitlines() if row.startswith(".save"))
    for node in ("pad", "clk0_line", "clk0_out", "clk0_pd", "clk0_o", "clk90_o"):
        assert f"v({node})" in saved.split()
    # cell 1 at the 400 MHz code
    cell_row = next(row for row in text.splitlines() if row.startswith("xcell1 "))
    assert cell_row.split()[3:12].count("hi") == rx.CELL_CODES[400][0]
    with pytest.raises(KeyError):
        rx.body(where, "rx_300", 300, "fast")
