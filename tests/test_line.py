# ------------------------------------------------------------------------------
# test_line.py : lock code search, ripple jitter and duty-cycle figures
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import line

PS = 1e-12
VDD = 1.8


def cell_table(base, coarse_step, span):
    return {(coarse, fine): (base + coarse * coarse_step + span * fine / line.FINE_TOP) * PS
            for coarse in range(line.COARSE_TOP + 1) for fine in (0, line.FINE_TOP)}


def square(time, rises, high_time, edge=40e-12):
    """Clock with rising edges at `rises`, each high for `high_time`."""
    volts = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - high_time) / edge, 0, 1)
        volts += VDD * (up - down)
    return volts


def tap_table(delays, period, cycles, start=1e-9, step=5e-12):
    """Taps of a line whose cells delay by `delays` (one row a window)."""
    time = np.arange(0.0, start + (cycles + 2) * period, step)
    rises = start + period * np.arange(cycles)
    table = {"time": time}
    offset = np.zeros(rises.size)
    for index, tap in enumerate(line.TAPS):
        table[f"v({tap})"] = square(time, rises + offset, period / 2)
        if index < 4:
            offset = offset + delays[index]
    return table


# ------------------------------------------------------------------------------
# Code estimate and sweep
# ------------------------------------------------------------------------------

def test_estimate_code_known_answer():
    table = cell_table(200, 80, 120)
    # 469 ps: coarse 3 starts at 440 ps and the fine range adds 120 ps
    assert line.estimate_code(table, 469 * PS) == (3, round(31 * 29 / 120))


def test_estimate_code_takes_highest_coarse_below_target():
    table = cell_table(200, 80, 120)
    coarse, _ = line.estimate_code(table, 625 * PS)
    assert coarse == 5


def test_estimate_code_out_of_range_fails():
    table = cell_table(200, 80, 120)
    with pytest.raises(line.MeasureError):
        line.estimate_code(table, 150 * PS)
    with pytest.raises(line.MeasureError):
        line.estimate_code(table, 2000 * PS)


def test_estimate_code_garbled_table_fails():
    table = cell_table(200, 80, 120)
    del table[(4, 0)]
    with pytest.raises(line.MeasureError):
        line.estimate_code(table, 469 * PS)
    table = cell_table(200, 80, 120)
    table[(2, 31)] = np.nan
    with pytest.raises(line.MeasureError):
        line.estimate_code(table, 469 * PS)


def test_sweep_fines_stays_in_range():
    assert line.sweep_fines(10, 4) == list(range(6, 15))
    assert line.sweep_fines(1, 4) == list(range(0, 9))
    assert line.sweep_fines(30, 4) == list(range(23, 32))
    assert line.sweep_fines(-2, 2) == list(range(0, 5))


def test_nearest_period_known_answer():
    codes = [(3, fine) for fine in range(4, 9)]
    cells = np.array([[450, 451, 452, 453]] * 5, dtype=float) * PS
    cells += np.arange(5)[:, None] * 5 * PS
    # line delays 1806, 1826, 1846, 1866, 1886 ps
    assert line.nearest_period(codes, cells, 1870 * PS) == 3
    assert line.nearest_period(codes, cells, 1830 * PS) == 1


def test_nearest_period_unbracketed_fails():
    codes = [(3, fine) for fine in range(4, 9)]
    cells = (np.full((5, 4), 450.0) + np.arange(5)[:, None] * 5) * PS
    with pytest.raises(line.MeasureError):
        line.nearest_period(codes, cells, 2000 * PS)


def test_nearest_period_at_fine_end_is_accepted():
    codes = [(3, fine) for fine in range(0, 5)]
    cells = (np.full((5, 4), 450.0) + np.arange(5)[:, None] * 5) * PS
    assert line.nearest_period(codes, cells, 1700 * PS) == 0


def test_nearest_period_garbled_fails():
    codes = [(3, fine) for fine in range(4, 9)]
    cells = (np.full((5, 4), 450.0) + np.arange(5)[:, None] * 5) * PS
    cells[2, 1] = np.nan
    with pytest.raises(line.MeasureError):
        line.nearest_period(codes, cells, 1846 * PS)
    with pytest.raises(line.MeasureError):
        line.nearest_period(codes[:3], cells, 1846 * PS)


