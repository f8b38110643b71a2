# ------------------------------------------------------------------------------
# test_fit.py : measurements of the model fit
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from sim import fit, spice

VDD = 1.8
T = fit.PERIOD


# ------------------------------------------------------------------------------
# Deck settings
# ------------------------------------------------------------------------------

DECK = """* block
x1 a b c
.options method=trap
.save v(a)
.tran 1e-12 5e-09 0 2e-12
.control
run
.endc
"""


def test_retime_takes_the_project_settings():
    text = fit.retime(DECK)
    assert spice.OPTIONS in text and spice.tran(5e-9) in text
    assert "method=trap\n" not in text and "2e-12" not in text
    assert text.index(spice.OPTIONS) < text.index(spice.tran(5e-9))
    assert ".save v(a)" in text


@pytest.mark.parametrize("deck", [DECK.replace(".tran 1e-12 5e-09 0 2e-12\n", ""),
                                  DECK + ".tran 1e-12 1e-09\n",
                                  DECK.replace("5e-09", "long")])
def test_retime_garbled_deck_fails(deck):
    with pytest.raises(fit.FitError):
        fit.retime(deck)


def test_retime_takes_a_step_a_stop_and_reports_its_cost():
    text = fit.retime(DECK, max_step=10e-12, stop=2e-9)
    assert spice.tran(2e-9, 10e-12) in text and "5e-09" not in text
    lines = text.splitlines()
    assert lines[lines.index("run") + 1] == fit.cost.RUSAGE


def test_retime_keeps_a_deck_that_reports_its_cost():
    text = fit.retime(DECK.replace("run\n", "run\nrusage time\n"))
    assert fit.cost.RUSAGE not in text and "rusage time" in text


CORE = """* core
.subckt dll_core pad d0 upd q0 q1
+ vcc vss
xrx pad clk0_line clk0_aux vcc vss dll_rx
xtdc clk0_aux tdc_en q0 q1 vcc vss dll_tdc
.ends dll_core
"""


def test_lean_core_keeps_the_tdc_clock_pins_alone():
    text = fit.lean_core(CORE)
    assert ".subckt dll_core_lean pad d0 upd vcc vss" in text
    assert ".ends dll_core_lean" in text and "dll_tdc" not in text
    assert text.count("clk0_aux vss vss vss vcc vcc") == 2
    assert "xrx pad clk0_line clk0_aux vcc vss dll_rx" in text


@pytest.mark.parametrize("core", [CORE.replace("xtdc", "* xtdc"), CORE.replace("dll_core", "dll_top"),
                                  CORE.replace("dll_tdc", "dll_other")])
def test_lean_core_of_a_changed_core_fails(core):
    with pytest.raises(fit.FitError):
        fit.lean_core(core)


def test_lean_core_of_the_project_core():
    text = fit.lean_core((spice.ROOT / "cells" / "dll_core.spice").read_text())
    head = [line for line in text.splitlines() if line.startswith(".subckt")][0]
    assert head.split()[1] == "dll_core_lean" and " q0 " not in head and "clk90_o" in head


BOUNDS = np.array([0.5, 1.0, 1.5, 1.8, 2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2]) * 1e-9


def test_tdc_code_at_periods():
    assert fit.tdc_code_at(BOUNDS, 1.9e-9) == 3
    assert fit.tdc_code_at(BOUNDS, 2.5e-9) == 6
    assert fit.tdc_code_at(BOUNDS, 0.4e-9) == -1


def test_cell_rows_hold_the_anchors_and_the_range():
    assert fit.cell_rows(BOUNDS) == [1, 2, 3, 4, 5, 6, 7]
    assert fit.cell_rows(BOUNDS, 533, 533) == [1, 2, 3, 4]
    with pytest.raises(fit.FitError):
        fit.cell_rows(BOUNDS * 10)


