# ------------------------------------------------------------------------------
# test_control.py : cycle model of the control logic
# ------------------------------------------------------------------------------
import pytest

from model import control

RESET_PAIR = (control.FPC_RESET, control.FPC_RESET)

# rising edges from reset release to Search at a software code
LOADED_EDGES = 7


def taps(code):
    """TDC word whose code is `code`."""
    return (1 << (code + 1)) - 1


def start(model, q=0b111, edges=8):
    """Rising edges from reset release to the coarse load and the control
    cycle after it, which takes no decision."""
    for _ in range(edges):
        model.posedge(q, 0)


def start_loaded(model, q=0b111):
    """Rising edges from reset release to Search at a software code that
    the TDC pass accepts."""
    start(model, q=q, edges=LOADED_EDGES)
    assert model.mode == control.MODE_SEARCH and model.code_range == 0


def run(model, decisions, q=0b111):
    """One decision a control cycle, and the code after each."""
    codes = []
    for early in decisions:
        model.posedge(q, early)
        codes.append((model.coarse, model.fine))
    return codes


# ------------------------------------------------------------------------------
# Encoder and carry
# ------------------------------------------------------------------------------

def test_tdc_code_is_highest_clean_tap():
    assert control.tdc_encode(0b00000000111) == (2, 0, 0)
    assert control.tdc_encode(0b00000101111) == (4, 0, 0)
    assert control.tdc_encode(0b00001001111) == (3, 0, 0)
    assert control.tdc_encode(0b00000011011) == (4, 0, 0)
    assert control.tdc_encode(0b00000000110) == (2, 1, 0)
    assert control.tdc_encode(0b11111111111) == (9, 0, 1)


def test_carry_moves_by_fpc_both_ways():
    assert control.step_code(3, 30, 1, 4, 22) == (4, 12)
    assert control.step_code(3, 2, 0, 4, 22) == (2, 20)
    assert control.step_code(9, 30, 1, 4, 22) == (9, 31)
    assert control.step_code(0, 2, 0, 4, 22) == (0, 0)
    assert control.step_code(3, 31, 1, 1, 10) == (4, 22)


def test_carry_takes_the_field_of_its_boundary():
    # FPC_EVEN 16, FPC_ODD 19; the boundary is the lower coarse code
    fields = (16, 19)
    assert control.step_code(4, 31, 1, 1, fields) == (5, 16)
    assert control.step_code(5, 0, 0, 1, fields) == (4, 15)
    assert control.step_code(5, 31, 1, 1, fields) == (6, 13)
    assert control.step_code(6, 0, 0, 1, fields) == (5, 18)
    assert control.step_code(5, 31, 1, 1, (19, 16)) == (6, 16)
    assert control.step_code(6, 0, 0, 1, (19, 16)) == (5, 15)
    assert control.boundary_fpc(4, fields) == 16 and control.boundary_fpc(5, fields) == 19


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_start_up_sequence_from_high_preset():
    model = control.Control(preset_high=True)
    seen = []
    for edge in range(1, 12):
        model.posedge(0b111, int(2 <= edge <= 10))
        seen.append((edge, model.coarse, model.fine, model.upd, model.tdc_en, model.line_en))
    assert seen[:3] == [(1, 9, 31, 1, 0, 1), (2, 9, 31, 1, 0, 1), (3, 9, 31, 1, 0, 1)]
    assert seen[3][3:] == (0, 1, 1) and seen[5][3:] == (0, 1, 1)
    assert seen[6] == (7, 2, 0, 1, 0, 1)

    # the cycle after the coarse load ignores the decision and sends no copy
    assert seen[7] == (8, 2, 0, 0, 0, 1)
    assert [row[1:3] for row in seen[8:]] == [(2, 4), (2, 8), (2, 7)]
    assert model.coarse_pub == 2 and model.fine_pub == 7


