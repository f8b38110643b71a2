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
code line. The keeper pmos is 0.5 um long and the keeper nmos 1 um, so both
lose to the pass gates and load the line with little gate. The nmos is the
longer one because a regular pmos pass gate must beat it at ss_cold (section
4.1).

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

4.1 Write against the keeper at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A slave is written high by the master output pmos and the regular pmos of the
pass gate, against the keeper nmos, which the high code line holds on until
the line driver switches. At ss_cold (ss, 1.71 V, -40 C) the regular pmos is
at its weakest against the lvt nmos. With 0.5 um keepers the slave node
stopped below the trip point of the line driver in most runs of the bench
(``crossing_failures.rst``, failure 1). Two fixes were run, and the table
below compares them with the earlier sizes. The clocked keeper puts a series
nmos under each keeper nmos, switched off by ``g13b`` or ``g24b`` while its
group's window is open.

The static level is an operating point of one bit at ss_cold with the master
open on a low ``d``, both slave windows open and both code lines held high,
so each keeper nmos is fully on. The trip point of the line driver there is
0.754 V. The settle figures come from the quarter-period deck of the
``codereg`` bench, run one deck at a time from a script outside the
repository (``build/g5/exp``) on the kit headers of ss_cold and ss_hot.

===================================  ============  ==============  ==============  ===========
Slave keeper and master output       Static level  ss_cold settle  ss_hot settle   Transistors
                                     (V)           13 / 24 (ps)    13 / 24 (ps)
===================================  ============  ==============  ==============  ===========
nmos 0.42/0.5, pmos 2 um (earlier)   0.55          491.8 / 585.2   356.1 / 391.3   688
clocked nmos 0.42/0.5, pmos 2 um     1.71          380.0 / 395.7   371.0 / 374.0   768
nmos 0.42/1.0, pmos 3 um (chosen)    1.19          384.4 / 408.9   371.9 / 386.6   688
===================================  ============  ==============  ==============  ===========

Both fixes write every slave at ss_cold and settle within the 469 ps limit at
both corners. The longer keeper nmos was chosen. It leaves the write 0.44 V
over the trip point with the keeper fully on, settles within 14 ps of the
clocked keeper, and adds no transistor, where the clocked keeper adds one a
slave (80 in all) to every ``dll_core`` deck and about 20 fF of gate to the
``g13b`` and ``g24b`` lines. The master output pmos is 3 um, not 2 um, so
``mx`` stays at 1.54 V, not 1.30 V, while it writes both slaves against their
keepers. The earlier row at ss_cold is that of the quarter-period run in
``crossing_failures.rst``, failure 1, which made no error but settled late.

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
The shortest and longest delays are those of the ``cell`` bench on the
extracted fine unit, rounded outwards to 5 ps (``SPACINGS``), listed below.
That is 8 runs at tt, 11 at ss_hot and 5 at ff_cold.

=========  ========  ========  =====================================================
Corner     Shortest  Longest   ``cell`` run
=========  ========  ========  =====================================================
tt         240 ps    1100 ps   ``signoff sim signoff/dll.toml cell --corner tt,ff_cold``
ss_hot     330 ps    1465 ps   ``signoff sim signoff/dll.toml cell --corner ss_hot``
ff_cold    190 ps    850 ps    ``signoff sim signoff/dll.toml cell --corner tt,ff_cold``
=========  ========  ========  =====================================================

On the extracted fine unit the rounded delays are 40 to 75 ps longer at the
shortest code and 35 to 60 ps longer at the longest than on the schematic
(190, 255 and 150 ps, and 1055, 1405 and 815 ps before). The run counts did not change, because no
longest delay crossed the 1190 ps of the first 400 MHz run at tt nor the 878
ps of the first 533 MHz run near half a period at ff_cold. In those runs the words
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
--corner tt,ss_hot,ff_cold -j 1 --out build/g5/codereg`` on the final block
(schematic) with the spacings of section 5. Every run of every corner made no
error, and both groups settled within the 469 ps idle quarter at 533 MHz.

