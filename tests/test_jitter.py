# ------------------------------------------------------------------------------
# test_jitter.py : flat netlist, kick sensitivity and noise figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import jitter

PS = 1e-12
VDD = 1.8

LIBRARY = """
.subckt inv a y vdd vss
xn y a vss vss nmos_model w=1 l=0.15
xp y a vdd vdd pmos_model w=2 l=0.15
cw y vss 1f $ wire, estimate
.ends inv
.subckt pair in out vdd vss
* two inverters
x1 in mid vdd vss inv
x2 mid out vdd vss inv
.ends pair
"""


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def test_flatten_known_answer():
    library = jitter.subcircuits(LIBRARY)
    lines = jitter.flatten(library, "pair", "cell", ["a", "b", "vdd", "0"])
    assert lines == [
        "xn_cell_x1 cell_mid a 0 0 nmos_model w=1 l=0.15",
        "xp_cell_x1 cell_mid a vdd vdd pmos_model w=2 l=0.15",
        "cw_cell_x1 cell_mid 0 1f",
        "xn_cell_x2 b cell_mid 0 0 nmos_model w=1 l=0.15",
        "xp_cell_x2 b cell_mid vdd vdd pmos_model w=2 l=0.15",
        "cw_cell_x2 b 0 1f",
    ]
    assert jitter.flat_nodes(lines) == ["cell_mid"]


def test_flatten_wrong_port_count_fails():
    library = jitter.subcircuits(LIBRARY)
    with pytest.raises(jitter.MeasureError):
        jitter.flatten(library, "pair", "cell", ["a", "b", "vdd"])


def test_flatten_unknown_element_fails():
    library = jitter.subcircuits(".subckt odd a b\nl1 a b 1n\n.ends odd\n")
    with pytest.raises(jitter.MeasureError):
        jitter.flatten(library, "odd", "cell", ["a", "b"])


# ------------------------------------------------------------------------------
# Transitions and sensitivities
# ------------------------------------------------------------------------------

def ramp(time, start, duration, rising=True):
    volts = VDD * np.clip((time - start) / duration, 0, 1)
    return volts if rising else VDD - volts


def test_transitions_known_answer():
    time = np.arange(0.0, 2e-9, 1e-12)
    table = {"time": time, "v(cell_a)": ramp(time, 0.5e-9, 100e-12),
             "v(cell_b)": ramp(time, 0.6e-9, 50e-12, rising=False),
             "v(cell_c)": np.full(time.size, VDD)}
    found = jitter.transitions(table, ["cell_a", "cell_b", "cell_c"], 0.0, 1e-9, VDD)
    assert set(found) == {"cell_a", "cell_b"}
    assert np.allclose(found["cell_a"], 0.5e-9 + np.array([10, 30, 50, 70, 90]) * PS, atol=0.01 * PS)
    assert np.allclose(found["cell_b"], 0.6e-9 + np.array([5, 15, 25, 35, 45]) * PS, atol=0.01 * PS)


def test_transitions_none_switching_fails():
    time = np.arange(0.0, 1e-9, 1e-12)
    table = {"time": time, "v(cell_c)": np.zeros(time.size)}
    with pytest.raises(jitter.MeasureError):
        jitter.transitions(table, ["cell_c"], 0.0, 1e-9, VDD)


def test_sensitivities_known_answer():
    delays = np.array([500, 500, 500, 500, 501, 499.5, 500]) * PS
    shifts = jitter.sensitivities(delays, 4, 3, 3)
    assert np.allclose(shifts, np.array([1.0, -0.5, 0.0]) * PS)


def test_sensitivities_short_or_garbled_fails():
    delays = np.array([500, 500, 500, 501]) * PS
    with pytest.raises(jitter.MeasureError):
        jitter.sensitivities(delays, 3, 2, 3)
    with pytest.raises(jitter.MeasureError):
        jitter.sensitivities(np.array([500, np.nan, 500, 501]) * PS, 3, 1, 3)


# ------------------------------------------------------------------------------
# Noise and the estimate
# ------------------------------------------------------------------------------

def test_white_density_known_answer():
    frequency = np.logspace(8, 10, 21)
    spectrum = np.full(frequency.size, 3e-12)
    spectrum[frequency < 1e9] = 1e-11
    table = {"frequency": frequency, "onoise_spectrum": spectrum}
    assert np.isclose(jitter.white_density(table), 9e-24)


