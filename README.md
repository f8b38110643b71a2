# Livqs master DLL

Livqs is the master delay-locked loop of a DDR3-800/1066 read path on SKY130 at 1.8 V (±5 %, -40 to 125 °C). It locks a
line of four equal delay cells to one period of the controller clock (400 to 533 MHz), so each cell delays by a quarter
period (625 to 469 ps) and the line gives CLK90, CLK180, CLK270 and CLK360. It publishes the coarse and fine codes that
the slave strobe lines copy. A one-pass TDC built from the line's own stages loads the coarse code, and a bang-bang loop
then searches and tracks the fine code, carrying into the coarse code at the ends of the fine range. The analog blocks
are hand-written SPICE on the SKY130 PDK, and the fine unit of the cell is drawn in Magic, checked by DRC and LVS, and
simulated from its extraction in every bench that holds it. The control logic is SystemVerilog with an APB register block, co-simulated in
ngspice through d_cosim and Verilator, run under Icarus by cocotb around an edge-by-edge model of the loop, and
synthesised with Yosys on `sky130_fd_sc_hd`.

## 1. Block diagram

The receiver feeds one clk0 node that drives four load-matched branches. The line is four `dll_cell` instances, each a
NAND mirror coarse line (nine stages) and a fine unit of 31 MOS capacitors on their own code lines. The code registers
take their windows from line taps one cell apart, so each pair of cells changes only in its idle quarter.

```
 CLK_P --50R--> [dll_rx] --clk0_line--> [cell 1] -CLK90-> [cell 2] -CLK180-> [cell 3] -CLK270-> [cell 4] -CLK360-+
                   |                        |                                                                  |
                   +--clk0_out--> [dll_obuf] -> CLK0_OUT         [dll_obuf] -> CLK90_OUT                       |
                   +--clk0_pd---> [dll_bbpd] <---------------------------------------------------------------+
                   +--clk0_aux--> [dll_div8] -> clk_ctrl            |  early
                   +--clk0_aux--> [dll_tdc]  -> q[10:0]             v
     APB (pclk, presetn) --> [dll_logic: dll_regs (registers, synchronisers, watchdog) + dll_ctrl (clk_ctrl)]
                                                    | c[8:0], f[30:0], upd, tdc_en
                                        [dll_codereg: cells 1, 3 | cells 2, 4, windows from line taps] --> cells
```

## 2. Results

The figures below come from the schematic, from the loop model fitted on it, or from the RTL, as the Source column
says (no layout is drawn yet), in the `signoff run signoff/dll.toml` of the `.ci/run` of a clean clone of commit
77cb46d, except the agreement rows, which come from `make agree` runs on the same circuits (section 2.3). Each row gives the worst value over the corners its bench runs (tt, ss_hot at 1.71 V and 125 °C, ff_cold at
1.89 V and -40 °C) and names the bench. The loop rows come from the two-run form of the loop check at every corner, and
the model rows from the loop model fitted at each corner from transistor runs. What is not met or not built is listed
in `signoff/pending`.

