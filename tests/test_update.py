# ------------------------------------------------------------------------------
# test_update.py : runt and outside-delay judgement of code updates
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import update

PS = 1e-12
NS = 1e-9


# ------------------------------------------------------------------------------
# Outside distance and idle windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [(400, 450), (450, 400)])
def test_outside_distance_either_order(old, new):
    assert update.outside_distance(425 * PS, old * PS, new * PS) == 0.0
    assert update.outside_distance(460 * PS, old * PS, new * PS) == pytest.approx(9 * PS)
    assert update.outside_distance(380 * PS, old * PS, new * PS) == pytest.approx(19 * PS)


def test_outside_distance_tolerance_is_one_picosecond():
    assert update.outside_distance(450.9 * PS, 400 * PS, 450 * PS) == 0.0
    assert update.outside_distance(453 * PS, 400 * PS, 450 * PS) == pytest.approx(2 * PS)


def test_outside_distance_rejects_missing_delay():
    with pytest.raises(ValueError):
        update.outside_distance(np.nan, 400 * PS, 450 * PS)


def test_classify_idle_busy_and_setup():
    t_in = np.array([1.0, 2.0, 3.0]) * NS
    t_out = np.array([1.4, 2.4, 3.4]) * NS
    assert update.classify(1.5 * NS, t_in, t_out) == (True, pytest.approx(0.5 * NS))
    assert update.classify(1.3 * NS, t_in, t_out)[0] is False
    # output has left, but the next input edge is only 100 ps away
    state, lead = update.classify(1.9 * NS, t_in, t_out, setup=150 * PS)
    assert state is False and lead == pytest.approx(100 * PS)
    assert update.classify(1.9 * NS, t_in, t_out, setup=50 * PS)[0] is True
    assert update.classify(0.5 * NS, t_in, t_out)[0] is False


def test_owner_is_last_change_before():
    changes = np.array([0.0, 5.0, 9.0])
    assert update.owner(4.9, changes) == 0
    assert update.owner(5.0, changes) == 1
    assert update.owner(12.0, changes) == 2
    assert update.owner(-1.0, changes) == -1


# ------------------------------------------------------------------------------
# Steady delays and the judgement
# ------------------------------------------------------------------------------

def steady_case():
    """Code A until 10 ns, B until 20 ns, then A; one rise every 2 ns."""
    changes = np.array([0.0, 10.0, 20.0]) * NS
    codes = ["A", "B", "A"]
    rows = []
    for start in np.arange(1.0, 30.0, 2.0) * NS:
        delay = 400 * PS if start < 10 * NS or start > 20 * NS else 450 * PS
        rows.append((start, start + delay, "rise"))
    return rows, changes, codes


def test_steady_delays_by_code():
    rows, changes, codes = steady_case()
    steady = update.steady_delays(rows, changes, codes)
    assert steady[("A", "rise")] == pytest.approx(400 * PS)
    assert steady[("B", "rise")] == pytest.approx(450 * PS)


def judged(rows, strays, runt_counts, changes, codes, idle, steady):
    runts, outside = update.judge_changes(rows, strays, runt_counts, changes, codes, steady)
    return update.summary(runts, outside, idle)


def test_judgement_of_clean_updates_is_zero():
    rows, changes, codes = steady_case()
    steady = update.steady_delays(rows, changes, codes)
    figures = judged(rows, [], [0, 0, 0], changes, codes, [False, True, True], steady)
    assert figures == {"runts_idle": 0, "outside_idle_ps": 0.0, "runts_busy": 0,
                       "outside_busy_ps": 0.0, "changes_idle": 2, "changes_busy": 0}


def test_judgement_finds_late_edge_in_busy_change():
    rows, changes, codes = steady_case()
    steady = update.steady_delays(rows, changes, codes)
    # edge in flight across the change at 10 ns comes out 30 ps past B,
    # which is 29 ps outside the span with its 1 ps tolerance
    rows.append((9.8 * NS, 9.8 * NS + 480 * PS, "rise"))
    figures = judged(rows, [], [0, 0, 0], changes, codes, [False, False, True], steady)
    assert figures["outside_busy_ps"] == pytest.approx(29, abs=1e-6)
    assert figures["outside_idle_ps"] == 0.0
    assert figures["changes_busy"] == 1