def cycle_taps(delays, period, start=1e-9, step=2e-12, edge=40e-12, vcc=VDD, vline=VDD):
    """Taps of a line whose cells delay by delays[cycle] in each cycle,
    clk0_line swinging to vcc and the cells to vline."""
    delays = np.asarray(delays, dtype=float)
    time = np.arange(0.0, start + (len(delays) + 1.5) * period, step)
    rises = start + period * np.arange(len(delays))
    table = {"time": time}
    offset = np.zeros(rises.size)
    for index, tap in enumerate(line.TAPS):
        swing = vcc if index == 0 else vline
        table[f"v({tap})"] = swing / VDD * square(time, rises + offset, period / 2, edge)
        if index < 4:
            offset = offset + delays[:, index]
    return table, rises


def test_cycle_cell_delays_known_answer():
    period = 1.876e-9
    delays = np.array([[460, 470, 480, 490], [465, 470, 475, 490], [470, 471, 490, 480]]) * PS
    table, edges = cycle_taps(delays, period)
    changes = {"a": np.concatenate([[0.0], edges[1:] - line.BANK_A_LEAD]),
               "b": np.concatenate([[0.0], edges[1:] + line.BANK_B_LAG])}
    found = line.cycle_cell_delays(table, edges + 20 * PS, changes, edges[-1] + 1.25 * period,
                                  VDD)
    assert np.allclose(found, delays, atol=0.1 * PS)


def test_cycle_cell_delays_edge_past_the_bank_change_fails():
    period = 1.876e-9
    delays = np.array([[460, 470, 480, 490], [460, 470, 480, 490]]) * PS
    table, edges = cycle_taps(delays, period)
    # bank b moves before cell 4 of the first cycle has finished
    changes = {"a": np.array([0.0, edges[1] - line.BANK_A_LEAD]),
               "b": np.array([0.0, edges[1] - 200 * PS])}
    with pytest.raises(line.MeasureError):
        line.cycle_cell_delays(table, edges, changes, edges[-1] + period, VDD)
    # bank a moves too late for cell 1 of the second cycle to settle
    changes = {"a": np.array([0.0, edges[1] - 100 * PS]),
               "b": np.array([0.0, edges[1] + line.BANK_B_LAG])}
    with pytest.raises(line.MeasureError):
        line.cycle_cell_delays(table, edges, changes, edges[-1] + period, VDD)


def test_cycle_cell_delays_missing_edge_fails():
    period = 1.876e-9
    delays = np.array([[460, 470, 480, 490], [460, 470, 480, 490]]) * PS
    table, edges = cycle_taps(delays, period)
    changes = {"a": np.array([0.0, edges[1] - line.BANK_A_LEAD]),
               "b": np.array([0.0, edges[1] + line.BANK_B_LAG])}
    table["v(clk270)"] = np.zeros_like(table["time"])
    with pytest.raises(line.MeasureError):
        line.cycle_cell_delays(table, edges, changes, edges[-1] + period, VDD)
    table, _ = cycle_taps(delays, period)
    with pytest.raises(line.MeasureError):
        line.cycle_cell_delays(table, edges + period / 2, changes, edges[-1] + period, VDD)


def test_sweep_plan_changes_in_idle_quarters():
    frequency = 533e6
    edges, changes, stop, codes = line.sweep_plan(frequency, 3, [5, 6, 7])
    assert codes == [(3, 5), (3, 6), (3, 7)]
    assert np.allclose(np.diff(edges), 1 / frequency)
    assert changes["a"][0] == changes["b"][0] == 0.0
    # bank a before each cycle's edge, bank b after it, both inside a quarter period
    assert np.all((edges[1:] - changes["a"][1:] > line.SETTLE)
                  & (edges[1:] - changes["a"][1:] < 0.25 / frequency))
    assert np.all((changes["b"][1:] > edges[1:]) & (changes["b"][1:] - edges[1:] < 0.25 / frequency))
    assert stop > edges[-1] + 1 / frequency


def test_sweep_move_direction():
    codes = [(3, fine) for fine in range(4, 9)]
    cells = (np.full((5, 4), 450.0) + np.arange(5)[:, None] * 5) * PS
    # line delays 1800 to 1880 ps
    assert line.sweep_move(codes, cells, 1840 * PS) == 0
    assert line.sweep_move(codes, cells, 1900 * PS) == 4
    assert line.sweep_move(codes, cells, 1700 * PS) == -4
    low = [(3, fine) for fine in range(0, 5)]
    assert line.sweep_move(low, cells, 1700 * PS) == 0
    high = [(3, fine) for fine in range(27, 32)]
    assert line.sweep_move(high, cells, 1900 * PS) == 0
    with pytest.raises(line.MeasureError):
        line.sweep_move(codes[:3], cells, 1840 * PS)