| Row                    | Limit            | Bench    | Source    | Worst corner | Value                | Status  |
|------------------------|------------------|----------|-----------|--------------|----------------------|---------|
| cell_delay_min         | ≤ 430 ps         | cell     | schematic | ss_hot       | 256.8 ps             | met     |
| cell_delay_max         | ≥ 690 ps         | cell     | schematic | ff_cold      | 808.0 ps             | met     |
| fine_step              | ≤ 12 ps          | cell     | schematic | ss_hot       | 7.40 ps              | met     |
| fine_range             | ≥ 1.2 coarse     | cell     | schematic | ss_hot       | 1.41                 | met     |
| lock_typical           | locked           | loop     | schematic | tt           | 1                    | met     |
| lock_every_corner      | locked           | loop     | schematic | all          | 1                    | met     |
| tdc_landing            | ≤ 1 coarse       | loop     | schematic | all          | 0                    | met     |
| one_period             | 0.95 to 1.05 T   | loop     | schematic | ss_hot       | 0.989 T              | met     |
| clk90_error            | ≤ 25 ps          | loop     | schematic | ff_cold      | 4.32 ps              | met     |
| power                  | ≤ 8 mW           | loop     | schematic and synthesised logic | tt | 3.56 mW (2.86 analog, 0.71 logic) | met |
| spacing_1 to 4         | ±30 ps, 3σ       | phases   | schematic | tt, 30 samples | -10.1 ps (cell 4)  | met     |
| ripple_jitter          | ≤ 90 ps          | line     | schematic | ss_hot       | 57.2 ps              | met     |
| duty_cycle_distortion  | ≤ 3 % (stretch)  | line     | schematic | ss_hot       | 0.60 %               | met     |
| random_jitter_estimate | none (estimate)  | jitter   | schematic | ff_cold      | 262 fs rms           | printed |
| lock_time_400          | ≤ 512 cycles     | model    | model     | ff_cold      | 136.6                | met     |
| lock_time_533          | ≤ 512 cycles     | model    | model     | ss_hot       | 136.7                | met     |
| relock_time            | ≤ 32 (stretch)   | model    | model     | ss_hot       | 31.2                 | met     |
| bringup                | 0 failures       | model    | model     |              | not measured         | pending |
| agree_trajectory       | ≤ 20 %           | agree    | schematic and model | all (10 ps) | 0 % (12.5 % at 5 ps) | pending, run by hand |
| agree_settling         | ≤ 20 %           | agree    | schematic and model | all (10 ps) | 0 % (10 % at 5 ps)   | pending, run by hand |
| logic_bench            | 0 failures       | logic    | RTL and model | tt       | 0                    | met     |
| logic_reset            | 0 unknown        | logic    | RTL       | tt           | 0                    | met     |
| flow_* (six rows)      | slack ≥ 0, 0 violations | flow | |            | not built            | pending |
| tdc_one_shot           | 0 changes        | tdc      | schematic | all          | 0                    | met     |
| tdc_thermometer        | 0 bubbles        | tdc      | schematic | all          | 0                    | met     |
| rx_skew_line_out       | ±4 ps            | rx       | schematic | ff_cold      | -0.11 ps             | met     |
| rx_skew_pd_line        | ±2 ps            | rx       | schematic | ss_hot       | -0.44 ps             | met     |
| update_idle_runts      | 0                | update   | schematic | all          | 0                    | met     |
| update_idle_delay      | 0 ps outside     | update   | schematic | ss_hot       | 1.79 ps              | pending |
| bbpd_decisions         | 0 wrong          | bbpd     | schematic | all          | 0                    | met     |
| bbpd_offset            | ±10 ps           | bbpd     | schematic | ff_cold      | -4.1 ps              | met     |
| div8_count             | 0 errors         | div8     | schematic | all          | 0                    | met     |
| codereg_capture        | 0 errors         | codereg  | schematic | all          | 0                    | met     |
| codereg_settle         | ≤ 469 ps         | codereg  | schematic | ss_hot       | 391.3 ps             | met     |
| powerup_preset         | 0 errors         | powerup  | schematic | all          | 0                    | met     |
| model_one_period       | 0.95 to 1.05 T   | model    | model     | ss_hot       | 0.994 T              | met     |
| model_carry_lock       | 0 falls of LOCK  | model    | model     | all          | 0                    | met     |
| model_carry_jump       | ≤ 2 fine steps   | model    | model     | ff_cold      | 1.97                 | met     |

The rows from `tdc_one_shot` down are the project's own rows. The power row is judged at tt; the logic's part comes
from OpenSTA on the synthesised `dll_logic` with the toggle rates of a gate-level lock (`benches/logic_power.py`).

### 2.1 Loop check at every corner

One start of the whole transistor loop takes over 80 minutes of one ngspice thread, and the specification lets the
whole loop stand only where that takes 30 minutes or less a corner. The `loop` bench therefore checks the loop in two
runs at each corner (`doc/design.rst`, section 4). It fits the loop model at the corner from transistor runs of the
cell, the divider, the detector and `dll_core` (the TDC pass inside the core and the line near the 533 MHz lock).
The settling run is `dll_logic` under Icarus closed around that model, from both presets, with FPC written as the
bring-up software writes it. Ten reference cycles of `dll_core` on transistors then run at each code of the dither pair
and four at two fine units outside it. The table below gives the figures of each corner from the same `.ci/run`. The
phase errors are those of the transistor runs at the two dither codes, and the settling time counts reference cycles
from the release of reset in the settling run.

| Corner  | TDC code | FPC | Dither pair | Settling   | Phase error at the pair | Line delay | CLK90 error | Analog power |
|---------|----------|-----|-------------|------------|-------------------------|------------|-------------|--------------|
| tt      | 3        | 19  | 3/6, 3/7    | 112.7      | -9.3, +12.4 ps          | 0.994 T    | 2.61 ps     | 2.86 mW      |
| ss_hot  | 1        | 23  | 1/18, 1/19  | 136.7      | -17.2, +7.2 ps          | 0.989 T    | 4.11 ps     | 2.49 mW      |
| ff_cold | 5        | 17  | 5/0, 5/1    | 120.6      | -18.2, +1.0 ps          | 0.991 T    | 4.32 ps     | 3.32 mW      |

### 2.2 Model at every corner

The `model` bench fits the model at each corner and runs it from reset at 400 and 533 MHz from both presets, through
a standby exit, and through a slow drift across the carries below and above each TDC code, with FPC from the rule of
`model/fpc.py`. The table gives the TDC codes, the codes held in lock and the FPC that the rule sets.

| Corner  | 400 MHz: TDC, hold, FPC | 533 MHz: TDC, hold, FPC | Lock, 400 / 533 MHz (cycles) | Carry move (steps) |
|---------|-------------------------|-------------------------|------------------------------|--------------------|
| tt      | 5, 5/5 and 5/6, 19      | 3, 3/6 and 3/7, 19      | 120.6 / 112.7                | 1.79               |
| ss_hot  | 3, 3/6 and 3/7, 22      | 1, 1/18 and 1/19, 23    | 112.7 / 136.7                | 1.00               |
| ff_cold | 7, 7/8 and 7/9, 17      | 5, 5/0 and 5/1, 17      | 136.6 / 120.6                | 1.97               |

