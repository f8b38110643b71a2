# ------------------------------------------------------------------------------
# test_fine.py : fine unit bench measurement and figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import fine

spice = fine.spice
waves = fine.waves

PS = 1e-12
VDD = 1.8
CODES = fine.FINE_CODES + 1


def edge_wave(time, edges, first, slew=20 * PS):
    """A waveform that starts at `first` (0 or 1) and toggles at each edge
    time, crossing mid-rail exactly there."""
    points_t, points_v, level = [0.0], [first * VDD], first
    for at in edges:
        points_t += [at - slew / 2, at + slew / 2]
        points_v += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    points_t.append(time[-1])
    points_v.append(level * VDD)
    return np.interp(time, points_t, points_v)


def synthetic_table(rise, fall, scale=1.0):
    """drive and out of a deck whose delays by code are known. out rises
    `rise[k]` after drive falls, and falls `fall[k]` after drive rises."""
    starts, stop = fine.windows(scale)
    time = np.arange(0.0, stop, 1 * PS)
    drive_edges, out_edges = [], []
    for k, start in enumerate(starts):
        down = start + fine.CODE_SETTLE + 50 * PS
        up = down + scale * fine.HALF_PERIOD
        drive_edges += [down, up]
        out_edges += [down + rise[k], up + fall[k]]
    table = {"time": time,
             "v(drive)": edge_wave(time, drive_edges, 1),
             "v(out)": edge_wave(time, out_edges, 0)}
    return table, starts, stop


def linear(base, step):
    return (base + step * np.arange(CODES)) * PS


# ------------------------------------------------------------------------------
# Edge delays
# ------------------------------------------------------------------------------

def test_edge_delays_known_values_by_edge():
    rise, fall = linear(150, 4), linear(120, 6)
    table, starts, stop = synthetic_table(rise, fall)
    found = fine.edge_delays(table, VDD, starts, stop)
    assert np.allclose(found["rise"], rise, atol=0.05 * PS)
    assert np.allclose(found["fall"], fall, atol=0.05 * PS)


def test_edge_delays_at_slow_corner_scale():
    rise, fall = linear(300, 8), linear(280, 5)
    table, starts, stop = synthetic_table(rise, fall, scale=1.4)
    found = fine.edge_delays(table, VDD, starts, stop)
    assert np.allclose(found["rise"], rise, atol=0.05 * PS)
    assert np.allclose(found["fall"], fall, atol=0.05 * PS)


def test_edge_delays_missing_column_fails():
    rise, fall = linear(150, 4), linear(120, 6)
    table, starts, stop = synthetic_table(rise, fall)
    del table["v(out)"]
    with pytest.raises(waves.WaveError):
        fine.edge_delays(table, VDD, starts, stop)


def test_edge_delays_missing_output_edge_fails():
    rise, fall = linear(150, 4), linear(120, 6)
    table, starts, stop = synthetic_table(rise, fall)
    # out stuck low from window 10 on
    table["v(out)"][table["time"] > starts[10]] = 0.0
    with pytest.raises(waves.WaveError):
        fine.edge_delays(table, VDD, starts, stop)


def test_edge_delays_garbled_wave_fails():
    rise, fall = linear(150, 4), linear(120, 6)
    table, starts, stop = synthetic_table(rise, fall)
    table["v(out)"][500] = np.nan
    with pytest.raises(waves.WaveError):
        fine.edge_delays(table, VDD, starts, stop)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sweeps_of(**named):
    """Sweeps by (port, edge) from keywords such as turn_rise=(base, step)."""
    found = {}
    for key, (base, step) in named.items():
        port, edge = key.split("_")
        found[(port, edge)] = linear(base, step)
    return found


def test_figures_known_values():
    figures = fine.fine_figures(sweeps_of(turn_rise=(160, 4), turn_fall=(150, 6)))
    assert figures["step_max_ps"] == pytest.approx(6)
    assert figures["step_min_ps"] == pytest.approx(4)
    assert figures["range_rise_ps"] == pytest.approx(31 * 4)
    assert figures["range_fall_ps"] == pytest.approx(31 * 6)
    assert figures["delay_code0_ps"] == pytest.approx(160)


def test_figures_rise_and_fall_not_swapped():
    figures = fine.fine_figures(sweeps_of(turn_rise=(150, 6), turn_fall=(160, 4)))
    assert figures["range_rise_ps"] == pytest.approx(31 * 6)
    assert figures["range_fall_ps"] == pytest.approx(31 * 4)


def test_figures_worst_step_in_both_orders():
    one = sweeps_of(turn_rise=(160, 4), turn_fall=(150, 5),
                    return_rise=(155, 7), return_fall=(150, 5))
    two = sweeps_of(turn_rise=(160, 7), turn_fall=(150, 5),
                    return_rise=(155, 4), return_fall=(150, 5))
    for sweeps in (one, two):
        figures = fine.fine_figures(sweeps)
        assert figures["step_max_ps"] == pytest.approx(7)
        assert figures["step_min_ps"] == pytest.approx(4)
        assert figures["range_rise_ps"] == pytest.approx(31 * 4)


