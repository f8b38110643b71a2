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
take their windows between the rising edges of line taps one cell apart, so each pair of cells changes only in its idle
quarter whatever the input's duty cycle. They copy a word only while `clk_ctrl` is low, so a word that the logic sets
on a rising edge of `clk_ctrl` has four reference periods to reach them, and the detector's decision, sampled on that
same edge, selects one of two next states that the logic computed during the cycle before.

```
 CLK_P --50R--> [dll_rx] --clk0_line--> [cell 1] -CLK90-> [cell 2] -CLK180-> [cell 3] -CLK270-> [cell 4] -CLK360-+
                   |                        |                                                                  |
                   +--clk0_out--> [dll_obuf] -> CLK0_OUT         [dll_obuf] -> CLK90_OUT                       |
                   +--clk0_pd---> [dll_bbpd] <---------------------------------------------------------------+
                   +--clk0_aux--> [dll_div8] -> clk_ctrl            |  early
                   +--clk0_aux--> [dll_tdc]  -> q[10:0]             v
     APB (pclk, presetn) --> [dll_logic: dll_regs (registers, synchronisers, watchdog) + dll_ctrl (clk_ctrl)]
                                                    | c[8:0], f[30:0], upd, tdc_en         clk_ctrl
                                        [dll_codereg: copies while clk_ctrl is low; cells 1, 3 | cells 2, 4,
                                         windows between rising line taps] --> cells
```

## 2. Quick start

Two commands set up a fresh machine. The first installs the Python packages and runs the main job, the loop check at
the typical corner in its two-run form. The second is the test command, which CI runs.

```
python3 -m pip install -r requirements.txt && make main
bash .ci/run
```

`make main` builds the co-simulation library and the drawn fine unit, then runs
`signoff sim signoff/dll.toml loop --corner tt`. It fits the loop model at tt from transistor runs, settles the logic
under Icarus around that model from both presets, and checks ten reference cycles of `dll_core` at each code of the
dither pair. It prints the table of the loop rows, draws the model's lock transient into
`build/signoff/dll.sim.loop/spec/loop/tt/model_lock.png`, and ends with one line such as
`main: loop at tt: LOCKED (line 1.01 periods, CLK90 error 4.241 ps, power 4.545 mW)`, which is what it printed on
commit 4822a7c. Its exit code is the bench's, or 1
when the loop did not lock. Every deck, log and figure of the run lies under `build/signoff/dll.sim.loop/`, and the
committed plots under `doc/` are not touched. On a clean clone of commit 4822a7c with the present `main` target it took 19.2 minutes of wall time
(the bench itself 18.8 minutes and 1.70 GB) with other simulations running on the machine.

`.ci/run` installs what the checks use and calls `make test`. That builds the co-simulation library, checks every
d_cosim pin with a walking-ones deck, draws the fine unit (Magic in batch, `build/layout/dll_fine.gds`), builds the
bring-up library, runs the pytest suite and then `signoff run` on every configuration in `signoff/` (`signoff/dll.toml`,
then `signoff/dll_fine.toml`). It prints the pending list first. The last line of each `signoff run` is its verdict,
and its report lands in `build/signoff/NAME/report.json`. On a clean clone of commit cb7ce22 with nothing else
running it took 4,961 s (82.7 minutes) and at most 13.4 GB, over the 75 minutes that the project allows
(`doc/loop_runtime.rst`, section 15).

Other targets are `make synth` (Yosys synthesis of `dll_logic`, which fails on a latch or an undriven net), `make
logic` (the cocotb logic bench and the reset test), `make reset-test`, `make agree AGREE_CORNER=CORNER`, `make flow`,
`make sw`, `make loop` (the whole transistor loop at tt, with its lock plot in its run folder), `make convergence`
(the solver study) and `make model-table`. The crossings of `signoff/crossings/dll.toml` run by hand
(`doc/crossings.rst`).

## 3. Results