The plots below come from `benches/plot_tuning.py` (cell delay against code at the three corners, from the cell
decks of the model bench's fits in the `.ci/run` of 77cb46d, schematic)
and `benches/plot_model_lock.py` (the model fitted at tt by `make main` on commit ada8c37, locking at 533 MHz from
both presets).

![Cell delay against code](doc/tuning_curves.png)

![Model lock at tt, 533 MHz](doc/model_lock.png)

### 2.3 Agreement of the model with the transistors

The `agree` bench starts `dll_core` on transistors with `dll_logic` in d_cosim in lock at its own fit's lock code
through the software code load, steps the reference from 533 to 493 MHz two control cycles later and runs until four
control cycles after settling, and compares the code trajectory with the model's from the same code and dither phase.
One run takes 50 to 75 minutes of one thread a corner, more than CI can give it beside the other benches, so it runs
by hand (`make agree AGREE_CORNER=tt`). At a 10 ps step the model followed the transistors code for code at tt,
ss_hot and ff_cold (0 % on both rows). At 5 ps the transistors gave the same sequence at tt and the model fitted at
5 ps ended one unit higher, which reads 12.5 % and 10 %, so the figures are not converged by the project's rule and
both rows stay pending (`doc/notes/agree.rst`).

### 2.4 Whole loop at tt

`make loop` runs `dll_core` on transistors with the logic in d_cosim at 533 MHz from both presets for 256 reference
cycles. It last ran in the `.ci/run` of commit f577ca4, on the circuits and logic of that time: both starts loaded
coarse code 3, raised LOCK after 128.5 reference cycles and held it, at a line delay of 0.997 of a period and a CLK90
error of 2.35 ps, and one start took 83 minutes of one ngspice thread (`doc/loop_runtime.rst`). It has not been run on
the present code registers, TDC and logic. The plot below comes from that run's traces (`benches/plot_lock.py`).

![Lock transient at tt, 533 MHz](doc/lock_tt_533.png)

## 3. Quick start

Two commands set up a fresh machine and run the work. The first runs the main job, the loop check at the typical corner
in its two-run form (24.9 minutes alone on this machine for commit ada8c37, with the figures of section 2.1), and draws
the lock transient of the model fitted at that corner into `doc/model_lock.png`. The second builds everything from source and runs the tests and the sign-off (66 minutes
on 8 cores for commit 77cb46d, `doc/loop_runtime.rst`, section 7).

```
python3 -m pip install -r requirements.txt && make main
bash .ci/run
```

`make test` (which `.ci/run` calls) builds the co-simulation library, checks every d_cosim pin with a walking-ones deck,
draws the fine unit (`make layout`, Magic in batch, written to `build/layout/dll_fine.gds`), runs the pytest suite, and
then runs `signoff run` on every configuration in `signoff/` (`signoff/dll.toml`, then `signoff/dll_fine.toml`). Other
targets: `make synth` (Yosys synthesis of `dll_logic`, which fails on a latch or an undriven net), `make logic` (the
cocotb logic bench and the reset test), `make reset-test`, `make agree AGREE_CORNER=CORNER`, `make loop` (the whole
transistor loop at tt), `make convergence` (the solver study) and `make model-table`. The crossings of
`signoff/crossings/dll.toml` run by hand (`doc/crossings.rst`).

## 4. Tools

The project needs the machine's EDA set: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Yosys with
`read_slang`, OpenSTA, Magic, netgen, KLayout's Python module (for the layout plot), the SKY130 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command. `signoff run` judges every figure against the locked limits in
`signoff/dll.limits.toml` and `signoff/dll_fine.limits.toml`. The last line of its output is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`,
which CI prints. Python packages are in `requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb, all served by
the registry).

## 5. Layout of the repository

The table below lists the folders.

| Folder     | Contents                                                                  |
|------------|---------------------------------------------------------------------------|
| `cells/`   | SPICE subcircuits, one block a file, leaves and the parents `dll_cell`, `dll_line`, `dll_core` |
| `rtl/`     | `dll_logic` over `dll_regs` (APB registers) and `dll_ctrl`, and the d_cosim wrapper `dll_cosim` |
| `model/`   | the loop model: analog model, cycle model of the logic exact to the RTL, loop, FPC rule and the tt table |
| `benches/` | bench scripts that `signoff` runs, the fit, measurement code, the walking-ones deck and study tools |
| `tb/`      | cocotb cases and harness of the logic bench, and the Icarus reset test     |
| `layout/`  | the Magic script that draws the fine unit, its plot and its capacitance summary |
| `signoff/` | `dll.toml`, `dll_fine.toml`, the locked limits, `pending`, and the hand-run `agree` and `crossings` configurations |
| `doc/`     | design, design review record, block notes, run times, crossings and plots  |
| `tests/`   | pytest suite, `cases/`, `fixtures/` and `faults/` (planted test bugs)      |
