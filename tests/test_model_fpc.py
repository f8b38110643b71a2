# ------------------------------------------------------------------------------
# test_model_fpc.py : FPC rule and carry jumps
# ------------------------------------------------------------------------------
import json

import pytest

from model import fpc
from tests import model_tables


def test_jumps_known_answer():
    # coarse step of the line 400 ps, fine step 18 ps
    analog = model_tables.analog()
    up, down = fpc.jumps(analog, 1, 22)
    assert up == pytest.approx(22 / 18)
    assert down == pytest.approx(-22 / 18)
    up, down = fpc.jumps(analog, 1, 11)
    # 1/31 to 2/21 moves 400 - 10 * 18 ps, 2/0 to 1/10 moves -(400 - 21 * 18) ps
    assert up == pytest.approx(220 / 18)
    assert down == pytest.approx(-22 / 18 - 11)


def test_jumps_outside_the_range_fail():
    analog = model_tables.analog()
    with pytest.raises(fpc.FpcError):
        fpc.jumps(analog, 9, 22)
    with pytest.raises(fpc.FpcError):
        fpc.jumps(analog, 1, 0)
    with pytest.raises(fpc.FpcError):
        fpc.jumps(analog, 1, 32)


def test_best_fpc_keeps_the_carry_small():
    # 22 units leave carries of +-1.22 steps, 23 units carries of +-0.22 steps
    analog = model_tables.analog()
    assert fpc.best_fpc([analog], [1]) == 23
    assert fpc.worst_jump(analog, 1, 22) == pytest.approx(1.2222, rel=1e-3)
    assert fpc.worst_jump(analog, 1, 23) == pytest.approx(0.2222, rel=1e-3)
    assert fpc.mismatch(analog, 1, 22) == pytest.approx(0.2222, rel=1e-3)
    assert fpc.mismatch(analog, 1, 23) == pytest.approx(0.7778, rel=1e-3)
    # a 300 ps coarse step is 16.7 units of 18 ps: 17 units leave +0.67 steps
    # and 18 units -0.33
    assert fpc.best_fpc([model_tables.analog(coarse_step=75e-12)], [1]) == 18


def alternating():
    """Coarse steps of 420 ps above even codes and 380 ps above odd ones."""
    analog = model_tables.analog()
    line = analog.rise.copy()
    for coarse in range(10):
        line[coarse] += 4 * 5e-12 * (1 if coarse % 2 else 0)
    analog.rise = line
    return analog


def test_best_fpc_spreads_an_alternating_step():
    # 22 units leave worst moves of 2.33 steps above coarse 0 and 0.11 above
    # coarse 1, 23 units 1.33 and 0.89
    analog = alternating()
    assert fpc.worst_jump(analog, 0, 22) == pytest.approx(42 / 18)
    assert fpc.worst_jump(analog, 1, 22) == pytest.approx(2 / 18)
    assert fpc.worst_jump(analog, 0, 23) == pytest.approx(24 / 18)
    assert fpc.worst_jump(analog, 1, 23) == pytest.approx(16 / 18)
    assert fpc.best_fpc([analog, analog], [0, 1]) == 23


def test_best_pair_matches_each_parity():
    # 420 ps is 23.3 units of 18 ps and 380 ps 21.1: 24 units leave moves of
    # 0.33 steps above the even codes and 22 units 0.11 above the odd ones,
    # where the single best FPC of 23 leaves 1.33
    analog = alternating()
    assert fpc.best_pair([(analog, 0), (analog, 1)]) == (24, 22)
    assert fpc.best_pair([(analog, 1), (analog, 2)]) == (24, 22)
    assert fpc.worst_jump(analog, 0, 24) == pytest.approx(6 / 18)
    assert fpc.worst_jump(analog, 1, 22) == pytest.approx(2 / 18)
    assert fpc.best_fpc([analog, analog], [0, 1]) == 23
    with pytest.raises(fpc.FpcError):
        fpc.best_pair([(analog, 0), (analog, 2)])


def test_rule_pair_at_a_period():
    analog = alternating()
    assert fpc.rule_pair([analog], 1 / 533e6) == (24, 22)
    assert fpc.rule_pair([analog], 1.0e-9) is None

    # steps of 400 ps at every code want 23 units in both fields
    assert fpc.rule_pair([model_tables.analog()], 1 / 533e6) == (23, 23)