The figures below come from the `.ci/run` of a clean clone of commit cb7ce22 on a quiet machine
(`signoff run signoff/dll.toml` and `signoff run signoff/dll_fine.toml`), unless a row names another run. It met 54 of
56 items of `signoff/dll.toml`, the two listed misses (`update_idle_delay`, `codereg_settle`) failing as pending, caught
4 of 4 planted faults, and passed `signoff/dll_fine.toml` (`doc/loop_runtime.rst`, section 15). The fine unit is
drawn, and every bench that holds it simulates its extraction from the layout (capacitance only). The other blocks are
simulated from their schematics, so the Source column reads "schematic and extracted fine unit" for the transistor rows. Each row gives the worst value over the
corners its bench runs (tt, ss_hot at 1.71 V and 125 °C, ff_cold at 1.89 V and -40 °C) and names the bench. The loop
rows come from the two-run form of the loop check at every corner, and the model rows from the loop model fitted at
each corner from transistor runs. What is not met or not built is listed in `signoff/pending`.

| Row                    | Limit            | Bench    | Source    | Worst corner | Value                | Status  |
|------------------------|------------------|----------|-----------|--------------|----------------------|---------|
| cell_delay_min         | ≤ 430 ps         | cell     | schematic and extracted fine unit | ss_hot | 346.2 ps | met |
| cell_delay_max         | ≥ 690 ps         | cell     | schematic and extracted fine unit | ff_cold | 856.4 ps | met |
| fine_step              | ≤ 12 ps          | cell     | schematic and extracted fine unit | ss_hot | 7.40 ps | met |
| fine_range             | ≥ 1.2 coarse     | cell     | schematic and extracted fine unit | ss_hot | 1.40 | met |
| fine_step_drawn        | ≤ 12 ps          | fine     | extracted fine unit | ss_hot   | 7.24 ps              | met     |
| lock_typical           | locked           | loop     | schematic and extracted fine unit | tt | 1 | met |
| lock_every_corner      | locked           | loop     | schematic and extracted fine unit | all | 1 | met |
| tdc_landing            | ≤ 1 coarse       | loop     | schematic and extracted fine unit | all | 0 | met |
| one_period             | 0.95 to 1.05 T   | loop     | schematic and extracted fine unit | ss_hot | 1.009 T | met |
| clk90_error            | ≤ 25 ps          | loop     | schematic and extracted fine unit | ss_hot | 6.14 ps | met |
| power                  | ≤ 8 mW           | loop     | schematic, extracted fine unit and synthesised logic | tt | 4.52 mW (3.27 analog, 1.25 logic) | met |
| spacing_1 to 4         | ±30 ps, 3σ       | phases   | schematic and extracted fine unit | tt, 30 samples | -11.1 ps (cell 2) | met |
| ripple_jitter          | ≤ 90 ps          | line     | schematic and extracted fine unit | ss_hot | 57.9 ps | met |
| duty_cycle_distortion  | ≤ 3 % (stretch)  | line     | schematic and extracted fine unit | ff_cold | 1.06 % | met |
| random_jitter_estimate | none (estimate)  | jitter   | schematic and extracted fine unit | ss_hot | 266 fs rms | printed |
| lock_time_400          | ≤ 512 cycles     | model    | model     | ff_cold      | 152.6                | met     |
| lock_time_533          | ≤ 512 cycles     | model    | model     | ff_cold      | 136.7                | met     |
| relock_time            | ≤ 32 (stretch)   | model    | model     | ss_hot       | 31.3                 | met     |
| bringup                | 0 failures       | model    | model     | all          | 0 (8 cases a corner) | met |
| agree_trajectory       | ≤ 20 %           | agree    | schematic and extracted fine unit and model | all (10 ps) | 0 % | met |
| agree_settling         | ≤ 20 %           | agree    | schematic and extracted fine unit and model | all (10 ps) | 0 % | met |
| logic_bench            | 0 failures       | logic    | RTL and model | tt       | 0 (27 cases)         | met     |
| logic_reset            | 0 unknown        | logic    | RTL       | tt           | 0                    | met     |
| flow_setup_slow        | ≥ 0 ns           | flow     | routed `dll_logic` | slow Liberty | 0.119 ns | met |
| flow_hold_slow         | ≥ 0 ns           | flow     | routed `dll_logic` | slow Liberty | 0.289 ns | met |
| flow_setup_fast        | ≥ 0 ns           | flow     | routed `dll_logic` | fast Liberty | 0.646 ns | met |
| flow_hold_fast         | ≥ 0 ns           | flow     | routed `dll_logic` | fast Liberty | 0.093 ns | met |
| flow_drc               | 0 violations     | flow     | routed `dll_logic` |              | 0        | met |
| flow_antenna           | 0 violations     | flow     | routed `dll_logic` |              | 0        | met |
| tdc_one_shot           | 0 changes        | tdc      | schematic | all          | 0                    | met     |
| tdc_thermometer        | 0 bubbles        | tdc      | schematic | all          | 0                    | met     |
| rx_skew_line_out       | ±4 ps            | rx       | schematic | ff_cold      | -0.10 ps             | met     |
| rx_skew_pd_line        | ±2 ps            | rx       | schematic | ss_hot       | -0.44 ps             | met     |
| rx_gate_runts          | 0                | rx       | schematic | all (16 phases, 400 and 533 MHz) | 0 | met |
| rx_gate_pulse          | ≥ 0.9 of input   | rx       | schematic | ff_cold (300 ps edges) | 0.948      | met     |
| rx_gate_restart        | 0 missed         | rx       | schematic | all          | 0                    | met     |
| rx_duty_distortion     | ≤ 3 %            | rx       | schematic | ss_hot (300 ps edges) | 2.20 %   | met     |
| rx_gate_branches       | 0 changes        | rx       | schematic | all          | 0                    | met     |
| standby_power_ratio    | ≤ 0.5            | standby  | schematic, extracted fine unit and synthesised logic | tt | 0.462 (1.75 against 3.78 mW) | met |
| standby_restart        | 0 faults         | standby  | schematic and extracted fine unit | ss_hot, ff_cold (8 phases) | 0 | met |
| standby_restart_codes  | 0 moved          | standby  | schematic and extracted fine unit | ss_hot, ff_cold | 0 | met |
| standby_hold           | 0 faults         | standby  | schematic | ss_hot (10 µs) | 0                  | met     |
| update_idle_runts      | 0                | update   | schematic and extracted fine unit | all | 0 | met |
| update_idle_delay      | 0 ps outside     | update   | schematic and extracted fine unit | ss_hot (40 % duty) | 10.62 ps | pending |
| bbpd_decisions         | 0 wrong          | bbpd     | schematic | all          | 0                    | met     |
| bbpd_offset            | ±10 ps           | bbpd     | schematic and extracted fine unit | ss_hot | -2.18 ps | met |
| div8_count             | 0 errors         | div8     | schematic | all          | 0                    | met     |
| div8_stopped_edges     | 0 edges          | div8     | schematic | all, 125 °C, stopped 10 µs | 0      | met     |
| div8_stopped_drift     | ≤ 0.1 of vdd     | div8     | schematic | ff_cold process at 125 °C | 0.0049 | met     |
| codereg_capture        | 0 errors         | codereg  | schematic | all (40 and 60 % duty) | 0   | met     |
| codereg_settle         | ≤ 319 ps         | codereg  | schematic | ss_hot       | 377.9 ps             | pending |
| powerup_preset         | 0 errors         | powerup  | schematic and extracted fine unit | all | 0 | met |
| model_one_period       | 0.95 to 1.05 T   | model    | model     | ss_hot       | 1.005 T              | met     |
| model_code_load_period | 0.95 to 1.05 T   | model    | model     | ss_hot       | 1.005 T              | met     |
| model_carry_lock       | 0 falls of LOCK  | model    | model     | all          | 0                    | met     |
| model_carry_jump       | ≤ 2 fine steps   | model    | model     | tt, ss_hot   | 0.78                 | met     |
| model_carry_blend      | ≤ 2 fine steps   | model    | model     | ss_hot (blends 0.5 to 0.8) | 1.27   | met     |

