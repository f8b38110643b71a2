==================================
Agreement of model and transistors
==================================

1. Design
=========

The ``agree`` bench (``benches/agree.py``) holds the model of ``model/loop.py`` against ``dll_core`` on
transistors with ``dll_logic`` co-simulated in ``d_cosim``, after a step of the reference from 533 to 493 MHz. It
prints the two figures of the specification's agreement rows, ``trajectory_error_pct`` and
``settling_error_pct`` (limit 20 % each, every corner).

A run at one corner has three parts.

1. ``fit.fit(where, walk=(533, 493), max_step=STEP)`` fits the analog model at the corner, with the walk of the
   fit through every code from the 533 MHz lock to the 493 MHz lock measured in ``dll_core``, on the same
   maximum step as the transistor run.
2. The fitted model locks from reset at 533 MHz with FPC from the rule of ``model/fpc.py``. Its published code
   is the lock code of the run. The model is then started in lock at that code with the step three reference
   cycles ahead of its first decision in Search, and the control cycles it takes to settle set the longest
   transistor run.
3. ``dll_core`` runs on transistors from lock at that code, and the step comes three reference cycles ahead of the
   first decision in Search. The run pauses halfway through each control cycle from two cycles before the
   earliest stop that the model's prediction allows, and at each pause the model is run from the code that the
   transistors held at the step, lined up on the divider phase of the step. The run stops at the first pause at
   which both code sequences have settled and held four control cycles, and at the latest four control cycles
   plus a margin of three after the model's predicted settling. Both sequences are then compared.

The transistor deck starts in lock through the software code load of the logic (``doc/notes/logic_ctrl.rst``,
section 2). Its timeline is given in the table below, for a reference period T of 1.876 ns before the step.

=================================== ===============================================================
Time                                Event
=================================== ===============================================================
0                                   ``presetn`` and ``rst_n`` low, every node from the initial
                                    conditions (no operating point), code registers at the lock code
0.5 ns                              ``presetn`` rises, ``pclk`` runs at 500 MHz
4 to 7 ns                           CODE written with CODE_LOAD and the lock code
10 to 13 ns                         FPC written
8.03 ns                             first reference edge (edge 0)
edge 2 less 0.4 T                   ``rst_n`` rises
edge 2                              first control edge, then one every eight reference edges
control edges 4 to 6                TDC pass on the taps of the fitted TDC at 533 MHz
control edge 7 (edge 50)            Search at the lock code
edge 55                             reference at 493 MHz from this edge on, 60 ps edges kept
edge 58 (control edge 8)            first decision, on the period from edge 56 to edge 57
both settled + 4 control cycles     end of the run, at the latest predicted settling + 7 control
                                    cycles
=================================== ===============================================================

With the crossing of revision 4 the logic samples ``early`` at each rising edge of ``clk_ctrl`` and acts on it
there, and the code registers copy the new word on the four reference edges that follow while ``clk_ctrl`` is low,
so the word of control edge j is in the whole line six reference edges after it, and the decision that control edge
j + 1 takes compares that line. The model (``model/loop.py``) follows the same timing, so the two are still lined up
code for code on the divider phase, and the bench is unchanged but for the register preset.

The code registers start at the lock code by initial conditions, as in the two-run form of the loop bench
(``benches/loop.py``, ``preset_state``), and hold it while the reference is stopped. The logic drives the preset
code until the CODE write lands at 7 ns, before the first reference edge, so the code lines never leave the lock
code before the first decision. ``pclk`` stops six cycles after ``rst_n`` rises, once FPC has been sent into the
control domain, because each of its edges is a breakpoint of the whole deck. The deck holds ``dll_core`` without
its TDC (``fit.lean_core``). A code load is followed by a TDC pass, which keeps the loaded code only within one coarse
step of the TDC's code, so the left-out TDC's taps are held by sources at the word that the fitted TDC reads at
533 MHz. The bench fails if ``tdc_en`` does not rise before Search or rises in it, and it refuses to run when the
model's lock code lies more than one coarse step from the TDC's code. The pass costs about 5 thread-minutes a
corner (3.57 GB and 35.1 minutes of wall time at tt beside other runs).

