# Livqs master DLL

Livqs is the master delay-locked loop of a DDR3-800/1066 read path on SKY130 at 1.8 V (±5 %, -40 to 125 °C). It locks a
line of four equal delay cells to one period of the controller clock (400 to 533 MHz), so each cell delays by a quarter
period (625 to 469 ps) and the line gives CLK90, CLK180, CLK270 and CLK360. It publishes the coarse and fine codes that
the slave strobe lines copy. A one-pass TDC built from the line's own stages loads the coarse code, and a bang-bang loop
then searches and tracks the fine code, carrying into the coarse code at the ends of the fine range. The analog blocks
are hand-written SPICE on the SKY130 PDK and the control logic is SystemVerilog, co-simulated in ngspice through d_cosim
and Verilator.

## 1. Block diagram

The receiver feeds one clk0 node that drives four load-matched branches. The line is four `dll_cell` instances, each a
NAND mirror coarse line (nine stages) and a fine unit of 31 switched MOS capacitors.

```
 CLK_P --50R--> [dll_rx] --clk0_line--> [cell 1] -CLK90-> [cell 2] -CLK180-> [cell 3] -CLK270-> [cell 4] -CLK360-+
                   |                        |                                                                  |
                   +--clk0_out--> [dll_obuf] -> CLK0_OUT         [dll_obuf] -> CLK90_OUT                       |
                   +--clk0_pd---> [dll_bbpd] <---------------------------------------------------------------+
                   +--clk0_aux--> [dll_div8] -> clk_ctrl            |  early
                   +--clk0_aux--> [dll_tdc]  -> q[10:0]             v
                                        [dll_ctrl (clk_ctrl): sequencer, TDC load, fine search, carry, lock]
                                                    | c[8:0], f[30:0], upd, tdc_en
                                        [dll_codereg: cells 1, 3 on CLK90 | cells 2, 4 on CLK180] --> cells
```

PLACEHOLDER-RESULTS

## 3. Quick start

Two commands set up a fresh machine and run the work. The first runs the main job, the locked loop at the typical
corner, and writes the lock plot `doc/lock_tt_533.png`. The second builds everything from source and runs the tests and
the sign-off.

```
python3 -m pip install -r requirements.txt && make loop
bash .ci/run
```

`make test` (which `.ci/run` calls) builds the co-simulation library, checks every d_cosim pin with a walking-ones deck,
runs the pytest suite, and then runs `signoff run` on every configuration in `signoff/`.

## 4. Tools

The project needs the machine's EDA set: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Yosys, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` judges every figure against the locked
limits in `signoff/dll.limits.toml`. The last line of its output is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints. Python
packages are in `requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb, all served by the registry).

## 5. Layout of the repository

The table below lists the folders.

| Folder     | Contents                                                                  |
|------------|---------------------------------------------------------------------------|
| `cells/`   | SPICE subcircuits, one block a file, leaves and the parents `dll_cell`, `dll_line`, `dll_core` |
| `rtl/`     | `dll_ctrl` and its submodules, the d_cosim wrapper `dll_cosim`             |
| `benches/` | bench scripts that `signoff` runs, measurement code, the walking-ones deck |
| `tb/`      | behavioural loop for debugging (`make behav`), never a sign-off bench     |
| `signoff/` | `dll.toml`, the locked `dll.limits.toml`, `pending`                       |
| `doc/`     | design review record, design notes, plots                                  |
| `tests/`   | pytest suite, `cases/`, `fixtures/` and `faults/` (planted test bugs)      |
