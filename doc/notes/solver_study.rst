=====================================
Solver settings of the timing decks
=====================================

1. Settings
===========

Every deck that measures time takes its solver settings from ``sim/spice.py``. The settings below come from
the study in this note, which ran the ten-cycle ``dll_core`` deck of the loop check and the deck of the ``cell``
bench over maximum steps and options and kept, for each deck, the largest step at which halving the step moves every
figure by less than a tenth of its margin to the limit.

============== ============================================= ====================================================
Constant       Value                                         Decks
============== ============================================= ====================================================
``OPTIONS``    ``.options method=trap klu reltol=1e-3``      every timing deck
               ``bypass=1``
``MAX_STEP``   2.5 ps                                        ``dll_core`` cycle, single-edge and whole-loop decks,
                                                             the TDC pass of the loop fit, ``bbpd``, ``rx``,
                                                             ``div8``
``LONG_STEP``  5 ps                                          the ``cell`` bench deck (195 ns)
``COUNT_STEP`` 20 ps                                         the four decks of the ``tdc`` bench, whose rows are
                                                             counts
============== ============================================= ====================================================

``spice.tran(stop, step)`` writes ``.tran`` with the step as both the print step and the explicit fourth argument,
and takes ``MAX_STEP`` when no step is given. The detector phase of the ``dll_core`` deck sets ``MAX_STEP``. It
moved by 1.8 ps between 5 ps and 2.5 ps, 0.15 of its margin, and by 0.8 ps between 2.5 ps and 1.25 ps, 0.06 of its
margin. The cell figures move far less with the step (section 4), and at 2.5 ps the ``cell`` bench overran the
30 minutes that ``signoff`` allows a bench (section 8), so the cell deck takes ``LONG_STEP``. The ``tdc`` bench
holds about 1,000 devices for 270 ns of simulated time in four decks and took 10 to 16 minutes at 20 ps, so it
keeps that step. Its count rows hold at half of it and its edge times do not (section 6).

2. Method
=========

The study is ``studies/convergence.py`` (``make convergence``). It builds each deck with the bench's own deck
function (``loop.cycle_deck`` at tt, coarse 3, fine 5, and ``cell.build``), replaces the deck's one ``.options``
line and its ``.tran`` line, adds ``rusage everything`` after ``run``, and runs the decks three at a time through
``spice.simulate``, so the ``dll_core`` decks hold their share of the memory pool. The figures are read by the
benches' own measurement functions. The CPU time is the analysis time that ngspice reports. Every run of the study
shared the machine's eight cores with five to twelve other ngspice runs, and one deck took 60 % more CPU in a busy
hour than in a quiet one (``doc/loop_runtime.rst``, section 5), so time points and Newton iterations are the
figures to compare for cost.

Every run sees one circuit. The snapshot in ``build/d1/snapshot`` holds ``cells/`` of commit 1a445a8 with a clean
tree, the netlist that ``signoff sim signoff/dll.toml loop --corner tt`` writes for that commit (every leaf block
and the kit cells), the tt header from the same run and the ss_hot header of ``signoff sim signoff/dll.toml rx
--corner ss_hot``. ``python3 studies/convergence.py snapshot tt ss_hot`` makes it and keeps what is there.

The margins are taken at the finer run of each pair, as listed below.

===================== ================================================================================
Figure                Margin
===================== ================================================================================
first-edge line delay distance to 0.95 T or 1.05 T (``lock_periods``)
detector phase        distance to the nearer edge of the 10 ps band in which a decision is not judged,
                      at every cycle
CLK90 error           25 ps less the error
supply power          8 mW less the analog power
cell delay min        430 ps less the delay
cell delay max        the delay less 690 ps
fine step max         12 ps less the step
fine range            the range less 1.2 coarse steps
detector offset       10 ps less its size (``bbpd`` deck)
receiver skews        4 ps and 2 ps less their size (``rx`` deck)
===================== ================================================================================

3. Maximum step, ``dll_core``
=============================

The table below gives the ten-cycle deck at tt, coarse 3, fine 5 (25.23 ns) on ``OPTIONS``. The phase is the
detector phase (CLK360 against ``clk0_pd``) over the eight cycles that the detector decides. Each run is
``ngspice -b NAME.sp`` in ``build/d1/runs/NAME``, started by ``python3 studies/convergence.py run NAME``.

================== ======= ======= ========== ================== ======== ======== =========
Run                Step    Points  Line (ps)  Phase (ps)         CLK90    Power    CPU (s)
                   (ps)                                          (ps)     (mW)