def test_fill_rows_known_answer():
    cells = {edge: {(coarse, fine): 100e-12 + coarse * 80e-12 + fine * 4e-12 + shift
                    for coarse in (2, 3, 5) for fine in fit.CELL_FINE}
             for edge, shift in (("rise", 0.0), ("fall", 3e-12))}
    filled = fit.fill_rows(cells)
    for coarse in range(10):
        for fine in fit.CELL_FINE:
            assert filled["rise"][(coarse, fine)] == pytest.approx(
                100e-12 + coarse * 80e-12 + fine * 4e-12)
            assert filled["fall"][(coarse, fine)] == pytest.approx(
                103e-12 + coarse * 80e-12 + fine * 4e-12)


def test_fill_rows_needs_two_rows():
    with pytest.raises(fit.FitError):
        fit.fill_rows({"rise": {(3, fine): 1e-10 for fine in fit.CELL_FINE}})


def test_setup_deck_sweeps_the_fit_window_and_restores_the_bench():
    where = spice.Corner("tt", VDD, 27.0, Path("h"), Path("n"), Path("."))
    kept = fit.tdc.PROBE_OFFSETS
    short = fit.setup_deck(where).count("vd0 ")
    assert fit.tdc.PROBE_OFFSETS == kept
    with fit.setup_window((-300e-12, 200e-12)):
        full = fit.tdc.setup_deck(where)
    assert short == 1 and fit.tdc.PROBE_OFFSETS == kept
    def stop(text):
        return float([line for line in text.splitlines() if line.startswith(".tran")][0].split()[2])
    assert stop(fit.setup_deck(where)) < 0.5 * stop(full)


def test_code_source_steps():
    # d9 is fine line 0: low at 1/0, high at 1/1
    text = fit.code_source(9, [(0.0, (1, 0)), (2e-9, (1, 1)), (4e-9, (1, 1))], VDD)
    assert text == "pwl(0 0 2.000000e-09 0 2.100000e-09 1.8)"
    # d0 is coarse line 0, high throughout
    assert fit.code_source(0, [(0.0, (1, 0)), (2e-9, (1, 1))], VDD) == "pwl(0 1.8)"


def test_control_clock_at_rest_passes():
    time = np.linspace(0, 10e-9, 11)
    fit.control_at_rest({"time": time, "v(clk)": 0.02 * np.ones_like(time)}, VDD)


@pytest.mark.parametrize("table", [
    {"v(clk)": np.array([0.0, 0.0, 1.2, 1.8, 0.0])},
    {"v(early)": np.zeros(5)},
])
def test_control_clock_that_rises_or_is_missing_fails(table):
    with pytest.raises(fit.FitError):
        fit.control_at_rest(table, VDD)


# ------------------------------------------------------------------------------
# Line delay per code
# ------------------------------------------------------------------------------

def walk_edges(codes, cell_delay, first=5e-9):
    """Edges of a run that sets codes[k] for edge k: an edge after a change
    crosses cell 1 at the old code and the others at the new one."""
    edges = {node: [] for node in fit.TAPS_LINE}
    for k, new in enumerate(codes):
        old = codes[max(k - 1, 0)]
        at = first + k * T
        times = [at]
        for code in (old, new, new, new):
            at += cell_delay[code]
            times.append(at)
        for node, when in zip(fit.TAPS_LINE, times):
            edges[node].append(when)
    return {node: np.array(value) for node, value in edges.items()}


def test_walk_delays_known_answer():
    cell_delay = {(3, 4): 460e-12, (3, 5): 465e-12, (3, 6): 471e-12}
    for order in ([(3, 4), (3, 5), (3, 6)], [(3, 6), (3, 5), (3, 4)]):
        codes = fit.held(order)
        assert codes[:3] == [order[0], order[0], order[1]]
        delays = fit.walk_delays(walk_edges(codes, cell_delay), codes)
        for code in order:
            assert delays[code] == pytest.approx(4 * cell_delay[code])


def test_new_cells_of_the_first_edge():
    cell_delay = {(3, 4): 460e-12, (3, 5): 465e-12, (3, 6): 471e-12}
    for order in ([(3, 4), (3, 5), (3, 6)], [(3, 6), (3, 5), (3, 4)]):
        codes = fit.held(order)
        assert fit.new_cells(walk_edges(codes, cell_delay), codes) == (2, 3, 4)


