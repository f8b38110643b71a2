# ------------------------------------------------------------------------------
# test_model_loop.py : analog model and edge-by-edge loop
# ------------------------------------------------------------------------------
import json

import numpy as np
import pytest

from model.analog import Analog, AnalogError
from model.control import Control
from model.loop import Loop, LoopError
from tests import model_tables

T533 = 1 / 533e6
T400 = 1 / 400e6


# ------------------------------------------------------------------------------
# Analog model
# ------------------------------------------------------------------------------

def test_line_delay_known_answer():
    analog = model_tables.analog()
    assert analog.line_delay(2, 1) == pytest.approx(1040e-12 + 800e-12 + 18e-12)
    assert analog.cell_delay(2, 1) == pytest.approx(analog.line_delay(2, 1) / 4)
    assert analog.line_delay(2, 1, edge="fall") == pytest.approx(1.02 * analog.line_delay(2, 1))
    assert analog.fine_step(3) == pytest.approx(18e-12)


def test_line_delay_outside_the_line_fails():
    with pytest.raises(AnalogError):
        model_tables.analog().line_delay(10, 0)
    with pytest.raises(AnalogError):
        model_tables.analog().line_delay(0, 32)


def test_early_follows_the_sign_and_offset():
    right = model_tables.analog(sign=1, offset=-2e-12)
    crossed = model_tables.analog(sign=-1, offset=-2e-12)
    assert right.decide(-3e-12) == 1 and right.decide(-1e-12) == 0
    assert crossed.decide(-3e-12) == 0 and crossed.decide(-1e-12) == 1
    # line at 2/1 is 1858 ps, 18 ps short of 533 MHz; at 2/2 it is 1876 ps
    assert right.early(2, 1, T533) == 1
    assert right.early(2, 3, T533) == 0
    assert crossed.early(2, 1, T533) == 0


def test_tdc_taps_known_answer():
    analog = model_tables.analog()
    # bounds are 1050 + 400 k ps
    assert analog.tdc_taps(1.0e-9) == 0
    assert analog.tdc_taps(T533) == 0b111
    assert analog.tdc_taps(T400) == 0b1111
    with pytest.raises(AnalogError):
        analog.tdc_taps(0.0)


def test_json_round_trip(tmp_path):
    analog = model_tables.analog(sign=-1)
    path = tmp_path / "fit.json"
    analog.to_json(path, header="test")
    again = Analog.from_json(path)
    assert again.detector_sign == -1
    assert np.allclose(again.rise, analog.rise)
    assert again.tdc_taps(T400) == analog.tdc_taps(T400)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("rise"),
    lambda data: data.update(detector_sign=0),
    lambda data: data.update(rise=[[1e-9] * 32] * 9),
    lambda data: data.update(tap_bounds=list(reversed(data["tap_bounds"]))),
    lambda data: data.update(divider_delay="late"),
    lambda data: data.update(early_delay=-1e-9),
    lambda data: data.update(new_cells=[3, 5]),
    lambda data: data.pop("new_cells"),
])
def test_garbled_model_fails(tmp_path, change):
    data = model_tables.analog().to_dict()
    change(data)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(AnalogError):
        Analog.from_json(path)


