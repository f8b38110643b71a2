=================================
dll_cell code updates
=================================

1. Testbench
============

The update bench holds the cell as the cell bench does, three cells in series
on shared code lines with a buffer, flop and route on the measured output,
and runs it at 533 MHz. From code (1, 27) it makes two kinds of change:

- a fine step to (1, 28);
- a carry to (2, 5), which moves the coarse turn and switches 22 fine units.

Each change is made at one of 24 phases spread over the period and undone one
period later at the same phase, so carries are swept in both directions. The
update time is where the watched line at the cell (``f27`` or ``c1``) crosses
half the supply. A change finds the cell idle when the output edge of the last
input edge has left and the next input edge is at least 150 ps away, and busy
otherwise.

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

The table below gives the schematic results of ``signoff sim signoff/dll.toml
update --corner CORNER``.

=========== ============== ================= ============== ================= ====================
Corner      Idle runts     Idle outside, ps  Busy runts     Busy outside, ps  Setup needed, ps
=========== ============== ================= ============== ================= ====================
tt          0              0                 0              110               118
ss_hot      0              3.2               0              161               576
ff_cold     0              0                 0              72                64
=========== ============== ================= ============== ================= ====================

No change produced a runt. A carry in flight moves the edge by up to 161 ps,
as expected. The idle row is missed at ss_hot.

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