def test_out_of_range_taps_hold_the_bound():
    low = control.Control()
    start(low, q=0)
    run(low, [1] * 5, q=0)
    assert (low.coarse, low.fine, low.underflow, low.lock, low.upd) == (0, 0, 1, 0, 0)
    assert low.mode == control.MODE_FAULT
    high = control.Control()
    start(high, q=0x7FF)
    run(high, [1] * 5, q=0x7FF)
    assert (high.coarse, high.overflow, high.underflow) == (9, 1, 0)


def test_dither_locks_after_four_reversals_and_holds_published_code():
    model = control.Control()
    start(model)
    assert (model.coarse, model.fine) == (2, 0)
    codes = run(model, [1, 1, 0] + [1, 0] * 6)
    assert codes[:4] == [(2, 4), (2, 8), (2, 7), (2, 8)]
    assert model.lock == 1 and model.mode == control.MODE_LOCKED
    assert (model.coarse_pub, model.fine_pub) == (2, 7)


def test_four_decisions_of_one_sign_drop_lock():
    model = control.Control()
    start(model)
    run(model, [1, 1, 0] + [1, 0] * 6)
    assert model.lock == 1
    run(model, [1, 1, 1])
    assert model.lock == 1
    run(model, [1])
    assert model.lock == 0 and model.mode == control.MODE_SEARCH


def test_carry_restarts_the_count_of_one_sign():
    model = control.Control.loaded(2, 29, fpc=10)
    start_loaded(model)
    run(model, [1, 0])
    assert model.lock == 1
    assert run(model, [1, 1, 1]) == [(2, 30), (2, 31), (3, 22)]
    assert run(model, [1, 1, 1]) == [(3, 23), (3, 24), (3, 25)]
    assert model.lock == 1 and model.loss == 0
    run(model, [1])
    assert model.lock == 0 and model.loss == 1


# ------------------------------------------------------------------------------
# FPC learned after a carry
# ------------------------------------------------------------------------------

def carried_up(fpc=10, coarse=2):
    """Locked at coarse/29 with FPC written in reset, then a carry up across
    the boundary above coarse."""
    model = control.Control.loaded(coarse, 29, fpc=fpc)
    start_loaded(model, q=taps(coarse))
    run(model, [1, 0])
    assert model.lock == 1
    assert run(model, [1, 1, 1])[-1] == (coarse + 1, 32 - control.boundary_fpc(coarse, fpc))
    return model


def test_carry_that_moves_too_far_raises_its_field():
    model = carried_up()
    run(model, [0, 0])
    assert model.fpc == (11, 10)
    assert model.read("fpc") == (10, 10)


def test_carry_that_moves_too_little_lowers_its_field():
    model = carried_up()
    run(model, [1])
    assert model.fpc == (10, 10)
    run(model, [1])
    assert model.fpc == (9, 10)
    run(model, [0, 0])
    assert model.fpc == (9, 10)


@pytest.mark.parametrize("after", [[0, 1, 0, 1], [1, 0, 1, 0]])
def test_carry_followed_by_decisions_of_both_signs_learns_nothing(after):
    model = carried_up()
    run(model, after)
    assert model.fpc == (10, 10) and model.lock == 1


def test_carry_down_across_an_odd_boundary_learns_fpc_odd():
    model = control.Control.loaded(2, 2, fpc=(10, 14))
    start_loaded(model)
    run(model, [1, 0])
    assert run(model, [0, 0, 0]) == [(2, 1), (2, 0), (1, 13)]
    run(model, [1, 1])
    assert model.fpc == (10, 15)
    assert run(model, [1] * 17)[-2:] == [(1, 31), (2, 32 - 15)]


def across_the_boundary(model, decisions):
    """Decisions up below coarse 3 and down from it, so the line carries
    to and fro across the boundary 2/3 while LOCK stays high."""
    fields = []
    for _ in range(decisions):
        model.posedge(0b111, int(model.coarse < 3))
        assert model.lock == 1
        fields.append(model.fpc[0])
    return fields


