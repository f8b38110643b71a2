=================================
dll_cell code updates
=================================

1. Testbench
============

The update bench holds the cell as the cell bench does: a driving cell, the
cell under test and the input stage of a next cell on shared code lines, with
a buffer, flop and route on the measured output, at 533 MHz. The rest of the
next cell is not seen from the measured output, and leaving it out saves a
third of the deck. From code (1, 27) it makes two kinds of change:

- a fine step to (1, 28);
- a carry to (2, 5), which moves the coarse turn and switches 22 fine units.

Each change is made at one of 24 phases spread over the period and undone one
period later at the same phase, so carries are swept in both directions. Each
kind runs in its own deck, after three periods at the start code, and the two
decks run side by side. A change spans the time from the first to the last
crossing of half the supply, at the cell, by the lines that it moves (``f27``
for the fine step, ``c1`` and ``f5`` to ``f26`` for the carry). The decks take
twice the long step of ``sim/spice.py`` (10 ps) on the project's solver
options, and section 5 gives the runs at half of it. A change finds the cell
idle when the output edge of the last input edge has left before the change
starts and the next input edge comes at least 150 ps after it ends, and busy
otherwise. An input edge inside the change makes it busy.

Every edge belongs to the last change before it leaves the cell. Its delay is
compared with the steady delays of the old and new codes for its direction,
taken as medians over edges that no change came near, with 1 ps of tolerance.
A runt is a partial excursion of the output (``waves.runts``), an input edge
with no output edge, or an output edge with no input edge.

The figures are given in the table below.

====================== ===============================================================
Figure                 Meaning
====================== ===============================================================
``runts_idle``         runts after idle changes (limit 0)
``outside_idle_ps``    largest distance outside the old and new delays, idle changes (limit 0)
``runts_busy``         runts after busy changes
``outside_busy_ps``    the same for busy changes
``setup_needed_ps``    largest lead on the next input edge of a change that came after the
                       output edge and still disturbed the cell
====================== ===============================================================

2. Results
==========

The table below gives the schematic results of the ``update`` bench of
section 1 in the ``.ci/run`` of commit 438a2bc (``signoff run
signoff/dll.toml -j 8``). They are the figures of the earlier runs with
``signoff sim signoff/dll.toml update --corner CORNER``, one corner at a
time, to the tenth of a picosecond.

=========== ====== ============== ================= ============== ================= ==================
Corner      Idle,  Idle runts     Idle outside, ps  Busy runts     Busy outside, ps  Setup needed, ps
            busy
=========== ====== ============== ================= ============== ================= ==================
tt          40, 56 0              0                 0              140.5             70.0
ss_hot      25, 71 0              1.8               0              147.5             567.6
ff_cold     50, 46 0              0                 0              79.7              70.6
=========== ====== ============== ================= ============== ================= ==================

No change produced a runt. A carry in flight moves the edge by up to 148 ps,
as expected. The idle row is missed at ss_hot by 1.8 ps, against 3.2 ps on the
previous bench (three cells, 2.5 ps step, and the change taken at its first
line), whose figures were 0, 3.2 and 0 ps idle and 110, 161 and 72 ps busy at
tt, ss_hot and ff_cold.

The cost of each run in the same ``.ci/run`` is given in the table below,
with the bench's own count of ngspice analysis time and its peak memory. That
run shared the machine with up to seven other jobs, so its times are 1.5 to 1.7
times those of the earlier runs (5.37 to 5.51 thread-minutes).

=========== ============== =========== ========
Corner      Thread-minutes Wall (min)  Peak (GB)
=========== ============== =========== ========
tt          8.52           4.38        0.41
ss_hot      8.65           4.43        0.41
ff_cold     9.35           4.84        0.41
=========== ============== =========== ========

The previous bench ran 24 minutes of one thread at ss_hot.

3. Setup before the next edge
=============================

A change just before the next input edge misbehaves even though the cell is
empty. A carry that lands 23 ps before the edge at tt let it take the old turn
with the new fine code, 110 ps short of both delays. The turn gate follows its
line through the local inverter, and the edge reaches the first turn gate
about two gate delays after it enters, so the line must settle before then.

The fine units add a slower effect. A unit whose line rises while its node is
low forms its channel from charge taken out of the node, and a carry switches
22 units at once. At ss_hot a carry down that landed 222 ps before the next
edge left the coarse line output displaced, and that edge came out 4 ps early
(3.2 ps past the tolerance). At 332 ps the error was 1 ps, and at 128 ps it
was 37 ps. The node recovers with the time constant of the gate that drives
it and the units that load it.

The code registers must therefore deliver a carry well before the next input
edge. At 533 MHz the idle quarter is 469 ps, and at ss_hot the landing must
lead the next edge by about 350 ps to stay within 1 ps. The largest lead
found disturbed at ss_hot (576 ps) belongs to an edge whose driving cell was
changed in flight, so its input edge was itself disturbed.

4. Idle delay at ss_hot
=======================

The ``update_idle_delay`` row stays missed at ss_hot. Its cause lies in the
cell, whose fine units disturb the coarse line output when a carry lands
about 350 ps or less before the next edge, and the code registers only set
when a carry lands. Three changes were tried on a reduced form of the update
deck at ss_hot: carries only, at the 6 of the 24 phases (12, 13, 14, 21, 22
and 23) that land in or near the idle quarter, judged by the bench's own code.
The deck, its variants and the runs were made by scripts outside the
repository, on the schematic.

