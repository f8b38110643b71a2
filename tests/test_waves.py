# ------------------------------------------------------------------------------
# test_waves.py : edge and delay extraction
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sim import waves


def ramp_clock(period, rise, cycles, vdd=1.8, delay=0.0, step=1e-12):
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return time, vdd * (up - down)


def test_crossings_known_times():
    time, volts = ramp_clock(2e-9, 100e-12, 3)
    rises = waves.crossings(time, volts, 0.9, "rise")
    falls = waves.crossings(time, volts, 0.9, "fall")
    assert np.allclose(rises, [50e-12, 2.05e-9, 4.05e-9], atol=1e-13)
    assert np.allclose(falls, [1.05e-9, 3.05e-9, 5.05e-9], atol=1e-13)


def test_delay_of_shifted_clock():
    time, clock = ramp_clock(2e-9, 80e-12, 4)
    _, late = ramp_clock(2e-9, 80e-12, 4, delay=470e-12)
    t_in = waves.crossings(time, clock, 0.9, "rise")
    t_out = waves.crossings(time, late, 0.9, "rise")
    assert np.allclose(waves.delays(t_in, t_out), 470e-12, atol=1e-13)
    # swapped roles give the rest of the period, not the delay
    assert np.allclose(waves.delays(t_out, t_in), 2e-9 - 470e-12, atol=1e-13)


def test_next_after_leaves_nan_when_no_edge_follows():
    found = waves.next_after([1.0, 5.0], [2.0, 3.0])
    assert found[0] == 2.0 and np.isnan(found[1])


def test_delays_without_output_edge_fails():
    with pytest.raises(waves.WaveError):
        waves.delays([1e-9], [0.5e-9])


def test_crossings_rejects_garbled_input():
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "both")


def test_runts_counted_only_when_turning_back():
    vdd = 1.8
    clean = [0, 0, 0.9, 1.8, 1.8, 0.9, 0, 0]
    dip = [1.8, 1.8, 1.0, 1.8, 1.8]
    bump = [0, 0, 0.7, 0, 0]
    assert waves.runts(np.arange(len(clean)), clean, vdd) == 0
    assert waves.runts(np.arange(len(dip)), dip, vdd) == 1
    assert waves.runts(np.arange(len(bump)), bump, vdd) == 1


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 1.8 0\n")
    table = waves.read_table(path)
    assert set(table) == {"time", "v(a)", "v(b)"}
    assert table["v(b)"][1] == 0.0


@pytest.mark.parametrize("text", ["", " v(a)\n 1\n", " time v(a)\n", " time v(a)\n 0 x\n",
                                  " time v(a)\n 0 1 2\n"])
def test_read_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "none.txt")
