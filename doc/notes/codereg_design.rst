dll_codereg code registers
==========================

1. Design
---------

``dll_codereg`` holds the 40-bit code of the delay line in two groups. Group 13
(``q13_*``) drives cells 1 and 3 and group 24 (``q24_*``) drives cells 2 and 4.
The logic changes ``d`` and ``upd`` only after a rising edge of ``clk_ctrl``,
and the block copies a word only while ``clk_ctrl`` is low, four reference
periods of the eight, the same word each time. In lock a group copies only in
a quarter in which no rising edge passes its cells.

Every bit has one master latch, shared by both groups, and one slave latch per
group. The master is dynamic and has two output inverters (``mx`` and ``my``),
so a slave is written from both sides through nmos pass gates, the low side
pulling its node down. Each slave is a pair of cross-coupled inverters
(``s13b`` and ``s13``), and ``s13b`` drives its code line through one
inverter. The update latch (``uq``, ``ux``) shares the master's enable, so a
word and its ``upd`` are sampled together.

The gate ``gu`` is ``upd`` and not ``clk_ctrl``. It is the input of the update
latch, and its complement ``gub`` holds both slave windows shut directly, so
no window opens while ``clk_ctrl`` is high whatever the update latch holds.
The latched ``upd`` reaches each slave window through an enable latch
(``e13x``, ``e24x``) that is open while the window's opening tap is low. A
window therefore opens only on its tap edge, with an enable that was settled
before that edge.

Every window is bounded by the rising edges of two taps one cell apart, as
listed below, so none moves with the input duty cycle.

=================  ===================================  ===========================
Latch              Transparent while                    Bounded by
=================  ===================================  ===========================
Master, ``upd``    clk270 high and clk360 low           clk270 and clk360 rising
Group 13 slaves    clk90 high and clk180 low, enabled   clk90 and clk180 rising
Group 24 slaves    clk180 high and clk270 low, enabled  clk180 and clk270 rising
``e13x`` latch     clk90 low                            clk90 rising
``e24x`` latch     clk180 low                           clk180 rising
=================  ===================================  ===========================

The master and the group 24 window are complements in clk270, and the master
closes on clk360 rising through one NOR gate. The group 24 window suggested
for revision 4 (clk360 high and clk90 low) was not taken. Its taps are three
cells apart, so it shuts where three cell delays make a whole period (625 ps
at 533 MHz and 833 ps at 400 MHz), and a software code load of 714 to 938 ps
a cell reaches that.

1.1 Window widths
~~~~~~~~~~~~~~~~~

A window "tap k high and tap k+1 low" of taps one cell delay D apart, at
period T and input duty d, is min(D mod T, T - D mod T, dT, (1 - d)T) wide,
and it is bounded by the two rising edges while D mod T is below dT and
(1 - d)T. The table below gives the narrowest window over every cell delay
from the shortest to the longest of the ``cell`` bench (section 5) and duty
40 to 60 %. The narrowest is at the shortest delay at every corner, and no
window closes.

=========  ==================  ==================  ===================
Corner     Delays (ps)         533 MHz, min (ps)   400 MHz, min (ps)
=========  ==================  ==================  ===================
tt         240 to 1100         240                 240
ss_hot     330 to 1465         330 (411 at 1465)   330
ff_cold    190 to 850          190                 190
=========  ==================  ==================  ===================

2. Ports
--------

The ports are listed below in subcircuit order.

=================  =========  ==================================================
Port               Direction  Function
=================  =========  ==================================================
``d0`` to ``d8``   in         Coarse code ``c0`` to ``c8`` from the logic
``d9`` to ``d39``  in         Fine code ``f0`` to ``f30`` from the logic
``upd``            in         High for a control cycle that carries a new word
``clk_ctrl``       in         Control clock through its own buffer in ``dll_core``
``clk90``          in         Cell 1 output, through its register clock buffer
``clk180``         in         Cell 2 output, through its register clock buffer
``clk270``         in         Cell 3 output, through its register clock buffer
``clk360``         in         Cell 4 output, through its register clock buffer
``vdd_line``       supply     Line drivers, the supply of the cells
``q13_0`` to 39    out        Code lines of cells 1 and 3, same order as ``d``
``q24_0`` to 39    out        Code lines of cells 2 and 4, same order as ``d``
``vdd``, ``vss``   supply     Storage, windows and gate (``vcc`` in ``dll_core``)
=================  =========  ==================================================