def test_new_cells_needs_a_change_that_shows():
    cell_delay = {(3, 4): 460e-12, (3, 5): 460e-12}
    codes = fit.held([(3, 4), (3, 5)])
    with pytest.raises(fit.FitError):
        fit.new_cells(walk_edges(codes, cell_delay), codes)


def test_walk_delays_from_first_edges():
    cell_delay = {(3, f): (460 + 5 * (f - 4)) * 1e-12 for f in range(4, 10)}
    for order in ([(3, f) for f in range(4, 10)], [(3, f) for f in range(9, 3, -1)]):
        codes = fit.walk_plan(order)
        assert len(codes) == len(order) + 3
        edges = walk_edges(codes, cell_delay)
        new = fit.new_cells(edges, codes)
        assert new == (2, 3, 4)
        delays = fit.walk_delays(edges, codes, new)
        for code in order:
            assert delays[code] == pytest.approx(4 * cell_delay[code])
        # a cell taken as early that took the code late shows on the held code
        with pytest.raises(fit.FitError, match="held"):
            fit.walk_delays(edges, codes, (1, 2, 3, 4))


class Steps:
    def __init__(self, steps):
        self.steps = steps

    def fine_step(self, coarse):
        return self.steps[coarse]


def test_walk_tolerance_is_a_quarter_of_the_smallest_step():
    line = Steps({1: 20e-12, 2: 16e-12, 3: 40e-12})
    assert fit.walk_tolerance(line, [(1, 5), (2, 9)]) == pytest.approx(4e-12)
    assert fit.walk_tolerance(line, [(2, 9), (1, 5)]) == pytest.approx(4e-12)
    assert fit.walk_tolerance(line, [(1, 5), (3, 0)]) == pytest.approx(5e-12)
    assert fit.walk_tolerance(line, [(3, 0)]) == pytest.approx(10e-12)


@pytest.mark.parametrize("steps, codes", [({1: 20e-12}, []), ({1: 0.0}, [(1, 4)]),
                                          ({1: float("nan")}, [(1, 4)])])
def test_walk_tolerance_without_a_step_fails(steps, codes):
    with pytest.raises(fit.FitError):
        fit.walk_tolerance(Steps(steps), codes)


def test_walk_tolerance_passes_a_small_first_edge_miss():
    cell_delay = {(3, f): (460 + 5 * (f - 4)) * 1e-12 for f in range(4, 10)}
    codes = fit.walk_plan([(3, f) for f in range(4, 10)])
    edges = walk_edges(codes, cell_delay)
    # the first edge after the change to 3/9 reaches cell 1 0.7 ps early
    k = codes.index((3, 9))
    edges["clk90"] = edges["clk90"].copy()
    edges["clk90"][k + 1] -= 0.7e-12
    new = fit.new_cells(edges, codes)
    with pytest.raises(fit.FitError, match="held"):
        fit.walk_delays(edges, codes, new, agree=0.5e-12)
    delays = fit.walk_delays(edges, codes, new, agree=fit.walk_tolerance(Steps({3: 20e-12}), codes))
    assert delays[(3, 9)] == pytest.approx(4 * cell_delay[(3, 9)])


def test_walk_delays_need_a_held_edge():
    cell_delay = {(3, 4): 460e-12, (3, 5): 465e-12}
    codes = [(3, 4), (3, 4), (3, 5)]
    with pytest.raises(fit.FitError, match="3/5"):
        fit.walk_delays(walk_edges(codes, cell_delay), codes)


def test_walk_delays_too_few_edges_fail():
    cell_delay = {(3, 4): 460e-12, (3, 5): 465e-12}
    codes = fit.held([(3, 4), (3, 5)])
    edges = walk_edges(codes, cell_delay)
    edges["clk360"] = edges["clk360"][:-1]
    with pytest.raises(fit.FitError):
        fit.walk_delays(edges, codes)