The rows from `tdc_one_shot` down are the project's own rows. The power row is judged at tt; the logic's part comes
from OpenSTA on the synthesised `dll_logic` with the toggle rates of a gate-level lock (`sim/logic_power.py`). The
model rows come from the model fitted on the transistor runs, which hold the extracted fine unit. Magic DRC, KLayout
DRC and netgen LVS of the fine unit pass in `signoff run signoff/dll_fine.toml`, and its area is 191.56 µm²
(section 3.5).

### 3.1 Loop check at every corner

One start of the whole transistor loop takes over 80 minutes of one ngspice thread, and the specification lets the
whole loop stand only where that takes 30 minutes or less a corner. The `loop` bench therefore checks the loop in two
runs at each corner (`doc/design.rst`, section 4). It fits the loop model at the corner from transistor runs of the
cell, the divider, the detector and `dll_core` (the TDC pass inside the core and the line near the 533 MHz lock).
The settling run is `dll_logic` under Icarus closed around that model, from both presets, with FPC written from the
table as the bring-up software writes it. Ten reference cycles of `dll_core` on transistors then run at each code of
the dither pair and four at two fine units outside it. The table below gives the figures of each corner from the `.ci/run` of
bc810df. The phase errors are those of the transistor runs at the two dither codes, the line delay is the one
furthest from one period, and the settling time counts reference cycles from the release of reset in the settling run.

