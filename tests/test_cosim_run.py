# ------------------------------------------------------------------------------
# test_cosim_run.py : register writes through the co-simulated logic
# ------------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from sim import cosim, waves
from model import control

VDD = 1.8
CTRL_PERIOD = 15e-9
MONITORS = ([f"coarse{k}" for k in range(4)] + [f"fine{k}" for k in range(5)]
            + [f"mode{k}" for k in range(3)] + ["line_en", "tdc_en"])

# register writes from their start time. presetn rises at 1 ns and rst_n at
# 40 ns, so the code is written with the DLL held in reset.
WRITES = [(20e-9, control.CODE, 1 << 15 | 17 << 8 | 3),
          (150e-9, control.CTRL, 0b11),
          (250e-9, control.CTRL, 0b01),
          (300e-9, control.COMMAND, 1)]
RELEASE = 40e-9

# state after the rising edge of clk_ctrl at 7.5 ns + 15 ns * (edge - 1), with
# early held high: the preset until the code write lands, the load code from
# then on, the TDC pass from edge 7 and Search at the load code from edge 10,
# unit steps up, standby from edge 14 to 21 with line_en low from edge 15,
# and the recalibrate that lands at edge 25 and restarts from the load code;
# line_en is high in reset
EXPECTED = [(1, dict(coarse=9, fine=31, mode=0, line_en=1)),
            (3, dict(coarse=3, fine=17, mode=0, line_en=1)),
            (6, dict(coarse=3, fine=17, mode=0, line_en=1, tdc_en=0)),
            (7, dict(coarse=3, fine=17, mode=1, line_en=1, tdc_en=1)),
            (9, dict(coarse=3, fine=17, mode=1, line_en=1, tdc_en=1)),
            (10, dict(coarse=3, fine=17, mode=2, line_en=1, tdc_en=0)),
            (13, dict(coarse=3, fine=20, mode=2, line_en=1)),
            (14, dict(coarse=3, fine=20, mode=4, line_en=1)),
            (15, dict(coarse=3, fine=20, mode=4, line_en=0)),
            (20, dict(coarse=3, fine=20, mode=4, line_en=0)),
            (21, dict(coarse=3, fine=20, mode=2, line_en=1)),
            (22, dict(coarse=3, fine=21, mode=2, line_en=1)),
            (25, dict(coarse=3, fine=17, mode=6, line_en=1)),
            (26, dict(coarse=3, fine=17, mode=6, tdc_en=0)),
            (27, dict(coarse=3, fine=17, mode=1, tdc_en=1)),
            (30, dict(coarse=3, fine=17, mode=2, tdc_en=0))]


def deck():
    inputs = dict(cosim.CORE_INPUTS, preset_high="preset_high", pclk="pclk", presetn="presetn")
    inputs.update({pin: f"bus_{pin}" for pin in cosim.BUS_PINS})
    _, outputs = cosim.pin_order(cosim.read_ports(cosim.HEADER))
    lines = ["* dll_logic register writes in d_cosim", ".param vdd=1.8",
             f"vclk clk 0 pulse(0 {VDD} 7.5n 60p 60p {CTRL_PERIOD / 2 - 60e-12:.4e} "
             f"{CTRL_PERIOD:.4e})",
             f"vpclk pclk 0 pulse(0 {VDD} 5n 100p 100p 4.9n 10n)",
             f"vpresetn presetn 0 pwl(0 0 1n 0 1.1n {VDD})",
             f"vrst rst_n 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 100e-12:.4e} {VDD})",
             f"vearly early 0 {VDD}", f"vpreset preset_high 0 {VDD}"]
    # TDC code 3, so that the harmonic guard takes the load code 3/17
    lines += [f"vq{k} q{k} 0 {VDD if k < 4 else 0}" for k in range(11)]

    lines += cosim.bus_sources(VDD, [(address, data, when) for when, address, data in WRITES])

    lines.append(cosim.cosim_block(str(cosim.LIBRARY), cosim.HEADER, inputs,
                                   {pin: f"logic_{pin}" for pin in MONITORS}).rstrip())
    lines += [f"rload_{pin} logic_{pin} 0 1meg" for pin in MONITORS]
    lines += [".tran 20p 460n 0 20p", ".control", "run",
              "wrdata run.txt " + " ".join(f"v(logic_{pin})" for pin in MONITORS),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def state(table, when):
    row = int(table["time"].searchsorted(when, side="right")) - 1
    bits = {pin: int(table[f"v(logic_{pin})"][row] > VDD / 2) for pin in MONITORS}
    value = {name: sum(bits[f"{name}{k}"] << k for k in range(width))
             for name, width in (("coarse", 4), ("fine", 5), ("mode", 3))}
    value.update(line_en=bits["line_en"], tdc_en=bits["tdc_en"])
    return value


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    if not cosim.LIBRARY.is_file():
        pytest.fail(f"no {cosim.LIBRARY}: run make cosim first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("cosim_run")
    (folder / ".spiceinit").write_text("set num_threads=1\nset wr_singlescale\nset wr_vecnames\n")
    (folder / "run.sp").write_text(deck())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return waves.read_table(folder / "run.txt")


@pytest.mark.parametrize("edge, want", EXPECTED)
def test_register_writes_reach_the_logic(table, edge, want):
    seen = state(table, 7.5e-9 + (edge - 1) * CTRL_PERIOD + 5e-9)
    assert {key: seen[key] for key in want} == want


def test_bus_lines_change_once_per_write():
    text = deck()
    psel = next(line for line in text.splitlines() if line.startswith("vbus_psel "))
    values = [float(word) for word in psel[psel.index("(") + 1:-1].split()]
    rises = [time for time, level in zip(values[::2], values[1::2]) if level == VDD]
    assert len(rises) == 2 * len(WRITES)
    assert np.isclose(rises[0], 20.1e-9) and np.isclose(rises[-1], 320e-9)
