# ------------------------------------------------------------------------------
# test_cell.py : delay cell figures from measured edge delays
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import cell

PS = 1e-12


def linear_table(base, coarse_step, fine_step):
    return {(coarse, fine): (base + coarse * coarse_step + fine * fine_step) * PS
            for coarse in range(cell.COARSE_CODES + 1)
            for fine in range(cell.FINE_CODES + 1)}


# ------------------------------------------------------------------------------
# Edge pairing and code windows
# ------------------------------------------------------------------------------

def test_paired_delays_known_values():
    t_in = np.array([1.0, 3.0, 5.0]) * 1e-9
    t_out = t_in + np.array([200, 250, 300]) * PS
    assert np.allclose(cell.paired_delays(t_in, t_out), [200 * PS, 250 * PS, 300 * PS])


def test_paired_delays_missing_output_is_nan():
    t_in = np.array([1.0, 3.0, 5.0]) * 1e-9
    t_out = np.array([1.2e-9, 5.3e-9])
    delay = cell.paired_delays(t_in, t_out)
    assert np.isclose(delay[0], 200 * PS)
    assert np.isnan(delay[1])
    assert np.isclose(delay[2], 300 * PS)


def test_window_delays_takes_clean_edge():
    starts = np.array([0.0, 10e-9])
    stop = 20e-9
    # first window: an edge inside the settling time, then a clean one
    t_in = np.array([0.1e-9, 2.0e-9, 12.0e-9])
    t_out = np.array([0.4e-9, 2.3e-9, 12.45e-9])
    found = cell.window_delays(t_in, t_out, starts, stop)
    assert np.allclose(found, [300 * PS, 450 * PS])


def test_window_delays_edge_leaving_late_is_not_clean():
    starts = np.array([0.0, 10e-9])
    t_in = np.array([2.0e-9, 19.0e-9])
    t_out = np.array([2.3e-9, 20.5e-9])
    with pytest.raises(cell.waves.WaveError):
        cell.window_delays(t_in, t_out, starts, 20e-9)


def test_window_delays_empty_window_fails():
    starts = np.array([0.0, 10e-9])
    t_in = np.array([2.0e-9])
    t_out = np.array([2.3e-9])
    with pytest.raises(cell.waves.WaveError):
        cell.window_delays(t_in, t_out, starts, 20e-9)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_fine_steps_of_linear_sweep():
    sweep = (200 + 4 * np.arange(cell.FINE_CODES + 1)) * PS
    assert np.allclose(cell.fine_steps(sweep), 4 * PS)


def test_fine_steps_rejects_short_or_garbled_sweep():
    with pytest.raises(ValueError):
        cell.fine_steps(np.zeros(cell.FINE_CODES))
    sweep = np.zeros(cell.FINE_CODES + 1)
    sweep[5] = np.nan
    with pytest.raises(ValueError):
        cell.fine_steps(sweep)


def test_figures_of_known_cell():
    table = {"rise": linear_table(200, 80, 4), "fall": linear_table(200, 80, 4)}
    figures = cell.cell_figures(table)
    assert figures["delay_min_ps"] == pytest.approx(200)
    assert figures["delay_max_ps"] == pytest.approx(200 + 9 * 80 + 31 * 4)
    assert figures["fine_step_max_ps"] == pytest.approx(4)
    assert figures["fine_range_coarse"] == pytest.approx(124 / 80)
    assert figures["coarse_step_max_ps"] == pytest.approx(80)
    assert figures["fine_units_per_coarse"] == pytest.approx(20)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_figures_take_worst_edge_either_way(order):
    slow, fast = order
    table = {slow: linear_table(230, 90, 5), fast: linear_table(200, 80, 4)}
    figures = cell.cell_figures(table)
    assert figures["delay_min_ps"] == pytest.approx(230)
    assert figures["delay_max_ps"] == pytest.approx(200 + 9 * 80 + 31 * 4)
    assert figures["fine_step_max_ps"] == pytest.approx(5)
    assert figures["fine_range_coarse"] == pytest.approx(min(124 / 80, 155 / 90))