An instance of ``dll_codereg`` has 130 nodes. ngspice replaces a node past
about the hundredth whose name matches a ``.param`` (the signoff header
defines ``vdd``, and ``vdd_line`` at the split-supply corners) by the
parameter, which leaves that node unconnected. A deck that places the block
must name its ``vdd`` node otherwise (the bench uses ``vpwr``), and
``vdd_line`` comes 47th, ahead of the code lines, so that ``dll_core`` can
connect its own ``vdd_line`` to it. A run of a 106-node instance with
``.param vdd_line`` drew no current through the port when it was the 106th
node, and the full current when the node had another name.

The 80 line drivers (``xq13n``/``xq13p`` and ``xq24n``/``xq24p`` of each bit)
sit on ``vdd_line`` and the rest of the block on ``vdd``, so each code line
swings to the supply of the cells it loads. The crossing between the two
supplies lies at the driver input ``s13b`` (``s24b``), and
``doc/notes/crossing_failures.rst`` (failure 4) gives its static current and
trip points.

``dll_line`` feeds each tap pin from a ``dll_obuf`` on its cell output. The
clk360 buffer replaces one of the two dummy buffers on that output, so every
cell output still drives one cell input and two buffer inputs. ``dll_core``
feeds ``clk_ctrl`` from the divider through a ``dll_obuf`` of its own, so the
logic's clock pin and the register gate do not load each other.

The wire estimates of ``dll_line`` and ``dll_core`` assume the registers
beside the line, level with cells 2 and 3. Each code line then runs about
50 um to its two cells (10 fF), and each register clock net about 60 um from
its buffer (10 fF).

3. Timing in lock
-----------------

Times below are in quarters of the reference period T from a CLK0 rising edge
at the line input, with every cell delaying a quarter period. ``clk_ctrl``
rises 265.9 to 424.6 ps after a CLK0 edge and falls 0.29 to 0.49 ns after the
edge four periods later.

=======================  ==================  =============================================
Event                    Time                Condition
=======================  ==================  =============================================
Master, update latch     3T/4 to T           every period
Enable latches take      T to 5T/4, 3T/2     every period
Group 13 copies          5T/4 to 3T/2        ``upd`` and ``clk_ctrl`` low sampled at T
Group 24 copies          3T/2 to 7T/4        the same
=======================  ==================  =============================================

The update latch is shut at both ``clk_ctrl`` edges in lock, at 400 and 533
MHz and any duty, because it is open only in the last quarter before a CLK0
edge and the gate moves ``gu`` three gates after the ``clk_ctrl`` pin. The
first copy of a word follows the first CLK0 edge after ``clk_ctrl`` falls by
a period, and the last is cut by ``gub`` when ``clk_ctrl`` rises. That copy
can only repeat a word that the slaves already hold.

3.1 The race at the falling edge of clk_ctrl
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Away from lock the update latch can shut at any phase of CLK0, so for some
cell delays it shuts as ``gu`` rises, with the new word already whole in the
master (the port constraint holds ``d`` a setup time before that edge). The
latch then resolves high, and both groups copy the new word, or low, and the
copy waits a period. If it resolves late, ``ux`` passes an enable latch only
while that latch's tap is low. A late ``ux`` that misses the opening tap edge
leaves the window shut for that period, and the copy waits a period, which
is harmless. A partial copy would need the enable latch itself to be caught
between the rails at its closing edge and to resolve within a window. The
time between the two closing edges, (-3D) mod T for group 13 and (-2D) mod T
for group 24 less a few gate delays, is the update latch's resolution time
before the enable latch decides. It vanishes at D = T/3 for group 13 and
D = T/2 for group 24, where the bound rests on the enable latch's own
regeneration. The capture runs at those two delays made no error (section
6), but a run cannot place an edge within the aperture, and the
resolution time constant of the two latches was not measured.