def test_figures_single_large_step_and_slowest_code0():
    sweeps = sweeps_of(turn_rise=(160, 4), turn_fall=(170, 4),
                       return_rise=(150, 4), return_fall=(140, 4))
    sweeps[("return", "fall")][20:] += 5 * PS
    figures = fine.fine_figures(sweeps)
    assert figures["step_max_ps"] == pytest.approx(9)
    assert figures["delay_code0_ps"] == pytest.approx(170)
    sweeps = sweeps_of(turn_rise=(160, 4), turn_fall=(140, 4),
                       return_rise=(150, 4), return_fall=(170, 4))
    assert fine.fine_figures(sweeps)["delay_code0_ps"] == pytest.approx(170)


def test_figures_negative_step_fails():
    sweeps = sweeps_of(turn_rise=(160, 4), turn_fall=(150, 6))
    sweeps[("turn", "fall")][12:] -= 10 * PS
    with pytest.raises(fine.BenchError, match="code 11 to 12"):
        fine.fine_figures(sweeps)


def test_figures_missing_edge_or_sweep_fails():
    with pytest.raises(fine.BenchError):
        fine.fine_figures(sweeps_of(turn_rise=(160, 4)))
    with pytest.raises(fine.BenchError):
        fine.fine_figures(sweeps_of(turn_rise=(160, 4), turn_fall=(150, 6),
                                    return_rise=(155, 4)))
    with pytest.raises(fine.BenchError):
        fine.fine_figures({})


def test_figures_garbled_sweep_fails():
    sweeps = sweeps_of(turn_rise=(160, 4), turn_fall=(150, 6))
    sweeps[("turn", "rise")][7] = np.inf
    with pytest.raises(ValueError):
        fine.fine_figures(sweeps)
    sweeps = sweeps_of(turn_rise=(160, 4), turn_fall=(150, 6))
    sweeps[("turn", "rise")] = sweeps[("turn", "rise")][:-1]
    with pytest.raises(ValueError):
        fine.fine_figures(sweeps)


# ------------------------------------------------------------------------------
# Cell files and stimulus
# ------------------------------------------------------------------------------

def test_output_stage_from_cell_file():
    text = (spice.ROOT / "cells" / "dll_cell.spice").read_text()
    stage = fine.output_stage(text).splitlines()
    assert stage[0] == ".subckt fine_output_stage load out vdd vss"
    devices = [line for line in stage if line.startswith("x")]
    assert len(devices) == 2
    assert all(line.split()[1:3] == ["out", "load"] for line in devices)


def test_output_stage_missing_device_fails():
    text = (spice.ROOT / "cells" / "dll_cell.spice").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("xp "))
    with pytest.raises(fine.BenchError):
        fine.output_stage(broken)
    with pytest.raises(fine.BenchError):
        fine.output_stage("* no cell here\n")


def test_fine_ports_by_name():
    text = (spice.ROOT / "cells" / "dll_fine.spice").read_text()
    ports = fine.fine_ports(text)
    assert ports[:2] == ["in", "out"] and ports[-2:] == ["vdd", "vss"]
    names = " ".join(f"f{k}" for k in range(fine.FINE_CODES))
    moved = f".SUBCKT dll_fine VDD VSS {names}\n+ OUT IN\nX0 a b c d m\n.ENDS\n"
    assert fine.fine_ports(moved)[:2] == ["vdd", "vss"]
    assert fine.fine_ports(moved)[-2:] == ["out", "in"]


def test_fine_ports_missing_port_fails():
    names = " ".join(f"f{k}" for k in range(fine.FINE_CODES - 1))
    with pytest.raises(fine.BenchError):
        fine.fine_ports(f".subckt dll_fine in out {names} vdd vss\n.ends\n")


def test_code_sources_thermometer_high_turns_units_on():
    starts, _ = fine.windows(1.0)
    lines = fine.code_sources(starts, VDD)
    sources = [line for line in lines if line.startswith("v")]
    assert len(sources) == fine.FINE_CODES
    assert not any(line.startswith(("vc", "xbc")) for line in lines)
    # f0 rises at the start of code 1, f30 at the start of code 31
    for k in (0, 30):
        points = sources[k].split("pwl(")[1].rstrip(")").split()
        assert float(points[1]) == 0.0
        assert float(points[-2]) == pytest.approx(starts[k + 1] + 100 * PS)
        assert float(points[-1]) == VDD


def test_max_step_setting(monkeypatch):
    monkeypatch.delenv("FINE_HALF_STEP", raising=False)
    assert fine.max_step() == spice.MAX_STEP
    monkeypatch.setenv("FINE_HALF_STEP", "1")
    assert fine.max_step() == spice.MAX_STEP / 2
    monkeypatch.setenv("FINE_HALF_STEP", "yes")
    with pytest.raises(fine.BenchError):
        fine.max_step()