def test_learned_field_rises_to_the_top_and_stops():
    model = control.Control.loaded(2, 29, fpc=29)
    start_loaded(model)
    run(model, [1, 0])
    fields = across_the_boundary(model, 60)
    assert fields[-1] == 31 and fields == sorted(fields)


def test_learned_field_stays_within_its_span(monkeypatch):
    monkeypatch.setattr(control, "LEARN_SPAN", 1)
    model = control.Control.loaded(2, 29, fpc=29)
    start_loaded(model)
    run(model, [1, 0])
    assert set(across_the_boundary(model, 60)) == {29, 30}


def test_span_bounds_the_offset():
    assert control.learn_step(0, 22, False, True) == 1
    assert control.learn_step(control.LEARN_SPAN, 26, False, True) == control.LEARN_SPAN
    assert control.learn_step(-control.LEARN_SPAN, 18, True, False) == -control.LEARN_SPAN
    assert control.learn_step(0, 1, True, False) == 0
    assert control.learn_step(0, 31, False, True) == 0
    assert control.learn_step(2, 20, False, False) == 2


def test_no_learning_while_searching():
    model = control.Control.loaded(2, 29, fpc=10)
    start_loaded(model)
    assert model.lock == 0
    assert run(model, [1, 1, 1]) == [(2, 30), (2, 31), (3, 22)]
    assert model.lock == 0
    run(model, [0, 0, 1, 1, 1, 0])
    assert model.fpc == (10, 10)


def test_new_fpc_write_restarts_the_learning():
    model = carried_up()
    run(model, [0, 0])
    assert model.fpc == (11, 10)
    model.write("fpc", (12, 13))
    fields = []
    for early in (1, 0, 1, 0, 1, 0):
        model.posedge(0b111, early)
        fields.append(model.fpc)
    assert fields[-1] == (12, 13) and (13, 10) not in fields
    model.write("fpc", 10)
    for early in (1, 0, 1, 0, 1, 0):
        model.posedge(0b111, early)
    assert model.fpc == (10, 10)


def test_recalibrate_clears_the_learning():
    model = carried_up()
    run(model, [0, 0])
    assert model.fpc == (11, 10)
    model.write("recalibrate", 1)
    run(model, [1] * 4)
    assert model.mode == control.MODE_RECALIBRATE and model.fpc == (10, 10)


def test_unknown_register_field_fails():
    with pytest.raises(KeyError):
        control.Control().write("nokit", 1)
    with pytest.raises(KeyError):
        control.Control().read("nokit")


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

def locked():
    model = control.Control()
    start(model)
    run(model, [1, 1, 0] + [1, 0] * 6)
    assert model.lock == 1
    return model


def test_register_write_acts_at_third_rising_edge():
    model = locked()
    model.write("standby", 1)
    run(model, [1, 0])
    assert model.mode == control.MODE_LOCKED
    run(model, [1])
    assert model.mode == control.MODE_STANDBY


def test_standby_entry_holds_upd_low_a_cycle_before_line_en_falls():
    model = locked()
    assert model.line_en == 1
    model.write("standby", 1)
    run(model, [1, 0, 1])
    assert model.mode == control.MODE_STANDBY
    assert (model.line_en, model.upd, model.lock) == (1, 0, 0)
    run(model, [0])
    assert (model.line_en, model.upd) == (0, 0)


def test_standby_cleared_during_entry_keeps_the_line_running():
    model = locked()
    model.write("standby", 1)
    run(model, [1])
    model.write("standby", 0)
    run(model, [0])
    assert model.mode == control.MODE_LOCKED
    run(model, [1])
    assert model.mode == control.MODE_STANDBY and model.line_en == 1
    run(model, [0])
    assert model.mode == control.MODE_SEARCH and model.line_en == 1


