dll_codereg code registers
==========================

1. Design
---------

``dll_codereg`` holds the 40-bit code of the delay line in two groups. Group 13
(``q13_*``) drives cells 1 and 3 and group 24 (``q24_*``) drives cells 2 and 4.
A group copies a new word only in a reference period in which ``upd`` was
sampled high, and in lock only in an idle quarter of its cells, so a carry
never reaches a cell while an edge is in it.

Every bit has one master latch, shared by both groups, and one slave latch per
group, which drives its code line through one inverter. One ``upd`` latch
gates both groups. Every window is taken from two line taps one cell apart, so
it lasts one cell delay, or a period less one cell delay where the cell delay
is over half a period. It never closes for any cell delay from the shortest
code to the high preset at 400 to 533 MHz. The windows are listed below.

=================  ===========================  ==========================================
Latch              Transparent while            Width
=================  ===========================  ==========================================
Master             clk90 low and clk180 high    cell 2 delay, or T less it
``upd`` latch      clk180 high                  T/2
Group 13 slaves    clk90 high and clk180 low    cell 2 delay, or T less it
Group 24 slaves    clk180 low and clk270 high   cell 3 delay, or T less it
=================  ===========================  ==========================================

The master and the group 13 window are complements in both clocks, and the
master, the ``upd`` latch and the group 24 window are separated by clk180, so
no slave is ever open while the master or the ``upd`` latch is. A word moves
from the master to the slaves in every period, whatever the delays. The
master and the ``upd`` latch sample on clk180 falling, which is the CLK0 edge
in lock, while the cell delay is under half a period. Above half a period
(the high preset) the master samples on clk90 rising, one cell delay after
CLK0, and the ``upd`` latch half a period later. A word and its ``upd``
can then be taken from either side of a change, which gives either an extra
copy of the old word or a word that the next period repeats, because the
logic changes ``d`` only with ``upd`` high.

The windows of the first design, whose group 24 slaves were open while clk90
and clk180 were high, lasted half a period less one cell delay and closed
where a cell delays half a period. The high preset reaches that at 476 MHz at
tt, and the cells 2 and 4 then never loaded a new word.

The ``upd`` latch shuts three inverters after clk180 falls, after the
master, so a word is never paired with an ``upd`` sampled before it. The
master and the ``upd`` latch have clocked feedback, so a sample taken
close to a ``d`` edge resolves at full loop gain. Each slave stores the
inverted bit on the gate of its line driver and keeps it with a ratioed keeper
whose devices are long.

2. Ports
--------

The ports are listed below in subcircuit order.

=================  =========  ==============================================
Port               Direction  Function
=================  =========  ==============================================
``d0`` to ``d8``   in         Coarse code ``c0`` to ``c8`` from the logic
``d9`` to ``d39``  in         Fine code ``f0`` to ``f30`` from the logic
``upd``            in         High for the control cycle after a code change
``clk90``          in         Cell 1 output phase, through a clock buffer
``clk180``         in         Cell 2 output phase, through a clock buffer
``clk270``         in         Cell 3 output phase, through a clock buffer
``q13_0`` to 39    out        Code lines of cells 1 and 3, same order as ``d``
``q24_0`` to 39    out        Code lines of cells 2 and 4, same order as ``d``
``vdd``, ``vss``   supply
=================  =========  ==============================================

An instance of ``dll_codereg`` has 126 nodes. ngspice replaces a node past
about the hundredth whose name matches a ``.param`` (the signoff header defines
``vdd``) by the parameter, which leaves the block unpowered. A deck that places
the block must name its supply node otherwise (the bench uses ``vpwr``).

The clock pins carry 15 um (``clk90``), 28 um (``clk180``) and 7 um
(``clk270``) of gate, counted from the netlist. ``dll_line`` feeds each from a
``dll_obuf`` on its cell output, in place of a dummy buffer, so every cell
output still drives one cell input and two buffer inputs.

3. Timing in lock
-----------------

Times below are in quarters of the reference period T, counted from the CLK0
rising edge, with every cell delaying a quarter period.

