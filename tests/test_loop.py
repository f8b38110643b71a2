# ------------------------------------------------------------------------------
# test_loop.py : figures of one loop start from its tables
# ------------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop
from sim import loopmeasure, waves

VDD = 1.8
T = loop.period()
STOP = loop.CYCLES * T


def clock(time, delay):
    phase = np.mod(time - delay, T)
    rise = np.clip(phase / 50e-12, 0, 1)
    fall = np.clip((phase - T / 2) / 50e-12, 0, 1)
    return VDD * (rise - fall)


def step(time, at, rising=True):
    level = np.clip((time - at) / 40e-12, 0, 1)
    return VDD * (level if rising else 1 - level)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def make_start(folder, clk90_late=0.0, tdc_taps=3, coarse=2, fine=7, lock_at=100 * T):
    time = np.linspace(0.0, STOP, int(round(STOP / 10e-12)) + 1)
    tdc_fall = 40 * T
    table = {"time": time,
             "v(clk0_o)": clock(time, 0.3e-9),
             "v(clk90_o)": clock(time, 0.3e-9 + T / 4 + clk90_late),
             "v(xcore.clk0_line)": clock(time, 0.2e-9),
             "v(xcore.clk360)": clock(time, 0.2e-9 + T),
             "v(logic_lock)": step(time, lock_at),
             "v(logic_tdc_en)": step(time, 30 * T) * (time < tdc_fall),
             "v(logic_underflow)": 0 * time, "v(logic_overflow)": 0 * time}
    for k in range(11):
        table[f"v(q{k})"] = VDD * np.ones_like(time) * (k < tdc_taps)
    for k in range(4):
        table[f"v(logic_coarse{k})"] = VDD * np.ones_like(time) * ((coarse >> k) & 1)
    for k in range(5):
        table[f"v(logic_fine{k})"] = VDD * np.ones_like(time) * ((fine >> k) & 1)
    write(folder / "loop.txt", table)
    code = [1] * coarse + [0] * (9 - coarse) + [1] * fine + [0] * (31 - fine)
    codes = {"time": time[::50] if (time.size - 1) % 50 == 0 else np.append(time[::50], time[-1])}
    for bank in "ab":
        for k, bit in enumerate(code):
            codes[f"v(xcore.{bank}{k})"] = VDD * bit * np.ones_like(codes["time"])
    write(folder / "codes.txt", codes)
    return "power_core_mw = -1.0e-3\npower_line_mw = -0.5e-3\n"


def test_start_figures_known_answer(tmp_path):
    log = make_start(tmp_path, clk90_late=12e-12)
    where = SimpleNamespace(vdd=VDD, folder=tmp_path)
    result = loop.analyse_start(where, tmp_path, log)
    assert result["locked"] == 1
    assert result["tdc_code"] == 2
    assert (result["coarse"], result["fine"]) == (2, 7)
    assert result["clk90_error_ps"] == pytest.approx(12.0, abs=0.5)
    assert result["power_mw"] == pytest.approx(1.5 * VDD, rel=1e-6)
    assert result["lock_cycles"] == pytest.approx(100, abs=1)


def test_early_clk90_counts_as_error(tmp_path):
    log = make_start(tmp_path, clk90_late=-20e-12)
    result = loop.analyse_start(SimpleNamespace(vdd=VDD, folder=tmp_path), tmp_path, log)
    assert result["clk90_error_ps"] == pytest.approx(20.0, abs=0.5)


def test_late_lock_is_not_locked(tmp_path):
    log = make_start(tmp_path, lock_at=STOP - 10 * T)
    result = loop.analyse_start(SimpleNamespace(vdd=VDD, folder=tmp_path), tmp_path, log)
    assert result["locked"] == 0


def test_tdc_out_of_range_has_no_code(tmp_path):
    log = make_start(tmp_path, tdc_taps=0)
    result = loop.analyse_start(SimpleNamespace(vdd=VDD, folder=tmp_path), tmp_path, log)
    assert result["tdc_code"] is None


def test_missing_power_fails(tmp_path):
    make_start(tmp_path)
    with pytest.raises(loopmeasure.MeasureError):
        loop.analyse_start(SimpleNamespace(vdd=VDD, folder=tmp_path), tmp_path, "no figures")


def test_missing_table_fails(tmp_path):
    log = make_start(tmp_path)
    (tmp_path / "codes.txt").unlink()
    with pytest.raises(waves.WaveError):
        loop.analyse_start(SimpleNamespace(vdd=VDD, folder=tmp_path), tmp_path, log)


