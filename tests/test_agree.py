# ------------------------------------------------------------------------------
# test_agree.py : agreement figures and the agree deck's clock
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import agree  # noqa: E402
from tests import model_tables  # noqa: E402

LIMIT = 20.0


def ramp(before, start, end, hold=8, late=0):
    """Two codes before the step, then one unit a control cycle from
    `start` to `end`, `late` cycles behind, then a dither of `hold` cycles."""
    step = 1 if end >= start else -1
    codes = list(before) + [before[-1]] * late + list(range(start, end + step, step))
    codes += [end - (index % 2) * step for index in range(1, hold + 1)]
    return codes


# ------------------------------------------------------------------------------
# Codes and averages
# ------------------------------------------------------------------------------

def test_unit_codes_add_the_carry():
    assert agree.unit_codes([(3, 5), (4, 0)], 19).tolist() == [62.0, 76.0]


def test_unit_codes_count_each_boundary_by_its_field():
    # FPC_EVEN 16 above coarse 0, 2, ..., FPC_ODD 19 above coarse 1, 3, ...
    assert agree.unit_codes([(3, 5), (4, 0), (0, 7)], (16, 19)).tolist() == [56.0, 70.0, 7.0]
    assert agree.unit_codes([(3, 5), (4, 0)], (19, 16)).tolist() == [59.0, 70.0]

    # one step up from 3/31 carries to 4/13 with FPC_ODD 19: one unit more
    top, carried = agree.unit_codes([(3, 31), (4, 32 - 19)], [16, 19]).tolist()
    assert carried - top == 1.0


@pytest.mark.parametrize("fpc", [0, 32, (16,), (16, 19, 20), (16, 32), ("a", 19), None])
def test_unit_codes_refuse_a_garbled_fpc(fpc):
    with pytest.raises(agree.AgreeError):
        agree.unit_codes([(3, 5)], fpc)


@pytest.mark.parametrize("codes", [[], [(3,)], [("a", 1)], [(10, 0)], [(3, 32)]])
def test_unit_codes_refuse_garbled_input(codes):
    with pytest.raises(agree.AgreeError):
        agree.unit_codes(codes, 19)


def test_average_over_two_control_cycles_hides_the_dither():
    means = agree.averaged([4, 5, 4, 5, 6])
    assert np.isnan(means[0])
    assert means[1:].tolist() == [4.5, 4.5, 4.5, 5.5]


@pytest.mark.parametrize("codes", [[4], [4, float("nan"), 5]])
def test_average_refuses_short_or_garbled_input(codes):
    with pytest.raises(agree.AgreeError):
        agree.averaged(codes)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_equal_trajectories_agree_exactly():
    codes = ramp([5, 6], 7, 13)
    figures = agree.agreement(codes, codes)
    assert figures["trajectory_error_pct"] == 0 and figures["settling_error_pct"] == 0
    assert figures["change_units"] == pytest.approx(7.0)
    assert figures["settling_cycles"] == 7


def test_model_one_cycle_late_on_a_seven_unit_ramp():
    transistors = ramp([5, 6], 7, 13)
    model = ramp([5, 6], 7, 13, late=1)
    figures = agree.agreement(model, transistors)
    assert figures["trajectory_error_pct"] == pytest.approx(100 / 7)
    assert figures["settling_error_pct"] == pytest.approx(100 / 7)
    assert figures["model_settling_cycles"] == 8


def test_one_control_cycle_shift_fails_on_a_three_unit_ramp():
    transistors = ramp([5, 6], 7, 9)
    for model, other in ((ramp([5, 6], 7, 9, late=1), transistors),
                         (transistors, ramp([5, 6], 7, 9, late=1))):
        figures = agree.agreement(model, other)
        assert figures["trajectory_error_pct"] > LIMIT
        assert figures["settling_error_pct"] > LIMIT


def test_factor_two_error_fails():
    transistors = ramp([5, 6], 7, 13, hold=16)
    model = ramp([5, 6], 7, 20)
    figures = agree.agreement(model, transistors)
    assert figures["trajectory_error_pct"] == pytest.approx(100.0)
    assert figures["settling_error_pct"] > LIMIT
    assert figures["model_change_units"] == pytest.approx(14.0)