def test_white_density_garbled_fails():
    frequency = np.logspace(8, 10, 21)
    table = {"frequency": frequency, "onoise_spectrum": np.full(frequency.size, np.nan)}
    with pytest.raises(jitter.MeasureError):
        jitter.white_density(table)
    table = {"frequency": np.logspace(6, 8, 21), "onoise_spectrum": np.ones(21)}
    with pytest.raises(jitter.MeasureError):
        jitter.white_density(table)


def test_node_variance_known_answer():
    # 1e-23 A^2/Hz, 1e4 s/C over 100 ps: (1e-23 / 2) * 1e8 * 1e-10 = 5e-26 s^2
    variance = jitter.node_variance(1e-23, [1e4, -1e4], np.array([0.0, 100e-12]))
    assert np.isclose(variance, 5e-26)
    assert np.isclose(jitter.node_variance(1e-23, [2e4], np.array([0.0, 100e-12])), 4 * variance)


def test_node_variance_garbled_fails():
    with pytest.raises(jitter.MeasureError):
        jitter.node_variance(np.nan, [1e4], np.array([0.0, 1e-10]))
    with pytest.raises(jitter.MeasureError):
        jitter.node_variance(1e-23, [], np.array([0.0, 1e-10]))
    with pytest.raises(jitter.MeasureError):
        jitter.node_variance(1e-23, [1e4], np.array([1e-10, 0.0]))


def test_total_rms_counts_the_buffer_twice():
    assert np.isclose(jitter.total_rms([4.0], [0.0]), 2.0)
    assert np.isclose(jitter.total_rms([0.0], [2.0]), 2.0)
    assert np.isclose(jitter.total_rms([1.0, 3.0], [6.0]), 4.0)
    with pytest.raises(jitter.MeasureError):
        jitter.total_rms([-1.0], [1.0])


def test_read_spectrum_known_and_garbled(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       onoise_spectrum\n 1.0e+09  3.0e-12 \n 2.0e+09  3.0e-12 \n")
    table = jitter.read_spectrum(path)
    assert np.allclose(table["frequency"], [1e9, 2e9])
    path.write_text(" time v(out)\n 1.0 2.0\n")
    with pytest.raises(jitter.MeasureError):
        jitter.read_spectrum(path)
    path.write_text(" frequency       onoise_spectrum\n 1.0e+09  x \n")
    with pytest.raises(jitter.MeasureError):
        jitter.read_spectrum(path)
    with pytest.raises(jitter.MeasureError):
        jitter.read_spectrum(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Kick deck loads
# ------------------------------------------------------------------------------

def test_kick_deck_loads_both_taps_as_the_line(tmp_path):
    cells = jitter.spice.ROOT / "cells"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((cells / f"{name}.spice").read_text()
                               for name in ("dll_nand2", "dll_coarse", "dll_fine", "dll_obuf")))
    where = jitter.spice.Corner("tt", 1.8, 27, tmp_path / "header.spice", netlist, tmp_path)
    text, _ = jitter.kick_deck(where, (2, 15), [], 3, "path")
    rows = text.splitlines()

    def loads(node):
        return sorted(row.split()[-1] for row in rows
                      if row.startswith("x") and row.split()[-1].startswith("dll_")
                      and node in row.split()[1:3])

    # the driver output: two buffers beside the flat cell under test
    assert loads("dut_in") == ["dll_cell", "dll_obuf", "dll_obuf"]
    # the cell output: next cell input and the register clock buffer beside
    # the flat CLK90 buffer, whose input devices sit on it
    assert loads("dut_out") == ["dll_nand2", "dll_nand2", "dll_obuf"]
    assert any(row.split()[0].endswith("_buf") and "dut_out" in row.split()[1:4]
               for row in rows if row.startswith("x"))
    assert "creg reg_out 0 50f $ route, estimate" in rows


def test_kick_deck_without_obuf_fails(tmp_path):
    cells = jitter.spice.ROOT / "cells"
    netlist = tmp_path / "cells.spice"
    netlist.write_text((cells / "dll_nand2.spice").read_text())
    where = jitter.spice.Corner("tt", 1.8, 27, tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(KeyError):
        jitter.kick_deck(where, (2, 15), [], 3, "path")
