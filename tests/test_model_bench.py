# ------------------------------------------------------------------------------
# test_model_bench.py : figures of the model bench
# ------------------------------------------------------------------------------
import pytest

from benches import model as bench
from model import fpc as fpc_rule
from model.analog import Analog
from model.loop import Cycle
from tests import model_tables

ROWS = [(code, 400, 533, 22, 22) for code in range(10)]


def cycle(n, coarse, fine, lock=1):
    return Cycle(n=n, time=n * 1.8e-9, period=1.8e-9, coarse=coarse, fine=fine,
                 line_delay=1.8e-9, phase_error=0.0, decision=0, lock=lock,
                 logic_coarse=coarse, logic_fine=fine)


def test_carry_jumps_known_answer_both_ways():
    analog = model_tables.analog()
    cycles = [cycle(0, 2, 1), cycle(1, 2, 0), cycle(2, 1, 21), cycle(3, 1, 22),
              cycle(4, 1, 31), cycle(5, 2, 10)]
    moves = bench.carry_jumps(cycles, analog)
    assert moves == [pytest.approx(-22 / 18), pytest.approx(22 / 18)]


def test_carry_jumps_skip_carries_out_of_lock():
    analog = model_tables.analog()
    cycles = [cycle(0, 2, 0, lock=0), cycle(1, 1, 21), cycle(2, 1, 31), cycle(3, 2, 0)]
    assert bench.carry_jumps(cycles, analog) == [pytest.approx((400 - 31 * 18) / 18)]


def test_lock_drops_counts_falls_from_the_start_on():
    locks = [0, 1, 1, 0, 1, 0, 0, 1]
    cycles = [cycle(n, 2, 0, lock=held) for n, held in enumerate(locks)]
    assert bench.lock_drops(cycles, start=0) == 2
    assert bench.lock_drops(cycles, start=4) == 1
    assert bench.lock_drops(cycles, start=7) == 0
    assert bench.lock_drops([], start=0) == 0


def test_ramp_follows_its_points():
    period, length = bench.ramp(2.0e-9, 10e-12, points=((0, 0), (2, -2), (4, 0)), start=100,
                                cycles=10)
    assert period(0) == period(100) == pytest.approx(2.0e-9)
    assert period(120) == pytest.approx(1.98e-9)
    assert period(130) == pytest.approx(1.99e-9)
    assert period(500) == pytest.approx(2.0e-9)
    assert length == 150


def test_worst_picks_in_either_order():
    assert bench.worst_cycles([120.5, 300.0]) == bench.worst_cycles([300.0, 120.5]) == 300.0
    assert bench.worst_cycles([120.5, None]) == bench.RUN_CYCLES
    assert bench.furthest_from_one([0.99, 1.03]) == bench.furthest_from_one([1.03, 0.99]) == 1.03
    assert bench.furthest_from_one([0.5, 1.01]) == 0.5
    with pytest.raises(bench.ModelError):
        bench.worst_cycles([])
    with pytest.raises(bench.ModelError):
        bench.furthest_from_one([])


def test_carry_codes():
    # fine 0 of the line: 1040 + 400 c ps; 533 MHz loads 2, 400 MHz loads 3
    assert bench.carry_codes(model_tables.analog()) == [2, 3]


def test_figures_of_a_synthetic_line():
    values, notes = bench.figures(model_tables.analog(), ROWS)
    assert values["lock_cycles_533"] < 512 and values["lock_cycles_400"] < 512
    assert values["lock_periods"] == pytest.approx(1.0, abs=0.01)
    assert values["carry_jump_steps"] == pytest.approx(22 / 18)
    assert values["carry_lock_drops"] == 0
    assert 0 < values["relock_cycles"] < bench.RELOCK_LIMIT
    assert values["code_load_periods"] == pytest.approx(1.0, abs=0.02)
    assert len(notes) == 12
    assert values["tdc_miss_533"] == 0


@pytest.mark.parametrize("fields, worst", [((24, 22), 6 / 18), ((23, 23), 24 / 18),
                                           ((22, 24), 42 / 18)])
def test_carries_take_the_field_of_their_boundary(fields, worst):
    # coarse steps of 420 ps above even codes and 380 ps above odd ones, fine
    # step 18 ps: 24 and 22 units match each parity, and the swapped pair
    # misses both by two units
    from tests.test_model_fpc import alternating
    rows = [(code, 400, 533) + fields for code in range(10)]
    values, notes = bench.figures(alternating(), rows)
    assert values["carry_jump_steps"] == pytest.approx(worst)
    assert values["carry_lock_drops"] == 0
    assert any(f"FPC {fields[0]}/{fields[1]}" in note for note in notes)


def test_figures_of_a_crossed_detector():
    values, _ = bench.figures(model_tables.analog(sign=-1), ROWS)
    assert values["lock_cycles_533"] == bench.RUN_CYCLES
    assert values["lock_periods"] < 0.7
    assert values["relock_cycles"] == bench.RELOCK_LIMIT
    assert "carry_jump_steps" not in values and "carry_lock_drops" not in values


def test_tuning_plot_reads_cell_tables(tmp_path):
    from plots import plot_tuning
    path = tmp_path / "cells.csv"
    path.write_text("coarse,fine,rise_ps,fall_ps\n1,31,420.5,430.0\n1,0,300.0,310.0\n")
    assert plot_tuning.read_cells(path) == {1: [(0, 300.0, 310.0), (31, 420.5, 430.0)]}
    path.write_text("coarse,delay\n1,300\n")
    with pytest.raises(ValueError):
        plot_tuning.read_cells(path)