def test_standby_holds_codes_and_relocks_at_first_reversal():
    model = locked()
    model.write("standby", 1)
    run(model, [1, 0, 1])
    held = (model.coarse, model.fine, model.coarse_pub, model.fine_pub)
    assert (model.line_en, model.upd, model.lock, model.tdc_en) == (1, 0, 0, 0)
    last = model._r.last
    run(model, [1, 1, 1, 0, 0, 0, 1])
    assert model.line_en == 0
    assert (model.coarse, model.fine, model.coarse_pub, model.fine_pub) == held
    assert model.mode == control.MODE_STANDBY and model.loss == 0

    model.write("standby", 0)
    run(model, [1, 1])
    assert model.mode == control.MODE_STANDBY
    run(model, [1])
    assert model.mode == control.MODE_SEARCH and model.line_en == 1
    assert (model.coarse, model.fine) == held[:2]
    run(model, [1 - last])
    assert model.lock == 1 and model.mode == control.MODE_LOCKED


def test_standby_exit_without_reversal_needs_full_count():
    model = locked()
    model.write("standby", 1)
    run(model, [1, 0, 1])
    last = model._r.last
    model.write("standby", 0)
    run(model, [last] * 3)
    run(model, [last] * 4 + [1 - last, last, 1 - last])
    assert model.lock == 0
    run(model, [last])
    assert model.lock == 1


def test_fault_held_until_recalibrate():
    model = control.Control()
    start(model, q=0)
    run(model, [1] * 6, q=0)
    assert model.mode == control.MODE_FAULT and model.underflow == 1
    model.write("standby", 1)
    run(model, [1] * 4, q=0)
    assert model.mode == control.MODE_FAULT
    model.write("standby", 0)
    model.write("recalibrate", 1)
    assert model.read("recalibrate") == 0
    run(model, [1, 1], q=0b111)
    assert model.mode == control.MODE_FAULT
    run(model, [1], q=0b111)
    assert model.mode == control.MODE_RECALIBRATE and model.underflow == 0
    assert (model.coarse, model.fine, model.upd, model.line_en) == (0, 0, 1, 1)
    run(model, [1], q=0b111)
    assert model.mode == control.MODE_RECALIBRATE
    run(model, [1], q=0b111)
    assert model.mode == control.MODE_CALIBRATE and model.tdc_en == 1
    codes = run(model, [1, 1, 1], q=0b111)
    assert codes[-1] == (2, 0) and model.mode == control.MODE_SEARCH


def load(model, coarse, fine):
    return model.write_register(control.CODE, 1 << 15 | fine << 8 | coarse)


def test_start_in_lock_holds_the_load_code_through_the_tdc_pass():
    model = control.Control()
    load(model, 3, 17)
    assert model.read("code_load") == 1 and model.read("load_fine") == 17
    assert (model.coarse, model.fine, model.coarse_pub, model.fine_pub) == (3, 17, 3, 17)
    seen = []
    for _ in range(LOADED_EDGES):
        model.posedge(taps(3), 1)
        seen.append((model.coarse, model.fine, model.upd, model.tdc_en, model.mode))
    preset = [(3, 17, 1, 0, control.MODE_PRESET)] * 3
    calibrate = [(3, 17, 0, 1, control.MODE_CALIBRATE)] * 3
    assert seen == preset + calibrate + [(3, 17, 1, 0, control.MODE_SEARCH)]
    assert (model.underflow, model.overflow, model.code_range) == (0, 0, 0)
    assert run(model, [1, 0], q=taps(3)) == [(3, 18), (3, 17)]
    assert model.lock == 1 and model.mode == control.MODE_LOCKED


def test_start_in_lock_from_high_preset_and_clamped_coarse():
    model = control.Control(preset_high=True)
    load(model, 15, 4)
    assert (model.coarse, model.fine) == (9, 4)
    start_loaded(model, q=taps(8))
    assert (model.coarse, model.fine, model.mode) == (9, 4, control.MODE_SEARCH)


def test_start_in_lock_steps_by_one_and_locks_at_first_reversal():
    model = control.Control.loaded(2, 30, fpc=10)
    start_loaded(model)
    assert run(model, [1, 1, 1]) == [(2, 31), (3, 22), (3, 23)]
    assert model.lock == 0
    assert run(model, [0]) == [(3, 22)]
    assert model.lock == 1