| Corner  | TDC code | FPC (even/odd) | Dither pair | Settling | Phase error at the pair | Line delay | CLK90 error | Analog power |
|---------|----------|----------------|-------------|----------|-------------------------|------------|-------------|--------------|
| tt      | 2        | 18/21          | 2/12, 2/13  | 144.7    | -2.4, +19.0 ps          | 1.008 T    | 4.38 ps     | 2.89 mW      |
| ss_hot  | 1        | 23/23          | 1/6, 1/7    | 112.7    | -24.1, -0.7 ps          | 0.987 T    | 6.08 ps     | 2.52 mW      |
| ff_cold | 4        | 16/19          | 4/4, 4/5    | 128.6    | -15.5, +2.9 ps          | 0.992 T    | 3.82 ps     | 3.34 mW      |

On commit 99cbebb the ss_hot row above was measured again by the `loop` bench alone at that corner, with the same dither
pair, phase errors (-23.0 and +0.5 ps), line delay (0.988 T) and CLK90 error (5.84 ps) as in the table, analog power
2.79 mW, both presets settling on 1/6 and 1/7. In the CI run of bc810df, before that commit, the high preset at ss_hot
settled on 0/28 and 0/29, which the transistor cycles judged both late (`doc/notes/logic_ctrl.rst`, section 9.9).

### 3.2 Model at every corner

The `model` bench fits the model at each corner and runs it from reset at 400 and 533 MHz from both presets, through
a standby exit, and through a slow drift across the carries below and above each TDC code, with both FPC fields from
the table of `model/fpc.py`. The table gives the TDC codes, the codes held in lock and the FPC pair that the table
sets. The counts to LOCK come from the `.ci/run` of cb7ce22, which holds the present logic, and the other columns
from the `.ci/run` of commit 3b36a6c.

| Corner  | 400 MHz: TDC, hold, FPC     | 533 MHz: TDC, hold, FPC    | Lock, 400 / 533 MHz (cycles) | Carry move (steps) |
|---------|-----------------------------|----------------------------|------------------------------|--------------------|
| tt      | 4, 4/11 and 4/12, 18/20     | 2, 2/12 and 2/13, 18/21    | 128.7 / 120.7                | 0.57               |
| ss_hot  | 2, 2/15 and 2/16, 21/23     | 1, 1/8 and 1/9, 23/23      | 144.7 / 120.8                | 0.50               |
| ff_cold | 6, 6/13 and 6/14, 16/18     | 4, 4/4 and 4/5, 16/19      | 152.6 / 136.7                | 0.49               |

The FPC table comes from the three fits and from stand-in models blended from the tt fit toward the other two, and
covers 300 to 760 MHz. `dll_ctrl` learns each field from the two decisions that follow a carry in lock, within four
units of the written value (`doc/notes/carry_parity.rst`, section 4). On stand-ins that blend the tt model with the
ss_hot fit at weights 0.5 to 0.8 a carry in lock moved the line by at most 1.63 fine steps (row `model_carry_blend`,
`signoff sim signoff/dll.toml model --corner ss_hot` on the tree of commit e47c8f9), where the table of the three
corners alone gave 2.27.

The plots below come from `plots/plot_tuning.py` (cell delay at coarse codes 0 to 9 at the three corners, from
`cell` bench runs on commit 59e041c whose folders the figure names, the extracted fine unit with the other blocks from
their schematics) and `plots/plot_model_lock.py model/tt_table.json` (the model fitted at tt on the extracted fine
unit, locking at 533 MHz from both presets).

![Cell delay against code](doc/tuning_curves.png)

![Model lock at tt, 533 MHz](doc/model_lock.png)

### 3.3 Agreement of the model with the transistors

