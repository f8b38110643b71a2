# ------------------------------------------------------------------------------
# test_tworun.py : settling run and transistor cycle figures
# ------------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop
from sim import tworun
from tests import model_tables

VDD = 1.8
T = 1.0 / 533e6


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, units, moved", [
    ((3, 10), 2, (3, 12)), ((3, 10), -2, (3, 8)),
    ((3, 30), 2, (4, 10)), ((3, 1), -2, (2, 21)),
    ((9, 31), 2, (9, 31)), ((0, 0), -2, (0, 0)),
])
def test_offset_code_carries_as_the_logic(code, units, moved):
    assert tworun.offset_code(*code, units) == moved


def test_offset_code_carries_with_the_written_fpc():
    assert tworun.offset_code(5, 0, -2, 17) == (4, 15)
    assert tworun.offset_code(4, 30, 2, 17) == (5, 15)
    assert tworun.offset_code(5, 0, -2) == (4, 20)
    with pytest.raises(tworun.MeasureError):
        tworun.offset_code(5, 0, -2, 32)


def test_offset_code_takes_the_field_of_the_boundary():
    # FPC_EVEN 16, FPC_ODD 19: 4/30 up and 5/0 down cross the even boundary
    # above coarse 4, 5/30 up and 6/0 down the odd one above coarse 5
    fields = [16, 19]
    assert tworun.offset_code(4, 30, 2, fields) == (5, 16)
    assert tworun.offset_code(5, 0, -2, fields) == (4, 14)
    assert tworun.offset_code(5, 30, 2, fields) == (6, 13)
    assert tworun.offset_code(6, 0, -2, fields) == (5, 17)
    assert tworun.offset_code(5, 0, -2, (19, 16)) == (4, 17)
    with pytest.raises(tworun.MeasureError):
        tworun.offset_code(5, 0, -2, [16, 32])
    with pytest.raises(tworun.MeasureError):
        tworun.offset_code(5, 0, -2, [16, 19, 20])


@pytest.mark.parametrize("code", [(10, 0), (0, 32), (-1, 3), (2.0, 3), (True, 3)])
def test_offset_code_outside_line_fails(code):
    with pytest.raises(tworun.MeasureError):
        tworun.offset_code(*code, 1)