The bench checks the start in lock on the transistor run itself. It fails when the code set by any control edge
before Search differs from the lock code, when Search does not begin at the lock code, or when the step does not
come one control cycle after Search.

The model's own start in lock (``Control.loaded``) makes its first decision on its fifth control edge, one control
cycle after Search begins, so the first decision after the step can come no nearer to the start than that. A control
edge samples the detector's decision of the CLK0 edge before it, and that decision compared the line with the period
before that edge, so the first decision compares the period from edge 32 to edge 33. The step at edge 31 makes it a
period at 493 MHz, one edge to spare, and the first decision after the step then rests on the 152 ps by which the
period grew. Until commit b559015 the step came on edge 42, one control cycle later, after one decision in lock, and
the run held four control cycles plus three after the model's predicted settling. The first decision after the step
then compared the old period at the lock code, where a picosecond of model error flips it (section 3.3). The
transistor sequence then began on a dither pair (for example 50 51) where it now begins on the load code twice, and
the model still starts from the transistors' code at the step, on the same divider phase.

The core run is the only ngspice run of the project driven through the pipe mode of ngspice (``ngspice -p``). The
bench sets a stop (``stop when time > T``) halfway through a control cycle, writes the table so far, and either
resumes or ends the run. Each stop falls exactly on a corner of the reference source
(the start of a falling ramp, written with the same digits), because ngspice makes the stop time a breakpoint and
restarts its step there. On a corner that is already a breakpoint the paused run keeps the time points of a run
without stops: a diode and RC test deck gave the same 1,051 points with stops on source corners and values within
1e-14 V, and 1,060 points with stops between them. Each stop leaves memory behind in ngspice, which grows with the
length of the run (section 5.7), so the run stops only from two control cycles before the earliest stop that the
model's prediction allows, three stops in a run that settles as predicted. The run takes 4.0 GB of the memory pool
(``PAUSED_GB``), more in proportion below the bench's 10 ps step.

2. Figures
==========

Codes are compared in fine units with the carry, ``coarse * FPC + fine``, one code a control cycle: the code set
by each rising edge of ``clk_ctrl``, read from the logic's monitor lines 1 ns after the edge. Control cycle 0 is
the first control edge after the step. The transistor sequence is taken from two control cycles before it. The
model sequence comes from ``Control.loaded`` at the code that the transistors hold at control cycle -1, with its
first decision (its fifth control edge) on cycle 0, and its step as many reference cycles before that edge as in
the transistor run. So the model starts from the transistors' code and dither phase at the step (T3).

Each sequence is averaged over two control cycles, the mean of a code and the one before it, which turns a dither
between n and n + 1 into n + 0.5 in either phase (R11). From the averages the bench takes, for each sequence, its
final mean (the mean of the last four averages) and its settling cycle (the first cycle from 0 on after which
every average lies within half a unit of the final mean). The figures are given in the table below.

======================== =======================================================================================
Figure                   Definition
======================== =======================================================================================
``trajectory_error_pct`` largest difference of the two averages from cycle 0 to the later settling cycle, in %
                         of the transistors' total change (their final mean less their average at cycle -1)
``settling_error_pct``   difference of the two settling times, counted in control cycles from cycle 0, in % of
                         the transistors' settling time
======================== =======================================================================================

