Loop run time
=============

1. Runs
-------

The table below gives the wall time of the loop runs made so far, on one ngspice thread a run. The whole form is
``make loop``. The two-run form is the ``loop`` bench of ``signoff/dll.toml``. Its ``signoff sim`` rows ran alone on the
machine, and its CI rows shared the machine with the other benches of the ``.ci/run`` named, all three corners
starting together (section 7).

================================================  =======  ======================  =========
Run                                               Corner   Simulated               Wall time
================================================  =======  ======================  =========
Whole form, both presets, 90 cycles, diagnostic   tt       168.9 ns a start        33.3 min
Whole form, both presets, 256 cycles, CI f577ca4  tt       480.3 ns a start        83.0 min
Two-run form, ``signoff sim``, d3cb3b2            tt       25.2 ns a cycle run     18.5 min
Two-run form, CI d3cb3b2                          tt       25.2 ns a cycle run     26.5 min
Two-run form, CI d3cb3b2                          ss_hot   25.2 ns a cycle run     24.3 min
Two-run form, CI d3cb3b2                          ff_cold  25.2 ns a cycle run     33.0 min
Two-run form, ``signoff sim``, cut fit            tt       23.7 ns a dither run    23.9 min
Two-run form, CI 77cb46d                          tt       23.7 ns a dither run    38.2 min
Two-run form, CI 77cb46d                          ss_hot   23.7 ns a dither run    33.6 min
Two-run form, CI 77cb46d                          ff_cold  23.7 ns a dither run    33.6 min
Two-run form, ``make main`` alone, ada8c37        tt       23.7 ns a dither run    24.9 min
Two-run form, ``make main`` loaded, 4822a7c       tt       23.7 ns a dither run    19.2 min
================================================  =======  ======================  =========

2. Rate
-------

The whole start of the ``.ci/run`` of f577ca4 ran from 19:05 to 20:28 UTC, 10.4 s of wall time for each nanosecond of
simulated time, against 11.8 s in the diagnostic start, which shared the machine with more runs. The single-edge decks
that measure the line delay at the final codes took 2.2 minutes more.

A ``dll_core`` run held about 2.2 GB on the kit's continuous models when that run was made, so the bench then ran one
of them at a time at each corner (``notes/loop_check.rst``, failure 4). With the code registers and the TDC cut, a
ten-cycle run now peaks at 1.5 GB, and every deck over 1 GB takes its share of the machine-wide memory pool
(``sim/memory.py``), so the bench runs two at a time. The runs of the present bench are in sections 6 and 7.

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
at tt, coarse 3, fine 5 (25.23 ns, 6 ns of it rest), on ``OPTIONS`` at the 2.5 ps maximum step, as ngspice reports
it (``rusage``). The runs are those of the solver study (``studies/convergence.py``, ``doc/notes/solver_study.rst``).
Each was started by ``python3 studies/convergence.py run NAME`` and ran as ``ngspice -b NAME.sp`` in its own folder,
``build/d1/runs/NAME`` for the runs before 15:00 and ``build/f2/runs/NAME`` (``--runs build/f2/runs``) for those
after. Every figure comes from the schematic. The deck of commit 1a445a8 is built on the snapshot in
``build/d1/snapshot`` (its cells, netlist and tt header), and the decks of the current core on ``cells/`` as it stood
when each run started, copied into its run folder.

CPU time moves with the load of the machine, which ran five to sixteen ngspice processes of other work on its
eight cores throughout. The deck of 1a445a8 took 848 s, 1,371 s, 1,198 s and 828 s of CPU in four runs
(``core_tt_2p5ps``, ``cost_whole``, ``cost_whole_again`` in ``build/d1/runs`` and ``cost_whole_again`` in
``build/f2/runs``) with the same 31,969 Newton iterations and the same figures. A rate is therefore compared only with
a run made beside it, and the time points, iterations and equations are the figures that do not move with the load.

5.1 Rate before and after
~~~~~~~~~~~~~~~~~~~~~~~~~

