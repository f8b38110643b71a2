================================
Agreement of model and transistors
================================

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
   is the lock code of the run. The model is then started in lock at that code with the step two control cycles
   after Search begins, and the control cycles it takes to settle set the length of the transistor run.
3. ``dll_core`` runs on transistors from lock at that code, the step comes two control cycles after Search
   begins, and the run stops four control cycles plus a margin of three after the model's settling. The model is
   then run again from the code that the transistors hold at the step, lined up on the divider phase of the
   step, and both code sequences are compared.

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
control edge 4 (edge 26)            Search at the lock code, no TDC pass
control edge 5                      first decision
edge 42 (control edge 6)            reference at 493 MHz from this edge on, 60 ps edges kept
predicted settling + 7 control      end of the run
cycles
=================================== ===============================================================

The code registers start at the lock code by initial conditions, as in the two-run form of the loop bench
(``benches/loop.py``, ``preset_state``), and hold it while the reference is stopped. The logic drives the preset
code until the CODE write lands at 7 ns, before the first reference edge, so the code lines never leave the lock
code before the first decision. ``pclk`` stops six cycles after ``rst_n`` rises, once FPC has been sent into the
control domain, because each of its edges is a breakpoint of the whole deck. The deck holds ``dll_core`` without
its TDC (``fit.lean_core``): a start in lock runs no TDC pass, and the bench fails if ``tdc_en`` ever rises.

The bench checks the start in lock on the transistor run itself. It fails when the code set by any control edge
before Search differs from the lock code, when Search does not begin at the lock code, or when the step does not
come two control cycles after Search.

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
cycles before the end, or when a code is out of range. ``tests/test_agree.py`` holds the figures to known
answers: equal ramps, a model one control cycle late on a seven-unit ramp (14.3 % on both), the same shift on a
three-unit ramp and a model that moves twice as far (both over 20 %), a step down against a step up, both dither
parities before the step (T3), a model started a dither unit away (over 20 %), and short, unsettled, garbled
and motionless input.

3. Results
==========

The runs below were made with ``signoff sim signoff/dll.toml agree --corner CORNER --out build/r2a/runs2/...`` on
the schematic, with ``AGREE_MAX_STEP`` setting the step. They ran from a copy of the project that held the
committed cells (``dll_codereg`` and ``dll_tdc`` as in commit 43a9a6c) and the benches of the working tree, because
the cells of the working tree were being changed at the same time and the walk of the fit failed on them
(section 5.2). The bench configuration now stands in ``signoff/agree/dll.toml`` (section 4). Each run held the fit
to one ngspice run at a time (``AGREE_FIT_PARALLEL=1``), so that three runs fitted in three threads. The figures
are given in the table below, in fine units with the carry, counted in control cycles from the step.

======== ====== ========== ============ =============== ========== ================= =================
Corner   Step   Lock code  Code at the  Change, units   Settling,  Trajectory        Settling
                           step         (transistors)   cycles     error             error
======== ====== ========== ============ =============== ========== ================= =================
tt       20 ps  3/4        3/5          +10.0           10 and 11  20.0 %            10.0 %
tt       10 ps  3/6        3/7          +8.0            10 and 10  0.0 %             0.0 %
======== ====== ========== ============ =============== ========== ================= =================

The settling column gives the transistors first and the model second. FPC was 19 in both runs at tt, and the
step came on the reference edge that clocked the sixth control edge (offset 0).

The code sequences of the two tt runs are given below, one code a control cycle from two cycles before the step,
in fine units (coarse times 19 plus fine).

======== =========== ======================================================================
Step     Sequence    Codes
======== =========== ======================================================================
20 ps    transistors 61 62 63 64 65 66 67 68 69 70 71 72 71 72 71 72 71 72 71 72
20 ps    model       62 62 61 62 63 64 65 66 67 68 69 70 71 70 71 70 71 70 71 70 71 70
10 ps    transistors 63 64 63 64 65 66 67 68 69 70 71 72 71 72 71 72 71 72 71
10 ps    model       64 64 63 64 65 66 67 68 69 70 71 72 71 72 71 72 71 72 71 72 71
======== =========== ======================================================================

At 10 ps the model follows the transistors code for code: both dither once around 3/7, ramp one unit a control
cycle and dither around 3/14 and 3/15 after the same ten cycles. At 20 ps the model's first decision reads late
where the transistors read early, and the model ends a unit lower (70.5 against 71.5). The largest difference of
the averages is two units of a ten-unit change. The 20 ps fit puts the 533 MHz lock at 3/4 and the 10 ps fit at
3/6, while the transistors end at the same 493 MHz code at both steps, so the model's line moves by about a unit
more than the transistors' between the two steps.

4. Cost
=======

The cost of each run is given in the table below. Thread time is the "Total analysis time" that ``rusage``
printed for each ngspice run (the fit's runs from its own record), wall time is the bench's own count from start
to figures, and the peak is the largest resident set of its ngspice runs. The machine ran the benches of other
work at the same time, at a load of 6 to 8 on 8 cores.

======== ====== ============ =========== ============ ============ ============= =========
Corner   Step   Core run     Time points Fit, thread  Core, thread Bench, wall   Peak
======== ====== ============ =========== ============ ============ ============= =========
tt       20 ps  380 ns       45,047      4.4 min      45.6 min     50.7 min      1.81 GB
tt       10 ps  364 ns       43,192      6.9 min      43.3 min     51.0 min      1.81 GB
======== ====== ============ =========== ============ ============ ============= =========

The core run takes about 119 time points a nanosecond at either step, 7.1 to 7.2 s of one thread a nanosecond.
The maximum step is not what sets the points: the edges of the line, the registers and the detector keep the
solver's own step near 8 ps on average, so halving the maximum step from 20 to 10 ps cost nothing, and the cost
of the run is fixed by its length. About a quarter of that length (88 ns) comes before the step: the quiet start,
two control cycles of the reset synchroniser, two of Preset and two of search in lock.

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
