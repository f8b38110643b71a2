=================================
dll_cell delay cell
=================================

1. Design
=========

``dll_cell`` is one quarter of the line. It contains the coarse line
``dll_coarse``, the fine unit ``dll_fine`` and an output inverter, and it is
non-inverting. Every gate uses lvt nmos and regular pmos at 0.15 um.

``dll_coarse`` is a NAND mirror line of nine stages. Stage i has a forward
gate ``NAND(x_i, c_i)``, a turn gate ``NAND(x_i, not c_i)`` and a return gate
``NAND(t_i, r_(i+1))``, and a tenth stage always turns. Code n sends the edge
through n forward gates, one turn gate and n + 1 return gates, so code 0 is
two gates and each code adds two. A local inverter makes each ``not c_i``,
and a dummy forward gate on the last stage gives every forward node the same
two gate loads. The return input takes the top nmos of its gate because the
edge crosses every return gate.

``dll_fine`` is an inverter that drives the output stage, with 31 capacitor
units switched by a thermometer code. Each unit is a single lvt pmos whose
source and drain sit on its own code line, so the unit needs no switch and
adds no node. Units 2, 5, 8 ... 29 load the inverter output and the other 21
load its input (the coarse line output), for the reason given in section 4.

The transistor counts are given in the table below.

============== =========== =====================================================
Block          Transistors Contents
============== =========== =====================================================
``dll_nand2``  4           nmos 1.0 um stacked, pmos 1.8 um
``dll_coarse`` 134         29 ``dll_nand2`` and 9 code inverters
``dll_fine``   33          driver (1.5 / 3.0 um) and 31 capacitor units
``dll_cell``   169         coarse line, fine unit and output stage (1.0 / 2.0 um)
``dll_obuf``   4           two inverters (0.65 / 1.3 um, 2.0 / 4.0 um)
============== =========== =====================================================

The ports of ``dll_cell`` are listed in the table below.

================= === ==============================================================
Port              Dir Function
================= === ==============================================================
``in``            in  clock from the previous cell or from ``clk0_line``
``out``           out delayed clock, same polarity
``c0`` .. ``c8``  in  coarse code, thermometer (code n sets ``c0`` .. ``c(n-1)``)
``f0`` .. ``f30`` in  fine code, thermometer (``f[k]`` high adds unit k)
================= === ==============================================================

``dll_obuf`` drives a kit ``dfxtp_1`` clock pin and 50 fF of route. Its input
inverter is small because it loads a line tap, and the same buffer serves CLK0
and CLK90.

2. Testbench
============

The cell bench holds two cells in series on shared code lines. The first is
driven from a clock source through 50 ohms with 60 ps edges, and the second
is measured. Both cell outputs are loaded as a tap of ``dll_line`` is, with
one cell input and two ``dll_obuf`` inputs (the output or register clock
buffer and its dummy). The first cell drives the measured cell and two
buffers. The measured cell drives the input stage of a next cell (its first
forward and turn gates and the ``c0`` inverter, outputs open) and two
buffers. Each buffer drives a kit ``dfxtp_1`` clock pin and 50 fF of route,
as the CLK90 buffer does. The rest of a next cell is not seen from the
measured output, and the whole cell cost a fifth of the deck.
Every code line is driven from a source through a kit ``buf_2``. The code
plan steps through 80 codes: fine 0 to 31 at coarse 0 and at coarse 9, and
fine 0 and 31 at coarse 1 to 8. It is dealt into two decks of about equal
length that run side by side. Each code gets one clock pulse of 600 ps, and a
window long enough for both of its edges to leave the measured cell. An edge
counts only when it enters the cell at least 250 ps after the code changed
and leaves before the next change, and the bench fails when a window has
none. The lock code estimates of the ``line``, ``phases`` and ``jitter``
benches and the cell tables of the model fit come from this deck, so they
see the same loads.

The two cells, the next cell's input stage and the four buffers sit on
``vdd_line``, and the clock source, which stands in for the receiver, the
code line buffers and the flop on ``vcc``, as in ``dll_line``. Both take the
corner's supply unless the corner gives ``vdd_line`` as a parameter
(``doc/crossings.rst``, section 4), and the cell edges are taken at half of
``vdd_line``.

Rising and falling edges are measured separately, and each figure takes the
worse edge. The fine range at coarse code c is held against the step from c to
c + 1, and at code 9 against the step from 8 to 9. Each run also writes
``cell_delays.csv`` with both delays of every code.

3. Results
==========

The table below gives the results of ``signoff sim signoff/dll.toml cell
--corner CORNER`` with the line's loads of section 2, on the schematics and
the extracted fine unit, at the long step of ``sim/spice.py`` (5 ps), one
corner at a time. The thread-minutes and wall time are those that the bench
prints, and the peak is the largest resident size of one deck that
``/usr/bin/time`` gave for the command. The specification limits are at
most 430 ps, at least 690 ps, at most 12 ps and at least 1.2 coarse steps,
and every row is met.

