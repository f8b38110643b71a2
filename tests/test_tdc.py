# ------------------------------------------------------------------------------
# test_tdc.py : TDC code reading and offset arithmetic
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import tdc

VDD = 1.8


def square(edges, stop, step=1e-12, rise=50e-12):
    """Trace that toggles at each edge time, starting low."""
    time = np.arange(0.0, stop, step)
    volts = np.zeros_like(time)
    level = 0.0
    for start, end in zip(edges, list(edges[1:]) + [stop]):
        ramp = np.clip((time - start) / rise, 0, 1)
        target = VDD - level
        inside = (time >= start) & (time < end)
        volts[inside] = level + (target - level) * ramp[inside]
        level = target
    return time, volts


# ------------------------------------------------------------------------------
# Levels and codes
# ------------------------------------------------------------------------------

def test_logic_level_reads_rails():
    assert tdc.logic_level(0.1, VDD) == 0
    assert tdc.logic_level(1.7, VDD) == 1


@pytest.mark.parametrize("volts", [0.9, 0.5, 1.3, float("nan")])
def test_logic_level_rejects_middle(volts):
    with pytest.raises(tdc.TdcError):
        tdc.logic_level(volts, VDD)


def test_thermometer_known_codes():
    assert tdc.thermometer([1, 1, 1] + [0] * 8) == (2, 0)
    assert tdc.thermometer([1] + [0] * 10) == (0, 0)
    assert tdc.thermometer([1] * 11) == (10, 0)
    assert tdc.thermometer([0] * 11) == (-1, 0)


def test_thermometer_counts_bubbles():
    assert tdc.thermometer([1, 0, 1] + [0] * 8) == (2, 1)
    assert tdc.thermometer([0, 1, 1, 1] + [0] * 7) == (3, 1)
    assert tdc.thermometer([0, 0, 0, 1] + [0] * 7) == (3, 3)


@pytest.mark.parametrize("bits", [[1] * 10, [1] * 12, [1, 2] + [0] * 9, [True] + [0] * 10, []])
def test_thermometer_rejects_garbled(bits):
    with pytest.raises(tdc.TdcError):
        tdc.thermometer(bits)


# ------------------------------------------------------------------------------
# Output changes and pass edges
# ------------------------------------------------------------------------------

def test_count_changes_in_window():
    time, volts = square([1e-9, 2e-9, 3e-9, 4e-9], 5e-9)
    assert tdc.count_changes(time, volts, 0.5e-9, 4.9e-9, VDD) == 4
    assert tdc.count_changes(time, volts, 1.5e-9, 3.5e-9, VDD) == 2
    assert tdc.count_changes(time, volts, 4.2e-9, 4.9e-9, VDD) == 0


def test_count_changes_ignores_a_dip_that_stays_high():
    time = np.arange(0.0, 2e-9, 1e-12)
    volts = np.full_like(time, VDD)
    volts[(time > 0.8e-9) & (time < 0.9e-9)] = 1.2
    assert tdc.count_changes(time, volts, 0.1e-9, 1.9e-9, VDD) == 0


def test_count_changes_rejects_bad_window():
    time, volts = square([1e-9], 2e-9)
    with pytest.raises(tdc.TdcError):
        tdc.count_changes(time, volts, 1.5e-9, 1.0e-9, VDD)
    with pytest.raises(tdc.TdcError):
        tdc.count_changes(time, volts, 0.5e-9, 3e-9, VDD)


def test_pass_edges_first_two_rises_after_en():
    rises = np.arange(10) * 2e-9
    assert tdc.pass_edges(rises, 4.5e-9, 20e-9) == pytest.approx((6e-9, 8e-9))
    # en just before a rise launches on that rise
    assert tdc.pass_edges(rises, 5.9e-9, 20e-9) == pytest.approx((6e-9, 8e-9))


def test_pass_edges_rejects_short_or_swapped_en():
    rises = np.arange(10) * 2e-9
    with pytest.raises(tdc.TdcError):
        tdc.pass_edges(rises, 4.5e-9, 7e-9)
    with pytest.raises(tdc.TdcError):
        tdc.pass_edges(rises, 20e-9, 4.5e-9)
    with pytest.raises(tdc.TdcError):
        tdc.pass_edges(rises, 17e-9, 30e-9)


# ------------------------------------------------------------------------------
# Setup, boundary and expected code
# ------------------------------------------------------------------------------

def test_setup_time_midpoint_in_either_order():
    margins = [50e-12, 100e-12, 110e-12, 150e-12]
    assert tdc.setup_time(margins, [0, 0, 1, 1]) == pytest.approx(105e-12)
    assert tdc.setup_time(margins[::-1], [1, 1, 0, 0]) == pytest.approx(105e-12)