def test_ordered_edges():
    inputs = np.array([1e-9, 3e-9, 5e-9])
    outputs = np.array([3.2e-9, 5.2e-9, 7.2e-9])
    assert np.allclose(fit.ordered_edges(inputs, outputs, 3), outputs)
    with pytest.raises(fit.FitError):
        fit.ordered_edges(inputs, np.array([0.5e-9, 3.2e-9, 5.2e-9]), 3)
    with pytest.raises(fit.FitError):
        fit.ordered_edges(inputs, outputs[:2], 3)


def square(time, edges, vdd=VDD, rise=40e-12):
    """Waveform from (time, level) steps with linear edges."""
    volts = np.zeros_like(time)
    level = 0
    for at, new in edges:
        volts = volts + (new - level) * vdd * np.clip((time - at) / rise, 0.0, 1.0)
        level = new
    return volts


def clock(time, first, period, count):
    steps = []
    for k in range(count):
        steps += [(first + k * period, 1), (first + k * period + period / 2, 0)]
    return square(time, steps)


def test_cell_edges_rest_check():
    time = np.arange(0, 12e-9, 1e-12)
    first = 5e-9
    table = {"time": time}
    for number, node in enumerate(fit.TAPS_LINE):
        table[f"v(xcore.{node})"] = clock(time, first + number * 470e-12, T, 3)
    edges = fit.cell_edges(table, VDD, 3, first)
    assert np.allclose(np.diff(edges["clk0_line"]), T, atol=1e-12)
    assert edges["clk360"][0] - edges["clk0_line"][0] == pytest.approx(4 * 470e-12, abs=1e-12)

    table["v(xcore.clk270)"] = table["v(xcore.clk270)"] + square(time, [(4.0e-9, 1), (4.2e-9, 0)])
    with pytest.raises(fit.FitError):
        fit.cell_edges(table, VDD, 3, first)


# ------------------------------------------------------------------------------
# Cell table and line map
# ------------------------------------------------------------------------------

def test_interpolate_fine():
    row = fit.interpolate_fine({0: 300e-12, 16: 380e-12, 31: 455e-12})
    assert row.shape == (32,)
    assert row[8] == pytest.approx(340e-12)
    assert row[31] == pytest.approx(455e-12)
    with pytest.raises(fit.FitError):
        fit.interpolate_fine({0: 300e-12, 16: 380e-12})
    with pytest.raises(fit.FitError):
        fit.interpolate_fine({0: 300e-12, 16: 290e-12, 31: 455e-12})


def test_line_map_known_answer():
    cells = {(1, 16): 400e-12, (4, 16): 700e-12}
    lines = {(1, 16): 50e-12 + 1.1 * 1600e-12, (4, 16): 50e-12 + 1.1 * 2800e-12}
    offset, slope = fit.line_map(cells, lines)
    assert slope == pytest.approx(1.1)
    assert offset == pytest.approx(50e-12)


def test_line_map_fails_on_a_bad_pair():
    with pytest.raises(fit.FitError):
        fit.line_map({(1, 16): 400e-12, (1, 17): 400e-12},
                     {(1, 16): 1.7e-9, (1, 17): 1.8e-9})
    with pytest.raises(fit.FitError):
        fit.line_map({(1, 16): 400e-12, (4, 16): 700e-12},
                     {(1, 16): 1.7e-9, (4, 16): 9.0e-9})


def test_line_tables_put_measured_codes_in_place():
    cells = {edge: {(coarse, fine): (200e-12 + 100e-12 * coarse + 4e-12 * fine) * scale
                    for coarse in range(10) for fine in fit.CELL_FINE}
             for edge, scale in (("rise", 1.0), ("fall", 1.05))}
    tables = fit.line_tables(cells, 20e-12, 1.0, {(2, 5): 1.5e-9})
    assert tables["rise"][2, 5] == 1.5e-9
    assert tables["rise"][2, 4] == pytest.approx(20e-12 + 4 * (400e-12 + 16e-12))
    assert tables["fall"][2, 5] == pytest.approx(20e-12 + 4 * 1.05 * 420e-12)


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def test_detector_sign_and_offset():
    dts = np.arange(-20, 21) * 1e-12
    bits = (dts < -3.5e-12).astype(int)
    offset, sign = fit.detector_from(dts, bits)
    assert sign == 1 and offset == pytest.approx(-3.5e-12)
    offset, sign = fit.detector_from(dts[::-1], 1 - bits[::-1])
    assert sign == -1 and offset == pytest.approx(-3.5e-12)