================== ======= ======= ========== ================== ======== ======== =========
core_tt_20ps       20      1,461   1880.1     +3.3 to +5.0       1.48     3.147    202
core_tt_10ps       10      2,676   1859.3     -16.6 to -15.9     4.07     3.142    288
core_tt_5ps        5       5,203   1854.4     -21.4 to -20.6     5.43     3.139    511
core_tt_2p5ps      2.5     10,239  1852.7     -23.1 to -22.4     5.85     3.136    848
core_tt_1p25ps     1.25    20,325  1851.9     -24.0 to -23.1     6.02     3.139    1,853
================== ======= ======= ========== ================== ======== ======== =========

The next table gives the largest move of each figure when the step is halved, with the share of its margin in
parentheses. Only the phase limits the step.

=============== ============== ============== ============= ============
Step halved     Line (ps)      Phase (ps)     CLK90 (ps)    Power (mW)
=============== ============== ============== ============= ============
20 to 10 ps     20.8 (0.27)    20.9 (3.54)    2.60 (0.12)   0.006 (0.00)
10 to 5 ps      4.83 (0.07)    4.92 (0.45)    1.36 (0.07)   0.003 (0.00)
5 to 2.5 ps     1.77 (0.03)    1.82 (0.15)    0.42 (0.02)   0.003 (0.00)
2.5 to 1.25 ps  0.81 (0.01)    0.81 (0.06)    0.17 (0.01)   0.003 (0.00)
=============== ============== ============== ============= ============

The moves halve with the step below 5 ps, so the error is first order in the step and the phase at 2.5 ps sits
about 1.6 ps later than the limit of the sequence. A tighter truncation tolerance does not reach it: at a 10 ps
step, ``trtol=1`` added 5 % of time points and moved the phase by 0.6 ps, against 4.9 ps for halving the step, so
the step is set by the maximum step and not by the truncation error estimate. The time points follow the maximum
step exactly (about 400 a nanosecond at 2.5 ps), and the cost of a run follows its Newton iterations at about
3.1 a point.

4. Maximum step, cell deck
==========================

The cell deck of the ``cell`` bench (195 ns, every fine code at coarse 0 and 9 and both fine ends of the codes
between) ran in the study at ss_hot, where the fine step has the least margin (7.3 ps against 12 ps), at 5 ps and
2.5 ps. The bench itself ran at tt at 10 ps before the change and at 5 ps after it (section 7). The table below
gives the four figures of each run.

===================== ======= ====== ========== ========== =========== ========== ========
Run                   Corner  Step   Delay min  Delay max  Fine step   Fine range CPU (s)
                              (ps)   (ps)       (ps)       max (ps)    (coarse)
===================== ======= ====== ========== ========== =========== ========== ========
``cell_ss_hot_5ps``   ss_hot  5      256.89     1400.95    7.309       1.3996     1,048
``cell_ss_hot_2p5ps`` ss_hot  2.5    256.64     1400.03    7.331       1.4008     2,257
``cell`` bench        tt      10     191.15     1050.46    5.920       1.5230
``cell`` bench        tt      5      190.77     1047.80    5.762       1.5270
===================== ======= ====== ========== ========== =========== ========== ========

At tt the bench moved by 0.16 ps in fine step, 2.7 ps in maximum delay and 0.004 in fine range between 10 ps and
5 ps, less than 0.03 of each margin. From 5 ps to 2.5 ps at ss_hot the fine step moved by 0.022 ps, where a tenth
of its margin is 0.47 ps, the delays by 0.25 ps and 0.92 ps and the fine range by 0.0012 coarse steps, each less
than 0.01 of its margin. The cell figures
are delays of one cell between edges that the step shifts alike, so they converge at a longer step than the phase of
CLK360 against a reference edge that has not passed through the line. The study's plan also holds the cell deck at
20, 10 and 1.25 ps at both corners, which were not run.

5. Options
==========

Each option was changed alone against ``OPTIONS`` at the same step, on the ten-cycle ``dll_core`` deck at tt,
coarse 3, fine 5, as the table below gives. The move is the largest move of any figure against the run on
``OPTIONS`` at that step, with the share of its margin, and every largest move was the detector phase.

==================================== ====== ======== =========== ================== =====================
Run                                  Step   Points   Iterations  Phase (ps)         Largest move (ps)
                                     (ps)
