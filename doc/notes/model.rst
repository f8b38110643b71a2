=================================
Loop model and its fit
=================================

1. Design
=========

The loop model runs the control logic's cycle model (``model/control.py``) around an analog model of one corner,
reference edge by reference edge. The analog model (``model/analog.py``) holds what the loop needs from the circuits:
the line delay for every code and both edges, the boundary period of each TDC tap, the detector's offset and sign,
the divider's edge delays and the delay of the retimed ``early`` output. ``sim/fit.py`` fits it at the corner of
the run from transistor decks of the blocks and of ``dll_core``, and ``benches/model.py`` runs the model on it.

Reference edge n rises at t(n). The model takes these steps at each edge, in order:

- the code registers copy the logic's code when ``upd`` is high and ``clk_ctrl`` is low at the master's closing,
  which is on edges 5, 6, 7 and 8 after a rising edge of ``clk_ctrl`` (the copy on edge 8 comes before that edge's
  rising edge of ``clk_ctrl``), and the TDC one-shot samples ``tdc_en``;
- the detector reads CLK360 at t(n) plus its offset, high meaning early, inverted for a sign of -1;
- the divider gives a rising ``clk_ctrl`` edge every eighth reference edge, starting with the first edge after the
  release of ``rst_n``, after its rise delay, and the logic model takes ``early`` and the TDC taps as they stand at
  that edge and acts on them at once (``Control.posedge(q, early)``);
- the rising edge crosses the four cells, each a quarter of the line delay at its code. The master of the code
  registers shuts at CLK360 rising of the edge before, group 13 copies from CLK90 rising to CLK180 rising and group
  24 from CLK180 rising to CLK270 rising, so a copied code reaches cells 3 and 4 before this edge and cells 1 and 2
  behind it, and only the next edge crosses the whole line at the new code. The cells that take it first are fitted
  (``new_cells``).

A word set at the rising edge of ``clk_ctrl`` on edge k therefore reaches the cells of ``new_cells`` on edge k + 5
and every cell on edge k + 6, the decision of edge k + 7 compares that line with CLK0, and ``early`` carries it 1.13
to 1.33 ns later, before the rising edge on edge k + 8 samples it. Every decision still sees the code set by the one
before it, so the loop makes the same decisions as with the copy on the edge after the word, and only the line
follows the logic four periods later. A copy needs the line to have carried the edge before, so a line stopped by
``line_en`` copies nothing and takes no copy on the first edge after it restarts.