def test_step_down_reads_like_a_step_up():
    up = agree.agreement(ramp([5, 6], 7, 10, late=1), ramp([5, 6], 7, 10))
    down = agree.agreement(ramp([15, 14], 13, 10, late=1), ramp([15, 14], 13, 10))
    assert down["change_units"] == pytest.approx(-up["change_units"])
    assert down["trajectory_error_pct"] == pytest.approx(up["trajectory_error_pct"])
    assert down["settling_error_pct"] == pytest.approx(up["settling_error_pct"])


def test_both_dither_parities_give_the_same_figures():
    """T3: the pair before the step in either order, the ramps from the code
    standing at the step, the model a unit slow on the way."""
    results = []
    for before in ([5, 6], [6, 5]):
        transistors = ramp(before, before[-1] + 1, 13)
        model = list(transistors)
        model[4] -= 1
        results.append(agree.agreement(model, transistors))
    assert results[0]["trajectory_error_pct"] == pytest.approx(100 / 7 / 2)
    assert results[1]["trajectory_error_pct"] == pytest.approx(100 / 7 / 2)
    assert results[0]["settling_error_pct"] == results[1]["settling_error_pct"] == 0


def test_model_on_the_other_parity_is_caught():
    """T3 without its fix: the model a dither unit away at the step."""
    transistors = ramp([6, 5], 6, 10)
    model = ramp([5, 6], 7, 11)
    figures = agree.agreement(model, transistors)
    assert figures["trajectory_error_pct"] > LIMIT


def test_unsettled_or_short_runs_fail():
    transistors = ramp([5, 6], 7, 13, hold=2)
    with pytest.raises(agree.AgreeError):
        agree.agreement(transistors, transistors)
    with pytest.raises(agree.AgreeError):
        agree.agreement([5, 6, 7], [5, 6, 7])


def test_no_movement_fails():
    held = [5, 6] * 8
    with pytest.raises(agree.AgreeError):
        agree.agreement(held, held)


# ------------------------------------------------------------------------------
# Stopping rule
# ------------------------------------------------------------------------------

def first_stop(model, transistors):
    """Length at which the rule stops a run that grows one control cycle at a time."""
    for length in range(1, len(transistors) + 1):
        if agree.settled(model, transistors[:length]):
            return length
    return None


def test_the_run_stops_four_cycles_after_the_transistors_settle():
    transistors = ramp([5, 6], 7, 13, hold=12)
    length = first_stop(transistors, transistors)
    figures = agree.agreement(transistors[:length], transistors[:length])
    assert length - 2 == figures["settling_cycles"] - 1 + agree.SETTLED_CONTROL
    assert not agree.settled(transistors, transistors[:length - 1])


def test_the_run_waits_for_the_later_of_the_two():
    transistors = ramp([5, 6], 7, 13, hold=12)
    for late in (1, 3):
        model = ramp([5, 6], 7, 13, hold=12, late=late)
        assert first_stop(model, transistors) == first_stop(transistors, transistors) + late
        assert first_stop(transistors, model) == first_stop(transistors, transistors) + late


def test_a_stopped_run_gives_the_figures_of_a_long_one():
    cases = [(ramp([5, 6], 7, 13, hold=14, late=1), ramp([5, 6], 7, 13, hold=14)),
             (ramp([5, 6], 7, 13, hold=14), ramp([5, 6], 7, 13, hold=14, late=1)),
             (ramp([15, 14], 13, 8, hold=14), ramp([15, 14], 13, 8, hold=14, late=2))]
    for model, transistors in cases:
        length = first_stop(model, transistors)
        assert length < len(transistors) - 4
        short = agree.agreement(model, transistors[:length])
        long = agree.agreement(model, transistors)
        for key in ("trajectory_error_pct", "settling_error_pct", "change_units",
                    "settling_cycles", "model_settling_cycles"):
            assert short[key] == pytest.approx(long[key]), key


def test_a_ramp_is_never_taken_for_settled():
    transistors = [5, 6] + list(range(7, 40))
    assert first_stop(transistors, transistors) is None


def test_the_rule_refuses_a_garbled_code():
    codes = ramp([5, 6], 7, 13)
    codes[9] = float("nan")
    with pytest.raises(agree.AgreeError):
        agree.settled(codes, codes)