The three runs below started together at 15:40 UTC and shared the machine with thirteen to sixteen ngspice
processes of other work (load average 17). ``cost_whole_again`` is the deck of commit 1a445a8, equal to the earlier
``cost_whole`` but for its folder. ``cost_current`` is the full ``dll_core`` on the cells as they stand, and
``cost_lean`` the same core without its resting TDC but with the TDC's two one-shot flops on ``clk0_aux``
(``fit.lean_core``), as the cycle runs of the loop check now hold it. The devices are the transistor instances that
ngspice simulates inside the core, without the 43 kit ``buf_1`` drivers of the deck. The pmos widths of the TDC's
sampling latch changed at 15:43, after ``cost_current`` had started. It ran the latch as it stood at 15:40, which
rests with the TDC in this deck and has the same device count.

==================== ========= ========== ======= =========== ======== ======== ================ =========
Run                  Devices   Equations  Points  Iterations  CPU (s)  Rate     Ran (UTC)        Peak size
                                                                       (s/ns)                    (MB)
==================== ========= ========== ======= =========== ======== ======== ================ =========
``cost_whole_again`` 3,558     20,193     10,239  31,969      828      32.8     15:40 to 15:54   2,198
``cost_current``     2,254     13,248     10,239  31,989      609      24.1     15:40 to 15:51   1,472
``cost_lean``        1,646     9,909      10,239  31,882      491      19.5     15:40 to 15:49   1,103
==================== ========= ========== ======= =========== ======== ======== ================ =========

The circuit reads the same in all three, as the table below gives. The largest move of a timing figure against
``cost_whole_again`` is 0.27 ps of detector phase, 0.02 of its margin to the judged band, where the study takes a
tenth of the margin as converged. The power falls with the smaller registers, and the lean deck also leaves out the
resting TDC, whose supply current the loop bench adds from its own operating point (``tdc_idle``).

==================== ========== ================== ========= ===========
Run                  Line (ps)  Phase (ps)         CLK90     Power
                                                   (ps)      (mW)
==================== ========== ================== ========= ===========
``cost_whole_again`` 1852.67    -23.14 to -22.40   5.85      3.136
``cost_current``     1852.82    -22.92 to -22.42   5.84      2.844
``cost_lean``        1852.87    -22.87 to -22.45   5.85      2.843
==================== ========== ================== ========= ===========

Beside the deck of 1a445a8 at 32.8 s/ns, the full core now runs at 24.1 s/ns, 26 % less, and the lean core at
19.5 s/ns, 41 % less. The rate is not halved for either. Half would be 16.4 s/ns.

The cuts took 37 % of the devices out of the full core and 54 % out of the lean one, but the iterations and time
points stayed where they were, and the cost of an iteration fell more slowly than the device count. The matrix load,
which evaluates the devices, is 70 % of the analysis time in all three runs. Devices that switch on every cycle, such
as the line's 778, are evaluated at every time point, while ``bypass=1`` skips much of the evaluation of a device
whose terminal voltages do not move, as in the resting TDC and in register bits that hold their code. The agree run
(about 290 ns) would take about 94 minutes of one thread on the lean core and 116 minutes on the full core at these
rates.

5.2 Share of each block
~~~~~~~~~~~~~~~~~~~~~~~

Each block's share was measured by swapping it in ``dll_core`` for the load it puts on its neighbours
(``VARIANTS`` in ``studies/convergence.py``): the TDC for its two one-shot flops on ``clk0_aux``, the code registers
for kit ``buf_2`` drivers on the 80 code lines with estimates of their gate load on the register clocks, and the
divider for its first stage held in reset. The table below gives the swaps on the core of 1a445a8 beside its whole
deck (morning runs in ``build/d1/runs``) and on the lean core beside a second lean run (``build/f2/runs``).

=========================== ========= ========== =========== ======== =============== ==================
Run                         Devices   Equations  Iterations  CPU (s)  Ran (UTC)       Share of the rate
=========================== ========= ========== =========== ======== =============== ==================
``cost_whole``              3,558     20,193     31,969      1,371    09:28 to 09:51
``cost_bare_codereg``       2,382     13,805     32,010      1,105    09:23 to 09:42  19 %
``cost_bare_tdc``           2,614     15,153     31,799      852      09:08 to 09:23  not resolved
``cost_whole_again``        3,558     20,193     31,969      1,198    10:39 to 10:59
``cost_current`` (10:46)    2,786     16,085     32,020      980      10:46 to 11:03  18 %
``cost_lean_again``         1,646     9,909      31,882      491      15:58 to 16:07
``cost_lean_bare_codereg``  1,438     8,765      31,805      442      15:58 to 16:06  10 %
``cost_lean_bare_div8``     1,614     9,730      31,815      483      15:58 to 16:06  2 %
=========================== ========= ========== =========== ======== =============== ==================