def test_one_large_fine_step_is_found():
    rise = linear_table(200, 80, 4)
    for fine in range(17, cell.FINE_CODES + 1):
        rise[(cell.COARSE_CODES, fine)] += 7 * PS
    figures = cell.cell_figures({"rise": rise, "fall": linear_table(200, 80, 4)})
    assert figures["fine_step_max_ps"] == pytest.approx(11)


def test_range_is_held_against_each_coarse_step():
    rise = linear_table(200, 80, 4)
    # coarse step 4 to 5 grows to 110 ps: range 124 ps is 1.127 of it
    for coarse in range(5, cell.COARSE_CODES + 1):
        for fine in range(cell.FINE_CODES + 1):
            rise[(coarse, fine)] += 30 * PS
    figures = cell.cell_figures({"rise": rise, "fall": linear_table(200, 80, 4)})
    assert figures["fine_range_coarse"] == pytest.approx(124 / 110)
    assert figures["coarse_step_max_ps"] == pytest.approx(110)


def test_missing_edge_or_code_fails():
    table = linear_table(200, 80, 4)
    with pytest.raises(ValueError):
        cell.cell_figures({"rise": table})
    del table[(3, 0)]
    with pytest.raises(KeyError):
        cell.cell_figures({"rise": table, "fall": table})


def test_falling_coarse_step_fails():
    rise = linear_table(200, 80, 4)
    rise[(2, 0)] = rise[(1, 0)] - 5 * PS
    with pytest.raises(ValueError):
        cell.cell_figures({"rise": rise, "fall": linear_table(200, 80, 4)})


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_code_plan_reaches_every_needed_code():
    plan = cell.code_plan()
    assert len(plan) == len(set(plan))
    for coarse in range(cell.COARSE_CODES + 1):
        assert (coarse, 0) in plan and (coarse, cell.FINE_CODES) in plan
    for fine in range(cell.FINE_CODES + 1):
        assert (0, fine) in plan and (cell.COARSE_CODES, fine) in plan


def test_code_levels_are_thermometer():
    coarse, fine = cell.code_levels((3, 5), 1.8)
    assert coarse == [1.8] * 3 + [0.0] * 6
    assert fine == [1.8] * 5 + [0.0] * 26


def test_split_keeps_every_code_once_in_equal_parts():
    plan = cell.code_plan()
    parts = cell.split(plan, 3)
    assert len(parts) == 3
    assert sorted(code for part in parts for code in part) == sorted(plan)
    assert len({code for part in parts for code in part}) == len(plan)
    lengths = [cell.windows(part, 1.0)[1] for part in parts]
    assert max(lengths) < 1.1 * min(lengths)
    assert cell.split(plan[:2], 3) == [[plan[0]], [plan[1]]]


def test_split_fails_without_codes_or_parts():
    with pytest.raises(ValueError):
        cell.split([], 3)
    with pytest.raises(ValueError):
        cell.split(cell.code_plan(), 0)


# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

class Where:
    name = "ss_hot_vcc_high"
    vdd = 1.89
    temp = 125.0


def test_line_volts_follow_the_parameter_or_the_corner():
    assert cell.line_volts(Where, {}) == 1.89
    assert cell.line_volts(Where, {cell.LINE_SUPPLY: "1.71"}) == 1.71
    assert cell.line_volts(Where, {cell.LINE_SUPPLY: "1.89"}) == 1.89


@pytest.mark.parametrize("text", ["", "high", "17.1", "0.171", "nan"])
def test_line_volts_garbled_fails(text):
    with pytest.raises(ValueError):
        cell.line_volts(Where, {cell.LINE_SUPPLY: text})