==================================== ====== ======== =========== ================== =====================
``core_tt_10ps`` (``OPTIONS``)       10     2,676    10,550      -16.6 to -15.9
``core_tt_10ps_trtol1``              10     2,800    11,436      -17.2 to -16.4     0.63 (0.10)
``core_tt_10ps_methodgear``          10     2,681    10,256      -4.0 to -3.1       12.8 (2.17)
``core_tt_10ps_bypass0``             10     2,676    10,538      -16.3 to -15.7     0.30 (0.05)
``core_tt_5ps`` (``OPTIONS``)        5      5,203    18,211      -21.4 to -20.6
``core_tt_5ps_reltol2em3``           5      5,201    17,666      -21.7 to -20.7     0.34 (0.03)
``core_tt_5ps_reltol2em3_vntol1em4`` 5      5,201    16,241      -22.4 to -21.6     1.21 (0.11)
``core_tt_5ps_trtol1``               5      failed                                      stopped at 51 fs
==================================== ====== ======== =========== ================== =====================

Gear read the line 13 ps longer than trap at the same step, further from the limit of the step sequence, so trap
stays. ``reltol=2e-3`` is harmless at 5 ps and saves 3 % of the iterations, too little to take without a run on the cell
deck, so ``reltol`` stays at 1e-3. Adding ``vntol=1e-4`` saves 11 % of the iterations but moves the phase by 0.11 of
its margin. ``trtol=1`` changes little (section 3). KLU was not compared in this study. The loop bench's record is
that KLU factors the ``dll_core`` matrix about six times faster than the default solver, and at 2.5 ps the
factorisation is 10 % of the run with KLU, so it stays.

A last run (``smooth_tt_10ps``, ``smooth_tt_5ps``) replaced the PULSE source of the reference by a tanh square wave
of the same period, phase and mid-edge slope, which places no breakpoints, to find whether the first-order error of
section 3 comes from the first-order steps that ngspice takes after each breakpoint. At 10 ps and 5 ps it read
-16.5 to -15.7 ps and -21.4 to -20.7 ps, within 0.2 ps of the PULSE runs, and halving the step moved its phase by
5.0 ps against 4.9 ps, so the breakpoints are not the cause.

``bypass=0`` moved the phase by 0.3 ps at 10 ps with the same iterations. Its CPU time (522 s against 288 s) ran in
a busier hour than the run on ``OPTIONS`` and is not a measure of the saving, which the review of the first loop put
at 12 to 25 %.

6. Edge benches and long decks
==============================

The ``bbpd`` and ``rx`` decks were run in the study at 2 ps and 1 ps, and their benches ran at 2.5 ps on
``OPTIONS`` (section 7). The table below gives the figures at tt.

======================= ======== ================================================================
Run                     Step     Figures (ps)
                        (ps)
======================= ======== ================================================================
``bbpd`` bench          2.5      offset -2.0924
``bbpd_tt_2ps``         2        offset -2.0926
``bbpd_tt_1ps``         1        offset -2.0921
``rx`` bench            2.5      skew line to out -0.0482, skew pd to line -0.0991
``rx_tt_2ps``           2        skew line to out -0.0484, skew pd to line -0.0999
``rx_tt_1ps``           1        skew line to out -0.0509, skew pd to line -0.1002
======================= ======== ================================================================

From 2.5 ps to 1 ps the detector offset moved by less than 0.001 ps and the skews by 0.003 ps, where a tenth of
their margins is 0.79, 0.40 and 0.19 ps. The ``div8`` rows count errors, and its edge delays, which the loop fit
reads, moved by 0.3 ps between 5 ps and 2.5 ps.

The ``tdc`` bench ran at ``COUNT_STEP`` (20 ps) on ``OPTIONS`` at tt and ss_hot after the change, and at tt on the
plain trap settings of its earlier script, as section 7 gives. At half the step (10 ps, tt, the bench's decks with
``COUNT_STEP`` set to 10 ps, outside ``signoff`` on the header and netlist of its tt run,
``build/d1/tdc_half_step.sh``) the rows held: no output change, no bubble, no idle toggle, codes 5 and 3 and no
code miss. Its edge times did not hold. The offsets read -15.86 to +12.79 ps against -17.91 to +10.91 ps, the setup
time 24.54 ps against 25.58 ps and the reference line at code 9 3681.9 ps against 3732.9 ps, so the edge times that
this bench prints are not converged and no row may rest on them.

7. Bench rows on the chosen settings
====================================

