=================================
dll_div8 control clock divider
=================================

1. Design
=========

``dll_div8`` divides ``clk`` by eight in three ripple-connected static
divide-by-2 stages. Each stage is a master-slave flop whose inverted output
feeds its own input, built from clocked inverters with clocked feedback, so
every node is driven at either clock level and the divider holds its count
for as long as the reference stops. A two-inverter buffer drives
``clk_ctrl``. The reset ``rst_n`` is asynchronous and active low. It holds
``clk_ctrl`` low, and the first ``clk_ctrl`` rising edge follows the first
``clk`` rising edge after release. The block has 81 transistors.

The ports are listed in the table below.

=============== === ===============================================
Port            Dir Function
=============== === ===============================================
``clk``         in  CLK0 from the ``clk0_aux`` branch of ``dll_rx``
``rst_n``       in  asynchronous reset, active low
``clk_ctrl``    out ``clk`` divided by 8
=============== === ===============================================

Reset clears the master through a NOR gate and pulls the slave's inverted
node high through a pmos, so the NOR stays out of the path from ``clk`` to
the stage output. The master holds 0 through ``clk`` high, so a release at
either clock level waits for the next rising edge of ``clk``. Until the
revision that section 7 describes, the stages were true single-phase clocked
(TSPC) latches, and sections 2, 5 and 6 record what was measured on them.

2. Release while clk is high
============================

The first cut held the output node of each stage high with a reset pull-up
and opened its pull-down with a third series nmos. A release while ``clk``
was high let the first stage evaluate at once, which gave a first
``clk_ctrl`` period of 7.75 clock periods (``signoff sim signoff/dll.toml div8
--corner tt``, 533 MHz, release at 110.75 periods, schematic). The bench
counted clock edges per output period and passed it, so it now also fails any
period that differs from eight clock periods by more than 0.02 of a period.
The TSPC stage then held its precharged node low with the precharge path
opened. That is the state a stage keeps while ``clk`` is high, so a release at
either clock level waited for the next rising edge of ``clk``. The static
stage keeps that behaviour (section 1).

3. Results on the TSPC stages
=============================

The bench runs at 533 and 400 MHz, one deck each, side by side. It drives
``clk`` through 50 ohms with 80 ps edges, drives ``rst_n`` through a kit
``buf_2``, and loads ``clk_ctrl`` with a kit ``dfxtp_1`` clock pin and 20 fF.
It releases reset once with ``clk`` low (at 3.25 clock periods) and once with
``clk`` high (at 54.75 periods, after 10.75 periods of reset), and each
release is followed by five ``clk_ctrl`` periods, 96 clock periods in all.
``div8.ratio`` is the one of the two frequencies further from 8, and
``div8.errors`` is their sum. The table below gives the schematic results of
the ``div8`` bench in the ``.ci/run`` of commit 438a2bc (``signoff run
signoff/dll.toml -j 8``) at the edge step of ``sim/spice.py`` (2.5 ps),
with the ngspice analysis time of both decks and the wall time that the bench
prints. The delays are those of the earlier runs with ``signoff sim
signoff/dll.toml div8 --corner CORNER`` to the tenth of a picosecond. The
times are longer because the CI run shared the machine with up to seven other
jobs.

=========== ============ ============ ================= ================= ============== =========
Corner      div8.ratio   div8.errors  Rise delay (533)  Fall delay (533)  Thread-minutes Wall, min
=========== ============ ============ ================= ================= ============== =========
tt          8.000        0            326.6 ps          370.9 ps          4.54           2.58
ss_hot      8.000        0            424.6 ps          494.2 ps          4.83           2.73
ff_cold     8.000        0            265.9 ps          294.4 ps          4.77           2.67
=========== ============ ============ ================= ================= ============== =========

The delays run from a ``clk`` rising edge to the ``clk_ctrl`` edge that it
causes (``div8.rise_delay_533_ps``, ``div8.fall_delay_533_ps``), and are the
same at 400 MHz to within 0.2 ps. The CI run folders do not record memory.
In the earlier runs the largest deck held 0.28 GB at tt and 0.49 GB over the
three corners (peak resident size). The earlier plan of 190
clock periods a deck gave the same figures at tt in 4.02 thread-minutes. The
bench runs at the project's edge step, so no half-step run is needed.

4. Corner crossings
===================

The bench ran once outside CI at the four crossings of
``signoff/crossings/dll.toml``. ``doc/crossings.rst`` gives the command and the
figures.

5. Low input frequency
======================

The TSPC nodes are dynamic, so leakage sets a lowest input frequency. A copy
of the bench with its clock set to 100, 150 and 200 MHz was run outside
signoff on the ff models at 125 C and 1.71 V, and at 100 MHz on ss_hot
(schematic). The divider counted correctly down to 150 MHz at ff and down to
100 MHz at ss_hot, but at 100 MHz at ff it read a ratio of 3.1 with 54 errors.
A weak keeper on the output node of each stage did not cure it (ratio 4, 43
errors) and slowed the stage, so it was not kept. The operating range of 400
to 533 MHz and the 300 MHz bring-up case are clear of this limit, but a
100 MHz input at the fast and hot corner gives a wrong ``clk_ctrl`` period.

6. Register gate load
=====================