The `agree` bench starts `dll_core` on transistors with `dll_logic` in d_cosim in lock at its own fit's lock code
through the software code load, steps the reference from 533 to 493 MHz three reference edges ahead of the first
decision of Search, stops at the first control cycle at which both code sequences have settled and held four cycles,
and compares the code trajectory with the model's from the same code and dither phase.
It runs in CI at every corner at a 10 ps maximum step, 48 to 57 minutes a corner beside the other benches. The table
below gives the CI run of ed8b4d8, which gave the same sequences code for code as the runs of `make agree` on commit
03a1a79 (`doc/notes/agree.rst`). At tt the bench as it stands read the same sequences code for code at 10 and 5 ps
(0 % and 0 %), on the circuits of commit b559015 (`doc/notes/agree.rst`, section 3.3); the bench of b559015, with the
step one control cycle later, missed both rows at 5 ps (22.2 %), which the move of the step mends.

In the CI run of bc810df, on the crossing of revision 4, the trajectory and settling errors were 0 % and 0 % at tt,
0 % and 0 % at ss_hot, and 10 % and 8.3 % at ff_cold. The table below gives the earlier CI run of ed8b4d8 with its
sequences.

| Corner  | TDC code, FPC | Code at the step | Change (transistors, model) | Settling cycles (transistors, model) | Trajectory error | Settling error |
|---------|---------------|------------------|-----------------------------|--------------------------------------|------------------|----------------|
| tt      | 2, 18/21      | 2/12             | +9.0, +8.5                  | 11, 11                               | 0 %              | 0 %            |
| ss_hot  | 1, 23/23      | 1/7              | +7.5, +7.5                  | 9, 10                                | 0 %              | 11.1 %         |
| ff_cold | 4, 16/19      | 4/5              | +10.0, +9.5                 | 12, 12                               | 0 %              | 0 %            |

### 3.4 Whole loop at tt

`make loop` runs `dll_core` on transistors with the logic in d_cosim at 533 MHz from both presets for 256 reference
cycles. On commit b559015, the crossing of revision 4, both starts loaded TDC code 2 (no miss), searched to the dither
pair 2/12 and 2/13 and raised LOCK 160.5 reference cycles after the start of the run. The line delay was 1.006 of a
period, the CLK90 error 4.35 ps from the low preset and 4.36 ps from the high one, and the power 3.93 mW (2.80 mW of
analog power and 1.13 mW for the logic from OpenSTA). `make loop` took 119.7 minutes of wall time and 2.06 GB beside
other simulations on the machine (`doc/loop_runtime.rst`, section 11). The plot below comes from that run's traces
(`plots/plot_lock.py`).

![Lock transient at tt, 533 MHz](doc/lock_tt_533.png)

### 3.5 Drawn fine unit

The fine unit of the cell (the driver inverter and the 31 capacitor units) is drawn by one Magic script,
`layout/dll_fine.tcl`, from the kit's device generators, in three rows of units with their code lines on metal2
(`doc/notes/fine_layout.rst`). It measures 20.3 by 9.4 µm (191.56 µm²) and passes Magic DRC, KLayout DRC and netgen LVS.
Its extraction adds 9.5 fF of wiring to the driver's input and 6.8 fF to its output. The table below sets the figures
of the schematic fine unit (the `.ci/run` of commit 77cb46d, with the 2 fF wire estimate) against those of the
extracted one (the `.ci/run` of commit 3b36a6c). The `fine` bench holds the fine unit alone, and the other rows come
from the `cell` and `loop` benches, whose other blocks are schematics in both columns.

| Figure                              | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted | ff_cold, schematic | ff_cold, extracted |
|-------------------------------------|---------------|---------------|-------------------|-------------------|--------------------|--------------------|
| Largest fine step, fine unit alone  | 5.85 ps       | 5.60 ps       | 7.55 ps           | 7.24 ps           | 4.71 ps            | 4.45 ps            |
| Fine unit delay at code 0, alone    | 157.9 ps      | 213.7 ps      | 209.2 ps          | 294.5 ps          | 129.9 ps           | 175.6 ps           |
| Largest fine step, cell             | 5.78 ps       | 5.71 ps       | 7.40 ps           | 7.39 ps           | 4.72 ps            | 4.59 ps            |
| Fine range, cell (coarse steps)     | 1.53          | 1.52          | 1.41              | 1.40              | 1.53               | 1.50               |
| Cell delay, shortest code           | 190.8 ps      | 245.0 ps      | 256.8 ps          | 334.4 ps          | 151.9 ps           | 193.6 ps           |
| Cell delay, longest code            | 1048.0 ps     | 1097.9 ps     | 1401.1 ps         | 1462.1 ps         | 808.0 ps           | 847.9 ps           |
| Lock code at 533 MHz (dither pair)  | 3/6, 3/7      | 2/12, 2/13    | 1/18, 1/19        | 1/6, 1/7          | 5/0, 5/1           | 4/4, 4/5           |
| Mean cell delay at the lower code   | 466.3 ps      | 467.4 ps      | 463.8 ps          | 462.9 ps          | 464.8 ps           | 465.2 ps           |

