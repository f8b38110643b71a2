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

## 2. Results

The figures below come from the schematic (no layout is drawn yet), in the `signoff run signoff/dll.toml` of one
`.ci/run` on a clean clone of commit d3cb3b2. Each row gives the worst value over the corners its bench runs (tt, ss_hot at 1.71 V and
125 °C, ff_cold at 1.89 V and -40 °C) and names the bench. The loop rows come from the two-run form of the loop check
at every corner (section 2.1). What is not met or not built is listed in `signoff/pending`.

| Row                  | Limit          | Bench    | Worst corner | Value      | Status  |
|----------------------|----------------|----------|--------------|------------|---------|
| cell_delay_min       | ≤ 430 ps       | cell     | ss_hot       | 257.1 ps   | met     |
| cell_delay_max       | ≥ 690 ps       | cell     | ff_cold      | 811.8 ps   | met     |
| fine_step            | ≤ 12 ps        | cell     | ss_hot       | 7.31 ps    | met     |
| fine_range           | ≥ 1.2 coarse   | cell     | ss_hot       | 1.40       | met     |
| lock_typical         | locked         | loop     | tt           | 1          | met     |
| lock_every_corner    | locked         | loop     | all          | 1          | met     |
| tdc_landing          | ≤ 1 coarse     | loop     | all          | 0          | met     |
| one_period           | 0.95 to 1.05 T | loop     | tt           | 1.011 T    | met     |
| clk90_error          | ≤ 25 ps        | loop     | tt           | 5.12 ps    | met     |
| power                | ≤ 8 mW         | loop     | tt           | 3.16 mW, analog part | pending |
| tdc_one_shot         | 0 changes      | tdc      | tt, ss_hot   | 0          | met     |
| tdc_thermometer      | 0 bubbles      | tdc      | tt, ss_hot   | 0          | met     |
| rx_skew_line_out     | ±4 ps          | rx       | ff_cold      | -0.11 ps   | met     |
| rx_skew_pd_line      | ±2 ps          | rx       | ss_hot       | -0.44 ps   | met     |
| update_idle_runts    | 0              | update   | all          | 0          | met     |
| update_idle_delay    | 0 ps outside   | update   | ss_hot       | 3.2 ps     | pending |
| bbpd_decisions       | 0 wrong        | bbpd     | all          | 0          | met     |
| bbpd_offset          | ±10 ps         | bbpd     | ff_cold      | -4.1 ps    | met     |
| div8_count           | 0 errors       | div8     | all          | 0          | met     |
| codereg_capture      | 0 errors       | codereg  | all          | 0          | met     |
| codereg_settle       | ≤ 469 ps       | codereg  | ss_hot       | 417.5 ps   | met     |

The rows from `tdc_one_shot` down are the project's own block rows. The phases, line, jitter, model, agree, logic and
flow rows wait for their benches.

### 2.1 Loop check at every corner

One start of the whole transistor loop takes over 80 minutes of one ngspice thread, and the specification lets the
whole loop stand only where that takes 30 minutes or less a corner. The `loop` bench therefore checks the loop in two
runs at each corner (`doc/design.rst`, section 4). A settling run of `dll_ctrl` under Icarus starts from both presets
and locks. Its line is fitted to transistor runs of the cell and of `dll_core` at that corner, its divider delay and
detector offset come from the decks of the `div8` and `bbpd` benches, and its TDC returns the taps of a transistor TDC
pass. Ten reference cycles of `dll_core` on transistors then run at the two codes the settling run dithers between and
at two fine units outside them. They show that the line holds one period, not two, and that the detector asks for a
longer line where CLK360 is early and a shorter one where it is late. The table below gives the figures of each corner
from the same `.ci/run`. The phase errors are those of the transistor runs at the two dither codes, and the settling
time counts reference cycles from the release of reset in the settling run.

| Corner  | TDC code | Dither pair | Settling, low / high preset | Phase error at the pair | Line delay | CLK90 error | Analog power |
|---------|----------|-------------|-----------------------------|-------------------------|------------|-------------|--------------|
| tt      | 3        | 3/5, 3/6    | 128 / 128 cycles            | +5.2, +21.2 ps          | 1.011 T    | 5.12 ps     | 3.16 mW      |
| ss_hot  | 1        | 1/18, 1/19  | 144 / 144 cycles            | -7.3, +18.6 ps          | 1.008 T    | 4.62 ps     | 2.79 mW      |
| ff_cold | 4        | 4/13, 4/14  | 144 / 144 cycles            | -9.7, +8.6 ps           | 0.995 T    | 2.66 ps     | 3.68 mW      |

At tt both dither codes read late on transistors, the shorter one by 5.2 ps, inside the 10 ps band in which the check
judges no decision, so the pair that the transistors settle on may lie one fine code lower. The fitted divider
delays were 371, 495 and 295 ps and the detector offsets -2.1, -1.1 and -4.1 ps (tt, ss_hot, ff_cold).

### 2.2 Whole loop at tt

`make loop` runs `dll_core` on transistors with `dll_ctrl` in d_cosim at 533 MHz, fed through 50 ohms with 60 ps
edges, from the low preset (all codes zero) and the high preset (all codes one) in two parallel ngspice runs of 256
reference cycles. It ran as the `loop` bench in the `.ci/run` of commit f577ca4, with the circuits and logic of this
release. Its script has been reorganised since (the preset and edge functions are now shared with the two-run form and
covered by unit tests), and `make loop` has not been run after that. Both starts loaded coarse code 3 from the TDC, which is also the code they locked on, raised LOCK after 128.5
reference cycles and held it to the end, dithering between fine codes 5 and 6. The line delay in lock was 0.997 of a
period, the worst CLK90 error over the last 64 cycles was 2.35 ps, and the transistor part of the power in lock was
3.16 mW. The code latches start at the preset code, because they have no reset (`codereg_reset` in the pending list).
One start took 83 minutes of wall time on one ngspice thread (`doc/loop_runtime.rst`). The plot below comes from that
run's traces (`benches/plot_lock.py`). The two starts overlap from the TDC load onwards.

![Lock transient at tt, 533 MHz](doc/lock_tt_533.png)


## 3. Quick start

Two commands set up a fresh machine and run the work. The first runs the main job, the whole locked loop at the
typical corner (about 85 minutes), and writes the lock plot `doc/lock_tt_533.png`. The second builds everything from
source and runs the tests and the sign-off.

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
| `tb/`      | behavioural loop: typical numbers for debugging (`make behav`), a line fitted at the corner in the settling run of the `loop` bench |
| `signoff/` | `dll.toml`, the locked `dll.limits.toml`, `pending`                       |
| `doc/`     | design review record, design notes, plots                                  |
| `tests/`   | pytest suite, `cases/`, `fixtures/` and `faults/` (planted test bugs)      |