def test_setup_time_takes_a_resolving_probe_as_the_balance_point():
    margins = [50e-12, 100e-12, 104e-12, 110e-12, 150e-12]
    assert tdc.setup_time(margins, [0, 0, None, 1, 1]) == pytest.approx(104e-12)
    assert tdc.setup_time(margins[::-1], [1, 1, None, 0, 0]) == pytest.approx(104e-12)


@pytest.mark.parametrize("captured", [[None, 0, 0, 1, 1], [0, 0, 1, None, 1], [0, None, 1, 0, 1],
                                      [None, None, None, None, None]])
def test_setup_time_rejects_a_resolving_probe_off_the_turn(captured):
    with pytest.raises(tdc.TdcError):
        tdc.setup_time([50e-12, 100e-12, 104e-12, 110e-12, 150e-12], captured)


def test_probe_level_reads_rails_and_middle():
    assert tdc.probe_level(0.1, VDD) == 0
    assert tdc.probe_level(1.7, VDD) == 1
    assert tdc.probe_level(0.9, VDD) is None
    with pytest.raises(tdc.TdcError):
        tdc.probe_level(float("nan"), VDD)


@pytest.mark.parametrize("captured", [[0, 1, 0, 1], [1, 1, 1, 1], [0, 0, 0, 0], [0, 0, 2, 1], [0, 1]])
def test_setup_time_rejects_unclean_sweep(captured):
    with pytest.raises(tdc.TdcError):
        tdc.setup_time([50e-12, 100e-12, 110e-12, 150e-12], captured)


def test_boundary_period_known_answer():
    # tap 4.0 ns after launch, strobe 0.4 ns after capture, setup 0.1 ns
    assert tdc.boundary_period(5e-9, 1e-9, 3.4e-9, 3e-9, 0.1e-9) == pytest.approx(3.7e-9)
    # a later strobe shortens the boundary, a longer setup lengthens it
    assert tdc.boundary_period(5e-9, 1e-9, 3.6e-9, 3e-9, 0.1e-9) == pytest.approx(3.5e-9)
    assert tdc.boundary_period(5e-9, 1e-9, 3.4e-9, 3e-9, 0.3e-9) == pytest.approx(3.9e-9)


def test_expected_code_known_answers():
    delays = [1.0e-9, 1.4e-9, 1.8e-9, 2.2e-9]
    assert tdc.expected_code(delays, 1.875e-9) == 2
    assert tdc.expected_code(delays, 2.5e-9) == 3
    assert tdc.expected_code(delays, 0.9e-9) == -1


def test_expected_code_rejects_unordered_delays():
    with pytest.raises(tdc.TdcError):
        tdc.expected_code([1.4e-9, 1.0e-9], 2e-9)
    with pytest.raises(tdc.TdcError):
        tdc.expected_code([], 2e-9)


def test_line_decks_hold_every_code_once_under_two_gigabytes():
    codes = [code for group in tdc.LINE_DECKS for code in group]
    assert sorted(codes) == list(range(tdc.LINE_CODES))
    names = {f"tdc_{mhz}" for mhz in tdc.FREQUENCIES} | {"setup"}
    names |= {f"line_{group[0]}" for group in tdc.LINE_DECKS}
    assert set(tdc.DECK_GB) == names
    assert all(0 < size < 2 for size in tdc.DECK_GB.values())


# ------------------------------------------------------------------------------
# Line on vdd_line, replica on vdd
# ------------------------------------------------------------------------------

def test_read_line_takes_each_node_at_half_its_own_supply():
    # driver to 1.89 V and cell 4 to 1.71 V, both with 200 ps edges: one level
    # of 0.945 V would read the line 10.5 ps long
    time = np.arange(0.0, 8e-9, 1e-12)

    def ramp(start, top):
        return top * np.clip((time - start) / 200e-12, 0, 1)

    table = {"time": time, "v(in0)": ramp(1e-9, 1.89), "v(out0)": ramp(3.4e-9, 1.71),
             "v(in1)": ramp(1e-9, 1.89), "v(out1)": ramp(4.0e-9, 1.71)}
    found = tdc.read_line(table, 1.89, codes=(0, 1), line_vdd=1.71)
    assert found == pytest.approx([2.4e-9, 3.0e-9], abs=0.5e-12)
    assert tdc.read_line(table, 1.89, codes=(0, 1))[0] == pytest.approx(2.4105e-9, abs=0.5e-12)
    table["v(out1)"] = np.zeros_like(time)
    with pytest.raises(tdc.TdcError):
        tdc.read_line(table, 1.89, codes=(0, 1), line_vdd=1.71)


class Where:
    name = "ss_cold_vcc_low"
    vdd = 1.71
    temp = -40.0
    header = "header.spice"
    netlist = "cells.spice"