# ------------------------------------------------------------------------------
# Skew, peak to peak and duty cycle
# ------------------------------------------------------------------------------

def test_skews_known_answer():
    t_ref = np.arange(10) * 1.876e-9
    t_out = t_ref + 469 * PS + np.array([0, 3, -2, 5, 0, 0, 1, -4, 0, 2]) * PS
    found = line.skews(t_ref, t_out, 0.0, 20e-9)
    assert np.isclose(line.peak_to_peak(found), 9 * PS)
    assert np.isclose(np.mean(found), 469.5 * PS)


def test_skews_missing_output_fails():
    t_ref = np.arange(5) * 1.876e-9
    with pytest.raises(line.MeasureError):
        line.skews(t_ref, t_ref[:3] + 469 * PS, 0.0, 10e-9)
    with pytest.raises(line.MeasureError):
        line.skews(t_ref, t_ref + 469 * PS, 20e-9, 30e-9)


def test_peak_to_peak_order_free_and_garbled():
    assert line.peak_to_peak([1.0, 4.0, 2.0]) == 3.0
    assert line.peak_to_peak([4.0, 1.0, 2.0]) == 3.0
    with pytest.raises(line.MeasureError):
        line.peak_to_peak([1.0])
    with pytest.raises(line.MeasureError):
        line.peak_to_peak([1.0, np.nan])


def duty_table(period, high_in, high_out, delay=480e-12, cycles=4, step=2e-12):
    time = np.arange(0.0, (cycles + 1) * period, step)
    rises = 1e-9 + period * np.arange(cycles)
    return {"time": time,
            "v(clk0_line)": square(time, rises, high_in),
            "v(clk90_o)": square(time, rises + delay, high_out)}, rises


def test_cycle_duties_known_answer():
    period = 1.876e-9
    table, rises = duty_table(period, 0.50 * period, 0.48 * period)
    duty_in, duty_out = line.cycle_duties(table, rises[2] + 30 * PS, period, VDD)
    assert duty_in == pytest.approx(0.50, abs=2e-3)
    assert duty_out == pytest.approx(0.48, abs=2e-3)
    assert line.dcd_pct(duty_in, duty_out) == pytest.approx(2.0, abs=0.2)


def test_cycle_duties_swapped_nodes_read_their_own_duty():
    period = 1.876e-9
    table, rises = duty_table(period, 0.46 * period, 0.52 * period)
    duty_in, duty_out = line.cycle_duties(table, rises[1], period, VDD)
    assert duty_in == pytest.approx(0.46, abs=2e-3) and duty_out == pytest.approx(0.52, abs=2e-3)
    assert line.dcd_pct(duty_in, duty_out) == pytest.approx(6.0, abs=0.2)


def test_cycle_duties_missing_pulse_fails():
    period = 1.876e-9
    table, rises = duty_table(period, 0.5 * period, 0.5 * period)
    table["v(clk90_o)"] = np.zeros_like(table["time"])
    with pytest.raises(line.MeasureError):
        line.cycle_duties(table, rises[1], period, VDD)
    table, rises = duty_table(period, 0.5 * period, 0.5 * period)
    with pytest.raises(line.MeasureError):
        line.cycle_duties(table, rises[1] + period / 2, period, VDD)


def test_dcd_known_answer_and_sign_free():
    assert np.isclose(line.dcd_pct(0.50, 0.48), 2.0)
    assert np.isclose(line.dcd_pct(0.48, 0.50), 2.0)
    assert np.isclose(line.dcd_pct(0.50, 0.54), 4.0)


def test_dcd_garbled_fails():
    with pytest.raises(line.MeasureError):
        line.dcd_pct(0.5, 1.2)
    with pytest.raises(line.MeasureError):
        line.dcd_pct(0.0, 0.5)