A run fails when the transistors move by less than one unit, when either sequence settles less than four control
cycles before the end, or when a code is out of range. The stopping rule of the core run asks exactly the first of
these in advance: at each pause both sequences, cut to their common length, must have a settling cycle at least four
cycles before their end. Because the final mean is taken over the last four averages either way, a run stopped at
the first such pause gives the figures of a longer run whenever the sequences stay settled after it. ``tests/test_agree.py`` holds the figures to known
answers: equal ramps, a model one control cycle late on a seven-unit ramp (14.3 % on both), the same shift on a
three-unit ramp and a model that moves twice as far (both over 20 %), a step down against a step up, both dither
parities before the step (T3), a model started a dither unit away (over 20 %), and short, unsettled, garbled
and motionless input. For the stopping rule they check that a run stops four cycles after the transistors settle,
waits for the later of the two sequences in either order, gives the figures of the long run, never stops on a
ramp and refuses a garbled code, and that the paused ngspice run stops where it is asked, runs on, and fails on a
broken deck.

3. Results
==========

The bench is part of ``signoff/dll.toml`` and runs in CI at every corner. One corner runs alone with ``make agree
AGREE_CORNER=CORNER``. The runs on the crossing of revision 4 come first, then the earlier runs of the extracted fine
unit, the study of the step in section 3.3, and the runs of the schematic fine unit in section 3.4.

3.1 Revision 4 crossing
-----------------------

``signoff sim signoff/dll.toml agree --corner tt`` on the working tree with the registers and the logic of revision
4 (schematic with the extracted fine unit, ``d_cosim`` of ``make cosim`` on the new ``dll_ctrl``) met both rows. The
fit's walk measured cells 3 and 4 as those that take a new code first. The transistors and the model gave the
sequences below. At tt they are code for code those of section 3.2 on the registers before it, with the same
figures. At ss_hot the transistors now settle into the dither between 36 and 37 that the model makes, where they made
a cycle of four codes before, so the settling error fell from 11.1 % to 0 %.

======== =========== ===========================================================================
Corner   Sequence    Codes
======== =========== ===========================================================================
tt       transistors 50 51 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59 60 59
tt       model       51 51 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59 60 59 60 59
ss_hot   transistors 29 30 29 30 31 32 33 34 35 36 37 36 37 36 37 36 37 36
ss_hot   model       30 30 29 30 31 32 33 34 35 36 37 36 37 36 37 36 37 36 37 36
======== =========== ===========================================================================

======== ====== ========== ============ =============== ============== ============ ============
Corner   Step   TDC code,  Code at the  Change, units   Settling,      Trajectory   Settling
                FPC        step         (transistors,   cycles         error (old)  error (old)
                                        model)          (transistors,
                                                        model)
======== ====== ========== ============ =============== ============== ============ ============
tt       10 ps  2, 18/21   2/12         +9.0, +8.5      11, 11         0 % (0 %)    0 % (0 %)
ss_hot   10 ps  1, 23/23   1/7          +7.0, +6.5      9, 9           0 % (0 %)    0 % (11.1 %)
======== ====== ========== ============ =============== ============== ============ ============

The tt run took 28.4 minutes of wall time, 5.1 thread-minutes of fit and 23.4 of core run, with a peak of 1.63 GB,
beside the code register benches of other work and a ``model`` bench. The model locked at 2/11 from reset and
predicted settling in 11 control cycles. ``signoff sim signoff/dll.toml agree --corner ss_hot --out
build/signoff/dll.sim.agree.ss_hot``, with ``AGREE_FIT_PARALLEL=1``, ran on the final netlist of ``dll_codereg``
(reworked after the tt run) and took 26.0 minutes of wall time, 5.0 thread-minutes of fit and 20.5 of core run,
with a peak of 1.63 GB. The model locked at 1/6 and predicted settling in 9 control cycles. No run was made at
ff_cold, and no run at 5 ps.

3.2 Extracted fine unit
-----------------------

The runs below were made with ``make agree`` on a clean clone of commit 03a1a79, one corner a clone, all three at
once on a machine that held three to eleven ngspice runs of other work. They hold the extracted fine unit, the FPC
pair, the logic with its bus-reset and ENABLE mends, and the TDC pass of the fit as it stood before its run was made
longer for taps 8 to 10 (``notes/bringup.rst``, section 7). Every corner meets both rows.