On the lean core the registers take 10 % of the rate and the divider 2 %, and the repeat of the lean deck took the
same 491 s as ``cost_lean``. The rest of the rate, close to nine tenths, is the line, the receiver, the detector, the
branch dummies and the deck's drivers. The line is the circuit that the deck measures, so no further cut of the
other blocks can halve the lean rate. The swaps read the timing figures of ``cost_lean_again`` to 0.24 ps of detector
phase, and without the registers the supply power fell from 2.84 mW to 2.09 mW. The register clock loads of this
swap are the gate widths on clk90 (15 um), clk180 (32 um) and clk270 (8 um) at about 1.8 fF/um, estimates.

On the core of 1a445a8 the register swap ran beside ``cost_whole`` for 14 of its 19 minutes and took 19 % less CPU.
The TDC swap ran in neither window, and its CPU time lies between those of the two whole runs, so its share is below
what those runs resolve. ``cost_current`` of 10:46 held the registers at 1,000 devices and the TDC at 876.

5.3 Device counts
~~~~~~~~~~~~~~~~~

The table below gives the transistors of each block in the core of 1a445a8 and now, and the devices that ngspice
simulates now. The TDC's idle capacitor units are multiplied kit devices (``notes/tdc_replica.rst``), so it
simulates 656 devices for its 772 transistors.

================== ============= ============= ==================
Block              1a445a8       Now           Now, simulated
================== ============= ============= ==================
``dll_codereg``    1,656         688           688
``dll_tdc``        992           772           656
``dll_line``       778           778           778
``dll_div8``       45            45            45
``dll_bbpd``       45            45            45
``dll_rx``         18            18            18
branch dummies     24            24            24
``dll_core``       3,558         2,370         2,254
lean core                        1,646         1,646
================== ============= ============= ==================

The lean core holds the two ``dfxtp_1`` flops (48 transistors) in place of the TDC. No option that the study shows
harmless saves more than 3 % of the iterations (``reltol=2e-3``), so ``OPTIONS`` is unchanged.


6. Runs of the cut bench
------------------------

The two-run form now reads only what its figures need (``notes/loop_check.rst``, failure 8). The table below gives
the ngspice analysis time of each run (``rusage``, one thread, on a machine shared with the benches of other work)
in ``signoff sim signoff/dll.toml loop --corner CORNER``, with the bench's wall time and the largest resident memory
of its ngspice runs. The tt run took the setup probes over the whole sweep of the ``tdc`` bench and launched the TDC
pass on the third reference edge, before the narrower sweep and the later pass of ``sim/fit.py``.

=====================  ==========  ==========  ==========
Run (s)                tt          ss_hot      ff_cold
=====================  ==========  ==========  ==========
``fit_anchor``         316
``fit_setup``          190
``fit_div``            22
``fit_detector``       54
``fit_cells``          133
``fit_walk``           318
dither, low code       407
dither, high code      411
outer, low             201
outer, high            203
``tdc_idle``           0.6
Thread-minutes         37.6
Wall time (min)        23.9
Peak memory (GB)       1.5
=====================  ==========  ==========  ==========

7. The whole CI run
-------------------

The whole ``.ci/run`` ran on a clean clone of commit 77cb46d in ``/tmp``, with HOME empty and nothing beside the
clone, from 18:11:45 to 19:17:21 UTC on the 8 cores of this machine, with no other simulation running. It took
3,936 s (65.6 minutes): the installs, the co-simulation build, the walking-ones deck and the pytest suite about 3.5
minutes, the benches of ``signoff run`` 2,810 s and the planted faults 957 s. It ended SIGNOFF OPEN, with every
failure on the pending list. The machine's used memory, sampled every 20 s, peaked at 12.6 GB.

The benches run in the order of the rows that name them, eight at a time (``signoff run -j 8``), and each bench runs
its corners as separate runs, two or three ngspice runs each. The table below gives, for each bench, the minute at
which its first run started and its last ended, counted from the start of ``signoff run``, the wall time of its
longest run and the peak memory of its largest ngspice run where the bench prints it.