def test_line_deck_puts_cells_and_codes_on_vdd_line(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LINE", "1.89")
    rows = tdc.line_deck(Where, (3,)).splitlines()
    assert "vdd   vdd 0 1.71" in rows and "vline vdd_line 0 1.89" in rows
    cells = [row for row in rows if row.startswith("xcell")]
    assert len(cells) == 4 and all(row.endswith(" vdd_line 0 dll_cell") for row in cells)
    # coarse code 3: three code lines high from vdd_line, the rest low
    assert cells[0].split()[3:12] == ["vdd_line"] * 3 + ["0"] * 6
    assert all(" vdd_line 0 dll_obuf" in row for row in rows if row.startswith("xobuf"))
    assert "xdrv3 clk 0 0 vdd vdd in3 sky130_fd_sc_hd__buf_2" in rows


# ------------------------------------------------------------------------------
# Passes with the TDC on vdd_line and its clock on vdd
# ------------------------------------------------------------------------------

SPLIT_VCC, SPLIT_LINE = 1.89, 1.71
TAP_PITCH = 300e-12


def levels_at(time, steps, top, ramp=100e-12):
    """Trace that starts low and ramps to each (time, high) over `ramp`."""
    points, level = [(0.0, 0.0)], 0.0
    for when, high in steps:
        points += [(when, level), (when + ramp, top if high else 0.0)]
        level = top if high else 0.0
    return np.interp(time, *zip(*points))


def split_pass_table(mhz=400, code=7):
    """One run of the 400 MHz deck: clk and en at vcc, the TDC's nodes at
    the line supply, tap j rising 300 + 300 j ps after launch."""
    period = tdc.FREQUENCIES[mhz]
    plan, stop = tdc.en_plan(period)
    time = np.arange(0.0, stop, 1e-12)
    clock = [(k * period + offset, high) for k in range(int(stop / period) + 1)
             for offset, high in ((0.0, True), (period / 2, False))]
    table = {"time": time, "v(clk)": levels_at(time, clock, SPLIT_VCC, 50e-12),
             "v(en)": levels_at(time, [(edge, high) for rise, fall in plan
                                       for edge, high in ((rise, True), (fall, False))],
                                SPLIT_VCC, 60e-12)}
    # sample falls only at the next launch, and q holds the same code from
    # the first capture on
    steps = {name: [] for name in ["start", "sample"] + [f"tap{j}" for j in range(tdc.TAPS)]}
    outputs = {j: [] for j in range(tdc.TAPS)}
    launches = []
    for number, (rise, fall) in enumerate(plan):
        launch = np.ceil(rise / period) * period
        capture = launch + period
        launches.append(launch)
        steps["start"] += [(launch + 100e-12, True), (fall + period, False)]
        if number:
            steps["sample"].append((launch + 50e-12, False))
        steps["sample"].append((capture + 150e-12, True))
        for j in range(tdc.TAPS):
            steps[f"tap{j}"] += [(launch + TAP_PITCH * (j + 1), True), (fall + period, False)]
            if j <= code and not number:
                outputs[j].append((capture + 150e-12, True))
    for name, found in steps.items():
        table[f"v(xtdc.{name})"] = levels_at(time, found, SPLIT_LINE)
    for j, found in outputs.items():
        table[f"v(q{j})"] = levels_at(time, found, SPLIT_LINE)
    return table, launches


def test_read_passes_takes_tdc_nodes_at_half_the_line_supply():
    table, launches = split_pass_table()
    passes = tdc.read_passes(table, 400, SPLIT_VCC, SPLIT_LINE)
    assert [item["code"] for item in passes] == [7, 7]
    assert [item["bubbles"] for item in passes] == [0, 0]
    assert [item["changes"] for item in passes] == [0, 0]
    for item, launch in zip(passes, launches):
        # clk ramps over 50 ps to vcc, tap j over 100 ps to the line supply
        assert item["launch"] == pytest.approx(launch + 25e-12, abs=0.5e-12)
        expected = [launch + TAP_PITCH * (j + 1) + 50e-12 for j in range(tdc.TAPS)]
        assert item["taps"] == pytest.approx(expected, abs=0.5e-12)
    # the taps read at half of vcc would lie 5.3 ps late
    late = tdc.read_passes(table, 400, SPLIT_VCC)
    assert late[0]["taps"][3] - passes[0]["taps"][3] == pytest.approx(
        100e-12 * (SPLIT_VCC / 2 / SPLIT_LINE - 0.5), abs=0.5e-12)


def test_read_passes_counts_no_idle_toggle_on_the_line_supply():
    table, _ = split_pass_table()
    passes = tdc.read_passes(table, 400, SPLIT_VCC, SPLIT_LINE)
    assert tdc.idle_toggles(table, passes, SPLIT_VCC, tdc.FREQUENCIES[400], SPLIT_LINE) == 0


def test_read_passes_rejects_an_output_between_levels():
    table, _ = split_pass_table()
    table["v(q9)"] = np.full_like(table["time"], SPLIT_LINE / 2)
    with pytest.raises(tdc.TdcError):
        tdc.read_passes(table, 400, SPLIT_VCC, SPLIT_LINE)
