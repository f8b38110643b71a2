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

The bench runs at 533 and 400 MHz. It drives ``clk`` through 50 ohms with 80
ps edges, drives ``rst_n`` through a kit ``buf_2``, and loads ``clk_ctrl``
with a kit ``dfxtp_1`` clock pin and 20 fF. It releases reset once with
``clk`` low and once with ``clk`` high. ``div8.ratio`` is the one of the two frequencies further from 8, and
``div8.errors`` is their sum. The table below gives the schematic results of
``signoff sim signoff/dll.toml div8 --corner CORNER``.

=========== ================= ================= ====================== ======================
Corner      ``div8.ratio``    ``div8.errors``   Rise delay (533), ps   Fall delay (533), ps
=========== ================= ================= ====================== ======================
tt          8.000             0                 327                    371
ss_hot      8.000             0                 425                    495
ff_cold     8.000             0                 266                    295
=========== ================= ================= ====================== ======================

The delays run from a ``clk`` rising edge to the ``clk_ctrl`` edge that it
causes (``div8.rise_delay_533_ps``, ``div8.fall_delay_533_ps``), and are the
same at 400 MHz to within 1 ps. The rows above ran at a 5 ps maximum step. The
bench now runs on the solver settings of ``benches/spice.py`` (2.5 ps), and
its tt run on them read 326.6 ps and 370.9 ps with no errors, 0.3 ps from the
row above. The ss_hot and ff_cold rows were not rerun.

4. Corner crossings
===================

The bench was also run once outside CI at the two crossings of the corners,
with ``signoff sim signoff/dll.toml div8 --corner ss_hot --at temp=-40`` and
``--corner ff_cold --at temp=125 --at vdd=1.71`` (schematic). Both read a
ratio of 8.000 and no errors at 533 and 400 MHz.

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