=========================================================  ==================
Change                                                     Idle outside, ps
=========================================================  ==================
None (kit ``buf_2`` code line drivers, as the bench)        3.2
1. Register line driver (one 0.84/1.68 um inverter after    10.9
   a minimum inverter) in place of ``buf_2``
2. The same driver twice as wide                            10.6
3. Coarse line output gate of ``dll_coarse`` doubled, on    2.0
   a copy of the cell (outside the register)
=========================================================  ==================

The best figure is 2.0 ps, with change 3, which is a change of the cell and is
not made. The design as it stands gives 3.2 ps, from a carry that lands 221 ps
before the next input edge. Faster code line edges do not help, because the
charge that the units take from their node is the same however fast the line
moves, and it leaves with the time constant of the gate that drives the node.
The doubled output gate shortens that time constant, but it also loads the
return path, and in the same deck it moved a busy carry by 107 ps against 36
ps without it.

The full bench at ss_hot on the shared solver settings, with the update time
taken from the ``c1`` and ``f27`` lines alone (``signoff sim
signoff/dll.toml update --corner ss_hot``), gave 13.9 ps. That figure came
from an edge that left the cell 0.1 ps before ``c1`` of the next change
crossed half the supply, while that change's fine lines had already moved,
so it was charged to an idle change. The bench now takes each change from
the first to the last of the lines it moves, charges an edge to the last
change that had started when the edge left, and measures the lead from the
last line.

The first full run of that rule (``signoff sim signoff/dll.toml update
--corner tt``) gave 74.1 ps idle at tt. A carry back to the start code
started 9 ps before an input edge reached the cell and ended 41 ps after it,
and the rule took the lead from its end to the input edge after it, 903 ps
later, so the change counted as idle. The lead is now taken from the end of
the change to the first input edge after its start, which is negative for an
edge inside the change, and the same tables gave 0 ps. The best figure of the
row is now 1.8 ps at ss_hot (section 2), with the three attempts above still
its record.

5. Step
=======

The decks take 10 ps. The runs at 5 ps, half that step, are the same bench
with ``STEP`` at ``LONG_STEP``, run under ``signoff sim signoff/dll.toml update
--corner CORNER`` at ss_hot and ff_cold, and at tt read again from the tables
of such a run with the rule above. The table below gives the figures of both.

=========== ======= ============ ================= ================= ================
Corner      Step    Idle, busy   Idle outside, ps  Busy outside, ps  Setup needed, ps
=========== ======= ============ ================= ================= ================
tt          10 ps   40, 56       0                 140.5             70.0
tt          5 ps    40, 56       0                 128.1             69.4
ss_hot      10 ps   25, 71       1.79              147.5             567.6
ss_hot      5 ps    26, 70       1.88              147.5             567.3
ff_cold     10 ps   50, 46       0                 79.7              70.6
ff_cold     5 ps    50, 46       0                 79.3              70.2
=========== ======= ============ ================= ================= ================

The idle rows, 0 runts and 0 ps at tt and ff_cold, do not move. The missed
figure at ss_hot moves by 0.09 ps, and one change at ss_hot sits so close to
the 150 ps bound that it counts as idle at 5 ps and busy at 10 ps. The busy
figures carry no limit. At 5 ps the bench took 8.5 (tt), 13.0 (ss_hot) and
9.7 (ff_cold) thread-minutes, the ss_hot run beside another deck of this
work.


With the fine unit drawn, the ``update`` deck holds its extraction. The run
``signoff sim signoff/dll.toml update --corner ss_hot`` on the extracted fine
unit gave 0 idle runts and 9.20 ps outside the old and new delays, against
1.79 ps on the schematic fine unit, and the same figures with the code
registers before and after their ss_cold mend, since the deck holds no
register. Why the extraction moves this figure was not studied. The row
stays pending with this figure.

6. Input duty
=============

The code registers now open their windows on rising tap edges only, so an
update lands at the same phase of the rising edges whatever the input duty,
while the falling edges move through the cells. The bench therefore runs
each kind of change at 40 and 60 % input duty as well as at 50 %, six decks
in all, and the rows take the worst over the three. The figures of each
duty are printed beside them (``outside_idle_ps_40`` and so on). The table
below gives the runs of ``signoff sim signoff/dll.toml update --corner
CORNER`` on the extracted fine unit.

=========== ============ ============ ============ ============ ================ ======== ========
Corner      Idle runts   Idle outside Idle outside Idle outside Thread-minutes   Wall     Peak
                         40 %, ps     50 %, ps     60 %, ps                      (min)    (GB)
=========== ============ ============ ============ ============ ================ ======== ========
ss_hot      0            10.62        9.20         6.82         4.65             1.69     0.41
ff_cold     0            0            0            0            6.85             2.44     0.41
tt          0            0            0.40         0            8.23             2.93     0.41
=========== ============ ============ ============ ============ ================ ======== ========

At 50 % the figure is the 9.20 ps of the earlier run, as the deck did not
change. At 40 % it grows to 10.62 ps, and ``update_idle_delay`` stays
pending with that figure. At tt the 50 % runs left one idle edge 0.40 ps
outside its delays, which this deck had not been run to see on the extracted
fine unit before. The bench drives the code lines from sources at
24 phases, not from the registers, so the register settling of Y1 does not
enter this figure. The registers settle in ``settle_ps`` of the ``codereg``
bench, and a change that lands later than 150 ps before the next edge
counts as busy here.