The fine unit alone runs 56 to 85 ps slower at code 0 once extracted, while its steps and the cell's range hardly
move, so the lock codes fall by about half a coarse code and the line still spans 400 to 533 MHz at every corner.
The fine-unit figures come from `signoff sim signoff/dll_fine.toml fine --corner CORNER` with and without
`--schematic` (`doc/notes/fine_bench.rst`).

![Drawn fine unit](doc/fine_layout.png)

### 3.6 Bring-up code

`sw/` holds the bring-up code in C (`make sw` builds `build/sw/liblivqs_bringup.so`), which reaches the DLL through a
platform's register read, register write and wait, and a ctypes layer (`sw/livqs.py`) that runs it against the model.
The register map has one source, `sw/registers.toml`, from which `sw/regmap.py` generates the C header
`sw/livqs_regs.h` and the datasheet's table `doc/registers.rst`; a test fails when either is stale. The `model` bench
runs seven cases at its corner on the model it has fitted: lock at 400 and 533 MHz, a change from 533 to 400 MHz,
standby with held codes, 300 MHz (locked out of specification at tt and ss_hot, OVERFLOW at ff_cold), 100 MHz
(OVERFLOW) and no clock (NO_CLOCK). Each expected result is written in `sw/cases.py`. The CI run gave 0 failures at every
corner (`doc/notes/bringup.rst`). The TDC of the fitted model finds a code down to 237 MHz at tt, 176 MHz at ss_hot
and 306 MHz at ff_cold.

### 3.7 Logic through the flow

`flow/` runs `dll_logic` through the machine's stock OpenROAD flow on sky130hd with the slow (`ss_100C_1v60`) and
fast (`ff_n40C_1v95`) Liberty corners and a 5 % derate (`make flow`, about 6 minutes on two threads). The code ports
are constrained to four reference periods and the divider's edges less the aperture of the code registers' master
latch, 7,472 ps at 533 MHz, ss_hot, and `early` against the rising edge of `clk_ctrl` (`doc/notes/flow.rst`,
section 2). The routed block of `make flow` on commit bc810df holds 2,281 cells on 18,610 µm² at 43 % utilisation,
with setup slacks of 0.07 ns (slow) and 0.61 ns (fast), hold slacks of 0.28 and 0.09 ns, and no DRC or antenna
violation. The code ports meet their budget by 0.91 ns at the slow corner.

The datasheet is `doc/datasheet.rst`.

## 4. Tools

The project needs the machine's EDA set: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Yosys with
`read_slang`, OpenSTA, OpenROAD with the stock flow scripts under `$FLOW_HOME`, gcc, Magic, netgen, KLayout's Python module (for the layout plot), the SKY130 PDK under `$PDK_ROOT`,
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
| `benches/` | bench scripts that `signoff` runs and the Makefile calls, and the walking-ones deck                 |
| `sim/`     | shared simulation code: decks, waveforms, co-simulation, memory and CPU tokens, the fit, loop measurements and run cost |
| `studies/` | solver convergence and half-step studies, and benches run outside signoff                           |
| `plots/`   | plot scripts, each naming the run that made its figure                                              |
| `tb/`      | cocotb cases and harness of the logic bench, and the Icarus reset test     |
| `layout/`  | the Magic script that draws the fine unit and its capacitance summary |
| `signoff/` | `dll.toml`, `dll_fine.toml`, the locked limits, `pending`, and the hand-run `crossings` configuration |
| `flow/`    | the OpenROAD flow configuration, constraints and script of `dll_logic` |
| `sw/`      | C bring-up code, the register map source and its generator, the C header and the ctypes layer |
| `doc/`     | datasheet, design, design review record, block notes, run times, crossings and plots |
| `tests/`   | pytest suite, `cases/`, `fixtures/` and `faults/` (planted test bugs)      |