def test_build_puts_cells_and_code_drivers_on_vdd_line(monkeypatch):
    monkeypatch.setenv(cell.LINE_SUPPLY, "1.71")
    _, _, _, body = cell.build(Where, [(0, 0), (9, 31)])
    rows = body.splitlines()
    assert "vdd vdd 0 1.89" in rows and "vline vdd_line 0 1.71" in rows
    for name in ("xdrive", "xdut"):
        placed = next(row for row in rows if row.startswith(name + " "))
        assert placed.endswith(" vdd_line 0 dll_cell")
    for node in ("dut_in", "dut_out"):
        loads = [row for row in rows if row.endswith(" vdd_line 0 dll_obuf")
                 and row.split()[1] == node]
        assert len(loads) == 2
    buffers = [row for row in rows if row.startswith("xbc") or row.startswith("xbf")]
    assert len(buffers) == cell.COARSE_CODES + cell.FINE_CODES
    assert all(" 0 0 vdd_line vdd_line " in row for row in buffers)
    # the code sources swing to vcc, as the register storage does
    assert " 1.89" in next(row for row in rows if row.startswith("vc0 "))
    # the clock stands in for the receiver on vcc
    assert " 1.89 " in next(row for row in rows if row.startswith("vclk"))


def test_every_tap_carries_a_cell_input_and_two_buffers(monkeypatch):
    monkeypatch.delenv(cell.LINE_SUPPLY, raising=False)
    _, _, _, body = cell.build(Where, [(0, 0)])
    rows = body.splitlines()

    def gates(node):
        return [row for row in rows if row.startswith("x") and node in row.split()[1:3]]

    # the driver's output: the measured cell and two buffers
    assert sorted(row.split()[-1] for row in gates("dut_in")) == ["dll_cell", "dll_cell",
                                                                  "dll_obuf", "dll_obuf"]
    # the measured output: next cell's forward and turn gates and two buffers
    assert sorted(row.split()[-1] for row in gates("dut_out")) == ["dll_cell", "dll_nand2",
                                                                   "dll_nand2", "dll_obuf",
                                                                   "dll_obuf"]
    for name in ("in_buf1", "in_buf2", "out_buf1", "out_buf2"):
        assert f"c{name} {name} 0 50f $ route, estimate" in rows
        assert any(row.startswith(f"x{name}_flop {name} ") for row in rows)


def test_tap_loads_are_distinct_per_prefix():
    first, second = cell.tap_loads("a", "p"), cell.tap_loads("b", "q")
    names = [row.split()[0] for row in first + second]
    assert len(names) == len(set(names)) == 12
    with pytest.raises(TypeError):
        cell.tap_loads("a")


def test_build_ties_the_supplies_without_the_parameter(monkeypatch):
    monkeypatch.delenv(cell.LINE_SUPPLY, raising=False)
    _, _, _, body = cell.build(Where, [(0, 0)])
    assert "vline vdd_line 0 1.89" in body.splitlines()


def test_measure_takes_half_of_vdd_line(monkeypatch, tmp_path):
    # Edges of 400 ps in and 200 ps out to 1.71 V: at half of 1.89 V the
    # delays would read 10.5 ps short.
    monkeypatch.setenv(cell.LINE_SUPPLY, "1.71")
    time = np.arange(0.0, 4e-9, 1e-12)

    def ramp(rise, fall, edge):
        return 1.71 * (np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1))

    columns = {"v(dut_in)": ramp(1.0e-9, 2.0e-9, 400e-12),
               "v(dut_out)": ramp(1.3e-9, 2.5e-9, 200e-12)}
    rows = ["time " + " ".join(columns)]
    rows += [f"{t:.6e} " + " ".join(f"{column[k]:.6e}" for column in columns.values())
             for k, t in enumerate(time)]
    (tmp_path / "cell.txt").write_text("\n".join(rows) + "\n")
    delays = cell.measure(Where, tmp_path, [(0, 0)], np.array([0.0]), 4e-9)
    assert delays["rise"][(0, 0)] == pytest.approx(200 * PS, abs=0.5 * PS)
    assert delays["fall"][(0, 0)] == pytest.approx(400 * PS, abs=0.5 * PS)