# ------------------------------------------------------------------------------
# Harmonic guard of the code load
# ------------------------------------------------------------------------------

def guarded(coarse, fine, tdc_code, preset_high=False):
    """Search reached from a software code with the TDC at tdc_code; the
    modes of every edge and the code of the last."""
    model = control.Control(preset_high)
    load(model, coarse, fine)
    modes = []
    for _ in range(LOADED_EDGES):
        model.posedge(taps(tdc_code), 1)
        modes.append(model.mode)
    return model, modes


def test_far_load_searches_from_the_tdc_code_and_flags_it():
    model, modes = guarded(15, 31, 2)
    assert modes == [control.MODE_PRESET] * 3 + [control.MODE_CALIBRATE] * 3 + [
        control.MODE_SEARCH]
    assert (model.coarse, model.fine, model.code_range, model.upd) == (2, 0, 1, 1)

    # the TDC word is followed by a control cycle without a decision, and
    # the search starts in steps of four with the full reversal count
    assert run(model, [0, 1, 1]) == [(2, 0), (2, 4), (2, 8)]
    run(model, [0, 1, 0])
    assert model.lock == 0
    run(model, [1, 0, 1])
    assert model.read("code_range") == 1


@pytest.mark.parametrize("coarse, fine, tdc_code, far", [
    (0, 17, 2, True), (2, 17, 0, True), (1, 31, 2, False), (2, 31, 2, False), (4, 0, 2, True),
    (2, 17, 4, True), (3, 0, 2, False), (3, 9, 2, False), (3, 10, 2, True), (3, 31, 2, True),
    (9, 9, 8, False), (9, 10, 8, True), (15, 9, 8, False), (15, 0, 7, True)])
def test_guard_takes_a_load_within_its_window(coarse, fine, tdc_code, far):
    # the reset FPC of 22 sets the fine bound one step above the TDC code at 9
    model, _ = guarded(coarse, fine, tdc_code)
    above = control.boundary_fpc(tdc_code, control.in_use(model._r))
    assert above == control.FPC_RESET
    assert control.load_far(min(coarse, control.COARSE_MAX), fine, tdc_code, above) == far
    expected = (tdc_code, 0) if far else (min(coarse, control.COARSE_MAX), fine)
    assert (model.coarse, model.fine, model.code_range) == expected + (int(far),)
    assert model.mode == control.MODE_SEARCH and model._r.geared == int(not far)


@pytest.mark.parametrize("even, odd, tdc_code, bound", [(10, 20, 2, 21), (10, 20, 3, 11),
                                                        (20, 10, 2, 11), (20, 10, 3, 21)])
def test_guard_bound_takes_the_field_above_the_tdc_code(even, odd, tdc_code, bound):
    assert not control.load_far(tdc_code + 1, bound, tdc_code, control.boundary_fpc(tdc_code, (even, odd)))
    assert control.load_far(tdc_code + 1, bound + 1, tdc_code, control.boundary_fpc(tdc_code, (even, odd)))


def test_guard_leaves_the_range_faults_to_the_tdc():
    model = control.Control()
    load(model, 2, 5)
    start(model, q=0, edges=LOADED_EDGES)
    assert (model.mode, model.underflow, model.code_range) == (control.MODE_FAULT, 1, 0)
    assert (model.coarse, model.fine) == (0, 0)


def test_next_pass_clears_the_range_flag():
    model, _ = guarded(0, 0, 3)
    assert model.code_range == 1
    model.write("code_load", 0)
    model.write("recalibrate", 1)
    run(model, [1] * 3, q=taps(3))
    assert model.mode == control.MODE_RECALIBRATE and model.code_range == 0
    run(model, [1] * 5, q=taps(3))
    assert (model.mode, model.coarse, model.code_range) == (control.MODE_SEARCH, 3, 0)


def test_far_load_from_the_high_preset_is_flagged():
    model, _ = guarded(15, 31, 3, preset_high=True)
    assert (model.coarse, model.fine, model.code_range) == (3, 0, 1)