def test_landing_known_answer():
    # bounds 1050 + 400 k ps; at 533 MHz (1876 ps) the TDC reads code 2
    analog = model_tables.analog()
    code, miss, margin = bench.landing(analog, 2, 1 / 533e6)
    assert (code, miss) == (2, 0)
    # tap 4 at 2650 ps would have to read set, or tap 1 at 1450 ps clear
    assert margin == pytest.approx(min(2650e-12 - 1 / 533e6, 1 / 533e6 - 1450e-12))
    code, miss, _ = bench.landing(analog, 3, 1 / 533e6)
    assert miss == 1
    assert bench.code_flip(analog, 1 / 533e6) == pytest.approx(1 / 533e6 - 1850e-12)
    assert bench.replica_offset(analog, 2) == pytest.approx(10e-12)


# ------------------------------------------------------------------------------
# Carries on stand-ins between two models
# ------------------------------------------------------------------------------

def test_blend_figures_of_a_line_with_itself_match_its_own_carries():
    from tests.test_model_fpc import alternating
    rows = [(code, 400, 533, 24, 22) for code in range(10)]
    values, notes = bench.figures(alternating(), rows)
    blended, lines = bench.blend_figures(alternating(), rows, alternating())
    assert blended["carry_blend_steps"] == pytest.approx(values["carry_jump_steps"])
    assert blended["carry_blend_drops"] == 0
    assert len(lines) == len(bench.BLEND_WEIGHTS) and "@0.5:" in lines[0]


@pytest.mark.parametrize("reference_step, corner_step, worst", [
    (100e-12, 110e-12, (22 + 32) / 18), (110e-12, 100e-12, (22 + 20) / 18)])
def test_blend_figures_take_the_worst_stand_in(reference_step, corner_step, worst):
    # coarse steps of the line 400 and 440 ps, fine step 18 ps, FPC 22: the
    # first carry moves (400 + 40 w - 21 x 18) / 18 steps on a stand-in with
    # the 440 ps line at weight w, so the worst is at 0.8 one way and 0.5 the
    # other
    reference = model_tables.analog(coarse_step=reference_step)
    corner = model_tables.analog(coarse_step=corner_step)
    blended, _ = bench.blend_figures(corner, ROWS, reference)
    assert blended["carry_blend_steps"] == pytest.approx(worst, abs=1e-6)


def test_blend_figures_without_a_carry_in_lock_fail():
    crossed = model_tables.analog(sign=-1)
    with pytest.raises(bench.ModelError):
        bench.blend_figures(crossed, ROWS, crossed)


def test_blend_of_opposite_detectors_gives_no_figure_and_a_note():
    values, notes = bench.blend_or_note(model_tables.analog(sign=-1), ROWS, model_tables.analog())
    assert values == {}
    assert "opposite sign" in notes[0] and "not measured" in notes[0]


def test_blend_without_a_carry_in_lock_gives_no_figure():
    crossed = model_tables.analog(sign=-1)
    values, notes = bench.blend_or_note(crossed, ROWS, crossed)
    assert values == {} and "not measured" in notes[0]


def test_blend_or_note_passes_the_figures_through():
    from tests.test_model_fpc import alternating
    rows = [(code, 400, 533, 24, 22) for code in range(10)]
    direct, _ = bench.blend_figures(alternating(), rows, alternating())
    guarded, _ = bench.blend_or_note(alternating(), rows, alternating())
    assert guarded == direct and "carry_blend_steps" in guarded


# ------------------------------------------------------------------------------
# Harmonic guard window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tdc_code, fpc, count, last", [
    (2, (19, 21), 77, (3, 12)), (3, (19, 21), 75, (4, 10)), (3, (19, 0), 77, (4, 12)),
    (0, (22, 22), 42, (1, 9)), (9, (22, 22), 64, (9, 31))])
def test_guard_window_takes_the_field_above_the_tdc_code(tdc_code, fpc, count, last):
    window = bench.guard_window(tdc_code, fpc)
    assert len(window) == count and window[-1] == last
    assert window[0] == (max(0, tdc_code - 1), 0)
    assert (tdc_code + 2, 0) not in window and (tdc_code - 2, 31) not in window


def test_code_loads_lock_on_one_period_at_tt():
    analog = Analog.from_json(bench.ROOT / "model" / "tt_table.json")
    runs = bench.code_load_runs(analog, 533e6, fpc_rule.load_table())
    assert len(runs) == 77 and runs[0][0] == (1, 0) and runs[-1][0] == (3, 12)
    assert all(cycles is not None and 0.95 < periods < 1.05 for _, cycles, periods in runs)


def test_code_load_without_lock_counts_zero_periods(monkeypatch):
    monkeypatch.setattr(bench, "held_run", lambda loop: (None, 1.0))
    runs = bench.code_load_runs(Analog.from_json(bench.ROOT / "model" / "tt_table.json"), 533e6, fpc_rule.load_table())
    assert {periods for _, _, periods in runs} == {0.0}
    assert bench.furthest_from_one([periods for _, _, periods in runs]) == 0.0


def test_code_loads_fail_without_a_tdc_code():
    with pytest.raises(bench.ModelError, match="no code in range"):
        bench.code_load_runs(Analog.from_json(bench.ROOT / "model" / "tt_table.json"), 100e6, fpc_rule.load_table())