def test_checks_fall_halfway_through_each_control_cycle_on_source_corners():
    periods = agree.periods(120, 31)
    times = agree.check_times(periods, 34)
    edges = agree.edge_times(agree.QUIET, periods)
    first = 34 + agree.SETTLED_CONTROL * agree.RATIO + agree.RATIO // 2
    assert times[0] == pytest.approx(edges[first] + periods[first] / 2 - agree.EDGE / 2)
    assert np.allclose(np.diff(times), agree.RATIO / 493e6)
    assert times[-1] < edges[-1]
    text = agree.clock_source(1.8, agree.QUIET, periods).replace("\n+", "")
    for at in times:
        assert f" {at:.6e} 1.8 " in text


# ------------------------------------------------------------------------------
# Paused core run
# ------------------------------------------------------------------------------

RC_DECK = """* agree pause test
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
.save v(a) v(b)
.tran 1p 20n 0 10p
.end
"""


@pytest.fixture
def cores(monkeypatch, tmp_path):
    monkeypatch.setattr(agree.spice.memory, "CPU_POOL", tmp_path / "cpu")
    return tmp_path / "cpu"


def test_a_paused_run_stops_where_asked_and_runs_on(tmp_path, cores):
    where = SimpleNamespace(folder=tmp_path)
    with agree.Paused(where, "rc", RC_DECK, 0.0) as run:
        assert run.advance(5e-9)
        table = run.table("rc.txt", ["v(a)", "v(b)"])
        assert 5e-9 < table["time"][-1] < 5.1e-9
        assert agree.spice.memory.held(cores) == 1
        assert run.advance(12e-9)
        assert 12e-9 < run.table("rc.txt", ["v(b)"])["time"][-1] < 12.1e-9
        assert not run.advance()
        assert run.table("rc.txt", ["v(b)"])["time"][-1] == pytest.approx(20e-9)
        log = run.close()
    assert agree.cost.analysis_seconds(log) >= 0
    assert agree.spice.memory.held(cores) == 0


def test_a_paused_run_stopped_early_ends_cleanly(tmp_path, cores):
    where = SimpleNamespace(folder=tmp_path)
    with agree.Paused(where, "rc", RC_DECK, 0.0) as run:
        assert run.advance(3e-9)
        log = run.close()
    assert agree.cost.analysis_seconds(log) >= 0
    assert run.process.returncode == 0


def test_a_broken_deck_fails(tmp_path, cores):
    where = SimpleNamespace(folder=tmp_path)
    with pytest.raises(agree.spice.SimError):
        with agree.Paused(where, "rc", RC_DECK.replace("r1 a b 1k", "x1 a b missing"), 0.0) as run:
            run.advance(5e-9)
    assert agree.spice.memory.held(cores) == 0


# ------------------------------------------------------------------------------
# Alignment on the divider phase
# ------------------------------------------------------------------------------

def test_alignment_starts_two_cycles_before_the_step():
    edges = 1e-9 + 15e-9 * np.arange(10)
    codes = np.arange(10)
    assert agree.aligned(codes, edges, 46e-9 - 1e-12, 2).tolist() == list(range(1, 10))
    assert agree.aligned(codes, edges, 46e-9 + 1e-12, 2).tolist() == list(range(2, 10))


def test_alignment_refuses_a_step_too_early_or_after_the_run():
    edges = 1e-9 + 15e-9 * np.arange(10)
    with pytest.raises(agree.AgreeError):
        agree.aligned(np.arange(10), edges, 2e-9, 2)
    with pytest.raises(agree.AgreeError):
        agree.aligned(np.arange(10), edges, 200e-9, 2)
    with pytest.raises(agree.AgreeError):
        agree.aligned(np.arange(9), edges, 46e-9, 2)
    with pytest.raises(agree.AgreeError):
        agree.first_after(edges[::-1], 46e-9)


