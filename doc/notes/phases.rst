=================================
Phase spacing under mismatch
=================================

1. Testbench
============

The ``phases`` bench (``benches/phases.py``) runs the deck of the ``line``
bench (``doc/notes/line_ripple.rst``, section 1) at 533 MHz without ripple:
the four cells of ``dll_line`` with their real loads, each code line driven by
its own kit ``buf_2``, and the receiver in front. signoff runs the bench once a
sample at tt. For a sample it writes a header with the kit's ``tt_mm``
section (``MC_MM_SWITCH=1``) and ``.option seed=N``, and sets
``SIGNOFF_SEED``, and every deck of the sample includes that header, so each
device draws its own mismatch. The bench fails a sample whose header does not
switch mismatch on or names another seed.

Each sample finds its own lock code with the fine sweep of the ``line``
bench (``doc/notes/line_ripple.rst``, section 2), one code a reference cycle
with each bank changed in its own idle quarter. At tt the sweep holds three
fine codes around 2/12, the lower code that the loop bench holds at tt with
the extracted fine unit (every sample of the first run, on the schematic
fine unit, found 3/6 or 3/7), and it moves only where those codes miss the
period. At other corners the cell deck estimate centres it. With the start
left at 3/6 once the fine unit was extracted, every sample stopped because
its first edge did not cross cell 3 inside its bank's code window, since the
line at 3/6 had grown longer than the period. The cell delays of the chosen code come
from the same cycle, each from the rising edge that the cycle's
``clk0_line`` edge sends through the cell. Delays are taken at half the
supply.

2. Figures
==========

The figures of a sample are listed in the table below. signoff takes three
sigma of each ``spacing_err`` figure about its mean over the 30 samples.

============================== ===================================================================
Figure                         Rule
============================== ===================================================================
``spacing_err_1_ps`` to ``_4`` rising delay of the cell less the mean of the four, at the lock code
``line_delay_ps``              sum of the four rising delays, within half a fine unit of a period
``lock_coarse``, ``lock_fine`` the code of the sample
============================== ===================================================================

The falling edge of a sweep cycle crosses cells 3 and 4 at the next code, so
the falling-edge spacings of the first run (not held to a limit) are no
longer printed.

3. Results
==========

The bench ran in the ``.ci/run`` of commit 438a2bc (``signoff run
signoff/dll.toml -j 8``, schematic, tt, 533 MHz, samples of seeds 1 to 30),
and signoff judged all four rows met. The table below gives its figures over
the 30 samples, which are those of the earlier run with ``signoff sim
signoff/dll.toml phases --corner tt -j 2`` to the hundredth of a
picosecond. signoff
holds the mean less and plus three sigma to plus and minus 30 ps.

=================== ========= ================== ==========================
Figure              Mean      Standard deviation Mean less and plus 3 sigma
=================== ========= ================== ==========================
``spacing_err_1``   +3.12 ps  1.68 ps            -1.93 to +8.17 ps
``spacing_err_2``   +0.61 ps  2.42 ps            -6.65 to +7.86 ps
``spacing_err_3``   +0.37 ps  2.03 ps            -5.70 to +6.45 ps
``spacing_err_4``   -4.10 ps  2.00 ps            -10.10 to +1.90 ps
=================== ========= ================== ==========================

Every sample found its code at coarse 3, fine 6 or 7, inside its first sweep
of 5 to 7, with a line delay of 1865.5 to 1886.8 ps (sigma 6.9 ps) against
the 1876.2 ps period. Cell 4 runs about 4 ps short of the mean in every
sample, because its output carries the detector input and the complement
inverter in place of a cell input, and cell 1 runs about 3 ps long. The
offset of cell 1 enters the CLK90 error with weight one.

Sample 2 gave the same figures as in the sweep of two reference cycles a code
of the first run (``doc/notes/line_ripple.rst``, section 5): +2.85, -0.47,
+1.59 and -3.98 ps against +2.89, -0.45, +1.57 and -4.02 ps, and a line of
1884.82 ps against 1884.91 ps.

4. Cost
=======

A sample runs one sweep deck of four reference cycles (one warm-up cycle and
three codes) at the line bench's 5 ps step. No sample moved its sweep, so
each ran one ngspice run. In the ``.ci/run`` of commit 438a2bc, which shared
the machine with up to seven other jobs, the ngspice analysis time of a sample was
1.15 to 2.45 thread-minutes and its wall time at most 2.65 minutes. The 30
samples took 45.1 thread-minutes, over the budget of 40 that the earlier run
kept within at 33.2 thread-minutes (0.88 to 1.31 a sample). The samples ran
from 16:53 to 17:10 UTC, about 16 minutes of wall time. The CI run folders do
not record memory. In the earlier run a sweep deck held 0.90 GB (peak
resident size) under mismatch. The first form of the bench ran
a cell deck and a sweep of five codes held for two cycles each, about 5
thread-minutes a sample.