def test_judgement_counts_runts_strays_and_lost_edges():
    rows, changes, codes = steady_case()
    steady = update.steady_delays(rows, changes, codes)
    rows.append((20.3 * NS, np.nan, "rise"))
    figures = judged(rows, [10.2 * NS], [0, 0, 2], changes, codes,
                     [False, True, False], steady)
    assert figures["runts_idle"] == 1
    assert figures["runts_busy"] == 3


def test_steady_delay_missing_code_fails_judgement():
    rows, changes, codes = steady_case()
    steady = update.steady_delays(rows, changes, codes)
    del steady[("B", "rise")]
    with pytest.raises(KeyError):
        update.judge_changes(rows, [], [0, 0, 0], changes, codes, steady)


def test_setup_needed_is_largest_bad_lead_after_output():
    runts = np.array([0, 0, 1, 0, 0])
    outside = np.array([0.0, 3e-12, 0.0, 0.0, 9e-12])
    passed = [True, True, True, True, False]
    leads = np.array([900, 60, 120, 500, 700]) * PS
    assert update.setup_needed(runts, outside, passed, leads) == pytest.approx(120 * PS)
    assert update.setup_needed(np.zeros(5), np.zeros(5), passed, leads) == 0.0


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_schedule_sweeps_whole_period_both_ways():
    plan, times, kinds, stop = update.schedule()
    assert len(plan) == 1 + 2 * 2 * update.PHASES
    assert plan[0] == update.START
    phases = np.mod(times[1:], update.PERIOD) / update.PERIOD
    for kind in update.CHANGES:
        chosen = np.array([k == kind for k in kinds[1:]])
        assert np.ptp(phases[chosen]) > 0.9
    assert all(plan[k] == update.START for k in range(2, len(plan), 2))
    assert stop > times[-1] + update.PERIOD


def test_changed_lines_of_a_carry_and_a_fine_step():
    assert update.changed_lines((1, 27), (1, 28)) == ["f27"]
    carry = update.changed_lines((1, 27), (2, 5))
    assert carry == ["c1"] + [f"f{k}" for k in range(5, 27)]
    assert update.changed_lines((2, 5), (1, 27)) == carry


def test_change_times_take_the_first_moving_line():
    time = np.linspace(0, 10 * NS, 10001)
    table = {"time": time, "v(f27)": np.where((time > 2 * NS) & (time < 4 * NS), 1.8, 0.0)}
    for line in update.changed_lines((1, 27), (2, 5)):
        rise = 0.5 if line == "c1" else 0.1
        level = np.where((time > (6 + rise) * NS) & (time < (8 + rise) * NS), 1.8, 0.0)
        table[f"v({line})"] = level if line == "c1" else 1.8 - level
    # f9 leads the other lines by 50 ps both ways
    table["v(f9)"] = 1.8 - np.where((time > 6.05 * NS) & (time < 8.05 * NS), 1.8, 0.0)
    plan = [(1, 27), (1, 28), (1, 27), (2, 5), (1, 27)]
    found = update.change_times(table, plan, 0.9)
    assert np.allclose(found, [0.0, 2.0 * NS, 4.0 * NS, 6.05 * NS, 8.05 * NS], atol=0.002 * NS)
    with pytest.raises(update.waves.WaveError):
        update.change_times(table, plan + [(1, 28)], 0.9)
    with pytest.raises(update.waves.WaveError):
        update.change_times(table, plan[:-1], 0.9)


def test_classify_measures_the_lead_from_the_end_of_the_change():
    t_in = np.array([1.0, 2.0, 3.0]) * NS
    t_out = np.array([1.4, 2.4, 3.4]) * NS
    state, lead = update.classify(1.5 * NS, t_in, t_out, setup=150 * PS, end=1.9 * NS)
    assert state is False and lead == pytest.approx(100 * PS)
    state, lead = update.classify(1.5 * NS, t_in, t_out, setup=150 * PS, end=1.8 * NS)
    assert state is True and lead == pytest.approx(200 * PS)
    # a change that starts before the output has left is busy however it ends
    assert update.classify(1.3 * NS, t_in, t_out, end=1.5 * NS)[0] is False