def test_trigger_offset_counts_reference_cycles_from_the_step():
    references = 1.876e-9 * np.arange(60)
    assert agree.trigger_offset(references[42] + 0.35e-9, references, 42) == 0
    assert agree.trigger_offset(references[45] + 0.35e-9, references, 42) == 3
    assert agree.model_step_cycle(0) == 56 and agree.model_step_cycle(3) == 53
    with pytest.raises(agree.AgreeError):
        agree.trigger_offset(-1e-9, references, 42)


def test_model_started_at_a_code_makes_its_first_decision_on_edge_eight():
    analog = model_tables.analog()
    codes, edges, run = agree.model_from(analog, (2, 10), 22, 56, 10)
    assert agree.SEARCH_EDGE == 7
    assert codes[:7] == [(2, 10)] * 7
    assert codes[7] != (2, 10)
    assert edges[7] == pytest.approx(56 / 533e6)
    assert run.cycles[55].period == pytest.approx(1 / 533e6)
    assert run.cycles[56].period == pytest.approx(1 / 493e6)
    assert run.control.code_range == 0


def test_tdc_pass_must_come_before_search_alone():
    time_axis = np.linspace(0, 100e-9, 1001)
    search = 50e-9
    passed = np.where((time_axis > 10e-9) & (time_axis < 40e-9), 1.8, 0.0)
    agree.tdc_pass_first(time_axis, passed, search, 1.8)
    late = np.where(time_axis > 60e-9, 1.8, 0.0)
    for tdc_en in (np.zeros_like(time_axis), passed + late, late):
        with pytest.raises(agree.AgreeError):
            agree.tdc_pass_first(time_axis, tdc_en, search, 1.8)
    with pytest.raises(agree.AgreeError):
        agree.tdc_pass_first(time_axis, passed[:-1], search, 1.8)
    with pytest.raises(agree.AgreeError):
        agree.tdc_pass_first(time_axis, passed, 120e-9, 1.8)


def test_the_first_decision_after_the_step_sees_the_new_period():
    """From either code of the lock pair the first decision after a step
    STEP_LEAD edges ahead goes up; with the step on the decision's own edge
    the upper code still dithers down on the old period."""
    analog = model_tables.analog()
    code, _, fpc = agree.lock_code(analog, None)
    pair = [code, (code[0], code[1] + 1)]
    for start in pair:
        codes, _, _ = agree.model_from(analog, start, fpc,
                                       agree.model_step_cycle(agree.STEP_LEAD), 10)
        assert codes[agree.SEARCH_EDGE][1] == start[1] + 1
    late = [agree.model_from(analog, start, fpc, agree.model_step_cycle(0),
                             10)[0][agree.SEARCH_EDGE][1] - start[1] for start in pair]
    assert -1 in late


def test_model_lock_code_and_prediction():
    analog = model_tables.analog()
    code, tdc, fpc = agree.lock_code(analog, None)
    line = analog.line_delay(*code)
    assert abs(line - 1 / 533e6) < 2 * 4 * model_tables.FINE_STEP
    cycles = agree.predicted(analog, code, fpc)
    change = (1 / 493e6 - 1 / 533e6) / (4 * model_tables.FINE_STEP)
    assert change - 1 <= cycles <= change + 3


# ------------------------------------------------------------------------------
# Reference with a step
# ------------------------------------------------------------------------------

def test_clock_keeps_its_edges_through_the_step():
    periods = agree.periods(12, 5)
    assert periods[4] == pytest.approx(1 / 533e6) and periods[5] == pytest.approx(1 / 493e6)
    text = agree.clock_source(1.8, 8e-9, periods)
    numbers = [float(value) for value in re.findall(r"[-+\d.e]+", " ".join(
        line.lstrip("+") for line in text.splitlines() if line.startswith("+")))]
    points = np.array(numbers[2:]).reshape(-1, 2)
    ramps = np.nonzero(np.diff(points[:, 1]))[0]
    widths = points[ramps + 1, 0] - points[ramps, 0]
    assert np.allclose(widths, 60e-12)
    rises = points[ramps[points[ramps + 1, 1] > points[ramps, 1]], 0]
    assert np.allclose(np.diff(rises), periods[:-1])
    edges = agree.edge_times(8e-9, periods)
    assert edges[0] == pytest.approx(8e-9 + 30e-12)
    assert np.allclose(np.diff(edges), periods[:-1])
    assert "rsource clk_source pad 50" in text