@pytest.mark.parametrize("frequency, wander_ps", [(533e6, 10.0), (400e6, 15.0)])
def test_ripple_figures_known_answer(frequency, wander_ps):
    period = 1 / frequency
    begin, end, stop = line.ripple_times(frequency, line.QUIET_CYCLES)
    # half a ripple period from the crest, and one reference cycle to spare
    assert end - begin == pytest.approx(line.RIPPLE_SPAN / line.RIPPLE_FREQUENCY + period)
    time = np.arange(0.0, stop, 5e-12)
    rises = line.REST + period * np.arange(int((stop - line.REST) / period))
    # CLK90_OUT wanders with the ripple from its crest, CLK0_OUT holds
    phase = 2 * np.pi * line.RIPPLE_FREQUENCY * np.maximum(rises - begin, 0.0)
    wander = wander_ps * PS * np.cos(phase)
    table = {"time": time,
             "v(clk0_line)": square(time, rises, period / 2),
             "v(clk0_o)": square(time, rises + 80 * PS, period / 2),
             "v(clk90)": square(time, rises + period / 4, period / 2),
             "v(clk90_o)": square(time, rises + period / 4 + 80 * PS + wander, period / 2)}

    class Where:
        vdd = VDD

    figures = line.ripple_figures(Where, table, frequency)
    # 533 MHz samples the ripple 27 degrees apart, so the trough may be missed by 13.5
    assert 2 * wander_ps * 0.985 < figures["djpp_ps"] < 2 * wander_ps + 0.1
    assert figures["djpp_quiet_ps"] < 0.1


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def test_line_ports_read_from_subcircuit(tmp_path):
    path = tmp_path / "dll_line.spice"
    path.write_text(".subckt dll_line clk0_line clk0_out a0\n+ clk90 clk360 clk0_o clk90_o "
                    "clk90_reg vcc vdd_line vss\n.ends\n")
    ports = line.line_ports(path)
    assert ports[-3:] == ["vcc", "vdd_line", "vss"]
    placed = line.line_instance(ports)
    assert placed.endswith("vpwr vdd_line 0 dll_line")
    loads = line.register_clock_loads(ports, {"clk90": [(10.0, 0.15), (2.0, 0.15)]})
    assert [load.split()[1] for load in loads] == ["clk90_reg"]
    # 12 um at 0.15 um: 12 * (8.4 * 0.15 + 0.5) = 21.12 fF
    assert abs(float(loads[0].split()[3]) - 21.12e-15) < 0.01e-15
    with pytest.raises(line.MeasureError):
        line.register_clock_loads(ports, {"clk180": [(10.0, 0.15)]})


def test_gate_widths_read_from_register(tmp_path):
    path = tmp_path / "dll_codereg.spice"
    path.write_text(".subckt dll_codereg d upd clk90 clk180 q vdd vss\n"
                    "xa n1 clk90 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=1 as=1\n"
                    "xb n1 clk90 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=1 as=1\n"
                    "xc n2 clk180 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=1 as=1\n"
                    "xbit d n1 n2 q vdd vss dll_codereg_bit\n"
                    ".ends dll_codereg\n")
    gates = line.gate_widths(path)
    assert gates["clk90"] == [(1.0, 0.15), (2.0, 0.15)]
    assert gates["clk180"] == [(3.0, 0.15)]
    path.write_text("* empty\n")
    with pytest.raises(line.MeasureError):
        line.gate_widths(path)


def test_line_ports_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "dll_line.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(line.MeasureError):
        line.line_ports(path)
    with pytest.raises(line.MeasureError):
        line.line_instance(["clk0_line", "vcc", "vss"])


def test_code_bits_and_drivers():
    assert line.code_bits(3, 5) == [1, 1, 1] + [0] * 6 + [1] * 5 + [0] * 26
    with pytest.raises(line.MeasureError):
        line.code_bits(10, 0)
    drivers = line.code_drivers([(3, 5), (3, 6)], {"a": [0.0, 10e-9], "b": [0.0, 11e-9]}, VDD)
    # fine line 5 (code line 14) of each bank is the only one that moves, at its own time
    moving = [text for text in drivers if text.startswith("vcode") and "pwl" in text]
    assert [text.split()[0] for text in moving] == ["vcodea14", "vcodeb14"]
    assert "1.00000e-08 0" in moving[0] and "1.10000e-08 0" in moving[1]
    assert sum(text.startswith("xbufa") for text in drivers) == 40
    # the buffers stand for the register's line drivers on vdd_line
    buffers = [text for text in drivers if text.startswith("xbuf")]
    assert len(buffers) == 80
    assert all(" 0 0 vdd_line vdd_line " in text for text in buffers)


