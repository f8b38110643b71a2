Loop run time
=============

1. Runs
-------

The table below gives the wall time of the loop runs made so far, on one ngspice thread a run. The whole form is
``make loop``. The two-run form is the ``loop`` bench of ``signoff/dll.toml``. Its ``signoff sim`` rows ran alone on the
machine, and its CI rows shared the machine with the other benches of the ``.ci/run`` of d3cb3b2, all three corners
starting together.

================================================  =======  ======================  =========
Run                                               Corner   Simulated               Wall time
================================================  =======  ======================  =========
Whole form, both presets, 90 cycles, diagnostic   tt       168.9 ns a start        33.3 min
Whole form, both presets, 256 cycles, CI f577ca4  tt       480.3 ns a start        83.0 min
Two-run form, ``signoff sim``, d3cb3b2            tt       25.2 ns a cycle run     18.5 min
Two-run form, CI d3cb3b2                          tt       25.2 ns a cycle run     26.5 min
Two-run form, CI d3cb3b2                          ss_hot   25.2 ns a cycle run     24.3 min
Two-run form, CI d3cb3b2                          ff_cold  25.2 ns a cycle run     33.0 min
================================================  =======  ======================  =========

2. Rate
-------

The whole start of the ``.ci/run`` of f577ca4 ran from 19:05 to 20:28 UTC, 10.4 s of wall time for each nanosecond of
simulated time, against 11.8 s in the diagnostic start, which shared the machine with more runs. The single-edge decks
that measure the line delay at the final codes took 2.2 minutes more.

A ``dll_core`` run holds about 2.2 GB on the kit's continuous models, so the bench runs one of them at a time at each
corner (``notes/loop_check.rst``, failure 4). In the ``signoff sim`` run at tt the fitting runs took 3.5 minutes, the
two first-edge runs of ``dll_core`` one after the other beside the cell, TDC, divider and detector decks, the settling
runs under Icarus a few seconds, and the four ten-cycle runs of ``dll_core`` about 3 minutes each, one after the other.
A ten-cycle run simulates 6 ns of rest and 10.25 reference periods, 25.2 ns in all. The main part of that ``.ci/run``
took 1,980 s.

3. Corner plan
--------------

The specification lets the whole loop stand for a corner only where a start takes 30 minutes or less. A start takes
more than that at tt, so the ``loop`` bench takes the two-run form at every corner, and the whole loop stays at tt as
``make loop``, the first lock on transistors.

4. Failures
-----------

The first whole start at tt was stopped by the bench's 60-minute time-out in ``signoff/dll.toml`` and gave no figure,
so the time-out stands at 180 minutes for ``make loop``. With the whole form as the CI bench, a ``.ci/run`` took about
100 minutes here and overran the 7,200 s limit of CI (``notes/loop_check.rst``, failure 1). The first two-run runs
forced the code latches by ``.ic`` through the operating point, which took minutes a run (failure 3). The first runs
that did finish at 90 cycles showed the register failure recorded as failure 7 in ``notes/codereg_failures.rst``.

5. Cost of a ``dll_core`` nanosecond
------------------------------------

The rate is the CPU time of one ngspice thread for each simulated nanosecond of the ten-cycle deck of the loop check
at tt, coarse 3, fine 5 (25.23 ns, 6 ns of it rest), as ngspice reports it (``rusage``). The runs are those of the
solver study (``doc/notes/solver_study.rst``), on the snapshot of commit 1a445a8 in ``build/d1/snapshot``. Each was
started by ``python3 benches/convergence.py run NAME`` and ran as ``ngspice -b NAME.sp`` in ``build/d1/runs/NAME``.

The machine ran five to twelve ngspice processes of other work on its eight cores throughout, more after 09:00.
The same deck on the same settings took 848 s, 1,371 s and 1,198 s of CPU in three runs (``core_tt_2p5ps``,
``cost_whole``, ``cost_whole_again``) with the same 31,969 Newton iterations, so a rate is only comparable with runs
made at the same time, and the time points, iterations and equations in the tables are the figures that do not move
with the load.

The table below gives the rate on the settings of the study. At 2.5 ps it is over four times the rate at the 20 ps
step of the earlier loop runs, because the time points follow the maximum step and each costs about 3.1 Newton
iterations.