def test_binary_monitor_bits():
    time = np.array([0.0, 1.0])
    table = {"time": time}
    for k, bit in enumerate([1, 0, 1, 1]):
        table[f"v(logic_coarse{k})"] = np.array([0.0, VDD * bit])
    assert loop.binary(table, "coarse", 4, VDD, 1.0) == 13
    assert loop.binary(table, "coarse", 4, VDD, 0.0) == 0
    with pytest.raises(KeyError):
        loop.binary(table, "coarse", 5, VDD, 1.0)


def test_trace_rows(tmp_path):
    make_start(tmp_path)
    where = SimpleNamespace(vdd=VDD, folder=tmp_path)
    path = loop.write_trace(where, tmp_path, "low")
    rows = path.read_text().splitlines()
    assert rows[0] == "time_ns,coarse,fine,phase_error_ps,lock"
    assert len(rows) > 200
    last = rows[-1].split(",")
    assert (int(last[1]), int(last[2])) == (2, 7)
    assert abs(float(last[3])) < 1.0


# ------------------------------------------------------------------------------
# Power row
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("analog, logic", [(3.16, 0.75), (0.75, 3.16), (2.0, 0.0)])
def test_printed_power_is_the_sum_of_its_parts(capsys, analog, logic):
    loop.spice.report(loop.power_figures(analog, logic))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    parts = float(printed["power_analog_mw"]) + float(printed["power_logic_mw"])
    assert float(printed["power_mw"]) == pytest.approx(parts, rel=1e-5)
    assert float(printed["power_analog_mw"]) == pytest.approx(analog)
    assert float(printed["power_logic_mw"]) == pytest.approx(logic)


@pytest.mark.parametrize("analog, logic", [(float("nan"), 0.5), (3.0, -0.1), (3.0, float("inf"))])
def test_power_without_a_part_fails(analog, logic):
    with pytest.raises(loopmeasure.MeasureError):
        loop.power_figures(analog, logic)


def test_resting_tdc_power_from_its_log():
    log = "Doing analysis\ntdc_idle_a = 2.0e-06\nTotal analysis time (seconds) = 1.5\n"
    assert loop.tdc_idle_mw(log, 1.8) == pytest.approx(3.6e-3)


@pytest.mark.parametrize("log", ["", "tdc_idle_a = -1e-6\n", "tdc_idle_a = high\n",
                                 "tdc_idle_a = 1e-6\ntdc_idle_a = 1e-6\n"])
def test_resting_tdc_power_garbled_fails(log):
    with pytest.raises(loopmeasure.MeasureError):
        loop.tdc_idle_mw(log, 1.8)


# ------------------------------------------------------------------------------
# Whole form
# ------------------------------------------------------------------------------

def start_result(power, coarse=2, fine=7, locked=1, tdc_code=2):
    return {"locked": locked, "tdc_code": tdc_code, "coarse": coarse, "fine": fine,
            "coarse_b": coarse, "fine_b": fine, "clk90_error_ps": 4.0, "power_mw": power,
            "lock_cycles": 120.0}


@pytest.mark.parametrize("low, high", [(2.9, 3.1), (3.1, 2.9)])
def test_whole_form_prints_the_power_row(capsys, low, high):
    results = {"low": start_result(low), "high": start_result(high)}
    loop.spice.report(loop.whole_figures(results, [1.01, 0.98], 0.77))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["power_mw"]) == pytest.approx(3.1 + 0.77, rel=1e-5)
    assert float(printed["power_analog_mw"]) == pytest.approx(3.1)
    assert float(printed["power_logic_mw"]) == pytest.approx(0.77)
    assert float(printed["lock_periods"]) == pytest.approx(0.98)
    assert int(float(printed["locked"])) == 1


def test_whole_form_banks_apart_is_not_locked():
    results = {"low": start_result(3.0), "high": {**start_result(3.0), "fine_b": 8}}
    assert loop.whole_figures(results, [1.0, 1.0], 0.7)["locked"] == 0


@pytest.mark.parametrize("logic", [float("nan"), -0.2])
def test_whole_form_without_the_logic_power_fails(logic):
    results = {"low": start_result(3.0), "high": start_result(3.0)}
    with pytest.raises(loopmeasure.MeasureError):
        loop.whole_figures(results, [1.0, 1.0], logic)


def test_whole_form_without_a_start_fails():
    with pytest.raises(loopmeasure.MeasureError):
        loop.whole_figures({"low": start_result(3.0)}, [1.0], 0.7)
