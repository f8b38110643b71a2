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

The cell bench holds three cells in series on shared code lines. The first is
driven from a clock source through 50 ohms with 60 ps edges, the second is
measured, and the third and a ``dll_obuf`` with its flop and route load the
measured cell. Every code line is driven from a source through a kit
``buf_2``. One transient steps through 80 codes: fine 0 to 31 at coarse 0 and
at coarse 9, and fine 0 and 31 at coarse 1 to 8. Each code gets one clock
pulse of 600 ps, and a window long enough for both of its edges to leave the
measured cell. An edge counts only when it enters the cell at least 250 ps
after the code changed and leaves before the next change, and the bench fails
when a window has none.

Rising and falling edges are measured separately, and each figure takes the
worse edge. The fine range at coarse code c is held against the step from c to
c + 1, and at code 9 against the step from 8 to 9. Each run also writes
``cell_delays.csv`` with both delays of every code.

3. Results
==========

The table below gives the schematic results of ``signoff sim signoff/dll.toml
cell --corner CORNER``. The specification limits are at most 430 ps, at least
690 ps, at most 12 ps and at least 1.2 coarse steps.

=========== ============= ============= ================ =================== ================= ==================
Corner      Minimum, ps   Maximum, ps   Fine step, ps    Range, coarse steps Coarse step, ps   Fine units a step
=========== ============= ============= ================ =================== ================= ==================
tt          191.2         1050.5        5.92             1.52                75.9 to 86.4      18.8
ss_hot      257.1         1402.8        7.31             1.40                106.4 to 115.7    20.2
ff_cold     152.3         811.8         4.95             1.50                57.2 to 67.8      17.7
=========== ============= ============= ================ =================== ================= ==================

The coarse step alternates between its two values from one code to the next
(section 5). The last column is the mean coarse step over the mean fine unit.
Rising and falling delays of one code differ by at most 9 ps at tt, 40 ps at
ss_hot and 22 ps at ff_cold.

The bench was also run once outside CI at the two crossings of the corners,
with ``--corner ss_hot --at temp=-40`` and ``--corner ff_cold --at temp=125
--at vdd=1.71`` (schematic). The results are given in the table below. The
fine range at ss process and -40 C has the least margin of any case. There
the falling edge keeps 136 ps of fine range against its longer coarse step of
110 ps, where ss_hot gives it 175 ps against 116 ps.

=================== ============= ============= ================ ===================
Crossing            Minimum, ps   Maximum, ps   Fine step, ps    Range, coarse steps
=================== ============= ============= ================ ===================
ss, 1.71 V, -40 C   253.3         1304.7        6.50             1.24
ff, 1.71 V, 125 C   181.6         1023.2        5.77             1.62
=================== ============= ============= ================ ===================

The reach at ff_cold is 812 ps, 12 ps above the 800 ps planned for it,
because the gate delay spreads less between ss_hot and ff_cold than planned.
It stays below the 833 ps a cell that a 300 MHz input would need.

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