def test_estimate_code_on_part_of_the_table():
    table = {code: value for code, value in cell_table(200, 80, 120).items() if 1 <= code[0] <= 5}
    assert line.estimate_code(table, 469 * PS) == (3, round(31 * 29 / 120))
    with pytest.raises(line.MeasureError):
        line.estimate_code(table, 800 * PS)
    with pytest.raises(line.MeasureError):
        line.estimate_code(table, 250 * PS)
    del table[(3, 0)], table[(3, 31)]
    with pytest.raises(line.MeasureError):
        line.estimate_code(table, 469 * PS)


def test_search_plan_and_inside():
    # typical guesses 3 and 5 for a quarter period at 533 and 400 MHz
    plan = line.search_plan([469 * PS, 625 * PS], 1.0, 2)
    assert sorted({coarse for coarse, _ in plan}) == list(range(2, 8))
    assert {fine for _, fine in plan} == {0, line.FINE_TOP}
    plan = line.search_plan([469 * PS], 1.0, 1)
    assert sorted({coarse for coarse, _ in plan}) == [3, 4]
    assert line.inside(plan, (3, 10))
    assert not line.inside(plan, (4, 10))
    plan = line.search_plan([2000 * PS], 1.0, 1)
    assert line.inside(plan, (9, 10))


# ------------------------------------------------------------------------------
# Bank timing, receiver delay and split supplies
# ------------------------------------------------------------------------------

def test_bank_times_widen_with_the_period():
    assert line.bank_times(533e6) == pytest.approx((320 * PS, 130 * PS))
    # the quarter grows by 156 ps from 533 to 400 MHz, each change moves by half
    lead, lag = line.bank_times(400e6)
    assert lead == pytest.approx(398.0 * PS, abs=0.1 * PS)
    assert lag == pytest.approx(208.0 * PS, abs=0.1 * PS)
    with pytest.raises(line.MeasureError):
        line.bank_times(2e9)


@pytest.mark.parametrize("frequency", [400e6, 533e6])
def test_sweep_plan_follows_the_receiver_delay(frequency):
    edges, changes, _, _ = line.sweep_plan(frequency, 3, [5, 6, 7], 158 * PS)
    first = line.REST + 158 * PS + line.SWEEP_WARM_CYCLES / frequency
    assert edges[0] == pytest.approx(first)
    lead, lag = line.bank_times(frequency)
    assert np.allclose(edges[1:] - changes["a"][1:], lead)
    assert np.allclose(changes["b"][1:] - edges[1:], lag)
    assert np.all(lead > line.SETTLE) and lag + line.SETTLE < 0.25 / frequency


def test_receiver_delay_known_answer_and_missing_edge():
    period = 1 / 400e6
    time = np.arange(0.0, 3 * period, 2e-12)
    table = {"time": time, "v(clk0_line)": square(time, [line.REST + 158 * PS - 20 * PS],
                                                  period / 2)}
    assert line.receiver_delay(table, 400e6, VDD) == pytest.approx(158 * PS, abs=1 * PS)
    table["v(clk0_line)"] = np.zeros_like(time)
    with pytest.raises(line.MeasureError):
        line.receiver_delay(table, 400e6, VDD)
    table["v(clk0_line)"] = square(time, [line.REST + 0.6 * period], period / 2)
    with pytest.raises(line.MeasureError):
        line.receiver_delay(table, 400e6, VDD)


def test_tap_levels_take_vcc_at_the_receiver():
    assert line.tap_levels(1.89, 1.71) == [0.945] + [0.855] * 4
    assert line.tap_levels(1.8) == [0.9] * 5


def split_taps(delays, period, vcc, vline, edge=200e-12, start=1e-9, step=1e-12):
    """Taps with slow edges centred on their nominal times."""
    table, rises = cycle_taps(delays, period, start - edge / 2, step, edge, vcc, vline)
    return table, rises + edge / 2