``dll_core`` now feeds the register gate from ``clk_ctrl`` through a
``dll_obuf`` of its own, and the bench loads ``clk_ctrl`` with that buffer
and 12 fF on its output (route and the register's gate input), beside the
logic's clock root. ``signoff sim signoff/dll.toml div8 --corner ss_hot``
(schematic) counted no error at 400 and 533 MHz, and the delays from the
clock edge became 431.7 ps rising and 499.4 ps falling at 533 MHz, against
424.6 and 494.2 ps before (section 3). The run took 1.41 thread-minutes and 0.84 minutes
of wall time. tt and ff_cold were not run.

7. Stopped reference
====================

The reference can stop at either level, in Standby's frequency change for
example, and the stage clocks stop with it at whatever level the count left
them. The bench therefore holds eight dividers on one 533 MHz clock, released
from reset one period apart so that the stop catches each at a different
count, runs them to a last rising edge at 20.5 periods, and holds the clock
low in one deck and high in the other for 5336 periods (10 us). Both decks
run at 125 C on the corner's process and supply, so the ff process is seen
hot as well. Each divider's ``clk_ctrl`` carries 25 fF (route and the two
clock pins), since the hold has no edge for the load to shape. ``.meas``
lines give each state node's level two periods after the last clock edge and
its highest and lowest level over the hold: the three stages' latch nodes
(``sm``, ``m``, ``ss``), the stage outputs and ``clk_ctrl``.
``div8.stopped_edges`` counts dividers whose ``clk_ctrl`` crosses mid-supply
in the hold (row ``div8_stopped_edges``, at most 0), and
``div8.stopped_drift`` is the largest move of any of those nodes as a
fraction of the supply (row ``div8_stopped_drift``, at most 0.1). A deck
whose dividers do not hold eight different counts fails, since it would not
have tested them all.

7.1 Failures on the TSPC stages
-------------------------------

The stopped case was first run on the TSPC stages, as a copy of the bench
outside signoff with a hold of 2000 periods (3.75 us) at the 500 ps step of
section 7.2 (schematic). On the ss_hot models 7 of the 8 dividers gave a
stray ``clk_ctrl`` edge with the clock stopped low, and all 8 with it stopped
high. On the ff models at 125 C and 1.89 V, 7 of 8 did with the clock stopped
low. The floating nodes swung from rail to rail, and a toggled stage clocked
the next one.

Weak pmos keepers on ``o`` and on ``y``, the two nodes that float high, were
tried next, in the same copy with a hold of 200 periods at a 100 ps step on
the ss_hot models. No edge came within that hold, but every floating low node
rose: ``x`` of the second stage by 0.69 V (0.40 of the supply), ``y`` by
0.48 V and ``o`` by 0.24 V within 375 ns. ``x`` has no driver while ``clk``
is high, and it is high at the start of every evaluation, so a keeper that
holds it low would race the evaluation at every rising edge. The stages
became static master-slave flops instead (section 1). A first static stage
took its output from a NOR with reset, and its delays at ss_hot were 593.7 ps
rising and 646.7 ps falling, against 431.7 and 499.4 ps for the TSPC stages.
Reset now sets the slave's inverted node through a pmos and the output is a
plain inverter, which gives 501.7 and 587.5 ps (section 7.2).

7.2 Results
-----------

The table below gives the schematic results of ``signoff sim
signoff/dll.toml div8 --corner CORNER`` on the static stages, one run at each
corner (run folder ``build/signoff/dll.sim.div8/spec/div8/CORNER``). The
counting decks run at the edge step of ``sim/spice.py`` (2.5 ps) and the
stopped decks at 500 ps. The delays are those at 533 MHz and match those at
400 MHz within 0.6 ps. The bench prints the ngspice analysis time of its four
decks, its wall time and the peak resident size of its runs.

======== ======== ============ ============ ========== ========== ======== ======= ======
Corner   Errors   Stray edges  Worst drift  Rise delay Fall delay Thread   Wall    Memory
                                            (533)      (533)      minutes  minutes GB
======== ======== ============ ============ ========== ========== ======== ======= ======
tt       0        0            0.0033       378.3 ps   438.8 ps   6.42     3.50    0.48
ss_hot   0        0            0.0041       501.7 ps   587.5 ps   4.34     2.29    0.48
ff_cold  0        0            0.0049       302.5 ps   345.3 ps   6.06     3.22    0.48
======== ======== ============ ============ ========== ========== ======== ======= ======

``div8.ratio`` read 8.000 at every corner. The ss_hot stopped decks were run
again at half the step (250 ps), as a copy of the bench outside signoff on
the same header and netlist. They gave no stray edge and drifts of 0.0025
(clock low) and 0.0020 (clock high), against 0.0041 and 0.0024 at 500 ps. The
change is under a tenth of the margin to the 0.1 limit, so the figures hold
at the bench's step.

The static stages are slower than the TSPC stages by about 70 ps rising and
90 ps falling at ss_hot. The fall delay enters the margin by which
``clk_ctrl`` falls before the update latch opens at CLK180 (0.45 ns at
533 MHz, ss_hot, with the TSPC stages), and the
divider's fastest and slowest delays are constants of the ``codereg`` bench's
capture runs (``DIVIDER``), which still hold the TSPC figures. The slowest
rise delay also bounds the time for which ``early`` stays stable after a
``clk_ctrl`` edge, which ``flow/constraint.sdc`` takes as 1130 - 431.7 =
698 ps (``early_hold``) and which becomes 1130 - 501.7 = 628 ps. A copy of
the ``codereg`` bench with ``DIVIDER`` set to the static stages' delays
(302.5 and 345.3 ps at ff_cold, 501.7 and 587.5 ps at ss_hot) counted no
capture error on the ss_hot models, outside signoff (20.6 thread-minutes,
11.4 minutes of wall time, 0.73 GB), and a copy of the ``powerup`` bench on
the ss_hot models counted no error with the static divider in ``dll_core``.
Neither was run at the other corners. The ``model``,
``loop`` and ``agree`` benches fit the divider's delay from their own runs.
The lowest input frequency of section 5 was measured on the TSPC stages. The
static stages hold their state at any clock rate, and the 100 MHz case has
not been run on them.