Every converted bench ran once at tt on the chosen settings with ``signoff sim signoff/dll.toml BENCH --corner tt``
(schematic), and the ``tdc`` bench also at ss_hot because its block changed. The table below gives each figure before
and after. The runs before are the same command on commit 1a445a8 with the benches' own settings of that commit,
except the ``tdc`` run at tt, which is that commit's ``benches/tdc.py`` run outside ``signoff`` on the snapshot
(``build/d1/before/run_head.sh``), and the ``tdc`` run at ss_hot, which is the row of ``notes/tdc_replica.rst``.

========== ======== ========================== ==================================== ====================================
Bench      Corner   Settings before            Before                               After
========== ======== ========================== ==================================== ====================================
``cell``   tt       trap, KLU, 10 ps           delay 191.15 to 1050.46 ps, fine     delay 190.77 to 1047.80 ps, fine
                                               step 5.92 ps, fine range 1.523       step 5.76 ps, fine range 1.527
``bbpd``   tt       trap, 2 ps                 offset -2.0924 ps, 0 wrong           offset -2.0924 ps, 0 wrong
``rx``     tt       trap, 3 ps                 skews -0.0488 and -0.1024 ps         skews -0.0482 and -0.0991 ps
``div8``   tt       trap, 5 ps                 0 errors, ratio 8, delays 326.8 and  0 errors, ratio 8, delays 326.6 and
                                               371.3 ps at 533 MHz                  370.9 ps at 533 MHz
``tdc``    tt       trap, 20 ps                0 changes, 0 bubbles, codes 5 and 3, 0 changes, 0 bubbles, codes 5 and 3,
                                               offsets -17.90 to +11.05 ps          offsets -17.91 to +10.91 ps
``tdc``    ss_hot   trap, 20 ps                0 changes, 0 bubbles, codes 3 and 1, 0 changes, 0 bubbles, codes 3 and 1,
                                               offsets -19 to +25 ps                offsets -19.12 to +25.20 ps
``loop``   tt       trap, KLU, reltol 2e-3,    see below                            not run
                    20 ps
========== ======== ========================== ==================================== ====================================

The ``loop`` bench was not run on the chosen settings. Its fit and four to six ten-cycle ``dll_core`` runs at 2.5 ps
need about an hour of three threads on a quiet machine, and the machine did not have them. The ten-cycle deck of the
study at its tt code (``core_tt_2p5ps``) is its cycle run on the new settings: the line read 0.988 of a period, the
CLK90 error 5.85 ps and the analog power 3.14 mW, and the detector phase -22.4 to -23.1 ps, where the loop bench's
settings read +5.2 ps (the figures of the README come from the CI run of d3cb3b2 on those settings). On converged
settings the code 3/5 is early by about 1.3 fine units of the line (17 ps each at tt), so the dither pair at tt lies
higher than the earlier bench found.

8. Failures
===========

The first run of the ``cell`` bench on ``MAX_STEP`` (``signoff sim signoff/dll.toml cell --corner tt``, 2.5 ps) was
stopped by ``signoff`` after the 30 minutes it allows a bench, and gave no figure. The deck holds 195 ns, about 78,000
time points at 2.5 ps, and the machine was shared by about ten ngspice runs. The cell figures converge at 5 ps
(section 4), so the cell deck now takes ``LONG_STEP``. At 5 ps the single deck took 23 minutes beside the same
load, close to the limit, so ``benches/cell.py`` now deals the code plan into three decks of equal length that run
side by side. The figures above come from the single deck. The split bench was checked by a run of its three decks
at 20 ps outside ``signoff`` (``build/d1/cell_split_check.sh``), which ended normally with figures of the size
expected at that step. The split bench has not run under ``signoff``.

The cell deck saved every node. The study's cell runs held 1.5 GB at 5 ps and 2.6 GB at 2.5 ps, and the bench's
single deck 1.4 GB at 5 ps, without a token of the memory pool. The deck now saves only ``v(dut_in)`` and
``v(dut_out)``, and each part of the bench and each cell run of the study takes a token. Their memory on the
``.save`` list has not been measured.

The run ``core_tt_5ps_trtol1`` (``trtol=1`` at 5 ps) stopped at 51 fs with ``Timestep too small`` on the source
of a keeper nmos of ``dll_codereg`` (bit 13). The cycle decks start from ``uic`` with every node not named at 0 V,
and the tighter truncation tolerance could not take the first step of that start. ``trtol`` stays at its default,
which section 3 shows costs no accuracy here.