def test_parity_boundaries_reach_past_the_end_of_the_line():
    analog = model_tables.analog()
    assert fpc.parity_boundaries(analog, 1 / 533e6) == {0: [2], 1: [1]}
    assert fpc.parity_boundaries(analog, 1.2e-9) == {0: [0], 1: [1]}
    assert fpc.parity_boundaries(analog, 1.0e-9) == {}


def test_best_fpc_serves_the_worse_model_in_either_order():
    wide = model_tables.analog(coarse_step=110e-12)
    narrow = model_tables.analog(coarse_step=90e-12)
    first = fpc.best_fpc([wide, narrow], [1, 1])
    second = fpc.best_fpc([narrow, wide], [1, 1])
    assert first == second
    assert fpc.best_fpc([wide], [1]) > first > fpc.best_fpc([narrow], [1])


def test_tdc_code_and_boundaries():
    analog = model_tables.analog()
    assert fpc.tdc_code(analog, 1 / 533e6) == 2
    assert fpc.tdc_code(analog, 1 / 400e6) == 3
    assert fpc.tdc_code(analog, 1.0e-9) is None
    assert fpc.boundaries(analog, 1 / 533e6) == [1, 2]
    assert fpc.boundaries(analog, 1 / 400e6) == [2, 3]
    assert fpc.boundaries(analog, 1.0e-9) == []


def test_table_and_lookup(tmp_path):
    narrow = model_tables.analog(coarse_step=90e-12)
    rows = fpc.build_table([model_tables.analog(), narrow])
    assert rows
    assert all(row[1] <= row[2] for row in rows)
    assert {row[0] for row in rows} <= set(range(10))
    path = tmp_path / "fpc_table.json"
    fpc.write_table(rows, ["a", "b"], path)
    again = fpc.load_table(path)
    assert again == rows
    assert json.loads(path.read_text())["columns"] == fpc.COLUMNS
    code, low, high, even, odd = rows[0]
    assert fpc.fpc(code, (low + high) / 2 * 1e6, again) == (even, odd)
    assert fpc.fpc(code, (low - 50) * 1e6, again) == (even, odd)
    assert fpc.fpc(99, 500e6, again) == fpc.FPC_DEFAULT


def test_table_of_an_alternating_step_has_unequal_fields():
    rows = fpc.build_table([alternating()])
    assert rows and all(row[3:] == (24, 22) for row in rows if 1 <= row[0] <= 7)


def test_lookup_picks_the_band_of_the_frequency():
    rows = [(3, 400, 450, 20, 17), (3, 451, 533, 24, 19)]
    assert fpc.fpc(3, 420e6, rows) == (20, 17)
    assert fpc.fpc(3, 500e6, rows) == (24, 19)
    assert fpc.fpc(3, 600e6, rows) == (24, 19)
    assert fpc.fpc(3, 300e6, rows) == (20, 17)


def test_lookup_between_two_bands_interpolates_each_field():
    # a gap of 100 MHz: a quarter of the way gives a quarter of each move
    rows = [(3, 300, 400, 16, 24), (3, 500, 533, 24, 16), (4, 300, 533, 30, 30)]
    assert fpc.fpc(3, 425e6, rows) == (18, 22)
    assert fpc.fpc(3, 475e6, rows) == (22, 18)
    assert fpc.fpc(3, 450e6, rows) == (20, 20)
    assert fpc.fpc(3, 400.5e6, rows) == (16, 24)
    assert fpc.fpc(3, 499.5e6, rows) == (24, 16)
    # rows out of order give the same answer, and another code never enters
    assert fpc.fpc(3, 425e6, list(reversed(rows))) == (18, 22)


@pytest.mark.parametrize("text", ["", "{}", json.dumps({"rows": [[1, 2, 3]]}),
                                  json.dumps({"rows": [["a", 1, 2, 3, 4]]}),
                                  json.dumps({"rows": [[1, 400, 533, 22]]}),
                                  json.dumps({"rows": [[1, 400, 533, 22, 0]]}),
                                  json.dumps({"rows": [[1, 400, 533, 32, 22]]}),
                                  json.dumps({"rows": []})])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "fpc_table.json"
    path.write_text(text)
    with pytest.raises(fpc.FpcError):
        fpc.load_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(fpc.FpcError):
        fpc.load_table(tmp_path / "none.json")