def test_cycle_cell_delays_on_split_supplies():
    period = 1 / 400e6
    delays = np.array([[640, 650, 660, 670], [645, 650, 655, 660]]) * PS
    table, edges = split_taps(delays, period, 1.89, 1.71)
    lead, lag = line.bank_times(400e6)
    changes = {"a": np.array([0.0, edges[1] - lead]), "b": np.array([0.0, edges[1] + lag])}
    stop = edges[-1] + 1.25 * period
    found = line.cycle_cell_delays(table, edges, changes, stop, 1.89, line_vdd=1.71)
    assert np.allclose(found, delays, atol=0.5 * PS)
    # half of vdd_line at clk0_line reads cell 1 9.5 ps long and the rest right
    tied = line.cycle_cell_delays(table, edges, changes, stop, 1.71)
    assert np.allclose(tied[:, 0] - delays[:, 0], 9.5 * PS, atol=0.5 * PS)
    assert np.allclose(tied[:, 1:], delays[:, 1:], atol=0.5 * PS)


def test_cycle_duties_on_split_supplies():
    period = 1 / 533e6
    time = np.arange(0.0, 5 * period, 1e-12)
    rises = 1e-9 + period * np.arange(4)
    table = {"time": time,
             "v(clk0_line)": 1.89 / VDD * square(time, rises, 0.50 * period, 200e-12),
             "v(clk90_o)": 1.71 / VDD * square(time, rises + 480 * PS, 0.48 * period, 200e-12)}
    duty_in, duty_out = line.cycle_duties(table, rises[2], period, 1.89, 1.71)
    assert duty_in == pytest.approx(0.50, abs=1e-3)
    assert duty_out == pytest.approx(0.48, abs=1e-3)


class Corner:
    name = "ss_cold"
    vdd = 1.71
    temp = -40.0


class Runs:
    """Stands in for ngspice: each sweep's taps from a line whose cells
    delay by `base` plus `step` a fine code, behind a receiver of `receiver`."""

    def __init__(self, monkeypatch, base, step, receiver, coarse_step=0.0):
        self.base, self.step, self.receiver = base, step, receiver
        self.coarse_step = coarse_step
        self.plans, self.planned = {}, []
        monkeypatch.setattr(line, "sweep_deck", self.deck)
        monkeypatch.setattr(line.spice, "run_jobs", self.run)
        monkeypatch.setattr(line.waves, "read_table", self.table)
        monkeypatch.delenv("SIGNOFF_VDD_LINE", raising=False)

    def deck(self, where, frequency, coarse, fines, name, receiver=line.RX_DELAY):
        self.planned.append(receiver)
        edges, changes, stop, codes = line.sweep_plan(frequency, coarse, fines, receiver)
        self.plans[name] = (frequency, codes)
        return name, edges, changes, stop, codes

    def run(self, where, jobs, gigabytes=None, limit=3):
        return {name: (Path(name), "") for name in jobs}

    def table(self, path):
        frequency, codes = self.plans[Path(path).parent.name]
        cycles = [codes[0]] * line.SWEEP_WARM_CYCLES + list(codes)
        delays = np.array([[self.base + self.coarse_step * coarse + self.step * fine] * 4
                           for coarse, fine in cycles]) * PS
        # the taps cross half the supply 20 ps into their edges
        table, _ = cycle_taps(delays, 1 / frequency, start=line.REST + self.receiver - 20 * PS)
        table["v(clk90_o)"] = table["v(clk90)"]
        return table


class Meter:
    def add_runs(self, runs):
        return runs


def test_search_reruns_a_sweep_on_the_measured_receiver_delay(monkeypatch):
    # Cells of 650 to 670 ps from fine 10 to 14 end the line up to 180 ps over
    # a period, and 58 ps of unplanned receiver delay puts cell 4 past bank b's
    # change at fine 13. The rerun holds, and two moves of four codes bracket
    # the period.
    runs = Runs(monkeypatch, 600, 5.0, 158 * PS)
    found = line.search_codes(Corner, (400e6,), "test", meter=Meter(),
                              start={400e6: (3, 12)})[400e6]
    assert runs.planned == pytest.approx([100 * PS] + [158 * PS] * 3, abs=2 * PS)
    assert found["codes"] == [(3, fine) for fine in range(2, 7)]
    # line delays 2440 to 2520 ps, 2500 ps at fine 5
    assert found["code"] == (3, 5)


def test_search_fails_when_the_receiver_delay_was_right(monkeypatch):
    # cells of 700 ps put every cycle past bank b's change whatever the receiver
    runs = Runs(monkeypatch, 700, 1.0, 110 * PS)
    with pytest.raises(line.MeasureError):
        line.search_codes(Corner, (400e6,), "test", meter=Meter(), start={400e6: (3, 12)})
    assert runs.planned == pytest.approx([100 * PS])