def test_reset_keeps_the_registers():
    model = control.Control.loaded(4, 9, fpc=12)
    start_loaded(model, q=taps(4))
    run(model, [1, 0, 1, 1], q=taps(4))
    model.reset()
    assert (model.coarse, model.fine, model.mode) == (4, 9, control.MODE_PRESET)
    assert model.read("fpc") == (12, 12) and model.read("code_load") == 1
    start_loaded(model, q=taps(4))
    assert (model.coarse, model.fine, model.mode) == (4, 9, control.MODE_SEARCH)
    assert model.fpc == (12, 12)


def test_code_written_in_search_waits_for_recalibrate():
    model = locked()
    held = (model.coarse, model.fine)
    load(model, 5, 11)
    assert (model.coarse, model.fine) == held
    run(model, [1, 0])
    assert model.coarse == 2
    model.write("recalibrate", 1)
    run(model, [1, 1, 1], q=taps(5))
    assert model.mode == control.MODE_RECALIBRATE
    assert (model.coarse, model.fine, model.upd) == (5, 11, 1)
    run(model, [1, 1, 1, 1, 1], q=taps(5))
    assert (model.coarse, model.fine, model.mode) == (5, 11, control.MODE_SEARCH)
    assert model.tdc_en == 0 and model.code_range == 0


def test_code_cleared_restores_the_tdc_pass():
    model = control.Control()
    load(model, 5, 11)
    model.write("code_load", 0)
    assert (model.coarse, model.fine) == (0, 0)
    start(model, q=0b11111)
    assert (model.coarse, model.fine, model.mode) == (4, 0, control.MODE_SEARCH)


def test_loss_is_sticky_until_written_one():
    model = locked()
    run(model, [1] * 4)
    assert (model.lock, model.loss) == (0, 1)
    run(model, [1, 0] * 6)
    assert (model.lock, model.loss) == (1, 1)
    assert model.read("loss") == 1
    model.write("loss", 1)
    run(model, [1, 0])
    assert model.loss == 1
    run(model, [1])
    assert model.loss == 0
    run(model, [0, 1, 0])
    assert model.read("loss") == 0


def test_enable_low_turns_logic_off_and_high_restarts():
    model = locked()
    model.write("enable", 0)
    run(model, [1, 1, 1])
    assert model.mode == control.MODE_OFF and model.line_en == 1
    assert (model.coarse, model.fine, model.upd) == (0, 0, 1)
    model.write("enable", 1)
    run(model, [1, 1])
    assert model.mode == control.MODE_OFF
    run(model, [1])
    assert model.mode == control.MODE_PRESET and model.line_en == 1
    run(model, [1])
    assert model.mode == control.MODE_CALIBRATE and model.tdc_en == 1


def test_fpc_write_reaches_the_carry():
    model = control.Control()
    model.write("fpc", 10)
    assert model.read("fpc") == (10, 10) and model.read("busy") == 1
    model.posedge(0, 0)
    model.posedge(0, 0)
    assert model.fpc == RESET_PAIR
    for _ in range(3):
        model.posedge(0, 0)
    assert model.fpc == (10, 10) and model.read("busy") == 0


def test_fpc_fields_cross_together():
    model = control.Control()
    model.write_register(control.FPC, 16 | 19 << 8)
    assert model.read_register(control.FPC) == (16 | 19 << 8, False)
    assert (model.read("fpc_even"), model.read("fpc_odd")) == (16, 19)
    for _ in range(5):
        model.posedge(0, 0)
    assert (model.fpc_even, model.fpc_odd) == (16, 19)

    # a field written alone keeps the other, and crosses as a new word
    model.write("fpc_odd", 21)
    assert model.read("fpc") == (16, 21) and model.read("busy") == 1
    for _ in range(5):
        model.posedge(0, 0)
    assert model.fpc == (16, 21) and model.read("busy") == 0
    assert control.fpc_word((16, 21)) == 16 | 21 << 8 and control.fpc_word(22) == 22 | 22 << 8