======== ====== ========== ============ =============== ============== ============ ============
Corner   Step   TDC code,  Code at the  Change, units   Settling,      Trajectory   Settling
                FPC        step         (transistors,   cycles         error        error
                                        model)          (transistors,
                                                        model)
======== ====== ========== ============ =============== ============== ============ ============
tt       10 ps  2, 18/21   2/12         +9.0, +8.5      11, 11         0 %          0 %
ss_hot   10 ps  1, 23/23   1/7          +7.5, +7.5      9, 10          0 %          11.1 %
ff_cold  10 ps  4, 16/19   4/5          +10.0, +9.5     12, 12         0 %          0 %
======== ====== ========== ============ =============== ============== ============ ============

The code sequences are given below, one code a control cycle from two cycles before the step, in fine units with the
carry (coarse times FPC_EVEN plus fine, the TDC code being the only coarse code in the run).

======== =========== ===========================================================================
Corner   Sequence    Codes
======== =========== ===========================================================================
tt       transistors 50 51 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59 60 59
tt       model       51 51 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59 60 59 60 59
ss_hot   transistors 29 30 29 30 31 32 33 34 35 36 37 38 37 36 37 38 37 36 37
ss_hot   model       30 30 29 30 31 32 33 34 35 36 37 38 37 38 37 38 37 38 37 38 37
ff_cold  transistors 74 75 74 75 76 77 78 79 80 81 82 83 84 85 84 85 84 85 84 85 84
ff_cold  model       75 75 74 75 76 77 78 79 80 81 82 83 84 85 84 85 84 85 84 85 84 85 84
======== =========== ===========================================================================

The model follows the transistors code for code through the ramp at every corner. At ss_hot the transistors settle
into a cycle of four codes (36, 37, 38, 37) where the model dithers between 37 and 38, so their average meets half a
unit of its final mean one control cycle earlier, which gives the 11.1 % of settling error.

3.3 Step
--------

The agreement figures count codes, so they move in whole steps: the trajectory error by half a unit in the
transistors' change (5.3 points for a change of 9.5 units) and the settling error by one control cycle in the
transistors' settling (10 points for ten cycles). A tenth of the margin to the 20 % limit is at most 2 points, below
either resolution, so a figure moves by less than a tenth of its margin only where it does not move at all. The
study therefore holds both figures to the same value at the bench's step and at half of it, and shows the code
sequences, which agree code for code.

The runs were made with ``signoff sim signoff/dll.toml agree --corner tt --out build/signoff/FOLDER``, the half
step with ``AGREE_MAX_STEP=5e-12`` on the fit and the core run alike, on the schematic with the extracted fine unit
of ``build/layout/dll_fine.gds``. Each ran on a clone of commit b559015 in ``/tmp`` with ``AGREE_FIT_PARALLEL=1``, the
bench of that commit and then the bench as it stands copied in, two runs at a time beside the benches of other work
(6 to 8 ngspice runs on the 8 cores when sampled). The table below gives the figures.

========== ====== ========== ============ =============== ============== ============ ============
Bench      Step   TDC code,  Code at the  Change, units   Settling,      Trajectory   Settling
                  FPC        step         (transistors,   cycles         error        error
                                          model)          (transistors,
                                                          model)
========== ====== ========== ============ =============== ============== ============ ============
b559015    10 ps  2, 18/21   2/12         +9.0, +8.5      11, 11         0 %          0 %
b559015    5 ps   2, 18/21   2/12         +9.0, +8.5      9, 11          22.2 %       22.2 %
now        10 ps  2, 18/21   2/11         +9.5, +9.5      10, 10         0 %          0 %
now        5 ps   2, 18/21   2/11         +9.5, +9.5      10, 10         0 %          0 %
========== ====== ========== ============ =============== ============== ============ ============