def test_change_spans_give_the_first_and_last_moving_line():
    time = np.linspace(0, 10 * NS, 10001)
    table = {"time": time, "v(f27)": np.where((time > 2 * NS) & (time < 4 * NS), 1.8, 0.0)}
    for line in update.changed_lines((1, 27), (2, 5)):
        late = 0.3 if line == "c1" else 0.0
        level = np.where((time > (6 + late) * NS) & (time < (8 + late) * NS), 1.8, 0.0)
        table[f"v({line})"] = level if line == "c1" else 1.8 - level
    plan = [(1, 27), (1, 28), (1, 27), (2, 5), (1, 27)]
    first, last = update.change_spans(table, plan, 0.9)
    assert np.allclose(first, [0.0, 2.0 * NS, 4.0 * NS, 6.0 * NS, 8.0 * NS], atol=0.002 * NS)
    assert np.allclose(last, [0.0, 2.0 * NS, 4.0 * NS, 6.3 * NS, 8.3 * NS], atol=0.002 * NS)


def test_decks_split_by_kind_cover_the_whole_schedule():
    whole = update.schedule()[0]
    parts = [update.schedule((kind,))[0] for kind in update.CHANGES]
    assert sum(len(part) - 1 for part in parts) == len(whole) - 1
    for kind, part in zip(update.CHANGES, parts):
        assert set(part) == {update.START, update.CHANGES[kind]}


def test_combine_adds_counts_and_takes_the_worst_distance():
    first = {"runts_idle": 1, "outside_idle_ps": 2.0, "runts_busy": 0, "outside_busy_ps": 50.0,
             "changes_idle": 10, "changes_busy": 38, "setup_needed_ps": 100.0}
    second = {"runts_idle": 0, "outside_idle_ps": 3.5, "runts_busy": 2, "outside_busy_ps": 20.0,
              "changes_idle": 12, "changes_busy": 36, "setup_needed_ps": 400.0}
    for parts in ([first, second], [second, first]):
        found = update.combine(parts)
        assert found["runts_idle"] == 1 and found["runts_busy"] == 2
        assert found["outside_idle_ps"] == 3.5 and found["outside_busy_ps"] == 50.0
        assert found["changes_idle"] == 22 and found["setup_needed_ps"] == 400.0
    with pytest.raises(KeyError):
        update.combine([first, {"runts_idle": 0}])


def test_classify_an_input_edge_inside_the_change_is_busy():
    t_in = np.array([1.0, 2.0, 3.0]) * NS
    t_out = np.array([1.4, 2.4, 3.4]) * NS
    state, lead = update.classify(1.95 * NS, t_in, t_out, setup=150 * PS, end=2.05 * NS)
    assert state is False and lead == pytest.approx(-50 * PS)
    state, lead = update.classify(1.5 * NS, t_in, t_out, setup=150 * PS, end=1.7 * NS)
    assert state is True and lead == pytest.approx(300 * PS)


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_build_sets_the_input_duty(duty):
    where = update.spice.Corner("tt", 1.8, 27.0, None, None, None)
    _, _, _, body = update.build(where, ("fine",), duty)
    line = next(row for row in body.splitlines() if row.startswith("vclk "))
    values = [float(word) for word in line.split("pulse(")[1].rstrip(")").split()]
    delay, rise, fall, width, period = values[2:]
    assert period == pytest.approx(update.PERIOD)
    assert (rise + width) / period == pytest.approx(duty, abs=1e-3)
    assert delay == pytest.approx(update.PERIOD / 2)


def test_every_duty_has_its_own_runs():
    names = {update.job_name(kind, duty) for kind in update.CHANGES for duty in update.DUTIES}
    assert len(names) == len(update.CHANGES) * len(update.DUTIES)
    assert update.job_name("carry", 0.5) == "update_carry"
    assert {0.4, 0.6} <= set(update.DUTIES)


def test_build_puts_cells_and_code_drivers_on_vdd_line(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LINE", "1.71")
    where = update.spice.Corner("ss_cold_vcc_high", 1.89, -40.0, None, None, None)
    _, _, _, body = update.build(where, ("carry",))
    rows = body.splitlines()
    assert "vdd vdd 0 1.89" in rows and "vline vdd_line 0 1.71" in rows
    for name in ("xdrive", "xdut"):
        assert next(row for row in rows if row.startswith(name + " ")).endswith(" vdd_line 0 dll_cell")
    buffers = [row for row in rows if row.startswith(("xbc", "xbf"))]
    assert len(buffers) == 40 and all(" 0 0 vdd_line vdd_line " in row for row in buffers)
    # the code sources swing to vcc, as the register storage does
    assert " 1.89" in next(row for row in rows if row.startswith("vc0 "))
    assert " 1.89 " in next(row for row in rows if row.startswith("vclk "))