4. Devices
----------

The block has 948 transistors, counted from the netlist as listed below,
against 688 before. The differential write costs two transistors a master
and two a slave, and the gate and the enable latches 28.

==============================  =====  ===========
Part                            Count  Transistors
==============================  =====  ===========
Master                          40     6 each
Slave with its line driver      80     8 each
Gate, update latch, enables     1      36
Window gates and drivers        1      32
==============================  =====  ===========

Every device carries the reason for its size beside it in the netlist.

5. Testbench
------------

The ``codereg`` bench (``benches/codereg.py``) drives the four taps from
50-ohm sources with 60 ps edges through a ``dll_obuf`` each, with 10 fF of
route on each pin, and ``clk_ctrl`` from a source at the divider's delays
after CLK0 through its own ``dll_obuf``. ``d`` and ``upd`` come through the
kit ``buf_1`` buffers that stand for the logic, and every line carries 4 fF
of code inputs and 10 fF of route, both estimates. It makes three kinds of
run.

* Latch timing at 533 MHz in lock: ``clk_ctrl`` low, ``upd`` high and a new
  random word every period, changed at a sweep of offsets from the clk360 tap
  edge. A coarse sweep (25 ps) and a fine sweep (2.5 ps) around each of its
  bounds give ``setup_ps``, the least lead of the last ``d`` change at the
  pins on that edge for which both groups take the new word whole, and
  ``hold_ps``, the least delay after it for which both keep the old word
  whole. A negative setup means that ``d`` may change after the tap edge.
* Settling at 533 MHz in lock at duty 40, 50 and 60 %: a new word every
  period, half a period after CLK0. ``settle_ps`` is the worst time from the
  opening tap edge (clk90 for group 13, clk180 for group 24, at the buffer
  input) to a line at 90 % (rising) or 10 % (falling).
* Captures: four control cycles of eight periods. The first sets the lines,
  and the next carry a word at the latest arrival (7.18 ns after
  ``clk_ctrl`` rises at the divider), one at the earliest (0.5 ns), and one
  without ``upd``. The ten runs pair 533 and 400 MHz, the divider delays of
  ff_cold and ss_hot, input duty 40 and 60 %, and cell delays of a quarter
  period, the shortest, the longest, a third and a half of a period.

``errors`` counts, in every run: a held state of a group (a gap of 150 ps or
more between line crossings) other than the old or the new word, a line edge
while ``clk_ctrl`` is high, a line other than its word at the end of a
cycle, extra line edges and runts.

The shortest and longest delays are those of the ``cell`` bench on the
extracted fine unit, rounded outwards to 5 ps (``SPACINGS``): 240 and 1100
ps at tt, 330 and 1465 ps at ss_hot, 190 and 850 ps at ff_cold.

The timing runs take the long step of ``sim/spice.py`` (5 ps) and the
capture runs the count step (20 ps), because they print only counts.

6. Results
----------

The table below gives the rows of ``signoff sim signoff/dll.toml codereg
--corner CORNER``, one corner at a time, on the schematic, for the block
before the master window change of ``codereg_failures.rst``, failure 16,
which speeds only the master's opening edge, and for the final block. The
settle figures are
the worst of the three settling runs, and the setup and hold figures are at
the pins, against the clk360 tap edge at the input of its buffer.

=================  =========  ============  ============  ========  =======  ======  ====  ========  ======  ======
Corner, block      settle_ps  settle_13_ps  settle_24_ps  setup_ps  hold_ps  errors  Runs  Thread-   Wall    Peak
                                                                                           minutes   (min)   (GB)
=================  =========  ============  ============  ========  =======  ======  ====  ========  ======  ======
ss_hot, before     377.87     371.12        377.87        -67.8     167.3    0       16    22.54     9.01    0.73
ff_cold, before    227.24     220.61        227.24        -75.0     128.8    2       16    25.94     10.50   0.73
ff_cold, final     227.28     220.61        227.28        -75.2     135.3    0       16    23.38     9.46    0.73
ss_hot, final      377.87     370.38        377.87        -93.7     194.0    0       16    24.70     9.94    0.73
=================  =========  ============  ============  ========  =======  ======  ====  ========  ======  ======