The code sequences are given below, one code a control cycle from two cycles before the step, in fine units with
the carry. The runs of the present bench end where the stopping rule ended them.

========== ====== =========== ====================================================================
Bench      Step   Sequence    Codes
========== ====== =========== ====================================================================
b559015    10 ps  transistors 50 51 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59 60 59
b559015    10 ps  model       51 51 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59 60 59 60 59
b559015    5 ps   transistors 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59 60 59 60 59
b559015    5 ps   model       51 51 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59 60 59 60 59
now        10 ps  transistors 50 50 51 52 53 54 55 56 57 58 59 60 59 60 59
now        10 ps  model       50 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59
now        5 ps   transistors 50 50 51 52 53 54 55 56 57 58 59 60 59 60 59
now        5 ps   model       50 50 51 52 53 54 55 56 57 58 59 60 59 60 59 60 59
========== ====== =========== ====================================================================

The bench of b559015 is not converged in its step at tt. Halving the step moved both figures from 0 to 22.2 %, over
the limit, because the first decision after its step compared the old period at the upper code of the lock pair
(section 5.6). With the step three reference edges ahead of the first decision, the transistors and the model give
the same sequence code for code at 10 and at 5 ps, and both figures are 0 % at both steps, so the figures of the
bench as it stands are converged in the step at tt. The halving of the step was not repeated at ss_hot or ff_cold.

The bench as it stands then ran at ss_hot and ff_cold at 10 ps in the same way (``--out
build/signoff/agree_ss_hot_10ps`` and ``agree_ff_cold_10ps``), with the stops of section 1. Both meet both rows, as
the table below gives. At ff_cold the transistors ramp one unit further than the model and settle one cycle later,
as in the CI run of bc810df (10 % and 8.3 %).

======== ====== ========== ============ =============== ============== ============ ============
Corner   Step   TDC code,  Code at the  Change, units   Settling,      Trajectory   Settling
                FPC        step         (transistors,   cycles         error        error
                                        model)          (transistors,
                                                        model)
======== ====== ========== ============ =============== ============== ============ ============
ss_hot   10 ps  1, 23/23   1/6          +7.5, +7.5      8, 8           0 %          0 %
ff_cold  10 ps  4, 16/19   4/4          +10.5, +9.5     11, 10         9.5 %        9.1 %
======== ====== ========== ============ =============== ============== ============ ============

======== =========== ====================================================================
Corner   Sequence    Codes
======== =========== ====================================================================
ss_hot   transistors 29 29 30 31 32 33 34 35 36 37 36 37 36
ss_hot   model       29 29 30 31 32 33 34 35 36 37 36 37 36 37 36
ff_cold  transistors 74 74 75 76 77 78 79 80 81 82 83 84 85 84 85 84
ff_cold  model       74 74 75 76 77 78 79 80 81 82 83 84 83 84 83 84 83 84
======== =========== ====================================================================

The ss_hot run stopped after 243.6 ns (three stops, 26,967 time points) and took 4.3 minutes of fit and 14.1 of core
thread time, 18.8 minutes of wall time, with a peak of 2.86 GB. The ff_cold run stopped after 292.3 ns (four stops,
39,329 time points) and took 4.8 and 21.5 minutes, 26.7 minutes of wall time, with a peak of 3.60 GB.

The table below gives the cost of the four runs. Thread time is the analysis time that ``rusage`` printed, and the
peak is the largest resident set of the bench's ngspice runs. The runs of the present bench stopped in every control
cycle from the fourth after the step, before the stops were cut to those of section 1 (section 5.7).

