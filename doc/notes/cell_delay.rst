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
is measured. The measured cell drives the input stage of a next cell (its
first forward and turn gates and the ``c0`` inverter, outputs open) and a
``dll_obuf`` with its flop and route load. The rest of a next cell is not
seen from the measured output, and the whole cell cost a fifth of the deck.
Every code line is driven from a source through a kit ``buf_2``. The code
plan steps through 80 codes: fine 0 to 31 at coarse 0 and at coarse 9, and
fine 0 and 31 at coarse 1 to 8. It is dealt into two decks of about equal
length that run side by side. Each code gets one clock pulse of 600 ps, and a
window long enough for both of its edges to leave the measured cell. An edge
counts only when it enters the cell at least 250 ps after the code changed
and leaves before the next change, and the bench fails when a window has
none.

The two cells, the next cell's input stage and the buffer sit on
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

The table below gives the schematic results of the ``cell`` bench in the
``.ci/run`` of commit 438a2bc (``signoff run signoff/dll.toml -j 8``, at the
long step of ``benches/spice.py``, 5 ps), with the ngspice analysis time of
both decks and the wall time that the bench prints. That run shared the
machine with up to seven other jobs, so its wall times are longer than those of a
bench run alone. The specification limits are at most 430 ps, at least
690 ps, at most 12 ps and at least 1.2 coarse steps.

======= =========== =========== ========== ============ ============== =========== ============== =========
Corner  Minimum, ps Maximum, ps Fine step, Range,       Coarse step,   Fine units  Thread-minutes Wall, min
                                ps         coarse steps ps             a step
======= =========== =========== ========== ============ ============== =========== ============== =========
tt      190.8       1048.0      5.78       1.53         75.5 to 86.4   18.8        18.33          9.28
ss_hot  256.8       1401.1      7.40       1.41         106.1 to 115.9 20.2        21.30          10.81
ff_cold 151.9       808.0       4.72       1.53         56.5 to 67.2   17.6        16.13          8.22
======= =========== =========== ========== ============ ============== =========== ============== =========

The coarse step alternates between its two values from one code to the next
(section 5). The fine units a step are the mean coarse step over the mean fine
unit. The run folders do not record memory. A run of the bench alone
measured 0.41 GB peak resident size a deck on its ``.save`` list. The
bench keeps its step, so no half-step run is needed: the study of
``doc/notes/solver_study.rst`` (section 4) moved every figure by less than a
hundredth of its margin between 5 ps and 2.5 ps at ss_hot. The single deck of
that study, with a whole next cell, read 256.89 ps, 1400.95 ps, 7.31 ps and
1.400 at ss_hot, so the input stage in place of the next cell moves the fine
step by 0.09 ps and the range by 0.011.

The reach at ff_cold is 808 ps, 8 ps above the 800 ps planned for it,
because the gate delay spreads less between ss_hot and ff_cold than planned.
It stays below the 833 ps a cell that a 300 MHz input would need.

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