=========  ====  =====  =====  ==============  =========  =========
Bench      Runs  Start  End    Longest (min)   Corner     Peak (GB)
=========  ====  =====  =====  ==============  =========  =========
cell       3     0.0    9.2    9.2             ss_hot
phases     30    0.0    13.8   2.3             tt
loop       3     0.0    38.2   38.2            tt         1.50
line       3     12.9   29.4   16.0            ff_cold
jitter     3     13.8   31.6   12.7            ff_cold
model      3     20.3   40.3   17.6            tt         1.50
logic      1     29.4   29.8   0.4             tt
tdc        3     29.8   37.3   4.6             tt
rx         3     33.6   36.5   1.5             tt
update     3     35.5   40.2   3.7             ff_cold
bbpd       3     37.3   39.7   1.5             ss_hot
div8       3     38.6   41.3   2.2             tt
codereg    3     39.4   44.9   5.2             ss_hot
powerup    3     40.2   46.8   6.1             ff_cold
=========  ====  =====  =====  ==============  =========  =========

The four planted faults run together after the benches. The logic fault took 21 s, the cell fault 7.0 minutes
(the ``cell`` bench at three corners), and the detector fault 15.9 minutes, because the ``model`` bench it reruns
took 7.6 to 7.9 minutes a corner and its third corner started only when one of the first two had ended.

The ``.ci/run`` before it, on commit 438a2bc, took 4,642 s (77.4 minutes): 3,336 s of benches and 1,144 s of faults.
It shared the machine with four runs of the ``agree`` bench for its first 10 to 25 minutes and one for 54 minutes,
and with the crossing runs of ``doc/crossings.rst`` for its first 5 minutes. The loop bench then took 40.9 to 45.8
minutes a corner. The model bench's fit and the loop bench's two dither runs are the longest runs of the whole, and
the fit's TDC pass in the core (6 minutes alone) and its cell deck (4 minutes), which waits for the TDC codes, set
the model bench's time.

8. The whole CI run on the extracted fine unit
----------------------------------------------

The whole ``.ci/run`` ran on a clean clone of commit 3b36a6c in ``/tmp``, with HOME empty and nothing beside the clone,
from 00:02 UTC on the 8 cores of this machine, with no other simulation running. The benches of ``signoff run
signoff/dll.toml`` ended SIGNOFF OPEN on the spec group (33 of 43 items, every failure on the pending list) after
69.4 minutes, against 46.8 minutes for commit 77cb46d. Its four planted faults took 1,231 s, ``signoff run
signoff/dll_fine.toml`` then ended SIGNOFF PASS in about 3 minutes, and the whole run took 5,774 s (96.2 minutes). The machine's used memory,
sampled every 20 s, peaked at 13.9 GB. The run is over the 75 minutes that the project allows a whole CI run, and is
listed as ``ci_time`` in ``signoff/pending``.

=========  ====  =====  =====  ==============  =========  =========
Bench      Runs  Start  End    Longest (min)   Corner     Peak (GB)
=========  ====  =====  =====  ==============  =========  =========
cell       3     0.0    14.2   14.2            ss_hot
phases     30    0.0    23.3   4.9             tt
loop       3     0.0    51.9   51.9            ss_hot     1.50
line       3     20.6   45.5   24.1            tt
jitter     3     22.7   47.3   16.9            ff_cold
model      3     35.7   65.3   21.4            tt         1.50
logic      1     45.5   46.1   0.6             tt
tdc        3     46.1   54.0   5.6             tt
rx         3     51.7   53.3   1.6             tt
update     3     51.9   57.5   4.2             ff_cold
bbpd       3     53.3   55.3   1.1             ff_cold
div8       3     55.0   57.4   2.0             ff_cold
codereg    3     56.9   64.7   7.7             ss_hot
powerup    3     57.1   69.4   12.0            ff_cold
=========  ====  =====  =====  ==============  =========  =========