========== ====== ============ ============ ============= ============ ============ ===============================
Bench      Step   Fit, thread  Core, thread Core length   Bench, wall  Peak         Run folder
========== ====== ============ ============ ============= ============ ============ ===============================
b559015    10 ps  2.9 min      16.5 min     379.9 ns      19.7 min     1.63 GB      ``/tmp/agree_before``, default
b559015    5 ps   5.2 min      30.4 min     379.9 ns      36.0 min     1.63 GB      ``/tmp/agree_half``, default
now        10 ps  5.0 min      19.8 min     276.1 ns      25.3 min     3.10 GB      ``agree_tt_10ps``
now        5 ps   7.7 min      32.5 min     276.1 ns      40.8 min     4.66 GB      ``agree_tt_5ps``
========== ====== ============ ============ ============= ============ ============ ===============================

The run folders of the present bench lie under ``/tmp/agree_final/build/signoff/``, and those of b559015 under
``build/signoff/dll.sim.agree`` of their clones. The earlier studies of the step, on the schematic fine unit,
follow.

The first runs on the cells of commit 43a9a6c compared a 20 ps and a 10 ps step at tt. At 20 ps the model's first
decision read late where the transistors read early and the model ended a unit lower, which gave a trajectory error
of 20.0 % against 0.0 % at 10 ps, so the bench takes 10 ps. On the cells of commit 438a2bc the same tt run was repeated at 5 ps
(``AGREE_MAX_STEP=5e-12``), with the fit on that step too. The transistors gave the same sequence code for code as
at 10 ps, so the core run holds at 10 ps. The model fitted at 5 ps ended one unit higher and settled one control
cycle later, as given below, which read 12.5 % and 10 % against 0 and 0 at 10 ps. Both steps meet the rows, but
halving the step moved the figures by more than a tenth of their margin, so by the project's rule the agree
figures are not converged at 10 ps. The move comes from the fit, where one unit of the model's lock code is within
the step error of the line walk, and one unit or one control cycle is the resolution of both figures.

======== =========== ===========================================================================
Step     Sequence    Codes
======== =========== ===========================================================================
5 ps     transistors 63 64 63 64 65 66 67 68 69 70 71 72 71 72 71 72 71 72 71 72
5 ps     model       64 64 63 64 65 66 67 68 69 70 71 72 73 72 73 72 73 72 73 72 73 72
======== =========== ===========================================================================

The 5 ps run took 21.0 minutes of fit and 80.2 minutes of core thread time, 102 minutes of wall time, with a peak of
1.50 GB.

3.4 Schematic fine unit
-----------------------

The runs below were made with ``signoff sim signoff/agree/dll.toml agree --corner CORNER``, a configuration that
held the bench outside CI at the time, on the schematic of commit 438a2bc
(the cells, the fit and the bench of that commit, with the logic before a carry restarted the count of one sign,
which changes LOCK and LOSS but no code), from a copy of the project in a folder of its own, with
``AGREE_FIT_PARALLEL=1`` so that each fit held one ngspice run at a time. The machine ran the benches of other work
at the same time, at a load of 4 to 19 on 8 cores. Every corner meets both rows with no difference at all.

======== ====== ========== ============ =============== ============ ============ ============
Corner   Step   TDC code,  Code at the  Change, units   Settling,    Trajectory   Settling
                FPC        step         (transistors,   cycles       error        error
                                        model)          (both)
======== ====== ========== ============ =============== ============ ============ ============
tt       10 ps  3, 19      3/7          +8.0, +7.5      10           0 %          0 %
ss_hot   10 ps  1, 23      1/19         +7.0, +6.5      9            0 %          0 %
ff_cold  10 ps  4, 19      4/16         +10.0, +9.5     12           0 %          0 %
======== ====== ========== ============ =============== ============ ============ ============

The code sequences are given below, one code a control cycle from two cycles before the step, in fine units
(coarse times FPC plus fine). The model runs on for the cycles of its own margin.

