=================================
dll_bbpd offset
=================================

1. Design
=========

``dll_bbpd`` is a StrongARM sense amplifier clocked by ``ref`` that compares
``fb`` with its complement ``fbb``, an SR latch of two NAND gates that holds
the decision through precharge, and a kit ``dfxtp_1`` that retimes the
decision on the falling edge of ``ref``. ``fbb`` comes from an inverter
inside the block. ``early`` is 1 when ``fb`` rose before ``ref``. It moves
about half a ``ref`` period after the ``ref`` rising edge, clear of the
``clk_ctrl`` falling edge that samples it, because that edge follows a CLK0
rising edge by the divider delay alone. At 533 MHz ``early`` moves 1.12 to
1.34 ns after ``ref`` rises and ``clk_ctrl`` falls 0.29 to 0.49 ns after CLK0
rises (``bbpd.early_delay_min_ps``, ``bbpd.early_delay_max_ps``,
``div8.fall_delay_533_ps``). Taking the extremes of both together, ``early``
is then stable from at least 0.82 ns before each sampling edge to at least
0.63 ns after it, less the branch skew and the bridge delay. The block has 23 transistors and one kit
flop (45 transistors). There is no reset path, so the reset delay that a
flop-based detector needs does not apply.

The ports are listed in the table below.

=============== === ==========================================================
Port            Dir Function
=============== === ==========================================================
``ref``         in  CLK0 from the ``clk0_pd`` branch of ``dll_rx``
``fb``          in  CLK360, the output of cell 4
``early``       out 1 when ``fb`` rose before ``ref`` (the line is too short)
``vdd``         in  supply, ``vcc`` in ``dll_core``
=============== === ==========================================================

2. The fbb inverter
===================

The StrongARM integrates the input difference for some 20 to 30 ps after
``ref`` crosses mid-supply, so a ``fb`` that rises a little late still wins
against an ``fbb`` that falls with it. The inverter that makes ``fbb`` is
skewed to cancel this. Its ``pfet_01v8`` of 2.0/0.15 raises the trip point,
and its ``nfet_01v8_lvt`` of 0.42/0.42 lets ``fbb`` fall late, which moves
the crossing of ``fb`` and ``fbb`` later by about the sampling lag. The
offset moves by about 4 ps for every 0.1 um of that nmos length, and by
several ps per fF on ``fbb``. The inverter and its 0.5 fF of wire therefore
sit inside the block, where no parent can load ``fbb`` differently.

The first cut fed ``fbb`` from a balanced inverter (pfet 1.0/0.15, nfet
0.5/0.15) and read an offset of +19 ps with 18 wrong decisions at tt. A
narrow pfet moved it to +27 ps, because it lowers the switching point. The
nmos length of 0.6 um centred the offset on the earlier source-driven bench
and read -8.03 ps on the present one (section 5, failure 1).

3. Bench
========

The ``bbpd`` bench holds the detector as ``dll_core`` drives it. ``ref``
comes from the ``clk0_pd`` branch of a ``dll_rx``, and ``fb`` from a
``dll_cell`` standing for cell 4, each with the loads it has in the core.
The conditions are listed in the table below.

=============== ================================================ ==========================================================
Node            Driven by                                        Load
=============== ================================================ ==========================================================
``pad``         533 MHz source, 80 ps edges, 50 ohm              0.4 pF of pad and bond wire, ``dll_rx`` input
``clk0_pd``     ``dll_rx`` branch, ``line_en`` high              ``dll_bbpd``, two ``dll_nand2`` and a ``dll_obuf``
``clk0_line``   ``dll_rx`` branch                                cell 1's forward and turn gates, a ``dll_obuf``
``clk0_out``    ``dll_rx`` branch                                ``dll_obuf`` into a ``dfxtp_1`` and 50 fF, two ``dll_nand2``
``clk0_aux``    ``dll_rx`` branch                                ``dll_div8`` and two ``dfxtp_1`` for the TDC clock pins
``clk360``      ``dll_cell`` at code 1/16, input from 50 ohm     two ``dll_obuf`` with 50 fF each, 4 fF of route, ``dll_bbpd``
``early``       ``dll_bbpd``                                     ``dfxtp_1`` and 10 fF
=============== ================================================ ==========================================================