=================== ========== ======== =========== =========== ========== ===============
Run                 Max step   Points   Iterations  Equations   Rate       Ran (UTC)
                    (ps)                                        (s/ns)
=================== ========== ======== =========== =========== ========== ===============
``core_tt_20ps``    20         1,461    6,748       20,193      8.0        08:59 to 09:02
``core_tt_5ps``     5          5,203    18,211      20,193      20.2       08:45 to 08:53
``core_tt_2p5ps``   2.5        10,239   31,969      20,193      33.6       08:30 to 08:45
``cost_whole``      2.5        10,239   31,969      20,193      54.3       09:28 to 09:51
=================== ========== ======== =========== =========== ========== ===============

Each block's share was measured by swapping it in ``dll_core`` for the load it puts on its neighbours
(``VARIANTS`` in ``benches/convergence.py``): the TDC for its two one-shot flops on ``clk0_aux``, the code registers
for kit ``buf_2`` drivers on the 80 code lines with 65 fF and 47 fF on the register clocks (estimates of their gate
load), and the divider for its first stage held in reset. The table below gives the swaps at 2.5 ps on ``OPTIONS``
beside the whole deck, with the devices that ngspice simulates.

===================== ======== ========== =========== ======== =============== ==================
Run                   Devices  Equations  Iterations  CPU (s)  Ran (UTC)       Share of the rate
===================== ======== ========== =========== ======== =============== ==================
``cost_whole``        3,558    20,193     31,969      1,371    09:28 to 09:51
``cost_bare_codereg`` 2,382    13,805     32,010      1,105    09:23 to 09:42  19 %
``cost_bare_tdc``     2,614    15,153     31,799      852      09:08 to 09:23  not resolved
``cost_bare_div8``    3,526                                    not run
``cost_whole_again``  3,558    20,193     31,969      1,198    10:39 to 10:59
``cost_current``      2,786    16,085     32,020      980      10:46 to 11:03  18 % less
===================== ======== ========== =========== ======== =============== ==================

The swap of the code registers ran beside ``cost_whole`` for 14 of its 19 minutes and took 19 % less CPU, which is
their share within the spread of the machine. Without them the supply power fell from 3.14 mW to 2.20 mW. The swap of
the TDC ran in neither window, and its CPU time lies between those of the two whole runs, so its share is below what
these runs resolve. The TDC is idle in the deck (``tdc_en`` low), and removing it took a quarter of the equations and
none of the iterations away. The divider swap was not run.

The device counts of the blocks are given below. The lines of the deck add 43 kit ``buf_1`` drivers.

================ ============ ===========================================================
Block            Transistors  Simulated devices after the change
================ ============ ===========================================================
``dll_codereg``  1,656        1,656
``dll_tdc``      992          876 (the idle capacitor units as multiplied kit devices)
``dll_line``     778          778
``dll_div8``     45           45
``dll_bbpd``     45           45
``dll_rx``       18           18
branch dummies   24           24
``dll_core``     3,558        3,442
================ ============ ===========================================================

Three changes were made or tried. The 124 idle capacitor units of the TDC replica are now eight multiplied kit
devices (``notes/tdc_replica.rst``), which takes 116 devices out of the simulation and leaves the circuit as it was.
By the swap above the whole TDC costs less than these runs resolve, so that change was not run on its own
(``cost_cut``). No option that the study shows harmless saves more than 3 % of the iterations (``reltol=2e-3``), so
``OPTIONS`` is unchanged. The divider was left as it is.

``cost_current`` is the deck with every leaf and parent of ``cells/`` as they stood at 10:46 (copied into its run
folder): the code registers at 1,000 devices, the TDC change, and the parents that go with them. It ran beside
``cost_whole_again`` for 13 of its 17 minutes and took 18 % less CPU, 38.8 s/ns against 47.5 s/ns, with the same
figures to 0.1 ps and an analog power of 2.86 mW in place of 3.14 mW.

The rate is therefore not halved. At 2.5 ps the whole deck runs at 33.6 s/ns on the quieter machine, and the time
points that the detector phase needs set it. Half of that needs the code registers cut further in their clocked
devices, which move on every cycle in all 40 bits, and a second measure of about a third that this study did not find
among the solver options. The agree run (about 290 ns) would take 2.7 hours of one thread at 33.6 s/ns.