======== =========== ===========================================================================
Corner   Sequence    Codes
======== =========== ===========================================================================
tt       transistors 63 64 63 64 65 66 67 68 69 70 71 72 71 72 71 72 71 72 71
tt       model       64 64 63 64 65 66 67 68 69 70 71 72 71 72 71 72 71 72 71 72 71
ss_hot   transistors 41 42 41 42 43 44 45 46 47 48 49 48 49 48 49 48 49 48
ss_hot   model       42 42 41 42 43 44 45 46 47 48 49 48 49 48 49 48 49 48 49 48
ff_cold  transistors 91 92 91 92 93 94 95 96 97 98 99 100 101 102 101 102 101 102 101 102 101
ff_cold  model       92 92 91 92 93 94 95 96 97 98 99 100 101 102 101 102 101 102 101 102 101 102 101
======== =========== ===========================================================================

At every corner the model follows the transistors code for code from the step on. The first two codes differ by
one unit because the model starts from the code that the transistors hold at the step and the transistor sequence
begins one cycle earlier. The changes of the final means differ by half a unit, the last dither of the model
falling on the other code.

4. Cost
=======

The cost of each run is given in the table below. Thread time is the "Total analysis time" that ``rusage``
printed for each ngspice run (the fit's runs from its own record), wall time is the bench's own count from start
to figures, and the peak is the largest resident set of its ngspice runs. The machine's load inflates the thread
times too, since the analysis time is read from the clock.

======== ====== ============ ============ ============= =========
Corner   Step   Fit, thread  Core, thread Bench, wall   Peak
======== ====== ============ ============ ============= =========
tt       10 ps  13.3 min     40.3 min     54.8 min      1.50 GB
ss_hot   10 ps  12.6 min     37.0 min     50.7 min      1.50 GB
ff_cold  10 ps  18.8 min     54.7 min     75.5 min      1.50 GB
======== ====== ============ ============ ============= =========

The core run takes about 119 time points a nanosecond at a 10 or 20 ps step, because the edges of the line, the
registers and the detector keep the solver's own step near 8 ps. About a quarter of its length (88 ns) comes before
the step: the quiet start, two control cycles of the reset synchroniser, two of Preset and two of search in lock.
Those runs took 45 to 55 minutes of one thread a corner. On the extracted fine unit (commit 03a1a79) the fit took
4.4 to 4.6 minutes of thread time and the core run 25.3 to 36.6 minutes (tt 30.6, ss_hot 25.3, ff_cold 36.6), each bench 29.5 to 41.5 minutes of wall time, with 1.50 GB at its peak, beside three to eleven
other ngspice runs. The bench then joined ``signoff/dll.toml``, so CI runs it at every corner. In the ``.ci/run`` of commit ed8b4d8, whose
fit runs its TDC pass longer, every corner gave the sequences of section 3.2 code for code and the same figures, and a
corner took 47.6 to 57.4 minutes of wall time beside the other benches (fit 10.5 to 12.5 and core run 30.0 to 41.6
thread-minutes, ``loop_runtime.rst``, section 9).

The stopping rule and the earlier step cut the core run at tt from 187 reference cycles (379.9 ns, 44,612 time
points) to 135 (276.1 ns, 32,380 time points), 27 % of its work (section 3.3 and ``loop_runtime.rst``, section 12).

5. Failures met
===============

5.1 Code written after the clock started
----------------------------------------

The first deck wrote FPC ahead of CODE. Each write takes three ``pclk`` cycles, so at 500 MHz the CODE write
landed at 13 ns, after the first reference edge at 8 ns and with ``upd`` high, and the code registers could take
the preset code that the logic drove until then. CODE is now written first and lands at 7 ns, and FPC, which is
needed only at a carry, follows.

5.2 Walk of the fit on the cells in change
------------------------------------------

The first runs at tt (20 and 10 ps) and ff_cold (20 ps) used the cells of the working tree, whose ``dll_codereg``
was being reworked. In the walk of ``fit.fit`` the line read within 65 ps of the period at the first code, then
330 to 420 ps longer from the first code change on, about one coarse step of the line, and the fit failed on
detector phases beyond a quarter period. The agree runs were therefore made on the committed cells (section 3).
On those cells the walk passed at tt at 20 ps and at every corner tried at 10 ps, but at ff_cold at 20 ps the fit
stopped on its own check that a code measured held and from its first edges agree within 2 ps (code 4/13, 2.5 ps
apart), so 20 ps gives no figure there.

5.3 Start of the ss_hot deck
----------------------------

The first ss_hot run at 10 ps stopped at 0.1 ps with "Timestep too small" at a slave latch of the code
registers. The preset state of ``benches/loop.py`` in the working tree sets the inverted slave nodes and the code
lines of the reworked registers, while the committed registers also hold the true slave nodes, which then
started at 0 V against their complements. The copy used for the runs sets both, and the run was repeated.

5.4 Setup sweep of the fit
--------------------------

The first runs of commit 438a2bc's cells stopped in the fit. At ff_cold every setup probe of the TDC latch read 1
at every margin, because the latch could not write a low tap at -40 C (``tdc_replica.rst``, section 5). With the
latch mended, the runs at tt and ss_hot stopped on one probe that was still resolving when it was read (1.02 V at
tt), which the reading took for a level that is neither low nor high. A probe between the levels was sampled at the
latch's balance point, so ``tdc.setup_time`` now takes such probes as the setup time where they lie between the last
miss and the first capture, and fails where they lie elsewhere.

5.5 Start of the ss_hot deck at 10 ps
-------------------------------------

On commit e0053e4 the ss_hot core run stopped again at 0.1 ps with "Timestep too small", now at the output nmos of a
code register slave, while tt and ff_cold started. The same deck started at a 5 and a 2.5 ps maximum step, and at
10 ps with a first step (TSTEP of ``.tran``) of 2.5 ps, with the same 153 time points in the first nanosecond as
any other start. ``spice.tran`` now never sets TSTEP above the project's maximum step of 2.5 ps, which changes no
deck at or below that step, and the three runs of section 3.2 were made after that change.

5.6 First decision on the old period
------------------------------------

On commit b559015 the tt run at a 5 ps maximum step (fit and core run) missed both rows with 22.2 %, where the same
bench at 10 ps gave 0 % on both. The step came on the reference edge of the second decision in Search, and that
decision compared the line with the period before the step, at the upper code of the lock pair (2/12). At 5 ps the
line at 2/12 read 1,874.9 ps in the walk of the fit against a period of 1,876.2 ps, 3.6 ps shorter than at 10 ps, so
the transistors stepped up at once, while the model, whose line at 2/12 lay 1.25 ps short of the period against a
detector offset of -2.09 ps, stepped down first as both had at 10 ps. The transistors then settled two control
cycles before the model. The decision on the old period is a dither decision in lock and says nothing of the
response to the step. The step now comes three reference edges ahead of the first decision in Search, so that the
first decision after it compares a period at 493 MHz (section 1), and a unit test holds the model to an upward first
decision from either code of its lock pair.

5.7 Memory of a paused run
--------------------------

The first paused core runs stopped in every control cycle from the fourth after the step, nine stops at tt, and
peaked at 3.10 GB at 10 ps and 4.66 GB at 5 ps, against 1.63 GB for the same deck run through in batch mode. A
30 ns piece of the tt deck peaked at 1.26 GB in batch mode and in pipe mode alike, and at 1.46 GB with five stops,
with or without ``wrdata`` at each, so every stop and resume of ngspice-45 leaves memory behind. The bench now stops
only from two control cycles before the earliest stop that the model allows. With three and four stops the runs at
ss_hot and ff_cold still peaked at 2.86 and 3.60 GB, and held 2.3 to 2.7 GB before their first stop, so a paused run
also grows faster than a batch run with its length, for a reason not found. The run takes 4.0 GB of the pool
(``PAUSED_GB``) where the batch run took ``CORE_GB`` (2.4 GB), and the cause stays open.