def test_fpc_odd_of_zero_takes_fpc_even():
    assert control.fpc_in_use(16, 0) == (16, 16)
    assert control.fpc_in_use(16, 19) == (16, 19)
    assert control.fpc_in_use(0, 19) == (0, 19)

    # one value in the older format: the register reads as written, and
    # carries at both parities take it
    model = control.Control()
    model.write_register(control.FPC, 16)
    assert model.read("fpc") == (16, 0)
    for _ in range(5):
        model.posedge(0, 0)
    assert model.fpc == (16, 16) and model.read("busy") == 0
    assert control.step_code(5, 31, 1, 1, model.fpc) == (6, 16)
    assert control.step_code(6, 0, 0, 1, model.fpc) == (5, 15)

    # FPC_ODD written back to 0 crosses as FPC_EVEN, and a zero that
    # changes nothing in use sends no word
    model.write("fpc_odd", 19)
    for _ in range(5):
        model.posedge(0, 0)
    assert model.fpc == (16, 19)
    model.write("fpc_odd", 0)
    assert model.read("busy") == 1
    for _ in range(5):
        model.posedge(0, 0)
    assert model.fpc == (16, 16) and model.read("fpc") == (16, 0)
    model.write("fpc_odd", 16)
    assert model.read("busy") == 0 and model.fpc == (16, 16)


def test_fpc_even_of_zero_is_used_as_written():
    model = control.Control()
    model.write_register(control.FPC, 0)
    for _ in range(5):
        model.posedge(0, 0)
    assert model.fpc == (0, 0) and model.read("fpc") == (0, 0)
    assert control.step_code(4, 31, 1, 1, model.fpc) == (5, 31)
    assert control.step_code(5, 0, 0, 1, model.fpc) == (4, 0)


def test_start_in_lock_carries_with_the_field_of_the_boundary():
    model = control.Control.loaded(3, 30, fpc=(10, 14))
    start_loaded(model, q=taps(3))
    assert run(model, [1, 1, 0, 0]) == [(3, 31), (4, 18), (4, 17), (4, 16)]
    model = control.Control.loaded(4, 1, fpc=(10, 14))
    start_loaded(model, q=taps(4))
    assert run(model, [0, 0, 1]) == [(4, 0), (3, 13), (3, 14)]


def test_status_reads_lag_the_outputs():
    model = locked()
    assert model.read("lock") == 1 and model.read("mode") == control.MODE_LOCKED
    assert (model.read("coarse"), model.read("fine_pub")) == (2, 7)
    run(model, [1] * 4)
    assert model.lock == 0 and model.read("lock") == 1
    run(model, [0, 1, 0])
    assert model.read("lock") == 0 and model.read("loss") == 1


def test_no_clock_at_the_nineteenth_pclk_edge_masks_lock():
    model = locked()
    model.idle(18)
    assert model.read("no_clock") == 0 and model.read("lock") == 1
    model.idle(1)
    assert model.read("no_clock") == 1 and model.read("lock") == 0
    model.posedge(0b111, 0)
    assert model.read("no_clock") == 0
    assert control.NO_CLOCK_EDGES == 19


def test_no_clock_from_reset_release_without_an_edge():
    model = control.Control()
    model.idle(17)
    assert model.read("no_clock") == 0
    model.idle(1)
    assert model.read("no_clock") == 1


@pytest.mark.parametrize("edges, limit", [(0, 18), (1, 21), (2, 18)])
def test_no_clock_after_a_bus_reset_waits_for_the_beat(edges, limit):
    model = control.Control()
    start(model, edges=edges)
    model.bus_reset()
    model.idle(limit - 1)
    assert model.read("no_clock") == 0
    model.idle(1)
    assert model.read("no_clock") == 1