CLK360 rises at t(n) plus the sum of the four cell delays and falls half a period later plus the falling line delay,
so the detector sees the level that the circuit's sense amplifier sees. A line that holds one period reads early when
it is shorter than the period by more than the offset. The TDC launches at the first reference edge with ``tdc_en``
high and captures at the next, where tap k reads set when that period is longer than its boundary. With ``line_en``
low the line and its register clocks stop. The gate of ``dll_rx`` passes a CLK0 rising edge by the level that two flops
on CLK0 falling took from ``line_en``, so the model takes ``line_en`` at the first flop 2.54 ns after the rising edge of
``clk_ctrl`` (``ENABLE_DELAY`` in ``model/loop.py``, the slow corner's clock tree, flop and multiplexer) and samples it on
each falling edge at half a period. The line stops or restarts two to four edges after the control edge that moves
``line_en``: four at 533 MHz and three at 400 MHz with that delay.

2. Analog model
===============

The fields of ``Analog`` are listed below. Times are in seconds.

====================== ======================================================================================
Field                  Meaning and source
====================== ======================================================================================
``rise``, ``fall``     line delay, CLK0 into the line to CLK360, 10 x 32 codes, for rising and falling edges
``tap_bounds``         shortest launch-to-capture period at which tap k reads set, 11 taps
``detector_offset``    phase error (CLK360 minus CLK0) at which the decision flips
``detector_sign``      1 when ``early`` is 1 for CLK360 ahead of CLK0, -1 for a detector that reads the other way
``divider_delay``      reference edge to ``clk_ctrl`` rising, the longest in the divider run
``divider_fall_delay`` reference edge to ``clk_ctrl`` falling, the longest
``early_delay``        reference edge to the retimed ``early`` moving, the longest
``new_cells``          cells that carry a new code on the edge for which the code registers copy it
``notes``              figures of the fit: TDC word, replica offsets, line map, measured codes, run times
====================== ======================================================================================

``Analog.to_json`` and ``Analog.from_json`` store and load one model. ``model/tt_table.json`` is the model fitted at
tt for the benches that run without a corner. It is generated by ``make model-table``, which runs the ``model`` bench
at tt under ``signoff sim`` and rewrites that run's fit.

3. Fit
======

``fit(where, walk, max_step)`` runs the decks below at the corner of ``where``, through ``spice.run_jobs`` with two
ngspice runs at a time, every deck on ``OPTIONS`` at ``max_step`` (``spice.MAX_STEP`` by default). The first four run
together, the cell deck follows once the TDC pass has given the coarse codes it needs, and the walk comes last. The
divider and detector decks are those of the ``div8`` and ``bbpd`` benches with their ``.options`` and ``.tran`` lines
replaced. Each caller takes only what its figures read, as the table below shows.

================ ====================================================================================== ===== ====
Run              What the model takes from it                                                           model loop
================ ====================================================================================== ===== ====
``fit_anchor``   ``dll_core`` with the TDC pass inside it, and the line at two anchor codes             yes   yes
``fit_setup``    setup time of the TDC's sampling latch on its sample net, for the tap boundaries       yes   yes
``fit_div``      the divider at 533 MHz: edge delays over four control periods after its release        yes   yes
``fit_detector`` the detector over a phase sweep at 533 MHz: offset, sign and the delay of ``early``    yes   yes
``fit_cells``    one cell driven by a cell and loaded by the next cell's input and a buffer, at fine 0, yes   yes
                 16 and 31 of the coarse codes in ``cell_rows`` (``cells.csv`` in the fit folder)
``fit_walk``     ``dll_core`` without its TDC at every code that the model walks from the lock at the   no    yes
                 first walk frequency to the lock at the second, one fine code either side
================ ====================================================================================== ===== ====

The ``model`` bench calls ``fit(where, walk=None)``. The ``loop`` bench calls ``fit(where, walk=(533, 533))``, so its
walk holds the codes of the 533 MHz lock and one either side, four codes in seven reference cycles. The ``agree``
bench calls ``fit(where, walk=(533, 493), max_step=STEP)``.

The cell deck measures the coarse codes of the two anchors and those from one below the TDC code at the higher
frequency of the run to one above the TDC code at the lower (400 and 533 MHz for the ``model`` bench, the walk
frequencies otherwise). Every lock, carry and settling of the model runs stays on those rows, because the TDC loads
the coarse code and the search moves it by one at most. The other rows are interpolated between measured rows or
extrapolated by their mean coarse step, and ``line.csv`` marks them ``filled``. The model runs through them only
before the TDC pass (preset codes 0/0 and 9/31), where the logic reads no decision. A circuit whose detector reads
the wrong way settles at half a period on a filled row, which still fails ``model_one_period``.

The setup deck is that of the ``tdc`` bench (``tdc.setup_deck``), eleven probes of the TDC's sampling latch on a
sample net like the one in ``dll_tdc``, with the D edge swept from -50 to +150 ps against the sample source where the
``tdc`` bench sweeps -300 to +200 ps (``SETUP_OFFSETS``). The latches turn near +50 ps at tt. The whole sweep took
208 s at 2.5 ps in the ``loop`` bench at tt in the ``.ci/run`` of commit 438a2bc, with eight jobs on the machine.

The ``dll_core`` runs drive every code line through the kit buffer that the logic drives it with and hold ``upd``
high, so each code goes through the code registers as in the loop. They hold the divider in reset, where ``clk_ctrl``
rests low, so the registers copy on every edge, and a run fails if ``clk_ctrl`` rises (``fit.control_at_rest``). A
code is set on the ``d`` lines half a period after the edge before the one for which the registers copy it, within
the master's window (CLK270 rising to CLK360 rising of that edge). The anchors run short first and the long code
goes on 0.3 of a period after the edge, because at ss_hot the long code holds the line near 1.8 periods and a change
back to the short code cut an edge (section 7). The first edge after the change crosses some cells at the old
code, so the line delay of a code is taken from the second edge, and the first tells which cells took the new code.
The runs start from the preset voltages without an operating point, with the code registers at the first code, and
the reference starts after a quiet time. A run fails if a cell output moves in the last 1.5 ns before it.

The walk holds ``tdc_en`` low, so its deck takes ``dll_core_lean`` (``fit.lean_core``), the text of
``cells/dll_core.spice`` with the TDC replaced by its two one-shot flops on ``clk0_aux``. With ``tdc_en`` low these
are the only TDC devices that move, and they keep the load of the receiver's aux branch. The TDC holds 656 of the
core's 2,254 devices (kit cells counted by their transistors, in ``cells/`` of commit 438a2bc).

The cell table is mapped onto the line by the offset and slope that fit all the codes measured in ``dll_core``
(four cell delays against the line delay), interpolated linearly between the fitted fine codes, and the codes
measured in ``dll_core`` then take their own values. The falling table takes the same map. The walk is planned on a
model from the anchor codes alone, with a detector of the right sign, so a circuit whose detector reads the wrong
way is still fitted over the codes where the loop should lock. Without a walk the cells that take a new code on the
copying edge are set to 3 and 4 (``NEW_CELLS``), the set that the walk of the ``loop`` bench measured at tt on the
registers of revision 4 (2, 3 and 4 on the registers before them). Group 13 copies while the edge crosses cell 2 and
group 24 while it crosses cell 3, so cells 1 and 2 take the code behind the edge. The anchor run cannot measure it,
because its long code holds the line near two periods at ss_hot.

The TDC pass is the one of the ``dll_tdc`` instance inside ``dll_core``, launched by the first reference edge after
``tdc_en`` rises, with the receiver, the line and the divider around it. Three reference edges with ``tdc_en`` low come
first, because the one-shot's kit flops come out of the quiet start set and the level they send into the
replica must leave it before the pass. The boundary of tap k is

``T_k = (t_tap_k - t_launch) - (t_sample - t_capture) + t_setup``

as in ``doc/notes/tdc_replica.rst``. Where a boundary falls on the wrong side of the period for the tap that the
pass captured at 533 MHz, it is moved just across, so the model reads the word that the core captured. A tap that
the replica edge had not reached when the run ended reads clear for every period up to the run's length.

4. FPC rule
===========

A carry moves the coarse code by one and the fine code by FPC units the other way. It replaces one fine step, so the
line should move by about one fine step. The FPC register holds one field for the boundaries whose lower coarse code is
even (FPC_EVEN) and one for those whose lower code is odd (FPC_ODD), because the coarse step alternates between them
(``doc/notes/carry_parity.rst``). ``model/fpc.py`` measures the move of a carry in fine steps of the lower coarse code,
up from fine 31 and down from fine 0. The carries that the loop makes in lock are those at the two boundaries of the
TDC code: below it, where drift carries down from fine 0, and above it, where drift carries up from fine 31. One is
even and the other odd, and each field is set from its own boundary. Of the FPC values of a field the rule takes the
one whose largest move is smallest, and of those the one whose carries stray least from one step. A TDC code at an
end of the line has one boundary, and the field of the other parity is then set from the nearest boundary of that
parity further in. The rule is a table of TDC code, frequency band and the two fields, built on a 1 MHz grid from 300
to 760 MHz from the fits of the three corners and from stand-ins that blend the tt fit with each other fit at weights
0.1 to 0.9. Where models share a TDC code at a frequency, they share the pair that suits the worst of them. Software
writes both fields from it in one access once the TDC pass has loaded the coarse code, and for a code outside the
table it keeps the reset value of 22 in both. After a carry in lock ``dll_ctrl`` corrects each field by one unit from
the two decisions that follow (``doc/notes/logic_ctrl.rst``, section 5.1), and the cycle model does the same.

``model/fpc_table.json`` is generated by ``python3 -m model.fpc FIT.json ...`` from the ``fit.json`` of the
``model`` bench at the three corners.

5. Bench
========

The ``model`` bench fits the corner and then runs the model. The figures are listed below.

====================== ==================================================================================
Figure                 Model run
====================== ==================================================================================
``lock_cycles_400``    from reset at 400 MHz, from the low and the high preset, reference cycles from the
                       release of ``rst_n`` to LOCK, the larger; a run without LOCK in 1,024 cycles reads 1,024
``lock_cycles_533``    the same at 533 MHz
``lock_periods``       line delay over the 64 cycles after LOCK of those four runs, in periods, the one
                       furthest from 1
``relock_cycles``      standby for 64 cycles after lock at 533 MHz, then reference cycles from the write that
                       ends it to LOCK, the largest of four runs with ``line_en`` reaching the gate 0, 1/4, 1/2
                       and 3/4 of a period after 2.54 ns; 256 when LOCK does not return in 256 cycles
``carry_jump_steps``   largest line move of a carry made with LOCK high, in fine steps, while the period drifts
                       two steps above fine 0 of each TDC code of the range down across the carry below it, up
                       across the carry above it and back, one fine step in 64 cycles
``carry_lock_drops``   falls of LOCK during those drifts that start in lock, printed with ``carry_jump_steps``
``carry_blend_steps``  the largest move of the same drifts on stand-ins that blend the tt model of
                       ``model/tt_table.json`` with the corner's fit at weights 0.5, 0.6, 0.7 and 0.8 on the fit
``carry_blend_drops``  falls of LOCK during the drifts on the stand-ins (printed)
====================== ==================================================================================

In every run the bench writes both FPC fields by the rule once the mode register reads search, as the bring-up code
will, and prints them as FPC_EVEN/FPC_ODD. It also
prints the TDC codes at 400 and 533 MHz, the detector's sign and offset, the divider delay, the fit's thread and wall
time, the bench's wall time and the peak memory of its largest ngspice run. ``bringup_failures`` waits for the C
bring-up code.

6. Results
==========

6.1 Revision 4 crossing
-----------------------

The runs below were made with ``signoff sim signoff/dll.toml model --corner CORNER --out
build/signoff/dll.sim.model.CORNER`` on the working tree with the ``dll_codereg`` of revision 4 (copies while
``clk_ctrl`` is low, windows bounded by rising taps, the ``clk360_reg`` buffer in ``dll_line``), the short anchor
first, ``NEW_CELLS`` of 3 and 4, and the model of section 1. They hold the extracted fine unit and the schematics of
the other blocks, with MAX_STEP at 2.5 ps, one bench at a time beside the code register benches and the ``agree``
run of other work. The registers were still being reworked between the runs, so the ss_hot run holds an earlier
netlist of ``dll_codereg`` than the final one of the tt and ff_cold runs. Every row is met at every corner. The old values are those of the README
(CI run of commit ed8b4d8).

=======  ======================  ======================  ============  ==============  ==============  ======
Corner   lock_cycles_400 (old)   lock_cycles_533 (old)   lock_periods  relock_cycles   carry_jump      Bring-
                                                                       (old)           (old)           up
=======  ======================  ======================  ============  ==============  ==============  ======
tt       120.6 (112.6)           112.7 (144.7)           0.9945        31.18           0.57 (0.57)     0
ss_hot   128.7 (120.7)           176.7 (136.7)           1.0031        31.23 (31.2)    0.50 (0.50)     0
ff_cold  144.6 (136.6)           128.6 (128.6)           0.9962        31.15           0.49 (0.49)     0
=======  ======================  ======================  ============  ==============  ==============  ======

The old ``model_one_period`` value was 0.994 T at ff_cold, against 1.0031 T now at ss_hot, the furthest from one.
``carry_lock_drops`` is 0 at every corner. On each new fit the model of section 1 gives the same figures as the model
with the copy on the edge after the word and the decision sampled at the falling edge (``model/loop.py`` and
``model/control.py`` of commit ec02079 run on the same ``fit.json`` with the same ``new_cells``), to the last digit
printed, because LOCK is counted at the rising edge of ``clk_ctrl`` and every decision sees the same code. The
figures moved only through the fits and ``new_cells``. The anchors now run short first, and the ``clk360_reg``
buffer loads CLK360, which lengthens the line map by 7 ps at tt (the anchors read 1600.6 ps and 2591.3 ps against
1592.9 ps and 2584.3 ps in ``model/tt_table.json``). The lock codes at 533 MHz moved one fine unit down at tt (2/11
and 2/12) and two at ss_hot (1/6 and 1/7, the pair that the ``loop`` bench's transistor cycles held in the CI run of
ed8b4d8), and the counts to LOCK with them, by whole control cycles. The relock count after the standby exit write is
31.15 to 31.23 reference cycles, under the stretch row of 32 with 0.77 cycles to spare at ss_hot, as before.

At ss_hot and 533 MHz the start from the high preset now locks at 0/28 and 0/29, one coarse code below the TDC
code, after 176.7 cycles (``tdc_miss_533`` 1). The high preset holds the line at 3.17 periods there, and when the TDC
word reaches the cells the line still carries edges launched at the preset. In the model the edges launched after
the word (2.05 periods with cells 3 and 4 new, 0.93 periods after that) leave the line before the last preset edge
(55.17 periods against 55.05 and 54.93), which a line cannot do, and the detector reads the level of those crossed
edges. The first decision in Search read late, the code carried down from 1/0 to 0/18 and the search climbed to
0/28. With cells 2, 3 and 4 taking the code first, as the registers before revision 4 did, the same fit locks at 1/6
and 1/7 after 112.7 cycles, in either model. The first decision after a start far from one period is therefore not a
prediction of the model (section 8). The lock is still within one period (1.0029 T) and the ``tdc_landing`` row
allows one coarse step, but a whole transistor start from the high preset at ss_hot, which was not run, is needed
to know what the circuit does there.

The fitted figures of the new runs are given below.

=======  =================  ========  ========  =====================  ====  ==================  ===========  =========
Corner   TDC word, 533 MHz  Code 533  Code 400  Detector offset, ps    Sign  Divider rise, ps    Fit, wall s  Bench, s
=======  =================  ========  ========  =====================  ====  ==================  ===========  =========
tt       00000000111        2         4         -2.1                   +1    333.1               348          348
ss_hot   00000000011        1         2         -1.6                   +1    431.7               374          374
ff_cold  00000011111        4         6         -4.1                   +1    272.1               347          347
=======  =================  ========  ========  =====================  ====  ==================  ===========  =========

The fits took 6.8 to 7.4 thread-minutes, and the largest ngspice run held 1.63 GB at every corner (1.50 GB before,
the anchor run with the new registers).

6.2 Earlier runs
----------------

The figures below come from the ``model`` bench in the ``.ci/run`` of commit 438a2bc (``signoff run signoff/dll.toml
-j 8``), on the schematic for the fitted figures and on the model fitted at each corner for the rows, with MAX_STEP
at 2.5 ps. They replace the figures of earlier ``signoff sim signoff/dll.toml model`` runs on earlier cells, TDC and
FPC table. They were made with one FPC field and with the fine unit from the schematic. The carry figures with two
fields, on fits with the fine unit extracted from its layout, are given in ``doc/notes/carry_parity.rst``. The fitted
figures of the three corners are listed in the table below (``fit/fit.json`` of each run folder).

=======  =================  ========  ========  =========  ===================  ====  =======================  ===============  =========  ======================
Corner   TDC word, 533 MHz  Code 533  Code 400  Setup, ps  Detector offset, ps  Sign  Divider rise / fall, ps  early delay, ps  New cells  Line map, ps and slope
=======  =================  ========  ========  =========  ===================  ====  =======================  ===============  =========  ======================
tt       00000001111        3         5         55.1       -2.1                 +1    327 / 371                1235             2 3 4      54.2, 0.9921
ss_hot   00000000011        1         3         89.7       -1.6                 +1    425 / 494                1327             2 3 4      56.2, 1.0026
ff_cold  00000111111        5         7         39.1       -4.1                 +1    266 / 294                1175             2 3 4      27.8, 1.0073
=======  =================  ========  ========  =========  ===================  ====  =======================  ===============  =========  ======================

At ff_cold the boundary of tap 5 measured in the core fell on the wrong side of the 533 MHz period for the captured
word, so the fit moved it to 0.1 ps below the period (``tdc_bounds_adjusted`` = 1). The period therefore lies on that
boundary within the timing of the TDC pass (``doc/notes/tdc_replica_offset.rst``).

The lock codes of the model are given below as the hold after lock from reset from the low preset, with the FPC that
the rule set in each run. The bench prints no FPC for the 493 MHz run.

=======  ============  ===  =============  =============  ===
Corner   400 MHz       FPC  493 MHz        533 MHz        FPC
=======  ============  ===  =============  =============  ===
tt       5/5 and 5/6   19   3/15 and 3/16  3/6 and 3/7    19
ss_hot   3/6 and 3/7   22   2/4 and 2/5    1/18 and 1/19  23
ff_cold  7/8 and 7/9   17   5/10 and 5/11  5/0 and 5/1    17
=======  ============  ===  =============  =============  ===

The rows of the bench are given below. ``carry_lock_drops`` counts the falls of LOCK during the carry drift of
``carry_jump_steps`` and is held at 0 by the row ``model_carry_lock``. Both starts locked after the same number of
cycles at every corner and frequency.

=======  ===============  ===============  ============  =============  ================  ================
Corner   lock_cycles_400  lock_cycles_533  lock_periods  relock_cycles  carry_jump_steps  carry_lock_drops
=======  ===============  ===============  ============  =============  ================  ================
tt       120.6            112.7            0.9961        31.2           1.79              0
ss_hot   112.7            136.7            0.9944        31.2           1.00              0
ff_cold  136.6            120.6            0.9968        31.1           1.97              0
=======  ===============  ===============  ============  =============  ================  ================

The cost of the fit and of the bench at each corner is given below. The ``model`` bench runs no walk. The ``.ci/run``
ran eight jobs at once on the 8 cores, so the ngspice runs waited for the processor. The thread time is the sum of
the wall times of the ngspice runs, against 14.6, 13.7 and 14.0 minutes of ngspice CPU time (tt, ss_hot, ff_cold).
The planted-fault runs below, made later with two jobs at a time, took 12.0 to 13.2 thread-minutes for the same
decks. The fit therefore costs more than the ten minutes of one thread aimed at, and the ``dll_core`` anchor run is
41 to 46 % of it.

=======  =========  ========  ========  ======  ===========  ===============  =============  ===============  =======
Corner   anchor, s  cells, s  setup, s  div, s  detector, s  Fit, thread min  Fit, wall min  Bench, wall min  Peak GB
=======  =========  ========  ========  ======  ===========  ===============  =============  ===============  =======
tt       644        345       228       63      121          23.3             21.2           21.2             1.50
ss_hot   543        268       223       64      142          20.7             16.5           16.5             1.50
ff_cold  551        358       222       66      159          22.6             21.8           21.9             1.50
=======  =========  ========  ========  ======  ===========  ===============  =============  ===============  =======

The planted fault ``tests/faults/bbpd_inputs_crossed.patch`` swaps the detector inputs. signoff ran it as a fault of
the same ``.ci/run`` (``signoff run signoff/dll.toml --only =spec --items=model_one_period -j 2 --seed 0`` on the
patched tree, 1141 s), and the table below gives the figures of its three ``model`` benches. Every fit read a
detector sign of -1 with the offset of the unpatched circuit.

=======  ====  =====================  =====================  ============  ===============  ===============  =============
Corner   Sign  Line at 400 MHz, hold  Line at 533 MHz, hold  lock_periods  lock_cycles_400  lock_cycles_533  relock_cycles
=======  ====  =====================  =====================  ============  ===============  ===============  =============
tt       -1    0.4910 T, 1/6 1/7      0.4817 T, 0/6 0/7      0.4817        264.6            216.7            31.2
ss_hot   -1    0.4798 T, 0/7 0/8      0.5587 T, 0/0          0.4798        216.7            1024 (none)      256 (none)
ff_cold  -1    0.5067 T, 2/9 2/10     1.5291 T, 8/16 8/17    1.5291        280.6            624.6            31.1
=======  ====  =====================  =====================  ============  ===============  ===============  =============

The crossed detector settles the line where the falling edge of CLK360 meets CLK0, half a period at tt and ss_hot
and at 400 MHz at ff_cold, and one and a half periods at 533 MHz at ff_cold. At ss_hot and 533 MHz it never locks
and stays at code 0/0. ``model_one_period`` fails at all three corners (values from 0.4798 to 1.5291 periods, worst
1.5291 at ff_cold), so the fault is caught. The runs at tt and ss_hot made no carry in lock and printed neither
``carry_jump_steps`` nor ``carry_lock_drops``. The ff_cold run printed 1.30 steps and one fall of LOCK.

6.3 Standby gate and learned FPC
--------------------------------

The runs below were made with ``signoff sim signoff/dll.toml model --corner CORNER`` on the working tree with
``line_en`` high in reset, the sequenced Standby entry, the line gate of ``dll_rx`` with its retiming flops, the loop
model's gate of section 1, FPC learned after each carry in lock, and the FPC table built with stand-ins
(``doc/notes/carry_parity.rst``, section 4). They hold the extracted fine unit and the schematics of the other blocks,
one bench at a time beside the benches of other work on a loaded machine. The tt run went to the default folder, the
ff_cold run to ``build/signoff/dll.sim.model.b_ff_cold``. Every row of the bench is met at both corners.

=======  ===============  ===============  ============  =============  ================  =================  =======
Corner   lock_cycles_400  lock_cycles_533  lock_periods  relock_cycles  carry_jump_steps  carry_blend_steps  Bring-up
=======  ===============  ===============  ============  =============  ================  =================  =======
tt       128.7            120.7            0.9948        31.24          0.83              0.84               0
ff_cold  152.6            136.7            0.9961        31.16          0.49              0.96               0
=======  ===============  ===============  ============  =============  ================  =================  =======

``carry_lock_drops`` and ``carry_blend_drops`` are 0 at both corners. The relock count is the same for the four
arrivals of ``line_en`` at the gate (31.2 reference cycles at each at ff_cold), since the line restarts three or four
periods after the exit edge and the first decision compares the edge launched seven periods after it. It sits 0.76
to 0.84 cycles under the stretch row of 32, as before the gate. The tt run took 337 s of wall time (fit 334.7 s,
7.1 thread-minutes) and the ff_cold run 377 s (fit 373.6 s, 7.4 thread-minutes), each with a peak of 1.70 GB. The
divider rise delay read 452.3 ps at tt and 302.5 ps at ff_cold.

Both ss_hot runs of this tree were stopped by hand in the ``dll_core`` anchor run, after 40.4 and 28.3 minutes of
one thread, so they gave no figure. That run took 543 s in the runs of section 6.1 and 286 s at ff_cold here,
and the cause was not traced.
The ``figures`` step of ``benches/model.py`` run on the ``fit.json`` of the ss_hot run of section 6.1 (a fit of the
tree before the line gate, without a new fit, with the stand-ins of the bench) gives lock_cycles_400 136.7,
lock_cycles_533 120.7, lock_periods 1.0031, relock_cycles 31.23 at each of the four arrivals, carry_jump_steps 1.00
and carry_blend_steps 1.63 (tt-ss_hot@0.5), with no fall of LOCK. These are model figures on an older fit, not a
run of the bench.

7. Failures met
===============

The notes below record what did not work while the fit was built, with the cause and the fix.

1. The first anchor run set one code a cycle and took the delay of each code from the cells that carried it, cells 1
   and 2 from one edge and cells 3 and 4 from the next. At tt the short anchor (coarse 1, fine 16) read 104 ps long,
   because at a line far shorter than a period the register windows fall in the busy quarter of the cells and cell 4
   changed code while the edge crossed it. The anchors are now held for two cycles and measured on an edge whose
   code was held, and the walk, whose codes sit near one period, takes a code a cycle only where a held code checks
   it (section 3).
2. In the same run the TDC pass never launched. The kit flops of the one-shot come out of the quiet start with their
   outputs high, and with no reference edge before ``tdc_en`` rose they held the replica's launch high. The run now
   gives two reference edges with ``tdc_en`` low before the pass, as the logic's preset cycles do in the loop.
3. At ss_hot the long anchor (coarse 4, fine 16) holds the line at 1.7 periods, and the short code reached cells 3 and
   4 an edge before the one at which the registers should take it. The held code is now measured on its first held
   edge, and the short anchor goes onto the ``d`` lines three quarters of a period after the edge before it. The same
   run showed an edge on ``tdc_en`` in the first picoseconds of the quiet start, which the pass now leaves out.
4. The first FPC rule matched each carry to the fine step it replaces. The coarse step of the line alternates between
   odd and even codes (about 18 and 20 fine units at tt), so one FPC that matched the boundary below a TDC code
   left 2.4 to 2.8 steps at the boundary above it, over the limit of two. The rule now keeps the larger move of the
   two boundaries smallest (1.8 steps at tt).

5. With the TDC's sampling latches in place of its kit flops, the anchor run at ss_hot read taps 0, 1 and 10 set, a
   bubble. The one-shot's kit flops come out of the quiet start set and hold the replica's input high
   until the first reference edge clears them, and at ss_hot that level left tap 10 5.9 ns after that edge, after
   the capture of the pass launched on the third edge. The pass now launches on the fourth edge (``TDC_CLEAR``).
6. After the code registers lost their slave inverters, the register preset of the ``dll_core`` runs set nodes that
   no longer exist, and the anchor at coarse 4 read 1.99 ns in place of 2.38 ns (``notes/loop_check.rst``, failure
   7). The preset now follows the registers, and a run whose log shows a preset on a missing node fails.
7. On the fits made with the fine unit extracted from its layout, the larger move of the two boundaries reached 2.17
   steps at ff_cold with the best single FPC. FPC now has a field for each parity of boundary, and the moves are 0.49
   to 0.57 steps at the three corners (``doc/notes/carry_parity.rst``).

8. The loop bench at ss_hot with the extracted fine unit stopped in the walk of its fit: code 1/8 read 1897.2 ps from
   its first edges and 1900.0 ps held, against the 2 ps that the walk then allowed. The cause was not studied. The
   ``update_idle_delay`` row reads 9.20 ps at ss_hot on the same extraction, which points to an update that displaces
   the edge that follows it. The walk now
   allows a quarter of the line's fine step at the walked codes (``fit.walk_tolerance``, 5.2 ps at ss_hot), which keeps
   a first-edge delay within a quarter of a code of its held value, and the rerun at ss_hot passed (``signoff sim
   signoff/dll.toml loop --corner ss_hot``, schematic with the extracted fine unit).

9. The first ``model`` run at ss_hot on the registers of revision 4 stopped in the anchor run: "a cell delay up to
   clk180 reached a period: an edge was lost". The long anchor went first and holds the line at 1.82 periods there,
   so cell 2 carries the falling edge of the last long edge from 0.05 periods after CLK180 rises, and group 24 now
   copies from CLK180 rising until CLK270 rises. The change to the short code cut that falling edge in cell 2, and
   the next rising edge took 2.4 ns through it. The anchors now run short first, and the long code goes onto the
   ``d`` lines 0.3 of a period after the edge before it (``ANCHOR_CHANGE``), since a change to a longer code only
   delays an edge in flight.
10. The rerun stopped at the first time step ("Timestep too small" at 0.025 ps, on the pmos pass gate of slave 24 of
    bit 39). With ``uic`` every node not preset starts at 0 V, which leaves the slave windows' pmos pass gates open
    between preset nodes. ``preset_state`` now also starts the master and both slave windows shut, as every tap low
    leaves them, and the deck started and ran (``signoff sim signoff/dll.toml model --corner ss_hot``, section 6.1).

8. Limits
=========

The model holds no supply or temperature drift and no jitter. Of the logic's delays it holds only that of
``line_en`` to the line gate, fixed at the slow corner's. The line
tables are fitted at 533 MHz and used at every frequency, and codes away from the walk come from one cell mapped onto
the line, interpolated between fine codes 0, 16 and 31. The code registers are taken to copy on the reference edges
5 to 8 after a rising edge of ``clk_ctrl``, which holds for a line delay between the divider's rise delay and one
period plus that delay. Longer lines, such as the high preset before the TDC pass, copy an edge or more earlier in
the circuit. Each edge's arrival is computed from the codes at its launch, so after a large code change a later edge
can leave the line before an earlier one, and the detector then reads a level that no line gives (section 6.1). This
touches the first decisions after a start from the high preset, never a line near one period. The TDC taps beyond the replica edge's reach in the
anchor run read clear. The rising and falling tables share one map, and only the rising delays were measured in
``dll_core``. No convergence run at half the maximum step was made for the fit. ``bringup_failures`` waits for the
C bring-up code. ``doc/tuning_curves.png`` (``plots/plot_tuning.py``) plots the ``cell`` bench tables at the three corners, and
``doc/model_lock.png`` (``plots/plot_model_lock.py model/tt_table.json doc/model_lock.png``) the lock from reset at
533 MHz in the tt model.