=========  ============  ===============  ===============  ======  ====  ========  ======
Corner     settle_ps     settle_13_ps     settle_24_ps     errors  Runs  Thread-   Wall
                                                                         minutes   (min)
=========  ============  ===============  ===============  ======  ====  ========  ======
tt         306.3         293.8            306.3            0       8     4.65      2.77
ss_hot     386.6         371.9            386.6            0       11    6.75      4.09
ff_cold    252.1         240.2            252.1            0       5     3.40      2.07
=========  ============  ===============  ===============  ======  ====  ========  ======

The block with 0.5 um keepers and a 2 um master output pmos settled in 326.7,
391.3 and 279.8 ps (tt, ss_hot, ff_cold). The wider master output pmos brings
group 24 in 5 to 28 ps earlier, and group 13 now settles 5 to 16 ps later. The worst margin is 82 ps at ss_hot. The call took 9.0 minutes of
wall time with one corner at a time, and every ngspice run stayed under 0.57
GB.

7. Step and run time
--------------------

The figures of section 6 were run again at half both steps, at ss_hot, where
``settle_ps`` has the least margin of the three corners to the 469 ps limit,
and at ff_cold, where the 400 MHz run at the longest delay has the sampling
edge near the word change. The full-step rows are those of section 6. The
half-step rows come from a script outside the repository
(``build/g5/alone.py``) that, like ``benches/halfstep.py``, runs the bench's
``main()`` outside ``signoff`` with ``QUARTER_STEP`` and ``SWEEP_STEP``
halved, one ngspice run at a time, on the kit header of the corner and the
netlist of the block. The table below compares them.

=========  ==============  =========  ============  ============  ======  ========  ======  ======
Corner     Steps, quarter  settle_ps  settle_13_ps  settle_24_ps  errors  Thread-   Wall    Peak
           and sweep (ps)                                                 minutes   (min)   (GB)
=========  ==============  =========  ============  ============  ======  ========  ======  ======
ss_hot     5 and 20        386.63     371.87        386.63        0       6.75      4.09    0.57
ss_hot     2.5 and 10      386.53     371.73        386.53        0       10.07     10.87   0.58
ff_cold    5 and 20        252.09     240.17        252.09        0       3.40      2.07    0.57
ff_cold    2.5 and 10      251.90     240.04        251.90        0       8.91      9.40    0.58
=========  ==============  =========  ============  ============  ======  ========  ======  ======

Every per-run error count (11 runs at ss_hot, 5 at ff_cold) was 0 at both
steps. Halving the steps moved ``settle_ps`` by 0.10 ps at ss_hot and 0.19 ps
at ff_cold, against a tenth of its margin of 8.2 and 21.7 ps, and the group
figures by no more than 0.19 ps. The thread-minutes are the ngspice analysis
time that the bench prints, and the wall time of the half-step runs is that
of one deck at a time beside other runs. Peak memory is that of the largest
ngspice run.

8. Not covered
--------------

The setup and hold limits of the latches are not swept. The clock pin
capacitance is given from gate width, not from a simulation. A word that comes
with ``upd`` falling at the sampling edge was covered for group 24 by the 400
MHz run at the longest delay at ff_cold while that delay was 815 ps, where
clk180 fell 380 ps after CLK0, on the change. At the 850 ps of the extracted
fine unit it falls 450 ps after CLK0, about 150 ps after the change, so no run
now puts the sampling edge on it. Group 13 opens T/2 less one cell delay after the sampling edge (one
cell delay less T/2 above half a period), so near half a period the same
race could reach group 13 through the latched ``upd``. In the bench's runs
near half a period the sampling edge lies 470 ps or more from the change, so
that case is not covered. Group 13 also relies on the ``upd`` latch shutting
no earlier than the master, which holds only to within a few picoseconds, so a
``d`` change with ``upd`` falling that lands between the two would reach group
13. The logic never changes ``d`` with ``upd`` falling.

The write margin at ss_cold comes from an operating point of nominal devices.
Mismatch between the pass gate and the keeper is not run.
