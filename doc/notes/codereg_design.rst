dll_codereg code registers
==========================

1. Design
---------

``dll_codereg`` holds the 40-bit code of the delay line in two groups. Group 13
(``q13_*``) drives cells 1 and 3 and group 24 (``q24_*``) drives cells 2 and 4.
A group copies a new word only in a reference period in which ``upd`` was
sampled high, and only in the idle quarter of its cells, so a carry never
reaches a cell while an edge is in it.

Every bit has one front latch and one master latch, both shared by the two
groups, and one slave latch per group. The front latch is transparent while
clk180 is high, so it samples ``d`` and ``upd`` when clk180 falls, which is the
CLK0 edge in lock. The master is transparent while clk90 is low: it opens five
inverter delays after clk90 falls, once the q24 slaves are shut, so that a new
word cannot pass into them during the busy quarter of cells 2 and 4, and shuts
one inverter delay after clk90 rises. The q13 slaves are transparent from clk90
rising to clk180 rising and the q24 slaves from clk180 rising to clk90 falling.
Each slave drives its code line through a kit ``sky130_fd_sc_hd__buf_2``. The
front latch and the master have clocked feedback, so a sample taken close to a
``d`` edge resolves at full loop gain.

The master window lasts half a period less a few gate delays at every code.
An earlier master, open from clk90 falling to clk180 falling, sampled on its
own, but its window was one cell delay less the same gate delays and closed
before it opened at the shortest codes (design failure 7 in
``codereg_failures.rst``). When the master shuts at clk90 rising, the front
latch has held since clk180 fell whenever the cell delay is under half a
period, so the word the master passes on is the one sampled at clk180
falling. Above half a period (the high preset at 533 MHz) the front latch is
open when clk90 rises and the sample is taken as the master shuts, about one
cell delay after CLK0.
The slaves keep a ratioed keeper with a long nmos.

2. Ports
--------

The ports are listed below in subcircuit order.

=================  =========  ==============================================
Port               Direction  Function
=================  =========  ==============================================
``d0`` to ``d8``   in         Coarse code ``c0`` to ``c8`` from the logic
``d9`` to ``d39``  in         Fine code ``f0`` to ``f30`` from the logic
``upd``            in         High for the control cycle after a code change
``clk90``          in         Cell 1 output phase
``clk180``         in         Cell 2 output phase
``q13_0`` to 39    out        Code lines of cells 1 and 3, same order as ``d``
``q24_0`` to 39    out        Code lines of cells 2 and 4, same order as ``d``
``vdd``, ``vss``   supply
=================  =========  ==============================================

3. Timing
---------

Times below are in quarters of the reference period T, counted from the CLK0
rising edge.

=======================  ==================  ==========================================
Event                    Time                Condition
=======================  ==================  ==========================================
Front latch samples      T (clk180 falls)    every period
Master opens             3T/4 + 5 inverters  every period
Master shuts             5T/4 + 1 inverter   every period
q13 slaves transparent   T/4 to T/2          ``upd`` sampled high at the previous CLK0
q24 slaves transparent   T/2 to 3T/4         ``upd`` sampled high at the previous CLK0
=======================  ==================  ==========================================

A word and its ``upd`` must therefore be settled at the front latch a setup
time before the CLK0 edge and held until just after it. The ``codereg`` bench changes them between
0.1 ns and 1.5 ns after CLK0 at 533 MHz, so both the shortest hold and the
shortest setup it exercises are about 0.1 ns plus the kit buffer delay. The
first capture of a word comes in the period that follows the CLK0 edge at
which it was sampled.

Every clock-to-line figure counts from the clock pin, so any buffer that feeds
``clk90`` or ``clk180`` in ``dll_core`` adds to it. The clock pins drive large
gates (37.0 um of gate width on ``clk90`` and 26.0 um on ``clk180``), so the
pins cannot take a cell output directly without spoiling its load match.

An instance of ``dll_codereg`` has 125 nodes. ngspice replaces a node past
about the hundredth whose name matches a ``.param`` (the signoff header defines
``vdd``) by the parameter, which leaves the block unpowered. A deck that places
the block must name its supply node otherwise (the bench uses ``vpwr``).

4. Devices
----------

The block has 1656 transistors, counted from the netlist as follows.

===========================  =====  ===========
Part                         Count  Transistors
===========================  =====  ===========
Front latch and master       41     16 each
Slave                        80     6 each
Kit ``buf_2`` line driver    80     6 each
Enables and delay            1      40
===========================  =====  ===========

The upd front latch and master are the 41st pair. Its output stage is wider than that of a
data bit, because it drives the group 24 enable.

5. Results
----------

The figures below come from the schematic of ``dll_codereg`` with the kit
``buf_2`` netlist. The tt row was run by
``signoff sim signoff/dll.toml codereg --corner tt``; the ss_hot and ff_cold
rows come from the whole ``signoff run signoff/dll.toml`` of ``.ci/run``
(the tt figures of that run are the same). The bench feeds clk90 and clk180
at 533 MHz from 50-ohm sources with 60 ps edges, drives ``d`` and ``upd`` through kit buffers and loads every
line with 4 fF of code inputs and 10 fF of wire, both estimates. It runs six
control cycles of three reference periods, with the changes listed in
``SEQUENCE``: a capture of every line in both directions, changes of ``d``
without ``upd``, and consecutive updates. It runs this sequence three times:
with clk180 a quarter period after clk90, as in lock, and with the clocks
spaced by the corner's shortest and longest cell delay from the ``cell``
bench. In the last two runs the words change 0.3 ns after CLK0, as the logic
changes them, and the lines are read 0.25 ns after CLK0, before the next
change. ``settle_ps`` is the worst time, in the quarter-period run, from the
opening clock edge at the pin to a line at 90 % (rising) or 10 % (falling).
``errors`` counts wrong, missed and unwanted captures, extra line edges and
runts over the three runs.

=========  ===============  ==================  ==================  ==============  ===============  ==============
Corner     settle_ps (ps)   settle_13_ps (ps)   settle_24_ps (ps)   errors_quarter  errors_shortest  errors_longest
=========  ===============  ==================  ==================  ==============  ===============  ==============
tt         316.8            310.9               316.8               0               0                0
ss_hot     417.5            394.2               417.5               0               0                0
ff_cold    268.6            267.4               268.6               0               0                0
=========  ===============  ==================  ==================  ==============  ===============  ==============

The idle quarter at 533 MHz is 469 ps.

6. Not covered
--------------

The bench runs at 533 MHz only and does not sweep the arrival of ``d`` or
``upd`` across the CLK0 edge, so the setup and hold limits of the front latch
are not measured. The shortest and longest spacing runs give no settle figure. Control cycles are three periods long in the bench, against
eight in the loop, which changes only the number of repeated captures. The
clock pin capacitance is given from gate width, not from a simulation.
