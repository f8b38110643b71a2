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
group, which drives its code line through one inverter. The master is dynamic
and the slave's keeper takes its input from the code line, so the line driver
is also the forward inverter of the slave. One ``upd`` latch gates both
groups, and the ``upd`` pin itself also gates group 24. Every window is taken from two line taps one cell apart, so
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

The ``upd`` latch shuts four inverters after clk180 falls. Its enable falls
with that of the master, within 6 ps at ss_hot and ff_cold in the bench's
runs, so a word is paired with an ``upd`` sampled at about the same time. It has clocked
feedback, so a sample taken close to an ``upd`` edge resolves at full loop
gain. The group 24 window opens on the clk180 edge that shuts the master, so
a word that comes with ``upd`` falling just before that edge would reach the
slaves before the latched ``upd`` has shut the window. The ``upd`` pin is
therefore a third input of the group 24 window NAND, beside clk270 and the
latched ``upd``. A falling ``upd`` shuts the window within one gate, and a
rising one opens it only once the latch has taken it.

The master holds its word on the gate of its output inverter for at most a
period less one short cell delay, and only the slaves read it. A sample taken
on a ``d`` edge can leave the master between the rails, and the slaves then
resolve it, because they regenerate. Each slave stores the inverted bit on
the gate of its line driver and keeps it with a ratioed keeper driven from the
code line. The keeper devices are 0.5 um long, so they lose to the pass gates
and load the line with little gate.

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

The block has 688 transistors, against 1,006 in the previous design and 1,656
in the first, counted from the netlist as the table below gives. The master
has lost its clocked feedback (4 transistors a bit) and each slave its
forward inverter (2 a slave), 320 transistors in all, and the group 24 window
NAND has a third input. A deck's run time follows its device count, and the
block sits in every ``dll_core`` deck.

==============================  =====  ===========
Part                            Count  Transistors
==============================  =====  ===========
Master                          40     4 each
Slave with its line driver      80     6 each
``upd`` latch and its buffers   1      18
Window gates and drivers        1      30
==============================  =====  ===========

5. Testbench
------------

The ``codereg`` bench (``benches/codereg.py``) feeds clk90, clk180 and clk270
from 50-ohm sources with 60 ps edges, one spacing apart, drives ``d`` and
``upd`` through the kit ``buf_1`` buffers that the logic drives them with and
loads every line with 4 fF of code inputs and 10 fF of wire, both estimates.
It runs six control cycles of two reference periods with the changes listed
in ``SEQUENCE``: a capture of every line in both directions, changes of ``d``
without ``upd``, and consecutive updates. It runs that sequence with the
clocks a quarter period apart at 533 MHz, as in lock, and at 533 and 400 MHz
with the clocks at the corner's shortest and longest cell delay and at half a
period and 60 ps either side of it, where the corner's cells reach that far.
That is 8 runs at tt, 11 at ss_hot and 5 at ff_cold. In those runs the words
change 0.3 ns after CLK0 and the lines are read 0.25 ns after CLK0, and every
run ends 0.1 ns after its last read. The runs go two at a time.

``settle_ps`` is the worst time, in the quarter-period run, from the opening
clock edge at the pin (clk90 rising for group 13, clk180 falling for group
24) to a line at 90 % (rising) or 10 % (falling). ``errors`` counts wrong,
missed and unwanted captures, extra line edges and runts over every run.

The quarter-period run takes the long step of ``benches/spice.py`` (5 ps) and
the other runs the count step (20 ps), because they print only error counts.
The figures at half those steps are in section 7.

6. Results
----------

The table below gives the rows of ``signoff sim signoff/dll.toml codereg
--corner CORNER`` on the schematic of the final block, one corner at a time.
The ``codereg`` bench in the ``.ci/run`` of commit 438a2bc (``signoff run
signoff/dll.toml -j 8``) gave the same figures to the tenth of a picosecond
and the same run counts at every corner. Every run of every corner made no error, and both groups settled within the
469 ps idle quarter at 533 MHz.

=========  ============  ===============  ===============  ======  ====
Corner     settle_ps     settle_13_ps     settle_24_ps     errors  Runs
=========  ============  ===============  ===============  ======  ====
tt         326.7         281.9            326.7            0       8
ss_hot     391.3         356.1            391.3            0       11
ff_cold    279.8         235.6            279.8            0       5
=========  ============  ===============  ===============  ======  ====

The previous design settled in 292.5, 370.3 and 237.0 ps (tt, ss_hot,
ff_cold). Group 24 now settles 21 to 43 ps later and group 13 10 to 15 ps
later. The keeper gates on the line account for part of it (failure 12), and
the worst margin is 78 ps at ss_hot. The 400 MHz run at the longest delay at ff_cold, where the
previous design made 120 errors (``codereg_failures.rst``, failure 10), made
none.

7. Step and run time
--------------------

The figures of section 6 were run again at half both steps, at ss_hot, where
``settle_ps`` has the least margin to the 469 ps limit, and at ff_cold, where
the 400 MHz run at the longest delay has the sampling edge on the word change.
The full-step rows come from ``signoff sim signoff/dll.toml codereg --corner
CORNER --out build/f1/codereg_CORNER``. The half-step rows come from
``python3 benches/halfstep.py codereg CORNER build/f1/codereg_CORNER``, which runs
the bench's ``main()`` outside ``signoff`` on the header and netlist of that
run folder with ``QUARTER_STEP`` and ``SWEEP_STEP`` halved, one ngspice run at a
time. Both are on the schematic of the final block, and the table below
compares them.

=========  ==============  =========  ============  ============  ======  ========  ======  ======
Corner     Steps, quarter  settle_ps  settle_13_ps  settle_24_ps  errors  Thread-   Wall    Peak
           and sweep (ps)                                                 minutes   (min)   (GB)
=========  ==============  =========  ============  ============  ======  ========  ======  ======
ss_hot     5 and 20        391.30     356.06        391.30        0       8.78      5.15    0.57
ss_hot     2.5 and 10      391.13     355.94        391.13        0       13.61     14.69   0.58
ff_cold    5 and 20        279.78     235.59        279.78        0       5.25      3.10    0.57
ff_cold    2.5 and 10      279.50     235.29        279.50        0       7.83      8.31    0.58
=========  ==============  =========  ============  ============  ======  ========  ======  ======

Every per-run error count (11 runs at ss_hot, 5 at ff_cold) was 0 at both
steps. Halving the steps moved ``settle_ps`` by 0.17 ps at ss_hot and 0.29 ps
at ff_cold, against a tenth of its margin of 7.8 and 18.9 ps, and the group
figures by no more than 0.30 ps. The thread-minutes are the ngspice analysis
time that the bench prints, and the wall time of the half-step runs is that
of one deck at a time on a loaded machine. Peak memory is that of the largest
ngspice run.

8. Not covered
--------------

The setup and hold limits of the latches are not swept. The clock pin
capacitance is given from gate width, not from a simulation. A word that comes
with ``upd`` falling at the sampling edge is covered for group 24 by the 400
MHz run at the longest delay at ff_cold, where the sampling edge falls on the
change. Group 13 opens T/2 less one cell delay after the sampling edge (one
cell delay less T/2 above half a period), so near half a period the same
race could reach group 13 through the latched ``upd``. In the bench's runs
near half a period the sampling edge lies 470 ps or more from the change, so
that case is not covered. Group 13 also relies on the ``upd`` latch shutting
no earlier than the master, which holds only to within a few picoseconds, so a
``d`` change with ``upd`` falling that lands between the two would reach group
13. The logic never changes ``d`` with ``upd`` falling.
