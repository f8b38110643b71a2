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

Each sample finds its own lock code, as the ``line`` bench does (section 2 of
its note), with a sweep of five fine codes. The cell delays of the chosen code
come from the same transient, each from the last rising edge that enters its
cell at least 250 ps after the code changed and leaves it before the next
change. Delays are taken at half the supply.

2. Figures
==========

The figures of a sample are listed in the table below. signoff takes three
sigma of each ``spacing_err`` figure about its mean over the 30 samples.

============================ ===================================================================
Figure                       Rule
============================ ===================================================================
``spacing_err_1_ps`` to _4   rising delay of the cell less the mean of the four, at the lock code
``spacing_err_fall_1_ps`` .. the same for falling edges (not held to a limit)
``line_delay_ps``            sum of the four rising delays, within half a fine unit of a period
``lock_coarse``, ``lock_fine`` the code of the sample
============================ ===================================================================

3. Results
==========

The bench ran in ``signoff sim signoff/dll.toml phases --corner tt -j 2``
(schematic, 533 MHz, samples of seeds 1 to 30). The run was stopped after
eight samples to free the simulator for the ``line`` bench, so signoff gave no
verdict on the spacing rows and the three-sigma figures over 30 samples are
not known yet. The table below gives the mean and the standard deviation of
the eight finished samples, computed from their printed figures for this note.
An earlier run of two samples (``--samples 2``) gave different figures for
the two seeds, which shows that the mismatch is drawn, and signoff judged all
four rows met on those two samples.

=================== ========= ================== ===================
Figure              Mean      Standard deviation Three sigma
=================== ========= ================== ===================
``spacing_err_1``   +2.92 ps  2.25 ps            6.75 ps
``spacing_err_2``   +0.17 ps  3.35 ps            10.06 ps
``spacing_err_3``   +1.03 ps  2.32 ps            6.95 ps
``spacing_err_4``   -4.11 ps  2.26 ps            6.77 ps
=================== ========= ================== ===================

Every sample found its code at coarse 3, fine 6 or 7, with a line delay
within 11 ps of the 1876 ps period. Cell 4 runs about 4 ps short of the mean
in every sample, because its output carries the detector input and the
complement inverter in place of a cell input, and cell 1 runs about 3 ps long.
The offset of cell 1 enters the CLK90 error with weight one. The falling-edge
spacings have means within 1.3 ps of zero and deviations of 1.0 to 2.4 ps.

4. Cost
=======

A sample runs one cell deck of four code windows and one sweep deck of 12
reference cycles at a 5 ps step (``doc/notes/line_ripple.rst``, section 5).
With two samples at a time on a machine loaded to about 10, a sample took
about 5 minutes of wall time, 1.5 of them in the cell deck, so 30 samples take
about 70 minutes and 150 minutes of one ngspice thread. A sweep deck holds
0.90 GB (peak resident size) under mismatch. This is far over the 10 minutes
planned for the bench, and the sweep is the place to cut: one code a
reference cycle, each bank changed in its idle quarter as the code registers
do, would halve it.
