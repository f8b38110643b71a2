===================================
Cost runs of the solver study
===================================

The cost runs of ``studies/convergence.py`` compare the rate of the ten-cycle ``dll_core`` deck on the snapshot of
commit 1a445a8 with the same deck on the cells as they stand, in runs made beside each other. The failures below
were met when the runs were repeated after the code registers, the TDC and the cycle deck of ``benches/loop.py`` had
changed. Each is a failure of the study's scripts, not of the circuit.

1. Two sets of run statistics
-----------------------------

The cycle deck of ``benches/loop.py`` now prints its own short ``rusage`` line after ``run``, and the study added
``rusage everything`` beside it, so the log would hold two analysis times and the loop's reader takes exactly one.
The study now puts ``rusage everything`` in place of a short line that follows ``run``, and its own reader fails on
a log that holds any statistic twice.

2. Register preset of the snapshot
----------------------------------

``loop.preset_state`` now names the nodes of the current code registers (``s13b``, ``s24b`` and the code lines), and
the slaves of the snapshot's registers also hold their bit on ``s13`` and ``s24``. A deck on the snapshot's
registers would have started those nodes at 0 V, a start that the study's earlier runs did not make. The study
rewrites the preset of every deck on the snapshot's registers in the earlier form (``snapshot_preset``). The deck of
``cost_whole_again`` is then equal to that of the earlier ``cost_whole`` but for its folder, and it ran with the same
31,969 Newton iterations and the same figures to the last digit.

3. Leaf parts new since the snapshot
------------------------------------

The TDC now holds two subcircuits of its own (``dll_tdc_latch``, ``dll_tdc_dummy``) that the snapshot's netlist
lacks, and the splice of changed leaf blocks stopped on them. A part that the netlist lacks is now appended.

4. Relative run folder
----------------------

With ``--runs build/f2/runs`` the decks included their run folder's files by a path relative to the repository,
which ngspice resolved from the run folder, so every run stopped at the first include. The script now makes both
folders absolute before it builds a deck.