def test_bus_errors():
    model = control.Control()
    assert model.write_register(control.LIVE, 1) is True
    assert model.write_register(control.PUB, 1) is True
    assert model.write_register(0x1C, 1) is True
    assert model.write_register(0x02, 1) is True
    assert model.read_register(0x1C) == (0, True)
    assert model.write_register(control.CTRL, 0b111) is False
    assert model.read_register(control.CTRL) == (0b011, False)
    assert model.read_register(control.CODE) == (0, False)
    with pytest.raises(KeyError):
        model.write("coarse", 1)


def test_code_written_in_two_words_before_release_loads():
    model = control.Control()
    model.write("load_coarse", 3)
    model.write("code_load", 1)
    start_loaded(model)
    assert (model.coarse, model.fine, model.mode) == (3, 0, control.MODE_SEARCH)


# ------------------------------------------------------------------------------
# Bus reset and ENABLE through rst_n
# ------------------------------------------------------------------------------

def test_bus_reset_after_recalibrate_gives_no_second_command():
    model = locked()
    model.write("fpc", 19)
    run(model, [1, 0] * 3)
    model.write("recalibrate", 1)
    modes = []
    for _ in range(8):
        run(model, [1])
        modes.append(model.mode)
    assert control.MODE_RECALIBRATE in modes and control.MODE_CALIBRATE in modes
    run(model, [1, 1, 0] + [1, 0] * 6)
    assert model.lock == 1 and model.fpc == (19, 19)
    model.bus_reset()
    assert model.fpc == RESET_PAIR and model.read("fpc") == RESET_PAIR
    model.write("fpc", 19)
    modes = set()
    for _ in range(8):
        run(model, [1, 0])
        modes.add(model.mode)
    assert modes == {control.MODE_LOCKED}
    assert model.fpc == (19, 19) and model.read("busy") == 0


def test_bus_reset_returns_fpc_in_use_to_the_register():
    model = locked()
    for value in ((19, 17), (18, 20)):
        model.write("fpc", value)
        run(model, [1, 0] * 3)
    assert model.fpc == (18, 20)
    model.bus_reset()
    run(model, [1, 0] * 4)
    assert (model.fpc, model.read("fpc"), model.lock) == (RESET_PAIR, RESET_PAIR, 1)
    assert model.read("enable") == 1 and model.read("busy") == 0


def test_crossing_waits_two_edges_after_bus_reset():
    model = locked()
    model.bus_reset()
    model.write("fpc", (9, 11))
    fpc = []
    for early in (1, 0, 1, 0, 1):
        run(model, [early])
        fpc.append(model.fpc)
    assert fpc == [RESET_PAIR] * 4 + [(9, 11)]


def test_decision_acts_at_the_edge_that_samples_it():
    model = control.Control.loaded(3, 17)
    start_loaded(model, q=taps(3))
    assert model.mode == control.MODE_SEARCH and (model.coarse, model.fine) == (3, 17)
    model.posedge(0, 1)
    assert (model.coarse, model.fine, model.upd) == (3, 18, 1)
    assert (model.c, model.f) == (0b111, (1 << 18) - 1)
    model.posedge(0, 0)
    assert (model.coarse, model.fine) == (3, 17) and model.lock == 1
    assert not hasattr(model, "negedge")


def test_reset_with_enable_low_stays_off():
    model = locked()
    model.write("enable", 0)
    run(model, [1, 1, 1])
    assert model.mode == control.MODE_OFF
    model.reset()
    seen = []
    for _ in range(8):
        model.posedge(0b111, 1)
        seen.append((model.mode, model.tdc_en, model.line_en))
    assert seen[:2] == [(control.MODE_PRESET, 0, 1)] * 2
    assert seen[2:] == [(control.MODE_OFF, 0, 1)] * 6


def test_reset_with_enable_high_keeps_the_start_timeline():
    model = locked()
    model.reset()
    modes = []
    for _ in range(7):
        model.posedge(0b111, 1)
        modes.append(model.mode)
    assert modes == [control.MODE_PRESET] * 3 + [control.MODE_CALIBRATE] * 3 + [control.MODE_SEARCH]