Every run was slower than in the run of 77cb46d. A dither run of the loop bench took 860 to 940 s of analysis against
619 to 659 s, while the same run of the extracted fine unit took 388 to 392 s at ss_hot in a ``signoff sim`` with about
six other runs on the machine. The machine held 12 to 16 ngspice runs on its 8 cores for most of the run, since
``signoff run -j 8`` starts eight bench jobs and most benches run two decks at a time. The extracted fine unit adds
about 200 capacitors to each of its instances, many of them between nets, and the phases samples took one or two
sweeps each (2.6 to 4.9 minutes against 2.3). How much of the slowing each of these causes was not measured. The
cuts to be tried are the project's own extraction of the fine unit with its coupling to the held code lines taken to
ground (``extracted`` in ``signoff/dll.toml``, which must hold at least half of Magic's capacitance), fewer jobs at
once, and the model fault at three corners at once.

9. The whole CI run with the agree bench
----------------------------------------

The ``agree`` bench joined ``signoff/dll.toml``, and ``make signoff`` now runs ``signoff run -j 12``: signoff gives
each of the four planted faults a quarter of the jobs, so twelve let the fault that reruns the ``model`` bench run its
three corners at once, where eight ran two and then the third. The whole ``.ci/run`` ran on a clean clone of commit
ed8b4d8 in ``/tmp``, with HOME empty and nothing beside the clone, from 05:03 UTC on the 8 cores of this machine, with
no other simulation running. It passed in 5,386 s (89.8 minutes): the installs, the builds and the pytest suite
about 3.5 minutes, the benches of ``signoff run signoff/dll.toml`` 76.5 minutes, the planted faults 530 s (8.8
minutes, against 20.5 in section 8) and ``signoff/dll_fine.toml`` about 1.5 minutes. It ended SIGNOFF OPEN on
``signoff/dll.toml`` (40 of 43 rows met, every failure on the pending list, 4 of 4 faults caught) and SIGNOFF PASS on
``signoff/dll_fine.toml``. The machine's used memory, sampled every 20 s, peaked at 14.4 GB. The run is over the 75
minutes that the project allows, which stays listed as ``ci_time``.

The table below gives, for each bench, the minute at which its first run started and its last ended, counted from the
start of ``signoff run signoff/dll.toml``, the wall time of its longest run and the peak memory of its largest ngspice
run where the bench prints it.

=========  ====  =====  =====  ==============  =========  =========
Bench      Runs  Start  End    Longest (min)   Corner     Peak (GB)
=========  ====  =====  =====  ==============  =========  =========
cell       3     0.0    10.1   10.1            ss_hot
phases     30    0.0    12.5   3.8             tt
loop       3     0.0    47.3   47.3            tt         1.50
line       3     9.0    26.2   16.6            ff_cold
jitter     3     10.0   20.5   10.2            ff_cold
model      3     10.5   29.5   18.0            ss_hot     1.50
agree      3     15.3   76.5   57.4            ff_cold    1.50
logic      1     20.6   21.1   0.5             tt
flow       1     21.1   39.4   18.3            tt
tdc        3     23.3   31.1   4.8             ff_cold
rx         3     27.8   31.7   2.3             ss_hot
update     3     29.8   35.4   4.7             ss_hot
bbpd       3     31.1   34.0   1.5             tt
div8       3     33.2   37.0   2.6             ff_cold
codereg    3     34.6   42.1   6.8             ss_hot
powerup    3     36.4   45.9   7.5             tt
=========  ====  =====  =====  ==============  =========  =========

Every bench but ``agree`` had ended after 47.3 minutes, 22 minutes sooner than in the run of section 8, although the
run held the new ``flow`` bench (18.3 minutes on two threads). The ``agree`` bench is the longest chain of the run: it
starts only after the 45 jobs of the rows before it in the locked limits (cell, loop, phases, line, jitter, model)
have been handed out, and a corner took 47.6 to 57.4 minutes beside the other benches (fit 10.5 to 12.5 and core run
30.0 to 41.6 thread-minutes at its 10 ps step) against 29.5 to 41.5 minutes by hand (``notes/agree.rst``). For the
last 29 minutes of the benches the machine held only the three agree runs. A run before it, on commit 40f79d8, was
stopped after 66 minutes, once its ``flow`` bench had failed on a 20-minute time-out of its own (now removed); its
benches but ``agree`` had ended after 62.6 minutes, and its peak memory was 14.4 GB.

10. Runs of the revision 4 crossing
-----------------------------------

The code registers that copy only while ``clk_ctrl`` is low, the rising-edge decision of ``dll_ctrl`` and the loop
model on the new timing were measured one bench and one corner at a time with ``signoff sim``, beside at most two
other such runs on the 8 cores. The table below gives the heavy runs, on the schematic with the extracted fine unit
(the flow on the routed logic). The ``loop`` run at tt and the ``agree`` run at tt held an intermediate
``dll_codereg`` (before failure 16 of ``notes/codereg_failures.rst``), and the others the final one.

==================  ========  ===========  ==============  =========
Bench               Corner    Wall (min)   Thread-minutes  Peak (GB)
==================  ========  ===========  ==============  =========
codereg             ss_hot    9.94         24.70           0.73
codereg             ff_cold   9.46         23.38           0.73
model               tt        5.14         5.98            1.63
model               ss_hot    6.27                         1.63
model               ff_cold   5.82                         1.63
loop (two-run)      tt        18.4         26.9            1.63
agree               tt        28.4                         1.63
agree               ss_hot    26.0                         1.63
flow                none      5.17         (two threads)   0.73
==================  ========  ===========  ==============  =========

The whole ``.ci/run`` of a clean clone of commit bc810df in ``/tmp``, with HOME empty and nothing beside the clone,
ran from 18:46 UTC beside the whole transistor loop of ``make loop`` (two ``dll_core`` runs) on the same 8 cores, so
its time is not a measure of CI alone. It took 5,043 s (84.0 minutes): ``signoff run signoff/dll.toml`` 4,457 s for
the benches and 484 s for the planted faults. It ended SIGNOFF FAIL on ``signoff/dll.toml`` (40 of 43 rows met, 4 of 4
faults caught), on ``lock_every_corner`` at ss_hot (``notes/logic_ctrl.rst``, section 9.9), so
``signoff/dll_fine.toml`` did not run. The largest process held 1.64 GB; the machine's used memory, read by hand,
stood at 15 to 16 GB while both ran. The ``codereg`` bench now takes about 25 thread-minutes a corner, against about
7 before, in three ngspice runs at once.

``make loop`` (the whole transistor loop at tt from both presets) was started on commit bc810df at 18:00 UTC beside
the other runs and had used 127 thread-minutes in each of its two ``dll_core`` runs, without finishing, when it was
stopped at 20:52 UTC, so the whole loop has no result on the new crossing. The ``loop`` bench at ss_hot on commit
99cbebb took 20.7 minutes of wall time and 1.63 GB.

11. Whole loop on the revision 4 crossing
-----------------------------------------

``make loop`` ran once on a clean clone of commit b559015 (the crossing of revision 4 with the mended start of
Search) from 22:00 to 00:00 UTC, beside the runs of five other simulation jobs (load average 5 to 10 on the 8 cores).
The table below gives its result. Both presets loaded the same TDC code and settled on the same dither pair, and the
lock cycle counts reference cycles from the start of the run.

================================  ======================  ======================
Figure                            Low preset              High preset
================================  ======================  ======================
TDC code, coarse miss             2, 0                    2, 0
Final codes (dither pair)         2/12, 2/13              2/12, 2/13
LOCK rises                        160.49 cycles           160.49 cycles
CLK90 error                       4.35 ps                 4.36 ps
Analog power, last 64 cycles      2.800 mW                2.801 mW
================================  ======================  ======================

The bench printed ``locked=1``, ``lock_periods=1.0058``, ``clk90_error_ps=4.3647`` and ``power_mw=3.9268`` (2.8005 mW
analog and 1.1263 mW for the logic from OpenSTA on the synthesised ``dll_logic``), and ``make loop`` exited 0. The
bench took 7,165 s (119.4 minutes) of wall time, ``make loop`` with its builds 119.7 minutes, 13,111 s of CPU, and a
peak of 2.06 GB. On commit ec02079 the same run took 99 minutes with less beside it and locked at 152.5 cycles; the
eight cycles more are the control cycle without a decision after the coarse load (``notes/logic_ctrl.rst``,
section 9.9). The Standby gate and the logic's ``line_en`` came after this commit, so this run holds no gate.

12. Cost of the agree run
-------------------------

The ``agree`` bench was the long pole of the whole CI run (section 9). Its core run now starts the step three
reference edges ahead of the first decision in Search, where it came one control cycle and two edges later, and stops
at the first control cycle at which both code sequences have settled and held four cycles, where it ran on to the
model's predicted settling plus seven (``notes/agree.rst``, sections 1 and 2). The table below compares the bench of
commit b559015 with the bench as it stands, one ``signoff sim signoff/dll.toml agree --corner tt`` run each at the
10 ps step, on clones of b559015 in ``/tmp`` with ``AGREE_FIT_PARALLEL=1``, schematic with the extracted fine unit.
Both ran beside the benches of other work (6 to 8 ngspice runs on the 8 cores when sampled), the second at a higher
load, as its analysis time an iteration shows, and both gave 0 % on both agreement rows.

============================  ==================  ==================
Figure (tt, 10 ps)            b559015             Now
============================  ==================  ==================
Reference cycles simulated    187                 135
Core run, simulated           379.9 ns            276.1 ns
Time points                   44,612              32,380
Newton iterations             166,747             121,147
Core run, thread time         987 s               1,187 s
Rate                          0.385 ns/s          0.233 ns/s
Fit, thread time              172 s               303 s
Bench, wall time              19.7 min            25.3 min
Peak memory                   1.63 GB             3.10 GB
============================  ==================  ==================

The cut takes 27 % of the core run's time points and Newton iterations, the figures that do not move with the load.
The thread times and the rate do move with it: the second run took 9.8 ms of analysis an iteration against 5.9 ms,
and its fit 76 % longer on the same decks, so its wall time is not a measure of the cut. Its peak came from a stop in
every control cycle, which the bench has since cut to three or four a run. The bench as it stands then took 18.8
minutes of wall time and 2.86 GB at ss_hot (243.6 ns), and 26.7 minutes and 3.60 GB at ff_cold (292.3 ns), in the
same conditions. The paused run holds about twice the memory of the batch run, for a reason not found
(``notes/agree.rst``, section 5.7), so it takes 4.0 GB of the memory pool, and three corners at once take 12 GB of
its 20.

Every simulator process that a bench starts now holds one token of a second machine-wide pool beside the memory
pool (``sim/memory.py``), capped at the machine's cores (``os.cpu_count()``, or ``LIVQS_CORES``), so no more
simulator runs than cores share the machine however many bench jobs ``signoff run -j`` starts. The process inherits
the locked token file and gives its token back when it ends or is killed. A run takes any memory tokens first and its
CPU token last, so no CPU token is held while memory is awaited. The flow takes two tokens for its two threads.
``make signoff`` keeps ``-j 12``: the extra jobs now wait for a core instead of time-slicing the cores, and each
planted fault still gets three jobs. No whole ``.ci/run`` has been timed with the cut bench and the CPU token, so the
CI time stays unclaimed and ``ci_time`` stays on the pending list.

13. The whole CI run of e47c8f9
-------------------------------

``.ci/run`` ran once on a clean clone of commit e47c8f9 with an empty ``HOME`` and nothing else running on the
machine, from 01:01:53 to 01:50:14 UTC: 2,901 s (48.4 minutes) of wall time, with the agree run cut, the CPU token and
the Standby bench. A sampler of ``free`` every 30 s read at most 12.9 GB in use on the machine, and the largest process
held 3.80 GB (the agree run at ff_cold). The load average stood near 7.5 through the run. The specification check took
2,500 s and the planted faults 312 s.

``signoff run signoff/dll.toml`` met 52 of 54 rows, the two misses being the listed ``update_idle_delay`` and
``codereg_settle``, and caught 3 of 4 planted faults. ``bbpd_inputs_crossed`` was not caught: with the detector's
inputs crossed the model bench stopped on the blend of ``model_carry_blend`` (the tt model and the corner's fit had
detectors of opposite sign), so ``model_one_period`` gave no value instead of failing. Commit 1855c18 leaves the blend
row unmeasured in that case and keeps the corner's other rows. A ``signoff run signoff/dll.toml --only faults`` on 1855c18, stopped by its own 25-minute limit inside the clean baseline, had run the fault: under it ``model_one_period`` read 0.48 to 0.52 periods at the three corners, where the clean tree meets the row. The run stopped after ``signoff/dll.toml``, so
``signoff/dll_fine.toml`` did not run in it. Each bench's span is not recorded, because a later ``signoff run --only
faults`` on the same clone emptied the run folders.

14. The whole CI run of 6959956
-------------------------------

``.ci/run`` ran once on a clean clone of commit 6959956 with an empty ``HOME`` and nothing else running on the
machine, from 06:13:38 to 07:47:25 UTC: 5,627 s (93.8 minutes) of wall time, over the 75 minutes allowed. A sampler
of ``free`` every 30 s read at most 14.1 GB in use on the machine, and the largest process held 3.80 GB (the agree
run at ff_cold). The specification check took 5,028 s and the planted faults 469 s. It met 53 of 56 items and caught
4 of 4 planted faults. The two listed misses failed as pending, and the ``update`` bench at tt gave no value: it
waited behind the long runs for cores and passed its own 30-minute time-out, where it takes under 4 minutes alone.
The run stopped after ``signoff/dll.toml``, so ``signoff run signoff/dll_fine.toml`` was run afterwards on the same
clone: SIGNOFF PASS in 53 s. The ``update`` bench alone at tt on the same commit (``signoff sim signoff/dll.toml update
--corner tt``) took 178 s and met ``update_idle_runts`` (0), with ``update_idle_delay`` at its listed 0.40 ps.

The table below gives each bench's span in that run, from the start of its command to its last line, with every
bench started at 06:15:49 and waiting in the CPU pool for its cores.

==========  ==========================  ======================================================
Bench       Span a corner (min)         Note
==========  ==========================  ======================================================
agree       37, 40, 77 (tt, ss, ff)     41 thread-minutes at ff_cold, the longest run
loop        44, 63, 44                  34 to 40 thread-minutes a corner
model       33, 23, 16                  the fit and the code-load window
rx          21, 22, 26                  four conditions a corner
codereg     23, 26, 24
div8        17, 10, 19
line        11, 11, 21
standby     4, 17, 16
update      over 30, 17, 10             tt timed out
bbpd        10, 10, 10                  a cell and a receiver branch drive the detector
jitter      11, 5, 12
powerup     8, 2, 13
tdc         7, 5, 8
flow        10                          two threads
phases      1 to 5 a sample             30 samples at tt
==========  ==========================  ======================================================

Against the run of e47c8f9 (48.4 minutes) the work added in this landing is the TDC pass of the agree run, the
receiver at four conditions, the detector driven from a cell and a receiver branch, and the heavier cell loads of
every deck that builds cells. The runs now need more core time than eight cores give within 75 minutes, so the agree
run at ff_cold, started at once, still waits for cores through most of its span. The ``update`` and ``codereg``
benches take 60 minutes as their time-outs.

15. The whole CI run of cb7ce22
-------------------------------

``.ci/run`` ran on a clean clone of commit 08223e6 with an empty ``HOME`` and nothing else running on the machine,
from 20:54:43 to 22:21:38 UTC (5,215 s, 86.9 minutes), and failed. The ``rx`` bench at ss_hot and ff_cold waited
behind the long runs for cores past its 30-minute time-out, so seven rows gave no value and 47 of 56 items passed.
The planted faults were caught (4 of 4, 568 s). Commit cb7ce22 gives ``rx`` a 60-minute time-out, as ``update`` and
``codereg`` have, and changes nothing else that the run uses.

``.ci/run`` then ran on a clean clone of commit cb7ce22 in the same way, from 22:22:09 to 23:44:50 UTC: 4,961 s
(82.7 minutes) of wall time, over the 75 minutes allowed, and it passed. A sampler of ``free`` every 30 s read at most
13.4 GB in use on the machine, and the largest process held 3.83 GB (the agree run at ff_cold). The specification
check took 4,282 s and met 54 of 56 items, the two listed misses failing as pending. The planted faults took 456 s
(4 of 4 caught), and ``signoff run signoff/dll_fine.toml`` passed (its specification check 55 s). Every figure of
the report equals that of the run of 6959956 to the digits the README gives.

The table below gives each bench's span in that run, from the start of its command to its last line. Twelve jobs
start at once and the rest wait for a free job, and every deck waits in the CPU pool for its cores.

==========  ==========================  ======================================================
Bench       Span a corner (min)         Note
==========  ==========================  ======================================================
agree       41, 29, 68 (tt, ss, ff)     the longest run, 3.83 GB at ff_cold
loop        39, 38, 42
codereg     28, 19, 22
rx          11, 30, 12                  ss_hot near the old 30-minute time-out
update      16, 19, 10
standby     7, 19, 14
model       15, 17, 15
line        9, 7, 16
bbpd        15, 6, 11
div8        14, 7, 4
jitter      10, 5, 6
powerup     2, 2, 9
tdc         5, 2, 5
cell        2, 3, 2
flow        9                           two threads
phases      0 to 3 a sample             30 samples at tt
==========  ==========================  ======================================================