With the line drivers on ``vdd_line`` the block was run again at the three
corners (``signoff sim signoff/dll.toml codereg --corner tt,ss_hot,ff_cold
-j 1 --out build/crossings/h6/codereg_corners``). The supplies are tied
there, so the change is not seen electrically, and ss_hot repeated the final
row above to the printed digit. The table below gives the figures.

=================  =========  ============  ============  ========  =======  ======  ====  ========  ======  ======
Corner             settle_ps  settle_13_ps  settle_24_ps  setup_ps  hold_ps  errors  Runs  Thread-   Wall    Peak
                                                                                           minutes   (min)   (GB)
=================  =========  ============  ============  ========  =======  ======  ====  ========  ======  ======
tt                 290.65     282.82        290.65        -86.3     153.2    0       16    22.71     9.27    0.73
ss_hot             377.87     370.38        377.87        -93.7     194.0    0       16    19.10     7.96    0.73
ff_cold            227.28     220.61        227.28        -75.2     135.3    0       16    23.39     9.49    0.73
=================  =========  ============  ============  ========  =======  ======  ====  ========  ======  ======

The settle row of 319 ps is missed at ss_hot by 59 ps, and the row stays
pending (``codereg_failures.rst``, failure 14). At ff_cold the settling runs
at 40, 50 and 60 % duty gave 226.3, 226.3 and 227.3 ps for group 24, so the
duty moves the figure by about 1 ps. Every capture run at ss_hot was clean,
among them the cell delays of a third and a half of a period, where the
master's closing edge falls on the opening edge of a group, and so was every
capture run of the final block there. tt was not run.

At ss_hot the divider with the register gate buffer on ``clk_ctrl`` (``div8``
bench) rises 431.7 ps and falls 499.4 ps after its clock edge at 533 MHz,
7 and 9 ps later than without it. The update latch shares the master's
enable, so a copy needs ``upd`` and not ``clk_ctrl`` inside the same aperture
as ``d``, 100.3 ps wide on the final block at ss_hot. With these the ports'
budget 4T + d_f - d_r less the aperture at 533 MHz is 7,504.7 + 499.4 - 431.7
- 100.3 = 7,472 ps (``notes/flow.rst``, section 2.2), which leaves the delay
of the gate behind ``clk_ctrl`` (251 ps falling, 277 to 309 ps rising at
ss_hot) uncredited.

7. Step
-------

The settling run at 50 % duty and the fine sweeps at ss_hot were run again
on the final block at 5 ps and at 2.5 ps, from a script outside the
repository (``/tmp`` work folder) that calls the bench's own deck and check
functions on the kit header of ss_hot, one corner and up to three ngspice
runs at a time. The table below compares them.

=========  ============  ============  ====================================================
Step       settle_13_ps  settle_24_ps  Sweep outcomes, 42 offsets
=========  ============  ============  ====================================================
5 ps       361.69        371.51        whole new to -33.3 ps, mixed from 142.2 to 192.2 ps
2.5 ps     361.36        371.23        the same at every offset (offsets within 0.1 ps)
=========  ============  ============  ====================================================

Halving the step moved the settle figures by 0.33 and 0.28 ps, under a
tenth of their 52 and 60 ps distance from the 319 ps row, and changed no
sweep outcome. The fine sweeps of that script were centred on the ss_hot
bounds of the earlier block with the sign of the setup taken wrongly, so
they did not bracket the setup of the final block, and they show that its
hold at ss_hot is above 192 ps, where the earlier block's was 167.3 ps. The
larger pmos of the enable NOR (failure 16) load the master enable and slow
its closing edge. The bench run of the final block at ss_hot in section 6
measured them (-93.7 and 194.0 ps).

8. Not covered
--------------

The resolution of the update and enable latches at the race of section 3.1
is not simulated. The write of a slave against its cross-coupled pair at
ss_cold and mismatch between the pass gate and the slave pmos are not run.
