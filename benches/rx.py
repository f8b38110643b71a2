# ------------------------------------------------------------------------------
# rx.py : receiver branch skew bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cost  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

MHZ = 533
EDGE = 80e-12
CYCLES = 10
SETTLE_CYCLES = 4

# cell 1 near the 533 MHz lock code: coarse 2, fine 15
COARSE_CODE = 2
FINE_CODE = 15


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def skew(later, earlier, period):
    """Mean of later minus earlier over paired edges (s).

    Each edge of `earlier` is paired with the nearest edge of `later`; a
    pair further apart than a quarter period or a spread above 1 ps fails."""
    later = np.asarray(later, dtype=float)
    earlier = np.asarray(earlier, dtype=float)
    if later.size == 0 or earlier.size == 0:
        raise waves.WaveError("no edges to compare")
    index = np.clip(np.searchsorted(later, earlier), 1, max(later.size - 1, 1))
    before = later[index - 1]
    after = later[np.minimum(index, later.size - 1)]
    nearest = np.where(np.abs(before - earlier) <= np.abs(after - earlier), before, after)
    difference = nearest - earlier
    if np.any(np.abs(difference) > period / 4):
        raise waves.WaveError("an edge has no partner within a quarter period")
    if np.ptp(difference) > 1e-12:
        raise waves.WaveError(f"skew moves by {np.ptp(difference) * 1e12:.2f} ps over the run")
    return float(np.mean(difference))


def branch_edges(table, vdd, after):
    """Rising and falling mid-supply crossings of each branch after `after`."""
    edges = {}
    for branch in ("clk0_line", "clk0_out", "clk0_pd", "pad"):
        volts = table[f"v({branch})"]
        for edge in ("rise", "fall"):
            times = waves.crossings(table["time"], volts, vdd / 2, edge)
            edges[branch, edge] = times[times > after]
    return edges


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cell_codes():
    coarse = ["hi"] * COARSE_CODE + ["lo"] * (9 - COARSE_CODE)
    fine = ["hi"] * FINE_CODE + ["lo"] * (31 - FINE_CODE)
    return " ".join(coarse + fine)


def body(where, name):
    period = 1e-6 / MHZ
    stop = CYCLES * period
    return f"""
vsup    vdd  0    {where.vdd}
vpad    src  0    pulse(0 {where.vdd} {period / 2:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
rpad    src  pad  50

xdut    pad clk0_line clk0_out clk0_pd clk0_aux vdd 0 dll_rx

* static code and control levels
vhi     hin  0    {where.vdd}
xhi     hin  0 0 vdd vdd hi  sky130_fd_sc_hd__buf_2
xlo     0    0 0 vdd vdd lo  sky130_fd_sc_hd__buf_2

* clk0_line: cell 1, then its buffer and the next cell's input gates
xcell1  clk0_line clk90 {cell_codes()} vdd 0 dll_cell
xobuf90 clk90 clk90_o vdd 0 dll_obuf
xcap90  clk90_o lo 0 0 vdd vdd q90 sky130_fd_sc_hd__dfxtp_1
crt90   clk90_o 0 50f
xnext1  clk90 hi next1 vdd 0 dll_nand2
xnext2  clk90 lo next2 vdd 0 dll_nand2

* clk0_line: dummy buffer input
xdobuf  clk0_line dobuf vdd 0 dll_obuf

* clk0_out: CLK0 buffer, capture flop, route
xobuf0  clk0_out clk0_o vdd 0 dll_obuf
xcap0   clk0_o lo 0 0 vdd vdd q0c sky130_fd_sc_hd__dfxtp_1
crt0    clk0_o 0 50f

* clk0_out: dummy cell input
xdcell1 clk0_out hi dcell1 vdd 0 dll_nand2
xdcell2 clk0_out lo dcell2 vdd 0 dll_nand2

* clk0_pd: detector, fb from CLK0_OUT for a live input pair
xpi     fbb  clk0_o vdd vdd sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xni     fbb  clk0_o 0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6  ad=0.12 as=0.12 pd=1.41 ps=1.41
xpd     clk0_pd clk0_o fbb early vdd 0 dll_bbpd

* clk0_pd: dummy cell and buffer inputs
xdpcell1 clk0_pd hi dpcell1 vdd 0 dll_nand2
xdpcell2 clk0_pd lo dpcell2 vdd 0 dll_nand2
xdpobuf  clk0_pd dpobuf vdd 0 dll_obuf

* clk0_aux: divider and the TDC clock pins
* The TDC clock reaches only its launch and strobe flops, so two kit flops
* stand in for it to keep its idle replica chain out of this run.
xdiv    clk0_aux hi clk_ctrl vdd 0 dll_div8
xtdc1   clk0_aux lo 0 0 vdd vdd launch sky130_fd_sc_hd__dfxtp_1
xtdc2   clk0_aux launch 0 0 vdd vdd strobe sky130_fd_sc_hd__dfxtp_1

{spice.OPTIONS}
{spice.tran(stop)}
.control
run
{cost.RUSAGE}
wrdata {name}.txt v(pad) v(clk0_line) v(clk0_out) v(clk0_pd)
.endc
"""


def measure(where, folder, name):
    """Figures of a run of the bench deck in `folder`."""
    table = waves.read_table(folder / f"{name}.txt")

    period = 1e-6 / MHZ
    edges = branch_edges(table, where.vdd, SETTLE_CYCLES * period)
    figures = {}
    for edge, label in (("rise", ""), ("fall", "_fall")):
        line, out, pd = edges["clk0_line", edge], edges["clk0_out", edge], edges["clk0_pd", edge]
        figures[f"skew_line_out{label}_ps"] = skew(line, out, period) * 1e12
        figures[f"skew_pd_line{label}_ps"] = skew(pd, line, period) * 1e12

    # pad rising gives clk0 falling and the branches rising
    figures["delay_ps"] = skew(edges["clk0_line", "rise"], edges["pad", "rise"], period) * 1e12
    return figures


def main():
    where = spice.corner()
    meter = cost.Meter()
    name = "rx"
    text = spice.deck(where, "* rx bench", body(where, name), parents=["dll_cell"])
    folder, log = spice.simulate(where, name, text)
    meter.add(log)
    figures = measure(where, folder, name)
    print(meter.line())
    spice.report(figures)


if __name__ == "__main__":
    main()