def test_missing_or_unreadable_model_fails(tmp_path):
    with pytest.raises(AnalogError):
        Analog.from_json(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{rise")
    with pytest.raises(AnalogError):
        Analog.from_json(tmp_path / "bad.json")


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def run(analog, period, preset_high=False, cycles=1024):
    loop = Loop(analog, Control(preset_high=preset_high), period)
    loop.run(cycles)
    return loop


@pytest.mark.parametrize("period", [T533, T400])
@pytest.mark.parametrize("preset_high", [False, True])
def test_locks_from_both_presets(period, preset_high):
    loop = run(model_tables.analog(), period, preset_high)
    assert loop.lock_cycles() is not None and loop.lock_cycles() < 512
    hold = loop.cycles[-64:]
    assert all(cycle.lock for cycle in hold)
    codes = {(cycle.coarse, cycle.fine) for cycle in hold}
    assert len(codes) == 2
    assert all(abs(cycle.phase_error) < 20e-12 for cycle in hold)
    assert {cycle.decision for cycle in hold} == {0, 1}


def test_lock_code_at_533_mhz():
    # 1040 + 400 * 2 + 18 * f ps is closest to 1876 ps at f = 1 and 2
    loop = run(model_tables.analog(), T533)
    assert {(cycle.coarse, cycle.fine) for cycle in loop.cycles[-64:]} == {(2, 1), (2, 2)}


def test_crossed_detector_never_locks():
    # the shortest line, 1040 ps, is longer than half of 533 MHz, so the
    # crossed detector walks the code to its floor and never reverses
    loop = run(model_tables.analog(sign=-1), T533)
    assert loop.lock_cycles() is None
    assert not any(cycle.lock for cycle in loop.cycles)
    assert (loop.cycles[-1].coarse, loop.cycles[-1].fine) == (0, 0)


def test_crossed_detector_locks_at_half_a_period_where_the_line_reaches_it():
    # at 400 MHz the falling edge of CLK360 meets CLK0 at a line of about
    # 1225 ps, inside the line, so a crossed detector settles there
    loop = run(model_tables.analog(sign=-1), T400)
    hold = loop.cycles[-64:]
    assert all(cycle.lock for cycle in hold)
    assert np.mean([cycle.line_delay / cycle.period for cycle in hold]) < 0.6


@pytest.mark.parametrize("new_cells, old_count", [((3, 4), 2), ((2, 3, 4), 1), ((), 4)])
def test_new_code_reaches_its_cells_first(new_cells, old_count):
    analog = model_tables.analog()
    analog.new_cells = new_cells
    control = Control()
    loop = Loop(analog, control, T533)
    loop.cells = [(1, 0)] * 4
    control.coarse, control.fine, control.upd, control.line_en = 2, 0, 1, 1
    record = loop.step()
    expected = (old_count * analog.line_delay(1, 0) + (4 - old_count) * analog.line_delay(2, 0)) / 4
    assert record.line_delay == pytest.approx(expected)
    assert (record.coarse, record.fine) == (2, 0)
    control.upd, control.line_en = 0, 1
    assert loop.step().line_delay == pytest.approx(analog.line_delay(2, 0))


def test_held_code_without_upd():
    analog = model_tables.analog()
    control = Control()
    loop = Loop(analog, control, T533)
    loop.cells = [(1, 0)] * 4
    control.coarse, control.fine, control.upd, control.line_en = 2, 0, 0, 1
    record = loop.step()
    assert record.line_delay == pytest.approx(analog.line_delay(1, 0))


def test_carry_in_lock():
    analog = model_tables.analog()
    # settle two fine steps above 2/0, drift four steps down across the carry
    # to coarse 1, then up again across the carry back to coarse 2
    step = analog.fine_step(2)
    base = analog.line_delay(2, 0) + 2 * step

    def period(n):
        return base + step * float(np.interp(n, [600, 856, 1880], [0, -4, 12]))

    control = Control()
    loop = Loop(analog, control, period)
    control.write("fpc", 22)
    loop.run(2100)
    carries = [(before, after) for before, after in zip(loop.cycles[:-1], loop.cycles[1:])
               if before.coarse != after.coarse and before.lock]
    assert [(before.coarse, after.coarse) for before, after in carries] == [(2, 1), (1, 2)]
    # 400 ps less 22 units of 18 ps leaves 22 ps: 2/0 to 1/21 and 1/31 to 2/10
    (down_from, down_to), (up_from, up_to) = carries
    assert (down_from.fine, down_to.coarse, down_to.fine) == (0, 1, 21)
    assert (up_from.fine, up_to.coarse, up_to.fine) == (31, 2, 10)
    move = analog.line_delay(2, 10) - analog.line_delay(1, 31)
    assert move == pytest.approx(22e-12)
    assert all(cycle.lock for cycle in loop.cycles[-64:])


def test_period_must_be_positive():
    with pytest.raises(LoopError):
        Loop(model_tables.analog(), Control(), lambda n: 0.0)
    loop = Loop(model_tables.analog(), Control(), lambda n: T533 if n < 3 else -T533)
    loop.run(3)
    with pytest.raises(LoopError):
        loop.step()


def test_divider_delay_past_the_next_edge_fails():
    analog = model_tables.analog(divider=2.0e-9)
    with pytest.raises(LoopError):
        run(analog, T533, cycles=16)


def test_line_off_holds_the_registers():
    analog = model_tables.analog()
    control = Control()
    control.coarse, control.fine, control.upd, control.line_en = 2, 0, 1, 0
    loop = Loop(analog, control, T533)
    loop.cells = [(1, 0)] * 4
    record = loop.step()
    assert np.isnan(record.line_delay)
    assert loop.cells == [(1, 0)] * 4


def test_relock_from_standby():
    loop = run(model_tables.analog(), T533, cycles=400)
    assert loop.lock_cycles() is not None
    loop.write("standby", 1)
    loop.run(64)
    assert not any(cycle.lock for cycle in loop.cycles[-32:])
    assert all(np.isnan(cycle.line_delay) for cycle in loop.cycles[-32:])
    since = loop.time
    loop.write("standby", 0)
    loop.run(128)
    relock = loop.relock_cycles(since)
    assert relock is not None and 0 < relock < 128
    assert loop.relock_cycles(loop.time) is None


# ------------------------------------------------------------------------------
# Code crossing and decision timing
# ------------------------------------------------------------------------------

class Scripted:
    """Control stand-in whose word changes on chosen rising edges of
    clk_ctrl, recording the decision that each rising edge samples."""

    def __init__(self, words, code=(1, 0), enables=None):
        self.words = dict(words)
        self.enables = dict(enables or {})
        self.coarse, self.fine = code
        self.upd, self.line_en, self.tdc_en, self.lock = 1, 1, 0, 0
        self.rising = 0
        self.sampled = []

    def posedge(self, q, early):
        self.sampled.append(early)
        if self.rising in self.words:
            self.coarse, self.fine = self.words[self.rising]
        self.line_en = self.enables.get(self.rising, self.line_en)
        self.rising += 1


def scripted_loop(words, new_cells=(2, 3, 4), enables=None, enable_delay=None):
    analog = model_tables.analog()
    analog.new_cells = new_cells
    control = Scripted(words, enables=enables)
    extra = {} if enable_delay is None else {"enable_delay": enable_delay}
    return Loop(analog, control, T533, **extra), control, analog


@pytest.mark.parametrize("rising", [1, 2])
def test_word_reaches_the_cells_on_the_fifth_and_sixth_edge(rising):
    loop, _, analog = scripted_loop({rising: (2, 0)})
    loop.run(8 * rising + 12)
    edge = 8 * rising
    old, new = analog.line_delay(1, 0), analog.line_delay(2, 0)
    delays = [cycle.line_delay for cycle in loop.cycles]
    for n in range(edge, edge + 5):
        assert delays[n] == pytest.approx(old)
    assert delays[edge + 5] == pytest.approx((old + 3 * new) / 4)
    for n in range(edge + 6, edge + 12):
        assert delays[n] == pytest.approx(new)


def test_word_set_on_consecutive_edges_each_lands_five_edges_on():
    loop, _, analog = scripted_loop({1: (2, 0), 2: (3, 0)})
    loop.run(32)
    codes = [(cycle.coarse, cycle.fine) for cycle in loop.cycles]
    assert codes[12] == (1, 0) and codes[13] == (2, 0)
    assert codes[20] == (2, 0) and codes[21] == (3, 0)
    assert loop.cycles[21].line_delay == pytest.approx(
        (analog.line_delay(2, 0) + 3 * analog.line_delay(3, 0)) / 4)


def test_no_copy_without_upd():
    loop, control, analog = scripted_loop({1: (2, 0)})
    loop.run(9)
    control.upd = 0
    loop.run(16)
    assert {(cycle.coarse, cycle.fine) for cycle in loop.cycles} == {(1, 0)}


def test_stopped_line_takes_no_copy_and_restarts_on_its_held_code():
    # line_en falls on rising edge 1 (CLK0 edge 8), before the word of edge
    # 2 reaches the cells, and rises on rising edge 3 (CLK0 edge 24)
    loop, control, analog = scripted_loop({2: (2, 0)}, enables={1: 0, 3: 1})
    loop.run(40)
    delays = [cycle.line_delay for cycle in loop.cycles]
    stopped = [n for n, delay in enumerate(delays) if np.isnan(delay)]
    assert stopped == list(range(12, 28))
    assert loop.cycles[27].coarse == 1 and loop.cells == [(2, 0)] * 4

    # edge 28 is the first after the restart, whose master never shut
    old, new = analog.line_delay(1, 0), analog.line_delay(2, 0)
    assert delays[28] == pytest.approx(old)
    assert delays[29] == pytest.approx((old + 3 * new) / 4)
    assert delays[30] == pytest.approx(new)


@pytest.mark.parametrize("delay, first", [(0.2e-9, 10), (1.5e-9, 11), (2.54e-9, 12),
                                          (4.5e-9, 13)])
def test_gate_passes_line_en_through_two_falling_edge_flops(delay, first):
    # clk_ctrl rises 370 ps after CLK0 edge 8; falling edges at 8.5 T, 9.5 T, ...
    # of 1876 ps, so an arrival before 938, 2814, 4690 or 6566 ps after CLK0
    # edge 8 stops edge 10, 11, 12 or 13
    loop, _, _ = scripted_loop({}, enables={1: 0}, enable_delay=delay)
    loop.run(16)
    stopped = [cycle.n for cycle in loop.cycles if np.isnan(cycle.line_delay)]
    assert stopped == list(range(first, 16))


@pytest.mark.parametrize("pattern", [lambda n: int(n % 8 == 7), lambda n: int(n % 8 != 7)])
def test_rising_edge_takes_the_decision_of_the_edge_before(pattern):
    loop, control, _ = scripted_loop({})
    loop._decide = lambda at: pattern(loop.n)
    loop.run(8 * 6 + 1)
    assert control.sampled[1:] == [pattern(8 * k - 1) for k in range(1, 7)]
    assert control.sampled[1:] != [pattern(8 * k) for k in range(1, 7)]


def test_decision_sees_the_whole_word_it_follows():
    # with every cell new on edge k + 6, the decision of edge k + 7 that the
    # next rising edge samples compares that edge's line with the new code
    analog = model_tables.analog()
    control = Control()
    loop = Loop(analog, control, T533)
    loop.run(400)
    for k in range(8, 392, 8):
        before, after = loop.cycles[k - 1], loop.cycles[k]
        if (after.logic_coarse, after.logic_fine) == (before.logic_coarse, before.logic_fine):
            continue
        word = (after.logic_coarse, after.logic_fine)
        assert (loop.cycles[k + 4].coarse, loop.cycles[k + 4].fine) != word
        assert (loop.cycles[k + 6].coarse, loop.cycles[k + 6].fine) == word
        assert loop.cycles[k + 7].decision == analog.decide(loop.cycles[k + 6].phase_error)


# ------------------------------------------------------------------------------
# Stand-ins between two fits
# ------------------------------------------------------------------------------

def test_blend_mixes_every_delay_with_its_weight_on_the_second():
    from model.analog import blend
    first = model_tables.analog()
    second = model_tables.analog(coarse_step=110e-12, offset=-4e-12, divider=400e-12)
    mixed = blend(first, second, 0.25)
    assert mixed.line_delay(2, 1) == pytest.approx(0.75 * first.line_delay(2, 1)
                                                   + 0.25 * second.line_delay(2, 1))
    assert mixed.line_delay(2, 1, edge="fall") == pytest.approx(1.02 * mixed.line_delay(2, 1))
    assert mixed.tap_bounds[3] == pytest.approx(0.75 * first.tap_bounds[3]
                                                + 0.25 * second.tap_bounds[3])
    assert mixed.divider_delay == pytest.approx(377.5e-12)
    assert mixed.detector_offset == pytest.approx(-2.5e-12)
    assert mixed.corner == "synthetic-synthetic@0.25"
    swapped = blend(second, first, 0.25)
    assert swapped.divider_delay == pytest.approx(392.5e-12)
    assert blend(first, second, 1.0).line_delay(5, 7) == pytest.approx(second.line_delay(5, 7))


def test_blend_refuses_a_weight_outside_one_or_crossed_detectors():
    from model.analog import blend
    with pytest.raises(AnalogError):
        blend(model_tables.analog(), model_tables.analog(), 1.2)
    with pytest.raises(AnalogError):
        blend(model_tables.analog(), model_tables.analog(), -0.1)
    with pytest.raises(AnalogError):
        blend(model_tables.analog(), model_tables.analog(sign=-1), 0.5)
