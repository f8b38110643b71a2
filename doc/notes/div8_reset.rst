=================================
dll_div8 reset release
=================================

1. Design
=========

``dll_div8`` divides ``clk`` by eight in three ripple-connected TSPC
divide-by-2 stages. Each stage feeds its dynamic output node back to its own
input and drives the next stage through an inverter, and a two-inverter
buffer drives ``clk_ctrl``. The reset ``rst_n`` is asynchronous and active
low. It holds ``clk_ctrl`` low, and the first ``clk_ctrl`` rising edge follows
the first ``clk`` rising edge after release. The block has 45 transistors.

The ports are listed in the table below.

=============== === ===============================================
Port            Dir Function
=============== === ===============================================
``clk``         in  CLK0 from the ``clk0_aux`` branch of ``dll_rx``
``rst_n``       in  asynchronous reset, active low
``clk_ctrl``    out ``clk`` divided by 8
=============== === ===============================================

2. Release while clk is high
============================

The first cut held the output node of each stage high with a reset pull-up
and opened its pull-down with a third series nmos. A release while ``clk``
was high let the first stage evaluate at once, which gave a first
``clk_ctrl`` period of 7.75 clock periods (``signoff sim signoff/dll.toml div8
--corner tt``, 533 MHz, release at 110.75 periods, schematic). The bench
counted clock edges per output period and passed it, so it now also fails any
period that differs from eight clock periods by more than 0.02 of a period.
Reset now holds the precharged node low with the precharge path opened. That
is the state a stage keeps while ``clk`` is high, so a release at either clock
level waits for the next rising edge of ``clk``.

3. Results
==========

The bench runs at 533 and 400 MHz, one deck each, side by side. It drives
``clk`` through 50 ohms with 80 ps edges, drives ``rst_n`` through a kit
``buf_2``, and loads ``clk_ctrl`` with a kit ``dfxtp_1`` clock pin and 20 fF.
It releases reset once with ``clk`` low (at 3.25 clock periods) and once with
``clk`` high (at 54.75 periods, after 10.75 periods of reset), and each
release is followed by five ``clk_ctrl`` periods, 96 clock periods in all.
``div8.ratio`` is the one of the two frequencies further from 8, and
``div8.errors`` is their sum. The table below gives the schematic results of
the ``div8`` bench in the ``.ci/run`` of commit 438a2bc (``signoff run
signoff/dll.toml -j 8``) at the edge step of ``benches/spice.py`` (2.5 ps),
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