def test_code_bits_order():
    bits = loop.code_bits(2, 3)
    assert len(bits) == 40
    assert bits[:9] == [1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert bits[9:13] == [1, 1, 1, 0] and sum(bits[9:]) == 3


# ------------------------------------------------------------------------------
# Settling results
# ------------------------------------------------------------------------------

SETTLED = {"tdc_code": 3, "lock_cycles": 16, "drops": 0, "underflow": 0, "overflow": 0,
           "coarse_pub": 3, "low_coarse": 3, "low_fine": 5, "high_coarse": 3, "high_fine": 6}


def test_settled_run_counts():
    assert tworun.settled(SETTLED) == 1
    assert tworun.dither_codes(SETTLED) == ((3, 5), (3, 6))
    assert tworun.tdc_miss(SETTLED) == 0


@pytest.mark.parametrize("change", [{"drops": 1}, {"lock_cycles": -1}, {"underflow": 1},
                                    {"overflow": 1}])
def test_unsettled_runs(change):
    assert tworun.settled({**SETTLED, **change}) == 0


@pytest.mark.parametrize("tdc_code, pub, miss", [(3, 5, 2), (5, 3, 2), (4, 3, 1)])
def test_tdc_miss_both_signs(tdc_code, pub, miss):
    assert tworun.tdc_miss({**SETTLED, "tdc_code": tdc_code, "coarse_pub": pub}) == miss


@pytest.mark.parametrize("function", [tworun.settled, tworun.dither_codes, tworun.tdc_miss])
def test_missing_settling_fields_fail(function):
    with pytest.raises(tworun.MeasureError):
        function({"lock_cycles": 3})


def test_no_held_code_fails():
    with pytest.raises(tworun.MeasureError, match="held no code"):
        tworun.dither_codes({**SETTLED, "low_coarse": -1})


# ------------------------------------------------------------------------------
# Transistor cycles
# ------------------------------------------------------------------------------

def clock(time, delay):
    phase = np.mod(time - delay, T)
    level = np.clip(phase / 50e-12, 0, 1) - np.clip((phase - T / 2) / 50e-12, 0, 1)
    return VDD * level * (time >= delay)


@pytest.mark.parametrize("held, expected", [(1, 1.0), (2, 2.0)])
def test_first_edge_counts_periods(held, expected):
    clk0 = 0.3e-9 + T * np.arange(10)
    clk360 = 0.3e-9 + held * T + 5e-12 + T * np.arange(10 - held)
    assert tworun.first_edge_periods(clk0, clk360, T) == pytest.approx(expected, abs=0.01)


def test_first_edge_without_output_fails():
    with pytest.raises(tworun.MeasureError):
        tworun.first_edge_periods([0.3e-9], [], T)
    with pytest.raises(tworun.MeasureError):
        tworun.first_edge_periods([0.3e-9], [0.1e-9], T)


@pytest.mark.parametrize("error, bit", [(-20e-12, 1), (25e-12, 0)])
def test_decisions_known_sign(error, bit):
    time = np.arange(0, 12 * T, 2e-12)
    ref = clock(time, 0.3e-9)
    fb = clock(time, 0.3e-9 + T + error)
    early = VDD * bit * np.ones_like(time)
    dts, bits = tworun.decisions(time, ref, fb, early, VDD, T)
    assert dts.size >= 8
    assert np.allclose(dts, error, atol=2e-12)
    assert set(bits) == {bit}


def test_decisions_without_line_edge_fail():
    time = np.arange(0, 12 * T, 2e-12)
    with pytest.raises(tworun.MeasureError):
        tworun.decisions(time, clock(time, 0.3e-9), 0 * time, 0 * time, VDD, T)


def test_judge_counts_each_sign():
    dts = np.array([-30e-12, -12e-12, -4e-12, 3e-12, 15e-12])
    bits = np.array([1, 1, 0, 1, 0])
    assert tworun.judge_decisions(dts, bits) == (0, 2, 1)
    assert tworun.judge_decisions(dts[::-1], bits[::-1]) == (0, 2, 1)


def test_judge_finds_wrong_sign_either_way():
    assert tworun.judge_decisions(np.array([-30e-12, 15e-12]), np.array([0, 0]))[0] == 1
    assert tworun.judge_decisions(np.array([15e-12, -30e-12]), np.array([1, 1]))[0] == 1


@pytest.mark.parametrize("dts, bits", [([], []), ([1e-12], [0, 1]), ([1e-12], [2])])
def test_judge_garbled_fails(dts, bits):
    with pytest.raises(tworun.MeasureError):
        tworun.judge_decisions(np.array(dts), np.array(bits))


# ------------------------------------------------------------------------------
# Settling runs of dll_logic around a model
# ------------------------------------------------------------------------------

def settle(tmp_path, frequency=loop.FREQUENCY, **changes):
    # the synthetic line is 1840 ps + 18 ps a fine unit at coarse 2, so the
    # period of 1876.2 ps lies between fine 2 and 3 with no offset
    path = tmp_path / "analog.json"
    model_tables.analog(**changes).to_json(path)
    return loop.settle(SimpleNamespace(folder=tmp_path), path, frequency)


def test_settling_runs_lock_on_the_model(tmp_path, monkeypatch):
    # as under the loop bench, whose path holds benches/ ahead of the project
    monkeypatch.syspath_prepend(str(loop.spice.ROOT / "benches"))
    results = settle(tmp_path, offset=0.0)
    for preset in ("low", "high"):
        result = results[preset]
        assert tworun.settled(result) == 1
        assert result["tdc_code"] == 2 and tworun.tdc_miss(result) == 0
        assert tworun.dither_codes(result) == ((2, 2), (2, 3))
        assert result["mismatches"] == 0
        assert 8 * result["lock_cycles"] < 512


@pytest.mark.parametrize("offset, low", [(-30e-12, (2, 0)), (30e-12, (2, 3))])
def test_settling_offset_moves_the_lock(tmp_path, offset, low):
    # An offset of -30 ps reads CLK360 early only when it leads by 30 ps, so
    # the line settles about 30 ps short of the period, and +30 ps long.
    result = settle(tmp_path, offset=offset)["low"]
    assert tworun.settled(result) == 1
    assert tworun.dither_codes(result)[0] == low


def test_settling_runs_take_the_bench_frequency(tmp_path):
    # 2047.1 ps lies between fine 11 and 12 of the synthetic line
    result = settle(tmp_path, frequency=488.5e6, offset=0.0)["low"]
    assert tworun.settled(result) == 1
    assert tworun.dither_codes(result) == ((2, 11), (2, 12))


def test_settling_run_without_a_frequency_fails(tmp_path):
    path = tmp_path / "analog.json"
    model_tables.analog(offset=0.0).to_json(path)
    simulator = loop.logic_run.build(tmp_path)
    record = loop.logic_run.run(tmp_path, simulator, ["settle"], path, {"LOGIC_SETTLE": "low"})[0]
    assert record["failures"]


def test_settling_run_without_a_model_fails(tmp_path):
    with pytest.raises(loop.spice.SimError):
        loop.settle(SimpleNamespace(folder=tmp_path), tmp_path / "missing.json")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def where_at(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return SimpleNamespace(name="tt", vdd=VDD, temp=27.0, header=header, netlist=header,
                           folder=tmp_path)


def test_preset_state_follows_the_code():
    windows, *lines = loop.preset_state(loop.code_bits(1, 2), VDD)
    assert len(lines) == 40
    assert f"v(xcore.xreg.xbit0.mq)={VDD}" in lines[0]
    assert "v(xcore.xreg.xbit1.mq)=0.0" in lines[1]
    assert f"v(xcore.xreg.xbit10.s24b)=0.0" in lines[10] and f"v(xcore.b10)={VDD}" in lines[10]
    assert f"v(xcore.xreg.xbit11.s13b)={VDD}" in lines[11] and "v(xcore.a11)=0.0" in lines[11]


def test_preset_state_starts_every_window_shut():
    windows = loop.preset_state(loop.code_bits(4, 16), VDD)[0].split()
    assert set(windows) == {".ic", "v(xcore.xreg.m)=0", f"v(xcore.xreg.mb)={VDD}",
                            "v(xcore.xreg.g13)=0", f"v(xcore.xreg.g13b)={VDD}",
                            "v(xcore.xreg.g24)=0", f"v(xcore.xreg.g24b)={VDD}"}


def test_cycle_deck_holds_the_code(tmp_path):
    text = loop.cycle_deck(where_at(tmp_path), 3, 5)
    assert f"vcode2 code_source2 0 {VDD}" in text and "vcode3 code_source3 0 0.0" in text
    assert f"vcode13 code_source13 0 {VDD}" in text and "vcode14 code_source14 0 0.0" in text
    assert f"vupd upd_source 0 {VDD}" in text and "vtdc tdc_source 0 0" in text
    stop = loop.QUIET + T / 4 + loop.TEN_CYCLES * T
    assert loop.spice.tran(stop, uic=True) in text.splitlines()
    assert loop.spice.OPTIONS in text.splitlines()
    assert f"pulse(0 {VDD} {loop.QUIET + T / 4:.4e}" in text


@pytest.mark.parametrize("preset, level", [("low", 0.0), ("high", VDD)])
def test_whole_loop_deck_starts_at_the_preset(tmp_path, preset, level):
    text = loop.loop_deck(where_at(tmp_path), preset)
    assert f"v(xcore.xreg.xbit39.mq)={level}" in text
    assert f"v(xcore.a0)={level}" in text and f"v(xcore.b39)={level}" in text
    assert f"v(xcore.xreg.xbit0.s13b)={VDD - level}" in text


def test_preset_nodes_that_the_registers_lack_fail_the_run():
    log = "Warning : IC on non-existent node - xcore.xreg.xbit0.s13, ignored\n"
    with pytest.raises(tworun.MeasureError, match="xbit0.s13"):
        loop.preset_missed(log)
    assert loop.preset_missed("ngspice-45 done\n") == "ngspice-45 done\n"


# ------------------------------------------------------------------------------
# Rest before the reference
# ------------------------------------------------------------------------------

def test_rest_passes_a_quiet_line():
    tworun.check_rest([3.5e-9, 5.4e-9], [0.4e-9, 0.9e-9, 5.3e-9], False, 2e-9, 3.4e-9)


@pytest.mark.parametrize("clk0, clk360, high", [
    ([3.5e-9], [2.5e-9], False),
    ([3.0e-9, 3.5e-9], [], False),
    ([3.5e-9], [], True),
])
def test_rest_fails_a_moving_line(clk0, clk360, high):
    with pytest.raises(tworun.MeasureError):
        tworun.check_rest(clk0, clk360, high, 2e-9, 3.4e-9)


def test_rest_window_must_be_open():
    with pytest.raises(tworun.MeasureError):
        tworun.check_rest([3.5e-9], [], False, 3.4e-9, 3.4e-9)


def test_decisions_skip_edges_before_the_reference():
    time = np.arange(0, 14 * T, 2e-12)
    start = 2 * T
    ref = clock(time, start)
    fb = clock(time, start + T - 15e-12)
    # a pulse left over from the start, before the reference runs
    fb = np.where((time > 0.1e-9) & (time < 0.4e-9), VDD, fb)
    dts, bits = tworun.decisions(time, ref, fb, VDD * np.ones_like(time), VDD, T, start)
    assert np.allclose(dts, -15e-12, atol=2e-12) and set(bits) == {1}
    with pytest.raises(tworun.MeasureError, match="from ref"):
        tworun.decisions(time, ref, fb, VDD * np.ones_like(time), VDD, T)


# ------------------------------------------------------------------------------
# Figures of the check
# ------------------------------------------------------------------------------

def run(error_ps, bit, periods=1.0, clk90=2.0, power=3.0, count=8):
    return {"dts": np.full(count, error_ps * 1e-12), "bits": np.full(count, bit),
            "periods": periods, "clk90_error_ps": clk90, "power_mw": power}


def good_cycles():
    return {"dither_low_low": run(-5, 1, 0.997, 1.5, 3.1), "dither_low_high": run(8, 0, 1.004, 2.5, 3.2),
            "outer_low": run(-30, 1, 0.98, 9.0, 3.0), "outer_high": run(40, 0, 1.02, 11.0, 3.3)}


def test_figures_of_a_locked_check():
    values, counts = tworun.figures({"low": SETTLED, "high": SETTLED}, good_cycles())
    assert values["locked"] == 1
    assert values["lock_periods"] == pytest.approx(1.004)
    assert values["clk90_error_ps"] == pytest.approx(2.5)
    assert values["power_analog_mw"] == pytest.approx(3.2)
    assert values["settle_cycles_low"] == 128 and values["tdc_miss_coarse"] == 0
    assert (counts["early"], counts["late"], counts["wrong"]) == (8, 8, 0)


def test_figures_take_the_worst_in_either_order():
    cycles = good_cycles()
    cycles["dither_low_low"] = run(-5, 1, 0.97, 4.0, 3.6)
    for order in (list(cycles.items()), list(reversed(cycles.items()))):
        values, _ = tworun.figures({"low": SETTLED, "high": SETTLED}, dict(order))
        assert values["lock_periods"] == pytest.approx(0.97)
        assert values["clk90_error_ps"] == pytest.approx(4.0)
        assert values["power_analog_mw"] == pytest.approx(3.6)


@pytest.mark.parametrize("change", [
    {"dither_low_low": run(12, 0), "dither_low_high": run(26, 0), "outer_low": run(-16, 1)},
    {"dither_low_low": run(-26, 1), "dither_low_high": run(-12, 1), "outer_high": run(16, 0)},
    {"outer_low": run(-30, 0)},
    {"outer_low": run(-8, 1)},
    {"dither_low_high": run(8, 0, periods=2.0)},
])
def test_figures_not_locked(change):
    values, _ = tworun.figures({"low": SETTLED, "high": SETTLED}, {**good_cycles(), **change})
    assert values["locked"] == 0


def test_figures_not_locked_without_settling():
    values, _ = tworun.figures({"low": SETTLED, "high": {**SETTLED, "drops": 2}}, good_cycles())
    assert values["locked"] == 0


def test_figures_tdc_miss_takes_the_worse_start():
    values, _ = tworun.figures({"low": SETTLED, "high": {**SETTLED, "tdc_code": 5}}, good_cycles())
    assert values["tdc_miss_coarse"] == 2


@pytest.mark.parametrize("drop", ["outer_low", "outer_high", "dither_low_low"])
def test_figures_missing_run_fails(drop):
    cycles = good_cycles()
    del cycles[drop]
    if drop.startswith("dither"):
        del cycles["dither_low_high"]
    with pytest.raises(tworun.MeasureError):
        tworun.figures({"low": SETTLED, "high": SETTLED}, cycles)


def test_figures_missing_start_fails():
    with pytest.raises(tworun.MeasureError):
        tworun.figures({"low": SETTLED}, good_cycles())


# ------------------------------------------------------------------------------
# One cycle run from its table
# ------------------------------------------------------------------------------

def write_cycles(folder, late=10e-12, clk90_late=3e-12, stray=None, cycles=loop.TEN_CYCLES):
    from tests.test_loop import write
    stop = loop.QUIET + T / 4 + cycles * T
    time = np.arange(0.0, stop + 1e-12, 2e-12)
    first = loop.QUIET + T / 4 + 0.1e-9
    line = clock(time, first)
    table = {"time": time, "v(clk0_o)": clock(time, first + 50e-12),
             "v(clk90_o)": clock(time, first + 50e-12 + T / 4 + clk90_late),
             "v(xcore.clk0_line)": line, "v(xcore.clk0_pd)": line,
             "v(xcore.clk90)": clock(time, first + T / 4),
             "v(xcore.clk180)": clock(time, first + T / 2),
             "v(xcore.clk270)": clock(time, first + 3 * T / 4),
             "v(xcore.clk360)": clock(time, first + T + late),
             "v(early)": VDD * np.ones_like(time) * (late < 0)}
    if stray is not None:
        table["v(xcore.clk180)"] = np.where(np.abs(time - stray) < 0.1e-9, VDD,
                                            table["v(xcore.clk180)"])
    write(folder / "cycles.txt", table)
    return ("power_core_mw = -1.0e-3\npower_line_mw = -0.5e-3\n"
            "Total analysis time (seconds) = 12.5\n")


@pytest.mark.parametrize("late", [10e-12, -25e-12])
def test_cycle_run_known_answer(tmp_path, late):
    log = write_cycles(tmp_path, late=late)
    result = loop.analyse_cycles(where_at(tmp_path), tmp_path, log)
    assert result["periods"] == pytest.approx(1 + late / T, abs=2e-3)
    assert result["clk90_error_ps"] == pytest.approx(3.0, abs=0.5)
    assert np.allclose(result["dts"], late, atol=2e-12)
    assert set(result["bits"]) == {int(late < 0)}
    assert result["power_mw"] == pytest.approx(1.5 * VDD, rel=1e-6)


def test_short_outer_run_gives_count_and_decisions(tmp_path):
    log = write_cycles(tmp_path, late=-25e-12, cycles=loop.OUTER_CYCLES)
    result = loop.analyse_cycles(where_at(tmp_path), tmp_path, log, loop.OUTER_CYCLES)
    assert result["periods"] == pytest.approx(1 - 25e-12 / T, abs=2e-3)
    assert len(result["dts"]) >= 2 and set(result["bits"]) == {1}
    assert "power_mw" not in result and result["thread_s"] == 12.5


def test_cycle_run_without_analysis_time_fails(tmp_path):
    log = write_cycles(tmp_path).replace("Total analysis time", "Total time")
    with pytest.raises(tworun.MeasureError, match="analysis"):
        loop.analyse_cycles(where_at(tmp_path), tmp_path, log)


def test_cycle_run_with_a_stray_edge_fails(tmp_path):
    log = write_cycles(tmp_path, stray=loop.QUIET - 0.5e-9)
    with pytest.raises(tworun.MeasureError, match="moved"):
        loop.analyse_cycles(where_at(tmp_path), tmp_path, log)


def test_cycle_run_without_power_fails(tmp_path):
    write_cycles(tmp_path)
    with pytest.raises(tworun.MeasureError, match="supply"):
        loop.analyse_cycles(where_at(tmp_path), tmp_path, "")