The fine unit of the cell is the extraction of its layout, and every other
block is the schematic. A probe run of six cycles first times both paths
from their sources, and the sweep then places the cell's input so that each
``fb`` rising edge lands dt after the ``ref`` rising edge at the detector
pins. dt runs from -40 to +40 ps, in 1 ps steps from -20 to +20 ps, first
upwards and then downwards, and it is measured at the pins. The offset is the
dt where the decision flips, and a wrong decision is one against the sign of
dt for abs(dt) of 10 ps or more, or a runt on ``early``. The sweep holds 99
reference cycles at the edge step of ``sim/spice.py`` (2.5 ps).

4. Results
==========

The table below gives the schematic results with the extracted fine unit,
from ``signoff sim signoff/dll.toml bbpd --corner C`` at each corner, two
corners at a time. The lead is the time by which the cell's input source
precedes the pad's.

=========== ========== ===================== ====== ============== ========= ========= =======
Corner      Offset, ps Up and down sweep, ps Wrong  Early delay,   Lead, ps  Thread-   Wall,
                                                    ns                       minutes   min
=========== ========== ===================== ====== ============== ========= ========= =======
tt          -0.42      +1.27 and -2.08       0      1.18 to 1.24   288.3     9.84      9.97
ss_hot      -2.18      -0.06 and -4.27       0      1.28 to 1.34   379.4     9.79      10.08
ff_cold     -0.63      +1.03 and -2.28       0      1.12 to 1.17   229.4     7.77      7.89
=========== ========== ===================== ====== ============== ========= ========= =======

No run held more than 0.35 GB (peak resident size). Each offset lies within
2.2 ps of zero, against the 10 ps that the CLK90 budget allows. The up and
down sweeps differ by 3 to 4 ps, so a decision leans slightly towards the one
before it.

The offset converges in the solver's step. The bench ran at half its step
(1.25 ps, probe and sweep) outside ``signoff``, on the header and netlist of
the crossing runs nearest the limit (``doc/crossings.rst``, section 6). At
``sf_hot_low`` it read -5.89 ps against -5.99 ps, a move of 0.10 ps against
a tenth of its 4.0 ps margin (11.14 thread-minutes, 11.3 minutes of wall
time, 0.36 GB). At ``sf_hot_high``, 1.86 ps from the limit, it read
-8.06 ps against -8.14 ps, a move of 0.08 ps against 0.19 ps (11.45
thread-minutes, 11.5 minutes, 0.36 GB). Neither gave a wrong decision.

On the earlier bench, with ``fb`` and ``ref`` from 50-ohm sources with 80 ps
edges and the 0.6 um nmos, the offsets read -2.09 ps at tt, -1.59 ps at
ss_hot and -4.13 ps at ff_cold (``.ci/run`` of commit 438a2bc). The loop
model's fit still sweeps the detector on that source-driven deck
(``bbpd.body``), where the present inverter reads +2.90 ps at tt (an
outside run on the header and netlist of the tt run).

The crossings of ``signoff/crossings/dll.toml``, the skewed process corners
among them, are recorded in ``doc/crossings.rst`` (section 6). Their offsets
span -8.14 ps (sf, 125 C, 1.89 V) to +6.27 ps (fs, -40 C, 1.71 V), with no
wrong decision, so the skewed corners and not the three corners of the
limits bound the centring of the inverter.

5. Failures
===========

**Failure 1. The offset on the core's drive read -8.03 ps at tt.** With the
0.6 um nmos, the bench that drives ``ref`` from the receiver and ``fb`` from a
cell read -8.03 ps at tt (up -6.44, down -9.60 ps), 2 ps from the limit,
where the source-driven bench had read -2.09 ps. At the pins ``fb`` now
rises from 20 to 80 % in 78 ps and ``ref`` in 65 ps, where both sources gave
48 ps. The slower ``fb`` edge lets ``fbb`` fall later behind the mid-supply
crossing of ``fb``, which moves the offset negative as a longer nmos does.
The nmos was shortened. At tt, 0.5 um read -3.72 ps and 0.42 um read -0.42 ps,
both runs outside ``signoff`` on the header and netlist of the tt run.