=======================  ==================  ==========================================
Event                    Time                Condition
=======================  ==================  ==========================================
``upd`` latch open       T/2 to T            every period
Master open              3T/4 to T           every period
Master samples           T (clk180 falls)    every period
q24 slaves transparent   T to 5T/4           ``upd`` sampled high at that CLK0
q13 slaves transparent   5T/4 to 3T/2        ``upd`` sampled high at that CLK0
=======================  ==================  ==========================================

A word and its ``upd`` must therefore be settled at the latches a setup time
before the CLK0 edge and held until just after it. Both groups copy the word
in the period that follows the CLK0 edge at which it was sampled, group 24 in
the first quarter (cells 2 and 4 idle) and group 13 in the second (cells 1
and 3 idle). Every clock-to-line figure counts from the clock pin, so the
clock buffer of ``dll_line`` adds to it.

4. Devices
----------

The block has 1,006 transistors, against 1,656 in the first design, counted from
the netlist as follows. The front latch of the first design is gone, because
the master window now lies wholly in the sampling phase, and the kit
``buf_2`` line drivers are replaced by one inverter on the slave's storage
node.

==============================  =====  ===========
Part                            Count  Transistors
==============================  =====  ===========
Master                          40     8 each
Slave with its line driver      80     8 each
``upd`` latch and its buffers   1      18
Window gates and drivers        1      28
==============================  =====  ===========

5. Results
----------

The ``codereg`` bench (``benches/codereg.py``) feeds clk90, clk180 and clk270
from 50-ohm sources with 60 ps edges, one spacing apart, drives ``d`` and
``upd`` through kit buffers and loads every line with 4 fF of code inputs and
10 fF of wire, both estimates. It runs six control cycles of two reference
periods with the changes listed in ``SEQUENCE``: a capture of every line in
both directions, changes of ``d`` without ``upd``, and consecutive updates.
It runs that sequence with the clocks a quarter period apart at 533 MHz, as
in lock, and at 533 and 400 MHz with the clocks at the corner's shortest and
longest cell delay and at half a period and 60 ps either side of it, where
the corner's cells reach that far. In those runs the words change 0.3 ns
after CLK0 and the lines are read 0.25 ns after CLK0. ``settle_ps`` is the
worst time, in the quarter-period run, from the opening clock edge at the pin
(clk90 rising for group 13, clk180 falling for group 24) to a line at 90 %
(rising) or 10 % (falling). ``errors`` counts wrong, missed and unwanted
captures, extra line edges and runts over every run.

The figures below come from the schematic, on the shared solver settings,
with the design before the last change of failures 9 and 10 in
``codereg_failures.rst`` (the ``upd`` latch switched directly by clk180). The
ss_hot and ff_cold rows come from ``signoff sim signoff/dll.toml codereg
--corner CORNER``. At ss_hot that run stopped at its 30-minute limit with ten
of its eleven decks done, and the rows were taken from those ten decks by the
bench's own check (the 400 MHz deck 60 ps above half a period is missing).
The tt row comes from an earlier full run, with the ``upd`` latch on the
master window and before the 400 MHz half-period decks were added, whose only
errors were the 240 of failure 8 in its two shortest-delay decks. After the
fix of failure 8 the 533 MHz shortest-delay deck made no error at tt or
ss_hot, from a script outside the repository.

=========  ============  ===============  ===============  ==============================
Corner     settle_ps     settle_13_ps     settle_24_ps     errors
=========  ============  ===============  ===============  ==============================
tt         292.5         271.7            292.5            240 before failure 8 was fixed
ss_hot     370.3         343.9            370.3            0 in ten decks of eleven
ff_cold    237.0         220.1            237.0            240, all at 400 MHz, 815 ps
=========  ============  ===============  ===============  ==============================

The idle quarter at 533 MHz is 469 ps. The first design settled in 316.8 ps
(tt), 417.5 ps (ss_hot) and 268.6 ps (ff_cold). With the ``upd`` latch
shutting after the master (failure 9) the ff_cold deck at 400 MHz and 815 ps
made 120 errors, all on group 24 (failure 10, open), and the ss_hot deck at
the shortest delay made none.

6. Not covered
--------------

The setup and hold limits of the latches are not swept, and the settle
figures have not yet been checked at half the maximum step. No bench holds
the whole register with the final ``upd`` latch at every corner; that run,
failure 10 and its fix are still to be done. The clock pin capacitance is
given from gate width, not from a simulation.