======= =========== =========== ========== ============ ============== =========== ======== ====== ======
Corner  Minimum, ps Maximum, ps Fine step, Range,       Coarse step,   Fine units  Thread-  Wall,  Peak,
                                ps         coarse steps ps             a step      minutes  min    GB
======= =========== =========== ========== ============ ============== =========== ======== ====== ======
tt      253.98      1110.63     5.77       1.528        75.5 to 86.3   18.9        4.13     2.15   0.45
ss_hot  346.21      1478.31     7.40       1.401        106.1 to 115.7 20.3        6.12     3.29   0.45
ff_cold 202.80      856.37      4.68       1.522        56.5 to 67.1   17.6        3.89     2.00   0.45
======= =========== =========== ========== ============ ============== =========== ======== ====== ======

The table below gives the bench as it stood before, with one buffer on the
measured output and the driver cell loaded by the measured cell alone, run
outside ``signoff`` on the header and netlist of each run above. Its minimum
at ss_hot and maximum at ff_cold equal the worst figures of ``README.md``,
section 2 (334.4 and 847.9 ps).

======= =========== =========== ========== ============ ============== ===========
Corner  Minimum, ps Maximum, ps Fine step, Range,       Coarse step,   Fine units
                                ps         coarse steps ps             a step
======= =========== =========== ========== ============ ============== ===========
tt      244.99      1097.90     5.72       1.520        75.5 to 86.2   18.9
ss_hot  334.38      1462.07     7.35       1.396        106.1 to 115.6 20.4
ff_cold 193.61      847.86      4.59       1.503        56.5 to 67.1   17.8
======= =========== =========== ========== ============ ============== ===========

The line's loads lengthen the shortest delay by 9.0 ps at tt, 11.8 ps at
ss_hot and 9.2 ps at ff_cold, and the longest by 12.7, 16.2 and 8.5 ps. The
heavier output and the slower input edge from the driver cell both add to
it. The coarse steps move by
less than 0.1 ps and the fine step by at most 0.09 ps. The minimum delay at
ss_hot keeps 84 ps of margin.

The coarse step alternates between its two values from one code to the next
(section 5). The fine units a step are the mean coarse step over the mean fine
unit. The study of ``doc/notes/solver_study.rst`` (section 4) moved every
figure by less than a hundredth of its margin between 5 ps and 2.5 ps at
ss_hot, and section 3.1 repeats the check with the line's loads.

The reach at ff_cold is 856 ps with the extracted fine unit and the line's
loads, 166 ps above its limit.

3.1 Step
--------

The ss_hot run ran again with its maximum step halved to 2.5 ps, on the
header and netlist of its run folder, outside ``signoff`` and with both
decks side by side (``build/cell_load/half_ss_hot``, 11.57 thread-minutes,
5.9 minutes of wall time, 0.45 GB peak a deck). The table below compares the
two runs. Every figure moved by less than a hundredth of its margin.

========== =========== =========== ========== ============
Step, ps   Minimum, ps Maximum, ps Fine step, Range,
                                   ps         coarse steps
========== =========== =========== ========== ============
5          346.21      1478.31     7.399      1.4011
2.5        345.95      1477.76     7.409      1.4031
========== =========== =========== ========== ============

3.2 Crossings
-------------

The bench ran once outside CI at the four crossings of
``signoff/crossings/dll.toml``. ``doc/crossings.rst`` gives the command and the
figures.

4. Fine unit symmetry
=====================

The first fine unit put all 31 capacitors on the driver output. A pmos unit
holds its channel only while its gate is below ``vdd - |Vtp|``, so it loaded the
rising edge of that node (the falling cell edge) far more than the falling one.
At ss_hot the rising
cell edge gained 112 ps over the fine range and the falling edge 208 ps
(single-code ngspice decks on the cell with the bench loads, schematic). The
fine step of one edge and the range of the other could not both be met, and
the rising and falling cell delays drifted 76 ps apart at fine 31. Units
on the driver input see the opposite polarity, so 21 of the 31 units now sit
there. The planted fault ``tests/faults/cell_units_on_output.patch`` restores
the first arrangement.

5. Coarse step alternation
==========================

Both gates that one coarse step adds switch in the same direction, so a step
is two rising gate delays at one code and two falling ones at the next. With
1.0 um pmos the first cut stepped 67 and 92 ps in turn at tt (``signoff sim
signoff/dll.toml cell --corner tt``, schematic), and the fine range had to
cover the longer step. The pmos is now 1.8 um, which gives 76 and 86 ps.
Part of the difference comes from the turn and return gates, whose rising
and falling delays swap when the turn moves, so a wider pmos closes it little
further.