def test_detector_that_never_flips_fails():
    dts = np.arange(-20, 21) * 1e-12
    with pytest.raises(fit.FitError):
        fit.detector_from(dts, np.ones(dts.size, dtype=int))
    with pytest.raises(fit.FitError):
        fit.detector_from(dts, np.full(dts.size, 2))
    with pytest.raises(fit.FitError):
        fit.detector_from(dts[:-1], np.ones(dts.size, dtype=int))


# ------------------------------------------------------------------------------
# TDC pass
# ------------------------------------------------------------------------------

def tdc_table(tap_times, launch, capture, sample_delay=150e-12, q_bits=None):
    time = np.arange(0, capture + 2 * T, 1e-12)
    table = {"time": time,
             "v(xcore.clk0_aux)": clock(time, launch, capture - launch, 4),
             "v(tdc_en)": square(time, [(launch - T / 2, 1)]),
             "v(xcore.xtdc.sample)": square(time, [(capture + sample_delay, 1)])}
    for j, at in enumerate(tap_times):
        table[f"v(xcore.xtdc.tap{j})"] = square(time, [(at, 1)])
    for j, bit in enumerate(q_bits):
        table[f"v(q{j})"] = square(time, [(capture + 300e-12, bit)])
    return table


def test_tdc_pass_known_answer():
    launch = 2e-9
    capture = launch + T
    tap_times = [launch + 1.0e-9 + 0.4e-9 * j for j in range(11)]
    bits = [1, 1, 1] + [0] * 8
    table = tdc_table(tap_times, launch, capture, q_bits=bits)
    found = fit.tdc_pass(table, VDD, setup=30e-12)
    assert found["code"] == 2 and found["bubbles"] == 0
    assert found["word"] == 0b111
    # boundary = tap - launch - strobe delay + setup, crossings at mid-edge
    assert found["bounds"][0] == pytest.approx(1.0e-9 - 150e-12 + 30e-12, abs=2e-12)
    assert found["bounds"][4] - found["bounds"][3] == pytest.approx(0.4e-9, abs=2e-12)
    assert fit.predicted_word(found["bounds"], T) == 0b111


def test_tdc_pass_taps_beyond_the_run_read_clear():
    launch = 2e-9
    capture = launch + T
    tap_times = [launch + 1.0e-9 + 0.4e-9 * j for j in range(11)]
    tap_times[9] = tap_times[10] = 1.0
    table = tdc_table(tap_times, launch, capture, q_bits=[1, 1, 1] + [0] * 8)
    found = fit.tdc_pass(table, VDD, setup=30e-12)
    assert found["reached"] == 9
    assert found["bounds"][8] < found["bounds"][9] < found["bounds"][10]
    assert fit.predicted_word(found["bounds"], table["time"][-1] - launch - 0.2e-9) < 1 << 9


def test_tdc_pass_missing_inner_tap_fails():
    launch = 2e-9
    capture = launch + T
    tap_times = [launch + 1.0e-9 + 0.4e-9 * j for j in range(11)]
    tap_times[5] = 1.0
    table = tdc_table(tap_times, launch, capture, q_bits=[1, 1, 1] + [0] * 8)
    with pytest.raises(fit.FitError):
        fit.tdc_pass(table, VDD, setup=30e-12)


def test_run_length_covers_every_edge():
    delays = {(4, 16): 2.4e-9, (1, 16): 1.5e-9}
    codes = [(4, 16), (4, 16), (1, 16), (1, 16)]
    # edge 2 may still take the longer code, edge 3 leaves last
    assert fit.run_length(codes, delays, spare=1.0) == pytest.approx(3 * T + 1.5e-9)
    assert fit.run_length(codes[:3], delays, spare=1.0) == pytest.approx(2 * T + 2.4e-9)
